* -----------------------------------------------------------------------------
* compliance.sp   DC cathodic full scale against the supply
* -----------------------------------------------------------------------------
* Cathodic full scale into 10 kOhm at the supply {vdd} and at 5.0 V, with the
* control highs following the supply (architecture sections 4.1 and 8.1).
* Prints, as name = value in the row's unit:
*   i_low      load current at {vdd} (uA)
*   i_high     load current at 5.0 V (uA)
*   fs_shift   magnitude of i_low - i_high over i_high (%)
* The magnitude keeps a loss of compliance of either sign from passing the
* row's lone maximum. Without cathodic current at 5.0 V the deck prints no
* figures.

* -----------------------------------------------------------------------------
* Supply, references and load
* -----------------------------------------------------------------------------
Vsupply VDD  0    {vdd}
Vground VSS  0    0
Ithresh ITH  VSS  2u
Ioffset IOFS VSS  20n
Iinput  IIN  VSS  2u
Rload   E1   load 10k
Vload   load E2   0

* -----------------------------------------------------------------------------
* Cathodic drive at threshold code 7, gain code 15, offset code 0, HOLD low
* -----------------------------------------------------------------------------
Bcath CATH  0 V = v(VDD)
Bsrc2 SRC2  0 V = v(VDD)
Bret1 RET1  0 V = v(VDD)
Bt0   T0    0 V = v(VDD)
Bt1   T1    0 V = v(VDD)
Bt2   T2    0 V = v(VDD)
Bg0   G0    0 V = v(VDD)
Bg1   G1    0 V = v(VDD)
Bg2   G2    0 V = v(VDD)
Bg3   G3    0 V = v(VDD)
Vanod ANOD  0 0
Vsrc1 SRC1  0 0
Vret2 RET2  0 0
Vdum  DUM   0 0
Vshrt SHORT 0 0
Vhold HOLD  0 0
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
* Operating points
* -----------------------------------------------------------------------------
op
let load = -i(vload)
set low = $curplot
alter vsupply dc = 5.0
op
let load = -i(vload)
set high = $curplot

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
setplot new

let i_low  = {$low}.load * 1e6
let i_high = {$high}.load * 1e6
if i_high <= 0
  echo "compliance: no cathodic current at 5.0 V, no figures"
  quit
end

let fs_shift = abs(i_low - i_high) / i_high * 100

echo "i_low = $&i_low"
echo "i_high = $&i_high"
echo "fs_shift = $&fs_shift"
.endc

.end
