* -----------------------------------------------------------------------------
* chain.spice   Unit array stand-in fed through a resistor chain
* -----------------------------------------------------------------------------
* Two conducting units hang on a VDD chain of two equal resistors, and the
* diodes and one idle unit as in an extracted array. At 2 uA a unit the first
* unit's source sits 2 x 2 uA x R below the pin and the second's 3 x 2 uA x R.
* Node pieces are named as Magic names the pieces of an extracted net.
* {w} and {l} take the committed unit's size and {feed} the feed resistance.
.subckt dac_array VDD VSS ITH IOFS IIN VG DT1 DT2 DT4 DT8 DT16 DG1 DG2 DG4 DG8 DG16 DG32 DO1 DO2 DO4
Rfeed1 VDD VDD__label0xn1 {feed}
Rfeed2 VDD__label0xn1 VDD__label0xn2 {feed}
X0 VDD__label0xt1 ITH ITH VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
X1 IIN IIN VDD__label0xt2 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
X2 DT4 ITH VDD__label0xn1 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
X3 VDD__label0xn2 VG DG32__label9xt4 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
X4 DT1 ITH VDD__label0xn2 VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
X5 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
Rtie1 VDD__label0xt1 VDD 0.001
Rtie2 VDD__label0xt2 VDD 0.001
Rtie3 DG32__label9xt4 DG32 0.001
.ends dac_array
