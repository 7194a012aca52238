* -----------------------------------------------------------------------------
* review_input.sp   Phase currents at the inputs of a moving 100 Hz signal
* -----------------------------------------------------------------------------
* Review case 2. The channel schematic drives 10 kOhm in each phase at
* threshold code 7 and gain code 15 (as benches/dnl.sp). The input is
* 1 uA + 1 uA * sin(2 pi 100 Hz t) at mid-swing, rising or falling, and each
* phase takes the input at its centre. The phase centres (clocks 2 to 6 and
* 11 to 30) lie 16.5 clocks apart. The charge of a phase is its current times
* its clocks (5 cathodic, 20 anodic), so only the input step depends on the
* clock frequency.
* Prints, as name = value:
*   amplitude         anodic current at 1 uA input (uA)
*   step_200k         input change between the phase centres at 200 kHz (uA)
*   step_50k          the same at 50 kHz (uA)
*   imbalance_held    (q_ca - q_an) / q_ca with the input held at 1 uA (%)
*   imbalance_200k    (q_ca - q_an) / q_ca with the moving input at 200 kHz,
*                     larger magnitude of the rising and the falling input (%)
*   imbalance_50k     the same at 50 kHz (%)

* -----------------------------------------------------------------------------
* Supply, references and load
* -----------------------------------------------------------------------------
Vsupply VDD  0 {vdd}
Vground VSS  0 0
Ithresh ITH  0 2u
Ioffset IOFS 0 20n
Iinput  IIN  0 1u
Rload   E1   load 10k
Vload   load E2   0

* -----------------------------------------------------------------------------
* Phase selector, set by the control section
* -----------------------------------------------------------------------------
Vphase phase 0 0

Banod ANOD  0 V = {vdd} * (1 - v(phase))
Bcath CATH  0 V = {vdd} * v(phase)
Bsrc1 SRC1  0 V = {vdd} * (1 - v(phase))
Bsrc2 SRC2  0 V = {vdd} * v(phase)
Bret1 RET1  0 V = {vdd} * v(phase)
Bret2 RET2  0 V = {vdd} * (1 - v(phase))
Vdum  DUM   0 0
Vshrt SHORT 0 0
Vhold HOLD  0 0

* -----------------------------------------------------------------------------
* Codes, threshold 7, gain 15, offset 0
* -----------------------------------------------------------------------------
Vt0 T0 0 {vdd}
Vt1 T1 0 {vdd}
Vt2 T2 0 {vdd}
Vg0 G0 0 {vdd}
Vg1 G1 0 {vdd}
Vg2 G2 0 {vdd}
Vg3 G3 0 {vdd}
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
let pi = 3.14159265358979

* -----------------------------------------------------------------------------
* Inputs at the phase centres
* -----------------------------------------------------------------------------
let half_step_200k = 1e-6 * sin(2 * pi * 100 * 16.5 / 200e3 / 2)
let half_step_50k  = 1e-6 * sin(2 * pi * 100 * 16.5 / 50e3 / 2)
let inputs = vector(5)
let inputs[0] = 1e-6
let inputs[1] = 1e-6 + half_step_200k
let inputs[2] = 1e-6 - half_step_200k
let inputs[3] = 1e-6 + half_step_50k
let inputs[4] = 1e-6 - half_step_50k

* -----------------------------------------------------------------------------
* Phase currents at every input
* -----------------------------------------------------------------------------
let cathodic = vector(5)
let anodic = vector(5)
foreach index 0 1 2 3 4
  let input = inputs[$index]
  alter iinput dc = $&input
  alter vphase dc = 1
  op
  let current = i(vload)
  set current = "$&current"
  destroy all
  let cathodic[$index] = -$current
  alter vphase dc = 0
  op
  let current = i(vload)
  set current = "$&current"
  destroy all
  let anodic[$index] = $current
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let amplitude = anodic[0] * 1e6
let step_200k = 2 * half_step_200k * 1e6
let step_50k = 2 * half_step_50k * 1e6
let imbalance_held = (1 - 4 * anodic[0] / cathodic[0]) * 100
let falling = (1 - 4 * anodic[2] / cathodic[1]) * 100
let rising = (1 - 4 * anodic[1] / cathodic[2]) * 100
let imbalance_200k = max(abs(falling), abs(rising))
let falling = (1 - 4 * anodic[4] / cathodic[3]) * 100
let rising = (1 - 4 * anodic[3] / cathodic[4]) * 100
let imbalance_50k = max(abs(falling), abs(rising))
echo "amplitude = $&amplitude"
echo "step_200k = $&step_200k"
echo "step_50k = $&step_50k"
echo "imbalance_held = $&imbalance_held"
echo "imbalance_200k = $&imbalance_200k"
echo "imbalance_50k = $&imbalance_50k"
.endc

.end
