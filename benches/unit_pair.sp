* -----------------------------------------------------------------------------
* unit_pair.sp   One DAC unit pair, diode and mirror, at 2 uA
* -----------------------------------------------------------------------------
* A diode unit carries 2 uA and a mirror unit on its gate has its drain held
* vsd below VDD, the operating drain voltage of a DAC unit (architecture
* section 4.2). Both are the unit geometry, pfet_g5v0d10v5 W 6 um L 6 um.
* Prints, as name = value:
*   unit_id    mirror unit current (uA)
*   unit_vsd   mirror unit source-drain voltage (V)
*   gm_id      gm over Id of the mirror unit (/V)
*   diode_vsg  source-gate voltage of the diode (V)
*   ratio      mirror current over diode current
*   vth_diode, vth_mirror   threshold voltage of each unit (V)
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
Xdiode  gate  gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6
Xmirror drain gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6

.control
set noaskquit
op
let unit_id   = i(Vdrain) * 1e6
let unit_vsd  = v(VDD) - v(drain)
let gm_id     = @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[gm] / @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[id]
let diode_vsg = v(VDD) - v(gate)
let ratio     = unit_id / 2
let vth_diode  = @m.xdiode.msky130_fd_pr__pfet_g5v0d10v5[vth]
let vth_mirror = @m.xmirror.msky130_fd_pr__pfet_g5v0d10v5[vth]
echo "unit_id = $&unit_id"
echo "unit_vsd = $&unit_vsd"
echo "gm_id = $&gm_id"
echo "diode_vsg = $&diode_vsg"
echo "ratio = $&ratio"
echo "vth_diode = $&vth_diode"
echo "vth_mirror = $&vth_mirror"
.endc

.end
