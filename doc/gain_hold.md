# Gain hold and buffer

The gain hold samples the input diode's gate voltage while HOLD is low and
holds it while HOLD is high, and a buffer drives the gain units' gate line
from the held voltage (architecture section 2.3). Both phases of a pair then
see one gain term, whatever the input does between them, and the gate line
recovers from the charge that switching branches couple into it. This page
gives the circuit, its sizes, its budget with the figures of the gain_hold
bench, and the hand figures of droop and sampling charge.

## 1 Circuit

The circuit is drawn in src/urbane/templates/channel.spice.j2 and sized in
designs/channel.toml. Its parts are listed in the following table.

| Part              | Instances                       | Nets                                   |
|-------------------|---------------------------------|----------------------------------------|
| Sample switch     | Xhold_switch, PMOS              | IIN to held, gate HOLD, n-well on vg   |
| Compensation      | Xhold_comp, PMOS, half width    | held shorted, gate HOLD_b, n-well on vg |
| Hold capacitor    | Xhold_cap_0, cap_mim_m3_1       | held to VDD                            |
| HOLD driver       | Xinv_HOLD_p, _n                 | HOLD to HOLD_b                         |
| Buffer input pair | Xbuffer_in_held, _in_line, NMOS | gates on held and vg, tail buffer_t    |
| Buffer load       | Xbuffer_load_m, _o, PMOS mirror | diode at buffer_m, output vg           |
| Buffer tail       | Xbuffer_tail_0, _1, NMOS        | copies of the NMOS bias diode bias_n   |
| Added tail        | Xbuffer_boost_0 to _3, NMOS     | gates on bias_n, under Xbuffer_boost_switch on HOLD |

The gain units' gates moved from IIN to the line vg, a port of the unit
array of its own. The input diode stays on IIN, so it still carries
I_IN - M_O * I_O and matches the gain units in the array.

The sample switch is a PMOS, because the held voltage lies between 0.8 V and
1.5 V below VDD (the gain line of the gain_hold bench at the three corners,
signoff run signoff/channel.toml at commit 31ad91a). An NMOS switch with its
gate at VDD would have little drive there once body effect raises its
threshold. The compensation device has half the switch's width with its source
and drain on the hold node, and its gate on the inverted HOLD takes up the
channel charge that the switch releases.

The n-well of both devices is the buffered line vg and not VDD. Their p+
junctions on the hold node are then biased by the buffer's offset, which
with the sampling step makes up the offsets of section 4, 1.4 mV to 6.5 mV
at the three corners, and not by the 0.8 V to 1.5 V between the hold node
and VDD. With the well on VDD the hold node would drift by 543 uV over 16.5
clocks at 50 kHz (section 5, by hand), which is 0.94 % of the gain term at
50 nA and tt, past the budget. The well on vg has to be drawn as an n-well
of its own.

The hold capacitor runs from the hold node to VDD, so that the held
source-gate voltage of the units follows the supply. One instance of 30 um
by 30 um gives 1.82 pF with the kit's typical 2.0 fF/um2 and 0.19 fF/um, a
third of the 5.47 pF of the first release's three instances.

The buffer is a unity-gain follower with an NMOS input pair, whose common mode
at 3.0 V to 3.7 V leaves the tail and the mirror their headroom. Its load is
the gain line, 63 units of 6 um by 7 um, about 8 pF of gate capacitance by
hand (63 x 42 um2 x 2.94 fF/um2, Cox of section 6). When a phase turns its
gain branches on, their drains fall from VDD by about 1.4 V and kick the line
by 72 mV to 110 mV at tt (section 4). On the first release's schematic, with
the 2 uA tail alone, the line was still 0.43 % of the gain term away a quarter
clock later, at 2 uA and 200 kHz (the bench on the netlist of
test_buffer_without_added_tail_misses_the_settling_limit, tt). Four NMOS at
half the bias diode's length behind a switch on HOLD add about 8 uA while HOLD
is high. While HOLD is low, in the SHORT clocks and at idle, the buffer takes
2 uA. After extraction the first release's line settled more slowly than the
budget allows at 50 nA and 200 kHz, until the drain pull-ups of section 9.

