* -----------------------------------------------------------------------------
* review_codes.sp   Phase charges with the codes changed in the interphase gap
* -----------------------------------------------------------------------------
* Review case 1. The channel schematic drives the full load of architecture
* section 1 for clocks 0 to 31 at 200 kHz, from a discharged load (.ic). The
* cathodic phase runs at full scale (threshold code 7, gain code 15, 2 uA
* input). One delay after the start of clock change_clock (set by the caller)
* a completed frame sets threshold code 1 and gain code 0. Clock 8 is the first
* that the code limits of section 3 allow, with CATH and ANOD low, and clock 32
* (SHORT) lies past the run, so the codes then hold. Control edges keep the
* order of section 3 with 30 ns delays and 10 ns ramps. Prints, as name = value:
*   q_ca, q_an    load charge over clocks 1 to 9 and clocks 10 to 31 (nC)
*   residual      q_ca less q_an, left on the blocking capacitor (nC)
*   imbalance     residual over q_ca (%)

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
.param clock = 5u
.param delay = 30n
.param edge  = 10n

* -----------------------------------------------------------------------------
* Supply, references and load
* -----------------------------------------------------------------------------
Vsupply VDD    0    {vdd}
Vground VSS    0    0
Ithresh ITH    0    2u
Ioffset IOFS   0    20n
Iinput  IIN    0    2u
Rload   E1     load 10k
Vsense  load   cap  0
Cblock  cap    E2   100n
Ce1     E1     0    10p
Ce2     E2     0    10p
.ic v(cap)=0 v(E1)=0 v(E2)=0

* -----------------------------------------------------------------------------
* Control inputs, crossing half the supply at the times of section 3
* -----------------------------------------------------------------------------
.subckt high_window out rises=0 falls=0
Vwindow out 0 PWL(0 0 {rises - edge/2} 0 {rises + edge/2} {vdd}
+                 {falls - edge/2} {vdd} {falls + edge/2} 0)
.ends high_window

.subckt low_window out falls=0 rises=0
Vwindow out 0 PWL(0 {vdd} {falls - edge/2} {vdd} {falls + edge/2} 0
+                 {rises - edge/2} 0 {rises + edge/2} {vdd})
.ends low_window

.subckt falling out falls=0
Vfalling out 0 PWL(0 {vdd} {falls - edge/2} {vdd} {falls + edge/2} 0)
.ends falling

Xcath           CATH           high_window rises={clock}               falls={8*clock}
Xanod           ANOD           high_window rises={10*clock}            falls={32*clock}
Xsrc2           SRC2           high_window rises={2*clock + 2*delay}   falls={7*clock + 3*delay}
Xsrc1           SRC1           high_window rises={11*clock + 2*delay}  falls={31*clock + 3*delay}
Xret1           RET1           high_window rises={2*clock}             falls={11*clock + delay}
Xret2           RET2           low_window  falls={2*clock + delay}     rises={11*clock}
Xdummy_cathodic dummy_cathodic low_window  falls={2*clock + 3*delay}   rises={7*clock + 2*delay}
Xdummy_anodic   dummy_anodic   low_window  falls={11*clock + 3*delay}  rises={31*clock + 2*delay}
Bdum            DUM            0 V = v(dummy_cathodic) * v(dummy_anodic) / {vdd}
Vshrt           SHORT          0 0
Vhold           HOLD           0 0

* -----------------------------------------------------------------------------
* Codes, full scale until the frame loads
* -----------------------------------------------------------------------------
Vt0 T0 0 {vdd}
Xt1 T1 falling falls={change_clock*clock + delay}
Xt2 T2 falling falls={change_clock*clock + delay}
Xg0 G0 falling falls={change_clock*clock + delay}
Xg1 G1 falling falls={change_clock*clock + delay}
Xg2 G2 falling falls={change_clock*clock + delay}
Xg3 G3 falling falls={change_clock*clock + delay}
Vo0 O0 0 0
Vo1 O1 0 0
Vo2 O2 0 0

* -----------------------------------------------------------------------------
* Channel
* -----------------------------------------------------------------------------
Xdut VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
+ T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD channel

.control
set noaskquit
tran 50n 160u

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* positive into E1, so the cathodic charge is the negative integral
meas tran charge_cathodic integ i(Vsense) from=5u to=50u
meas tran charge_anodic integ i(Vsense) from=50u to=160u
let q_ca = -charge_cathodic * 1e9
let q_an = charge_anodic * 1e9
let residual = q_ca - q_an
let imbalance = residual / q_ca * 100
echo "q_ca = $&q_ca"
echo "q_an = $&q_an"
echo "residual = $&residual"
echo "imbalance = $&imbalance"
.endc

.end
