* -----------------------------------------------------------------------------
* idle.sp   DC supply current of the channel with idle outputs
* -----------------------------------------------------------------------------
* The SHORT state, with the references and a full-scale input drawn out of
* their pins and 10 kOhm between the electrodes (architecture sections 4.3
* and 8.1). Prints, as name = value in the row's unit:
*   idd   current delivered by the VDD source (uA)
* The references flow from VDD into the bench's sinks, so idd counts them. A
* supply current no greater than the drawn references means they are fed from
* elsewhere, and the deck then prints no figure.

* -----------------------------------------------------------------------------
* Supply, references and load
* -----------------------------------------------------------------------------
Vsupply VDD  0   {vdd}
Vground VSS  0   0
Ithresh ITH  VSS 2u
Ioffset IOFS VSS 20n
Iinput  IIN  VSS 2u
Rload   E1   E2  10k

* -----------------------------------------------------------------------------
* SHORT state, HOLD low
* -----------------------------------------------------------------------------
Vdum  DUM   0 {vdd}
Vret2 RET2  0 {vdd}
Vshrt SHORT 0 {vdd}
Vcath CATH  0 0
Vanod ANOD  0 0
Vsrc1 SRC1  0 0
Vsrc2 SRC2  0 0
Vret1 RET1  0 0
Vhold HOLD  0 0
Vt0   T0    0 0
Vt1   T1    0 0
Vt2   T2    0 0
Vg0   G0    0 0
Vg1   G1    0 0
Vg2   G2    0 0
Vg3   G3    0 0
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

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
op
let idd = -i(vsupply) * 1e6
let drawn = (@ithresh[dc] + @ioffset[dc] + @iinput[dc]) * 1e6
if idd <= drawn
  echo "idle: the references are not fed from VDD, no figures"
  quit
end

echo "idd = $&idd"
.endc

.end
