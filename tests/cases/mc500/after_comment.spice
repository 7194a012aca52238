* -----------------------------------------------------------------------------
* after_comment.spice   A continuation line that follows a comment
* -----------------------------------------------------------------------------
.subckt stray VDD VSS A
X0 VDD A VSS VSS sky130_fd_pr__nfet_g5v0d10v5
* the width
+ w=1 l=0.5
.ends stray