## 2 Sizes

The sizes of designs/channel.toml are given in the following table.

| Group               | Device          | W (um) | L (um) | Count |
|---------------------|-----------------|--------|--------|-------|
| hold_switch         | pfet_g5v0d10v5  | 1.0    | 0.5    | 1     |
| hold_compensation   | pfet_g5v0d10v5  | 0.5    | 0.5    | 1     |
| hold_capacitor      | cap_mim_m3_1    | 30.0   | 30.0   | 1     |
| buffer_input        | nfet_g5v0d10v5  | 6.0    | 2.0    | 2     |
| buffer_load         | pfet_g5v0d10v5  | 4.0    | 4.0    | 2     |
| buffer_tail         | nfet_g5v0d10v5  | 2.0    | 4.0    | 2     |
| buffer_boost        | nfet_g5v0d10v5  | 2.0    | 2.0    | 4     |
| buffer_boost_switch | nfet_g5v0d10v5  | 4.0    | 0.5    | 1     |

Each tail copy matches the NMOS bias diode bias_n, which carries the
half-unit copy of ITH, 1 uA, and each added tail device carries about twice
that. The HOLD driver is one more pair of the select-driver inverters.

## 3 Bench

benches/gain_hold.sp runs one pulse pair at gain code 15, threshold and
offset code 0, into 10 kOhm, at 50 nA and 2 uA of input and at 50 kHz and
200 kHz. It starts in a SHORT clock with HOLD low and follows the clock
states of architecture section 3 with 20 ns delays and 5 ns edges. Each
voltage is taken to a share of the gain term by the input diode's DC gate
voltage at 1.01 times the input, per_percent. The figures are listed in the
following table.

| Figure         | Measure                                                          | Limit         |
|----------------|------------------------------------------------------------------|---------------|
| held_change    | gate line, mean over clock 4 to 5 against clock 20.5 to 21.5     | 0.25 % of the gain term |
| gate_settling  | gate line a quarter clock after an edge against just before it, edges at clocks 1, 2, 7, 8, 10, 11 and 31 | 0.1 % of the gain term |
| sampling_error | gate line at the cathodic centre against the diode's DC gate voltage, as a current | 1 % of the anodic full scale, 44 uA |

The limits are the budget of architecture section 2.3 and are held by the
own rows held_change, gate_settling and sampling_error of
signoff/channel.toml, each the worst of the four runs. Every run's figures
are printed too, with the input and clock in the name.

## 4 Results

The bench's figures in signoff run signoff/channel.toml at commit 31ad91a on
the extracted channel are given in the following table, each the worst of
its four runs.

| Figure              | tt       | ss_cold  | ff_hot   | Limit  |
|---------------------|----------|----------|----------|--------|
| held_change (%)     | 0.0024   | 0.0017   | 0.038    | 0.25   |
| gate_settling (%)   | 0.068    | 0.056    | 0.070    | 0.1    |
| sampling_error (%)  | 0.736    | 0.580    | 0.951    | 1.0    |

sampling_error at ff_hot takes 95 % of its limit. The first release's
extracted channel, with three capacitors and a 10 um buffer input pair, gave
0.723 % there, 0.00049 % to 0.011 % of held change and 0.033 % to 0.049 %
of settling, so the held change grew about threefold with a third of the
capacitance. On the first release's channel gate_settling missed after
extraction until each DAC branch took a drain pull-up (section 9), and on
its schematic, with the added tail at L = 4 um, the same bench gave
0.0040 %, 0.00064 % and 0.0143 % (sign-off run of the landing of the gain
hold).

The runs' own figures at tt on the extracted channel, from the same
sign-off run, are given in the following table. The offset is the gate line
at the cathodic centre less the input diode's DC gate voltage, and so holds
the sampling step and the buffer's offset together.

| Input, clock   | gate (V) | per_percent (uV) | offset (uV) | kick (mV) | gate_settling (%) |
|----------------|----------|------------------|-------------|-----------|-------------------|
| 50 nA, 50 kHz  | 3.491    | 578              | -4030       | 71.6      | 0.0180            |
| 50 nA, 200 kHz | 3.491    | 578              | -4031       | 71.6      | 0.0681            |
| 2 uA, 50 kHz   | 3.133    | 1947             | -2099       | 110.3     | 0.0051            |
| 2 uA, 200 kHz  | 3.133    | 1947             | -2100       | 110.3     | 0.0204            |

