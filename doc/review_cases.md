# Review cases 1 to 3, simulated

The second review raised three cases by reading only. Each case runs here as
the shortest deck that shows it, in tests/cases, and
tests/test_review_cases.py runs every deck and holds its figures. Decks with
transistor models drive the rendered channel schematic at tt, 37 C and 4.5 V.
Every deck figure of this page is of the first release's channel, unit 6 um by
6 um, source switches 4 um and return switches 2.1 um, and no run here has
measured the decks again at the adopted sizing. The verdicts are summarised in
the following table.

| Case                                | Deck and run                   | Figure                               | Review's figure | Verdict |
|-------------------------------------|--------------------------------|--------------------------------------|-----------------|---------|
| 1 Codes change between the phases   | review_codes.sp, schematic, tt | 95.4 % imbalance                     | 95 %            | holds   |
| 2 Input moves between the phases    | review_input.sp, schematic, tt | 2.74 % at 200 kHz, 11.3 % at 50 kHz  | 2.7 %, 11 %     | holds   |
| 3 One SHORT clock leaves a residual | review_short.sp, behavioural   | 42.8 % overshoot at the anodic start | 40 %            | holds   |

## 1 Codes changed between the phases

review_codes.sp drives the channel schematic on the full load for clocks 0 to
31 at 200 kHz from a discharged load, with the edge order of section 3 at 30 ns
delays and 10 ns ramps. The cathodic phase runs at full scale, and one delay
after the start of a chosen clock the codes change to threshold code 1 and gain
code 0. The charges over the windows of architecture section 8.1 are given in
the following table (review_codes.sp, tt, 37 C, 4.5 V, the first release's
schematic).

| Codes change at                          | q_ca     | q_an      | Residual  | Imbalance |
|------------------------------------------|----------|-----------|-----------|-----------|
| Clock 8, the first that section 3 allows | 4.394 nC | 0.2005 nC | 4.194 nC  | 95.4 %    |
| Clock 32, SHORT, past the run            | 4.394 nC | 4.395 nC  | -0.001 nC | -0.03 %   |

The case holds. The code limits of section 3 allow a change in clock 8, where
CATH and ANOD are low and ANOD rises two clocks later, and the anodic phase
then returns only 0.2 nC of the 4.4 nC that the cathodic phase delivered.

The loader must keep a completed frame and transfer it to the patient register
only at the start of the SHORT clock, and the code limit of section 3 becomes a
change at the start of the SHORT clock only. The codes are then stable through
clocks 32 and 0 before CATH rises, which meets the one-clock limit, and with
several channels every channel changes between its own pulse pairs, because
SHORT follows the last channel. The stimuli writer must reject a code edge at
any other clock. urbane.stimuli now models that loader, and
tests/test_review_cases.py runs the case at the first change that the model
allows, which is clock 32, where the balance holds.

## 2 Input current moving between the phases

review_input.sp takes DC operating points of the channel schematic into 10 kOhm
at threshold code 7 and gain code 15. The input is a 100 Hz sine from 0 to 2 uA
at mid-swing, taken at the two phase centres, which lie 16.5 clocks apart (82.5
us at 200 kHz, 330 us at 50 kHz). The figures are given in the following table
(review_input.sp, tt, 37 C, 4.5 V, the first release's schematic), each
imbalance being the larger magnitude of a rising and a falling input.

| Input                 | Step between the phase centres | Imbalance |
|-----------------------|--------------------------------|-----------|
| Held at 1 uA          | none                           | -0.03 %   |
| 100 Hz, 200 kHz clock | 0.052 uA                       | 2.74 %    |
| 100 Hz, 50 kHz clock  | 0.207 uA                       | 11.3 %    |

The anodic amplitude at 1 uA input is 29.0 uA. The case holds. The input term
scales with the input frequency and swing, so by these figures a full-swing
input reaches the 1 % limit near 37 Hz at 200 kHz and near 9 Hz at 50 kHz,
inside the band of head motion.

The channel must hold the gain DAC's gate voltage from clock 0 through clock
31, sampled in clock 0. An error made at sampling scales both phases alike and
costs amplitude only, but droop between the phase centres costs balance. At
gm/I of 5 /V (section 4.2) a droop of 4 mV over 16.5 clocks moves the gain unit
current by 2 %, which spends the whole 1 % at gain code 15, so the hold must be
sized for well under that at 125 C and 50 kHz. The buffer that section 2.3 asks
for on the gain gate line is a natural place for the hold. The pulse bench must
add a moving-input case, a 100 Hz full-swing input at 50 kHz and 200 kHz at
threshold code 7 and gain code 15, held to the charge-error row. The channel
now has that hold (doc/gain_hold.md), and review_input.sp holds HOLD low, so
it keeps showing the channel that follows its input. The held channel runs
the case on the pulse bench (section 4).

## 3 Residual left by one SHORT clock

review_short.sp is a behavioural channel on the full load at threshold code 1
and 200 kHz. Ideal DAC currents of 8 uA and 2 uA times 1 plus or minus
ratio_error follow the state table. Ideal switches carry the on resistance of
the first release's schematic devices at tt, 37 C and 10 mV (return 900 Ohm,
short 940 Ohm, source 470 Ohm, dummy 1.9 kOhm), and the edges keep the order
of section 3 at the 50 ns limit. Scaled as 1 / W to the adopted return and
source switches, 2.8 um and 3 um, the first two would be about 675 Ohm and 627
Ohm. The short and dummy switches keep their sizes, and the settled voltage
rests on the load and the short pair. Two one-cycle runs give the cycle map,
whose fixed point is the settled capacitor voltage, and a third run from that
voltage measures the overshoot at both drive starts. A 300-cycle run from a
discharged load agrees with the map within 0.09 %, and a settled cycle returns
to its start within 0.0002 %.

