* -----------------------------------------------------------------------------
* unit_pair.sp   One DAC unit pair, diode and mirror, at 2 uA
* -----------------------------------------------------------------------------
* A diode unit carries 2 uA and a mirror unit on its gate has its drain held
* vsd below VDD, the operating drain voltage of a DAC unit (architecture
* section 4.2). Both are the unit geometry, pfet_g5v0d10v5 W 6 um L 7 um.
* Prints, as name = value:
*   unit_id         mirror unit current (uA)
*   unit_vsd        mirror unit source-drain voltage (V)
*   gm_id           gm over Id of the mirror unit (/V)
*   diode_vsg       source-gate voltage of the diode (V)
*   ratio           mirror current over diode current
*   vth_diode, vth_mirror       threshold voltage of each unit (V)
*   delvto_diode, delvto_mirror threshold shift of each unit's model line (V)
*   response        mirror current's relative rise for a 1 V rise of its
*                   delvto, from steps of plus and minus 1 mV (/V)
*   diode_response  mirror current's relative fall for a 1 V rise of the
*                   diode's delvto, from the same steps (/V)
* The caller sets vdd and vsd (V), the models and, for a mismatch sample, the
* seed.

* -----------------------------------------------------------------------------
* Supply, reference and drain
* -----------------------------------------------------------------------------
Vsupply VDD   0 {vdd}
Iref    gate  0 2u
Vdrain  drain 0 {vdd - vsd}

* -----------------------------------------------------------------------------
* Unit pair
* -----------------------------------------------------------------------------
Xdiode  gate  gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=7
Xmirror drain gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=7

* -----------------------------------------------------------------------------
* Operating point and threshold steps
* -----------------------------------------------------------------------------
* The kit's subcircuit sets delvto on its device line, its corner shift plus
* the mismatch draw, so each step alters that instance value about its own.
.control
set noaskquit
op
set point = $curplot
let unit_id   = i(Vdrain) * 1e6
let unit_vsd  = v(VDD) - v(drain)
let gm_id     = @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[gm] / @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[id]
let diode_vsg = v(VDD) - v(gate)
let ratio     = unit_id / 2
let vth_diode     = @m.xdiode.msky130_fd_pr__pfet_g5v0d10v5[vth]
let vth_mirror    = @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[vth]
let delvto_diode  = @m.xdiode.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let delvto_mirror = @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[delvto]
echo "unit_id = $&unit_id"
echo "unit_vsd = $&unit_vsd"
echo "gm_id = $&gm_id"
echo "diode_vsg = $&diode_vsg"
echo "ratio = $&ratio"
echo "vth_diode = $&vth_diode"
echo "vth_mirror = $&vth_mirror"
echo "delvto_diode = $&delvto_diode"
echo "delvto_mirror = $&delvto_mirror"
set mirror = "$&delvto_mirror"
set diode  = "$&delvto_diode"

* mirror steps
alter @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $mirror + 1m
op
set mirror_up = $curplot
alter @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $mirror - 1m
op
set mirror_down = $curplot
alter @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $mirror

* diode steps
alter @m.xdiode.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $diode + 1m
op
set diode_up = $curplot
alter @m.xdiode.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $diode - 1m
op
set diode_down = $curplot

let response       = ({$mirror_up}.vdrain#branch - {$mirror_down}.vdrain#branch) / (2m * {$point}.vdrain#branch)
let diode_response = ({$diode_down}.vdrain#branch - {$diode_up}.vdrain#branch) / (2m * {$point}.vdrain#branch)
echo "response = $&response"
echo "diode_response = $&diode_response"
.endc

.end
