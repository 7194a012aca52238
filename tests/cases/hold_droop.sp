* -----------------------------------------------------------------------------
* hold_droop.sp   Hold node droop through the sample switch junctions
* -----------------------------------------------------------------------------
* The gain hold's sample switch and its compensation device with the hold
* capacitor, the switch open (HOLD high) and the compensation device on, at
* the sizes that the test sets and, as in the schematic, with no drawn
* diffusion. The hold node and the input side start at {held}, as in the
* channel, where the input diode sits at the sampled voltage, and the n-well
* sits at {well}, so that each p+ junction on the hold node is reverse biased
* by {well} - {held}. Prints, as name = value:
*   droop   hold node change over {hold_time} (uV)
* Parameters: vdd, held, well, hold_time, switch_w, switch_l,
* compensation_w, compensation_l, cap_w, cap_l (um).

Vsupply VDD   0 {vdd}
Vwell   well  0 {well}
Vinput  input 0 {held}
Vopen   open  0 {vdd}
Vclosed shut  0 0

Xswitch       held open input well sky130_fd_pr__pfet_g5v0d10v5 w={switch_w} l={switch_l}
Xcompensation held shut held  well sky130_fd_pr__pfet_g5v0d10v5 w={compensation_w} l={compensation_l}
Xcap_0 held VDD sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
Xcap_1 held VDD sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
Xcap_2 held VDD sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
.ic v(held)={held}
.csparam stop = {hold_time}

.control
set noaskquit
tran 1u $&stop 0 1u
let start = v(held)[0]
meas tran end find v(held) at=$&stop
let droop = (end - start) * 1e6
echo "droop = $&droop"
.endc

.end
