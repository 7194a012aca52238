* -----------------------------------------------------------------------------
* hold_sampling.sp   Sample switch charge into two equal capacitors
* -----------------------------------------------------------------------------
* The gain hold's sample switch alone between two hold capacitors, both
* charged to {held} with the switch closed, its n-well at {held} as in the
* channel. The gate then rises from 0 to {vdd} in {edge}, and by symmetry each
* side takes half of the charge that leaves the switch. Prints, as name =
* value:
*   step       change of one side, over the edge and 10 us after it (uV)
*   mismatch   the other side less this one (uV)
* Parameters: vdd, held, edge, switch_w, switch_l, cap_w, cap_l (um).

Vsupply VDD  0 {vdd}
Vwell   well 0 {held}
Vgate   gate 0 PWL(0 0 1u 0 {1u + edge} {vdd})

Xswitch left gate right well sky130_fd_pr__pfet_g5v0d10v5 w={switch_w} l={switch_l}
Xleft_0  left  VDD sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
Xleft_1  left  VDD sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
Xleft_2  left  VDD sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
Xright_0 right VDD sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
Xright_1 right VDD sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
Xright_2 right VDD sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}
.ic v(left)={held} v(right)={held}

.control
set noaskquit
tran 1n 12u 0 10n
let start = v(left)[0]
meas tran end find v(left) at=11u
meas tran other find v(right) at=11u
let step = (end - start) * 1e6
let mismatch = (other - end) * 1e6
echo "step = $&step"
echo "mismatch = $&mismatch"
.endc

.end
