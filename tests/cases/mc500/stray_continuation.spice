+ w=1 l=0.5
* -----------------------------------------------------------------------------
* stray_continuation.spice   A continuation line with nothing before it
* -----------------------------------------------------------------------------
.subckt stray VDD VSS A
X0 VDD A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends stray