With the case's 3 % anodic excess and one SHORT clock, a cycle removes 0.48 %
of the capacitor voltage, which settles at 12.4 mV at the end of SHORT. In
clock 11 the anodic start then drives 0.88 uA in the cathodic direction, an
overshoot of 42.8 %. The case holds. A 3 % anodic deficit, the other sign,
settles at the same voltage reversed and gives 13.0 % at the cathodic start in
clock 2, which the case does not name.

The overshoot against the SHORT length is given in the following table for the
case's 3 % and for 4.4 %, the three-sigma ratio error at threshold code 1 at ss
-40 C (3 times 1.3 % times the square root of 1.25, section 4.2). Each
overshoot is the worse of the two signs (review_short.sp, ratio_error 0.03 and
0.044).

| SHORT clocks | Settled voltage, 3 % | Anodic start, 3 % | Cathodic start, 3 % | Anodic start, 4.4 % | Cathodic start, 4.4 % |
|--------------|----------------------|-------------------|---------------------|---------------------|-----------------------|
| 1            | 12.4 mV              | 42.8 %            | 13.0 %              | 65.6 %              | 19.1 %                |
| 2            | 6.50 mV              | 18.5 %            | 6.8 %               | 30.5 %              | 10.0 %                |
| 3            | 4.40 mV              | 9.8 %             | 4.6 %               | 18.0 %              | 6.8 %                 |
| 4            | 3.32 mV              | 5.4 %             | 3.5 %               | 11.6 %              | 5.1 %                 |
| 5            | 2.66 mV              | 2.7 %             | 2.8 %               | 7.7 %               | 4.1 %                 |
| 6            | 2.22 mV              | 0.9 %             | 2.3 %               | 5.1 %               | 3.4 %                 |
| 7            | 1.90 mV              | 0 %               | 2.0 %               | 3.2 %               | 2.9 %                 |
| 8            | 1.67 mV              | 0 %               | 1.7 %               | 1.8 %               | 2.6 %                 |
| 64           | 0.186 mV             | 0 %               | 0.19 %              | 0 %                 | 0.29 %                |

The suggested fix works. Eight SHORT clocks bring both starts to 2.6 % or less
at both ratios. The least length is 5 clocks at 3 %, and also at 3.35 %, the tt
three-sigma ratio (review_short.sp, ratio_error 0.0335), and 7 clocks at 4.4 %.
Eight clocks leave room within the 5 % limit for the 0.8 % to 1.1 % of switch
charge that design review R1 found at threshold code 1.

The sequencer must hold SHORT for 8 clocks a cycle, so the ring of section 3
grows by 7 clocks and a one-channel cycle has 40. The pulse bench must run
threshold code 1 from the settled capacitor voltage at the ss three-sigma ratio
error of both signs, and not only from a discharged load. Its .ic sets the
capacitor to that voltage and both electrodes to 0 V, the state at the end of
SHORT. Setting E1 to the capacitor voltage instead leaves out 10 pF of charge
sharing a cycle, and in a variant of review_short.sp it put the settled voltage
2 % high. The clock scales the phase charge and the SHORT time alike, so the
settled voltage stays about the same at 50 kHz, but the cathodic phase then
cancels four times as much of it before the anodic start, which makes 200 kHz
the worse clock.

The review of the revision (design review V1 and V3) then found 8 clocks too
few after a code change from full scale, and the sequencer now rests in SHORT
for the 64 clocks of the other two slots of a 96-clock ring. The deck's row
for 64 clocks comes from the same cycle map. Its settled voltage agrees within
4.5 % and 4.7 % with the hand formula that sets the start of the pulse bench's
residual runs, 0.194 mV and 0.285 mV (doc/pulse.md, section 3).

## 4 Tests

tests/test_review_cases.py renders the channel, runs the three decks in five
ngspice runs and the four moving-input runs of the pulse bench at tt. It
holds each case's claimed figure within a band, the fixes of cases 1 and 3 at
the sequencer's clock 32 and 64 SHORT clocks, the cycle map of case 3 against
its long run, and its settled voltage at 64 clocks against the hand formula.
test_input_held_moving_keeps_balance holds the charge error of the held
channel's moving-input runs, rising and falling at 50 kHz and 200 kHz, to
1 %. It replaces the strict xfail test_input_moving_keeps_balance, whose
listed miss urbane:case:input_not_held left signoff/pending with the gain
hold. In signoff run signoff/channel.toml at commit 31ad91a these runs give
0.046 % at most at tt on the extracted channel, and 0.051 % at most over
the three corners (doc/pulse.md, section 6).
