* -----------------------------------------------------------------------------
* no_ends.spice   A subcircuit that is never closed
* -----------------------------------------------------------------------------
.subckt open VDD VSS A
X0 VDD A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 A VSS 1f
