* -----------------------------------------------------------------------------
* cells.spice   Small channel for the saturation margin's netlist reader
* -----------------------------------------------------------------------------
* Two branch cascodes, one with source and drain the other way round as an
* extractor may write them, a select switch that is no target, and the VCP
* stack, whose diodes and copy of ITH are no targets.

.subckt select VDD src vcp da db CODE
Xa_switch  a_c  CODE da  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Xa_cascode src  vcp  a_c VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
Xb_switch  b_c  CODE db  VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
Xb_cascode b_c  vcp  src VDD sky130_fd_pr__pfet_g5v0d10v5
+ w=4 l=1
.ends select

.subckt bias VDD VSS ITH bias_n vcp
Xbias_copy   bias_n ITH    VDD    VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=6
Xbias_diode  bias_n bias_n VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
Xbias_mirror vcp    bias_n VSS    VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
Xbias_unit   bias_u bias_u VDD    VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=6
Xbias_stack  vcp    vcp    bias_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends bias

.subckt channel VDD VSS ITH DA DB CODE
xselect VDD src vcp DA DB CODE select
xbias   VDD VSS ITH bias_n vcp bias
Rload   src VSS 10k
.ends channel
