* -----------------------------------------------------------------------------
* pulse.sp   One biphasic pulse run on the electrode load
* -----------------------------------------------------------------------------
* One run of the pulse bench (architecture section 8.1). urbane pulse puts the
* model header, the channel and one stimulus file of build/stimuli after this
* title line. The stimulus file gives the control and code sources, .param
* start (blocking-capacitor voltage at time 0), the input (input_current, and
* swing, swing_hz and swing_phase of a sine on it), and
* .csparam clock, pair (clock 0 of the measured pair) and stop.
* Prints for the measured pair, as name = value:
*   q_ca, q_an          load charge over clocks 1 to 9 and 10 to 31 (nC)
*   charge_error        (q_ca - q_an) / q_ca (%)
*   i_ca, i_an          settled amplitudes, clocks 3 to 6 and 12 to 30 (uA)
*   cathodic_start, cathodic_end, anodic_start, anodic_end
*                       overshoot at each drive edge, % of the phase's amplitude
* Overshoot at an edge is the excursion of the load current, over the clock
* that the edge starts, outside the band between the settled values before and
* after it, each the mean over the second half of its clock. An edge whose
* settled step is under half the amplitude is not found, and the run then
* prints no figures.

* -----------------------------------------------------------------------------
* Supply, references and load
* -----------------------------------------------------------------------------
Vsupply VDD    0    {vdd}
Vground VSS    0    0
Ithresh ITH    0    2u
Ioffset IOFS   0    20n
Iinput  IIN    0    SIN({input_current} {swing} {swing_hz} 0 0 {swing_phase})
Rload   E1     load 10k
Vsense  load   cap  0
Cblock  cap    E2   100n
Ce1     E1     0    10p
Ce2     E2     0    10p
.ic v(cap)={start} v(E1)=0 v(E2)=0

* -----------------------------------------------------------------------------
* Channel
* -----------------------------------------------------------------------------
Xdut VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
+ T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD channel

* Hold reltol at 1e-5: at the default 1e-3, gear made 0.9 % of overshoot from
* a clean step on an ideal stand-in (doc/pulse.md, section 5).
.options method=gear reltol=1e-5

.control
set noaskquit

* -----------------------------------------------------------------------------
* Transient, largest step a twentieth of the clock
* -----------------------------------------------------------------------------
let step = clock / 200
let most = clock / 20
tran $&step $&stop 0 $&most

* -----------------------------------------------------------------------------
* Charges and amplitudes
* -----------------------------------------------------------------------------
* positive from E1 to E2 through the load, so cathodic current is negative
let from = pair + clock
let to = pair + 10 * clock
meas tran cathodic_integral integ i(Vsense) from=$&from to=$&to
let from = to
let to = pair + 32 * clock
meas tran anodic_integral integ i(Vsense) from=$&from to=$&to
let from = pair + 3 * clock
let to = pair + 7 * clock
meas tran cathodic_mean avg i(Vsense) from=$&from to=$&to
let from = pair + 12 * clock
let to = pair + 31 * clock
meas tran anodic_mean avg i(Vsense) from=$&from to=$&to

let q_ca = -cathodic_integral * 1e9
let q_an = anodic_integral * 1e9
let i_ca = -cathodic_mean * 1e6
let i_an = anodic_mean * 1e6

* -----------------------------------------------------------------------------
* Drive edges: cathodic start and end, anodic start and end
* -----------------------------------------------------------------------------
let outside = vector(4)
let found = 1
let k = 0
foreach edge 2 7 11 31
  let amplitude = i_ca
  if $edge > 10
    let amplitude = i_an
  end
  let at = pair + $edge * clock
  let from = at - clock / 2
  meas tran before avg i(Vsense) from=$&from to=$&at
  let from = at + clock / 2
  let to = at + clock
  meas tran after avg i(Vsense) from=$&from to=$&to
  meas tran lowest min i(Vsense) from=$&at to=$&to
  meas tran highest max i(Vsense) from=$&at to=$&to
  let middle = (before + after) / 2
  let half = abs(after - before) / 2
  let above = highest - (middle + half)
  let below = (middle - half) - lowest
  let excursion = (above + below + abs(above - below)) / 2
  let excursion = (excursion + abs(excursion)) / 2
  if amplitude <= 0
    let found = 0
  else
    if 2 * half < amplitude * 1e-6 / 2
      let found = 0
    end
    let outside[k] = excursion / (amplitude * 1e-6) * 100
  end
  let k = k + 1
end

if found = 0
  echo "pulse: a drive edge was not found, no figures"
  quit
end

let charge_error = (q_ca - q_an) / q_ca * 100
let cathodic_start = outside[0]
let cathodic_end = outside[1]
let anodic_start = outside[2]
let anodic_end = outside[3]

echo "q_ca = $&q_ca"
echo "q_an = $&q_an"
echo "charge_error = $&charge_error"
echo "i_ca = $&i_ca"
echo "i_an = $&i_an"
echo "cathodic_start = $&cathodic_start"
echo "cathodic_end = $&cathodic_end"
echo "anodic_start = $&anodic_start"
echo "anodic_end = $&anodic_end"
.endc

.end
