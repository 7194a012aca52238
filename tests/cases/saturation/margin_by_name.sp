* -----------------------------------------------------------------------------
* margin_by_name.sp   One cascode's margin, read by its schematic name
* -----------------------------------------------------------------------------
* A second estimate of the saturation margin of the dnl bench's post script.
* The channel schematic runs at cathodic full scale (threshold code 7, gain
* code 15, offset code 0, 2 uA input) into 10 kOhm from DC sources alone, and
* the weight-4 gain cascode and the VCP stack's NMOS mirror are read by the
* names that the netlist template gives them. Prints, in V:
*   g4_vds, g4_vdsat           weight-4 gain cascode
*   mirror_vds, mirror_vdsat   VCP stack mirror

* -----------------------------------------------------------------------------
* Supply, references and load
* -----------------------------------------------------------------------------
Vsupply VDD  0 {vdd}
Vground VSS  0 0
Ithresh ITH  0 2u
Ioffset IOFS 0 20n
Iinput  IIN  0 2u
Rload   E1   load 10k
Vload   load E2   0

* -----------------------------------------------------------------------------
* Cathodic full scale
* -----------------------------------------------------------------------------
Vcath CATH  0 {vdd}
Vanod ANOD  0 0
Vsrc1 SRC1  0 0
Vsrc2 SRC2  0 {vdd}
Vret1 RET1  0 {vdd}
Vret2 RET2  0 0
Vdum  DUM   0 0
Vshrt SHORT 0 0
Vhold HOLD  0 0
Vt0   T0    0 {vdd}
Vt1   T1    0 {vdd}
Vt2   T2    0 {vdd}
Vg0   G0    0 {vdd}
Vg1   G1    0 {vdd}
Vg2   G2    0 {vdd}
Vg3   G3    0 {vdd}
Vo0   O0    0 0
Vo1   O1    0 0
Vo2   O2    0 0

* -----------------------------------------------------------------------------
* Channel
* -----------------------------------------------------------------------------
Xdut VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
+ T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD channel

.control
set noaskquit
op
let g4_vds       = v(xdut.xselect.g4_c) - v(xdut.src)
let g4_vdsat     = @m.xdut.xselect.xg4_cascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mirror_vds   = v(xdut.vcp) - v(VSS)
let mirror_vdsat = @m.xdut.xbias.xbias_mirror.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
echo "g4_vds = $&g4_vds"
echo "g4_vdsat = $&g4_vdsat"
echo "mirror_vds = $&mirror_vds"
echo "mirror_vdsat = $&mirror_vdsat"
.endc

.end
