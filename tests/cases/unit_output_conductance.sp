* -----------------------------------------------------------------------------
* unit_output_conductance.sp   Output conductance of one DAC unit at 2 uA
* -----------------------------------------------------------------------------
* One unit of the DAC (pfet_g5v0d10v5, W 6 um, L 7 um) carries 2 uA with its
* drain held vsd below VDD, and a high-gain loop sets its gate. A copy shares
* the gate, and a DC sweep moves its drain 25 mV either side of vsd. Prints,
* as name = value:
*   unit_id    unit current at the operating point (uA)
*   unit_vsd   unit source-drain voltage at the operating point (V)
*   gds_id     gds over Id of the unit at the operating point (/V)
*   slope_id   (Id(vsd + 25 mV) - Id(vsd - 25 mV)) / 50 mV / Id of the copy (/V)
* The caller sets vdd and vsd (V).

* -----------------------------------------------------------------------------
* Supply and drains
* -----------------------------------------------------------------------------
Vsupply VDD    0 {vdd}
Vtarget target 0 {vdd - vsd}
Iunit   drain  0 2u
Vcopy   copy   0 {vdd - vsd}

* -----------------------------------------------------------------------------
* Units and gate loop
* -----------------------------------------------------------------------------
* Raise the gate as the drain rises above its target, so that the unit carries
* the 2 uA of Iunit within a few uV of vsd.
Xunit drain gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=7
Xcopy copy  gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=7
Egate gate 0 drain target 1e6
.nodeset v(gate) = {vdd - 1.2}

.control
set noaskquit

* -----------------------------------------------------------------------------
* Operating point
* -----------------------------------------------------------------------------
op
let unit_id  = @m.xunit.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let unit_vsd = v(VDD) - v(drain)
let gds_id   = @m.xunit.msky130_fd_pr__pfet_g5v0d10v5[gds] / @m.xunit.msky130_fd_pr__pfet_g5v0d10v5[id]
let copy_id  = i(Vcopy)
let centre   = v(copy)
let low      = centre - 25m
let high     = centre + 25m
let span     = high - low
set op_plot  = $curplot

* -----------------------------------------------------------------------------
* Copy drain either side of vsd
* -----------------------------------------------------------------------------
dc Vcopy $&low $&high $&span
set sweep_plot = $curplot
setplot $op_plot
let current = {$sweep_plot}.i(Vcopy)
if length(current) <> 2
  echo "unit_output_conductance: the sweep gave no two points, no figures"
  quit
end
let slope_id = (current[0] - current[1]) / span / copy_id

echo "unit_id = $&unit_id"
echo "unit_vsd = $&unit_vsd"
echo "gds_id = $&gds_id"
echo "slope_id = $&slope_id"
.endc

.end
