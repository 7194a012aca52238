* -----------------------------------------------------------------------------
* two_cells.spice   Two subcircuits with continuation and comment lines
* -----------------------------------------------------------------------------
.subckt pair VDD VSS IN OUT
+ BIAS
* mirror
X0 VDD IN IN VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6
X1 VDD IN OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6
X2 OUT BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ w=2 l=1
C0 IN VSS 1.5f
C1 OUT VSS 2.5f
.param unit=1

R0 BIAS VSS 10k
X3 VSS VSS VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6
C2 VDD OUT 0.3f
.ends pair

.subckt cell VDD VSS A Y
X0 VDD A Y VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 A VSS 0.7f
C1 Y VSS 0.9f
+ m=2
X2 VDD VDD Y VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X3 VSS VSS Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends

Xtop VDD VSS IN OUT BIAS pair