At ss_cold and ff_hot the offsets are -2599 uV and -6507 uV at 50 nA, and
-1433 uV and -3031 uV at 2 uA, and the offset at 2 uA sets sampling_error.
At tt they are 3.7 and 4.8 times those of the first release's schematic,
-1094 uV at 50 nA and -440 uV at 2 uA, which had three capacitors and the
10 um input pair. No run here parts the sampling step from the buffer's
offset, nor the sizing's share from the extraction's.

The pulse bench holds the same design at system level. Its own rows
moving_input_balance and low_input_balance, and offset_change_balance,
are given in doc/pulse.md and doc/layout.md.

## 5 Droop

The hold node loses charge only through the p+ junctions of the sample switch
(its source) and of the compensation device (source and drain), three in
all. The schematic devices carry no drawn diffusion, so the kit's model
gives each junction the simulator's least conductance, gmin = 1e-12 S, and
no saturation current until extraction gives the diffusion areas. The
droop over the 16.5 clocks between the phase centres at 50 kHz, 330 us, is

    dV = 3 * gmin * V_R * t / C_hold

At the test point of tests/cases/hold_droop.sp, with the well on VDD at
4.5 V and the hold node at 3.5 V (V_R = 1 V), this is
3 * 1e-12 * 1 V * 330 us / 1.82 pF = 543 uV with the one capacitor. With
the first release's three capacitors, 5.47 pF, the hand figure was 181 uV
and the deck gave 183 uV at tt both at 37 C and at 125 C. No run here has
measured the deck with one capacitor. test_droop_against_hand builds the
deck with the sizing's count of capacitors and holds the two within 5 %.

In the channel the well sits on vg, and V_R is the buffer's offset. At
50 nA and tt the gate line sits 4.03 mV below the diode's gate voltage
(section 4), so the three junctions carry 12 fA, and the node moves by
2.2 uV over the 330 us, 0.0038 % of the gain term. The bench's held_change
at tt, 0.0024 % or 1.4 uV, is of the same order and lies within the
solver's tolerance on the node (reltol 1e-5 of 3.5 V, 35 uV). At ff_hot it
reads 0.038 %, or 27 uV, against 3.5 uV by the same hand sum at that
corner's offset of 6.5 mV. The drawn diffusions add their saturation
current after extraction, at the same small bias and largest at 125 C,
and the figure still lies within the solver's tolerance.

## 6 Sampling charge

When HOLD rises the switch releases its channel charge and couples the gate
edge through its overlap capacitance. With equal capacitance on both sides,
each side takes half of the channel charge and its own overlap share.

    Q_ch  = W * (L - 2 * dlc) * Cox * (V_held - |V_th|)
    dV    = (Q_ch / 2 + cgso * W * VDD) / C_hold

The kit's tt bin for W = 1 um, L = 0.5 um gives toxe = 11.75 nm
(Cox = 2.94 fF/um2), dlc = 45 nm, cgso = 0.194 fF/um and a binned
|V_th| of 0.948 V. At V_held = 3.5 V, Q_ch = 3.08 fC, and
dV = (1.54 fC + 0.87 fC) / 1.82 pF = 1.32 mV with the one capacitor.
tests/cases/hold_sampling.sp puts the switch alone between two hold
capacitors at 3.5 V with its well on 3.5 V and raises the gate in 5 ns.
With the first release's three capacitors a side, 5.47 pF, it gave 452 uV
at tt and 37 C against 441 uV by hand. No run here has measured the deck
with one capacitor a side. test_sampling_charge_against_hand builds it with
the sizing's count and holds the two within 20 %.

In the channel the compensation device takes up most of this charge, and the
input side is the diode, not a second capacitor. The sampling step and the
buffer's offset together are the offsets of section 4. They scale both
phases alike and cost amplitude, not balance. At 50 nA and tt, 4.03 mV is
7.0 % of a 0.75 uA gain term, 0.12 % of the anodic full scale, and at 2 uA,
2.10 mV is 1.08 % of a 30 uA gain term, 0.74 % of the anodic full scale,
the bench's sampling_error at tt.

## 7 Current

With HOLD low the buffer takes its two tail copies, 2 uA, which the idle
bench counts in the SHORT state (doc/supply_benches.md). While HOLD is high,
in clocks 0 to 31, the added tail brings it to about 10 uA. The hold itself takes no
static current.

## 8 Tests

The tests of the gain hold are listed in the following table.

| Test                                      | Holds                                                                 |
|-------------------------------------------|-----------------------------------------------------------------------|
| test_netlist, gain hold tests             | switch, compensation, capacitors and follower wiring, the gain units on vg, no net named like a port in another case |
| test_droop_against_hand, 37 C and 125 C   | section 5, hand against hold_droop.sp within 5 %                      |
| test_sampling_charge_against_hand         | section 6, hand against hold_sampling.sp within 20 %                  |
| test_clean_channel_meets_the_budget       | every gain_hold figure within its limit at tt                         |
| test_leak_either_side_of_the_held_change_limit | a leak onto the hold node sized by hand for 1.1 and 0.9 times the limit reads within 5 % of it, on its side |
| test_buffer_without_added_tail_misses_the_settling_limit | the buffer without its added tail reads past the settling limit |
| test_feedback_offset_of_both_signs        | a 2 mV offset in the buffer's feedback, of either sign, reads within 5 % of its hand share of the full scale |
| test_channel_without_a_gain_line_fails    | a channel whose gate line is not vg gives no figures                  |
| test_input_held_moving_keeps_balance      | the moving input of the second review's case 2 on the pulse bench at tt |

## 9 Settling after extraction

This section is the first release's, unit 6 um by 6 um with three hold
capacitors. After extraction its gate line settled more slowly at 50 nA and
200 kHz. A quarter clock after the cathodic branches switched off, the line
was still about 260 uV (tt) from its value before the edge. The attempts
are given in the following table, each measured with benches/gain_hold.sp
on the first release's channel extracted by signoff run
signoff/channel.toml --only drc,lvs,pex.

| Attempt                                                         | gate_settling, tt | ff_hot   |
|-----------------------------------------------------------------|-------------------|----------|
| First layout, added tail of four copies at L = 4 um             | 0.46 %            | 0.65 %   |
| IIN line run only from the input diode up, not in every column  | 0.53 %            | not run  |
| Eight added tail copies                                         | not run, LVS fails: the gain_hold generator then leaves one capacitor's VDD plate unjoined | |
| Added tail at L = 2 um, about 8 uA                              | 0.23 %            | 0.30 %   |
| Added tail at L = 1 um                                          | not run, LVS of gain_hold fails | |
| Drain pull-up on every DAC branch, added tail at L = 2 um (kept) | 0.042 %          | 0.049 %  |

Probing the extracted run at tt found the cause. When a phase ends, the
select pairs open and leave the unit drains of each branch with no path but
the branch's own units, which charge the drain line up to VDD with their
unit current. At 50 nA a unit the weight-4 gain branch took about half a
clock to rise from 3.0 V to 4.5 V. The drain line's wire coupling to vg,
about 10 fF a branch in the extraction, and the units' gate-drain overlap
carry that slope onto vg as a current of a few nA, which the buffer can
only hold at an offset of that current over its transconductance. The
sample node held still (3 uV), so the hold itself was not the cause. At
2 uA the drains rise forty times faster, which is why that input settled.

Each DAC branch now ends in a drain pull-up in the code select block, a
series pair of PMOS switches from the unit drains to VDD with gates on CATH
and ANOD (group pullup_switches, 1 um by 0.5 um). It conducts only while
neither phase is on, so the drains reach VDD within nanoseconds of a phase
end, and the kick that remains on vg decays with the buffer's own time
constant. In a phase one switch of the pair is off, with VDD less the drain
voltage across it. The last row of the table comes from benches/gain_hold.sp
run at tt, 37 C, and at ff, 125 C, with the kit's corner sections and
nominal passives. The adopted channel keeps the pull-ups, and its sign-off
figures are in section 4.
