# Pulse bench and stimuli

The pulse bench drives the channel through whole biphasic pulse pairs on the
electrode load and prints the charge-balance and overshoot figures of
architecture section 8.1. Its control and code inputs come from Python models
of the token sequencer and the patient-settings loader of section 3, written
as PWL files that state their limits. This page describes the models, the
bench, its runs and its figures on the extracted channel.

## 1 Stimuli

### 1.1 Sequencer

src/urbane/stimuli.py models three 32-bit slot registers chained into one
96-bit shift register. Its input takes the NOR of every bit but the last, so
the ring runs 96 states a cycle and a lost token comes back in the next clock.
A NOR over all 96 bits, as section 3 words it, would add a 97th state with no
token, which the model leaves out. A doubled token falls off the end within
one cycle, because no new token enters while any other bit is high. The
channel runs the state table of section 3 in the 32 clocks of its slot, with
HOLD high, and rests in SHORT (DUM, RET2 and SHORT high) for the 64 clocks of
the other slots. At power-up the ring is empty, so the first token arrives one
clock later and starts the channel's clock 0.

### 1.2 Loader

The loader shifts the serial line one bit a clock into a data register of 64
zeros, the start sequence, 30 data bits and the stop sequence. LOAD-DATA is
high only in a clock in which the far end holds the start sequence behind 64
zeros and the input end holds the stop sequence. A frame register takes the
data at the next edge, and the patient register takes the frame register at
the edge that starts the channel's clock 32. A frame completed in clock 8
therefore reaches the codes at clock 32 and not before, and both phases of a
pair run at one set of codes. At power-up every register is zero. The model
shifts at the sequencer's clock, which section 3 leaves open.

### 1.3 PWL writer

Each run of benches/pulse.toml gives its codes, the clock, the control edge
time and the three delays of section 3. urbane.stimuli schedules the frames
from power-up, so that each later setting completes in a chosen clock of the
pair before it, runs the models clock by clock, and checks that every pair ran
at the codes asked for. It then writes one file a run into build/stimuli, with
a linear ramp for every level change, centred on the 50 % crossing, whose 10
to 90 % time is the edge time. The edges follow the order of section 3, which
the following table gives for a drive start and a drive end.

| Edge        | At the clock edge | After d1         | After d1 + d2 | After d1 + d2 + d3 |
|-------------|-------------------|------------------|---------------|--------------------|
| Drive start | new return closes | old return opens | source closes | DUM opens          |
| Drive end   |                   |                  | DUM closes    | source opens       |

From the source closing to DUM closing, and from DUM opening to the source
opening, each phase then lasts exactly its clocks. HOLD rises at the clock-0
edge and falls at the clock-32 edge, and the code inputs change only at the
clock-32 edge. The writer refuses a clock outside 50 kHz to 200 kHz, an edge
outside 5 ns to 20 ns, a delay outside 20 ns to 50 ns, fewer than 64 SHORT
clocks between two sequences, a HOLD edge or a code edge at any other clock,
and a settings file that is missing or cannot be read. Each refusal names the
limit. Every file's header says that urbane.stimuli generated it from
benches/pulse.toml and lists the limits table of section 3.

## 2 Bench

benches/pulse.sp runs one stimulus file. The load is 10 kOhm in series with
100 nF, a 0 V source in series senses the load current, and each electrode has
10 pF to ground. The overshoot figures hold with this capacitance at each
electrode, which stands for the pad, its ESD and the lead. With less, the
overshoot grows. The row fails at threshold code 1 at ss_cold with 3 pF per
electrode, and with 1 pF at full scale at ss_cold and at threshold code 1 at
every corner. Every run starts in the SHORT state with HOLD low, from the
capacitor voltage that the stimulus file sets (.ic, both electrodes at 0 V),
and goes on through clocks 0 to 31 of each pair. The stimulus drives the
channel's HOLD input, so the operating point defines the hold node. The input
is a sine source whose swing is zero except in the moving-input runs. The transient
prints every two-hundredth of a clock and steps a twentieth of a clock at
most, so a 50 kHz run takes no more steps than a 200 kHz one. The solver runs
gear at reltol 1e-5 (section 5).

urbane pulse runs every run of one bench's groups in its own folder, one
ngspice thread a run. signoff/channel.toml holds three such benches, so that a
planted fault on a row of one bench runs that bench's runs and no others. The
bench pulse runs the groups full_scale, threshold_code_1 and residual,
pulse_change runs code_change, offset_change and their reference runs, and
pulse_input runs moving_input and low_input. Under signoff it takes the model header, the netlist and
the run folder from the environment; with --corner and --temp it runs a kit
section itself. A missing stimulus file, or one that differs from what the
settings give now, fails the bench before it runs.

## 3 Runs

The runs of benches/pulse.toml are given in the following table. Every run is
at 200 kHz unless its name gives 50 kHz, and its three delays of section 3
are set alike. The residual
runs start from the capacitor voltage that pairs leave after they have
settled, at a phase ratio error of plus or minus 4.4 % (the ss three-sigma
ratio at threshold code 1) with 64 SHORT clocks between them. The code-change
runs start from the settled full-scale voltage at plus or minus 0.9 %, the
three-sigma full-scale ratio.

| Run                      | Group            | Codes T, G, O          | Edge  | Delays | Input   | Start     |
|--------------------------|------------------|------------------------|-------|--------|---------|-----------|
| full_scale_e5_d20        | full_scale       | 7, 15, 0               | 5 ns  | 20 ns  | 2 uA    | 0         |
| full_scale_e5_d50        | full_scale       | 7, 15, 0               | 5 ns  | 50 ns  | 2 uA    | 0         |
| full_scale_e20_d20       | full_scale       | 7, 15, 0               | 20 ns | 20 ns  | 2 uA    | 0         |
| full_scale_e20_d50       | full_scale       | 7, 15, 0               | 20 ns | 50 ns  | 2 uA    | 0         |
| threshold_code_1_e5_d20  | threshold_code_1 | 1, 0, 0                | 5 ns  | 20 ns  | 2 uA    | 0         |
| threshold_code_1_e5_d50  | threshold_code_1 | 1, 0, 0                | 5 ns  | 50 ns  | 2 uA    | 0         |
| threshold_code_1_e20_d20 | threshold_code_1 | 1, 0, 0                | 20 ns | 20 ns  | 2 uA    | 0         |
| threshold_code_1_e20_d50 | threshold_code_1 | 1, 0, 0                | 20 ns | 50 ns  | 2 uA    | 0         |
| residual_plus            | residual         | 1, 0, 0                | 5 ns  | 50 ns  | 2 uA    | +0.285 mV |
| residual_minus           | residual         | 1, 0, 0                | 5 ns  | 50 ns  | 2 uA    | -0.285 mV |
| code_change_plus         | code_change      | 7, 15, 0 then 1, 0, 0  | 5 ns  | 50 ns  | 2 uA    | +1.28 mV  |
| code_change_minus        | code_change      | 7, 15, 0 then 1, 0, 0  | 5 ns  | 50 ns  | 2 uA    | -1.28 mV  |
| offset_change            | offset_change    | 1, 15, 0 then 1, 15, 7 | 5 ns  | 50 ns  | 0.15 uA | 0         |
| code_reference           | reference        | 1, 0, 0                | 5 ns  | 50 ns  | 2 uA    | 0         |
| offset_reference         | reference        | 1, 15, 7               | 5 ns  | 50 ns  | 0.15 uA | 0         |
| moving_input_200k_rising | moving_input     | 7, 15, 0               | 5 ns  | 20 ns  | 0 to 2 uA | 0       |
| moving_input_200k_falling | moving_input    | 7, 15, 0               | 5 ns  | 20 ns  | 0 to 2 uA | 0       |
| moving_input_50k_rising  | moving_input     | 7, 15, 0               | 5 ns  | 20 ns  | 0 to 2 uA | 0       |
| moving_input_50k_falling | moving_input     | 7, 15, 0               | 5 ns  | 20 ns  | 0 to 2 uA | 0       |
| low_input_200k           | low_input        | 0, 15, 0               | 5 ns  | 20 ns  | 50 nA   | 0         |
| low_input_50k            | low_input        | 0, 15, 0               | 5 ns  | 20 ns  | 50 nA   | 0         |

A code-change run has two pairs. The frame of the second setting completes in
clock 8 of the first pair and the codes change at its clock 32, and the bench
measures the second pair. Its amplitude is held against code_reference, a
copy of threshold_code_1_e5_d50 in the pulse_change bench, for the code change
and against offset_reference for the offset change. The start voltage comes from the hand formula v = a dV / (1 - a), where dV is the
ratio error times the anodic charge over 100 nF and a = exp(-64 T / (R C)),
with R the load and both short switches (11.88 kOhm). Each run prints it as
RUN_start_mv.

A moving-input run draws 1 uA plus a 1 uA sine at 100 Hz out of IIN (second
review, case 2). The sine crosses mid-swing, rising or falling, midway between
the phase centres of the pair (clock 12.75), where its slope is steepest.
Between the phase centres it moves by 0.052 uA at 200 kHz and by 0.21 uA at
50 kHz, which the gain hold must keep out of the gain term. The low-input
runs hold the gain gate line at 50 nA of diode current (design review R3).

## 4 Figures

The bench prints these figures for the measured pair of every run, as section
8.1 defines them.

| Figure                                                 | Unit | Definition                                             |
|--------------------------------------------------------|------|--------------------------------------------------------|
| q_ca                                                   | nC   | load charge over clocks 1 to 9                         |
| q_an                                                   | nC   | load charge over clocks 10 to 31                       |
| charge_error                                           | %    | (q_ca - q_an) / q_ca                                   |
| i_ca, i_an                                             | uA   | mean load current over clocks 3 to 6 and 12 to 30      |
| cathodic_start, cathodic_end, anodic_start, anodic_end | %    | overshoot at the drive edges of clocks 2, 7, 11 and 31 |

Overshoot at an edge is the excursion of the load current, over the clock that
the edge starts, outside the band between the settled values before and after
it, each the mean over the second half of its clock, as a share of the phase's
amplitude. A spike above the amplitude at the end of a phase therefore counts
(design review L1). An edge whose settled step is under half the amplitude is
not found, and the run then prints nothing and fails.

urbane pulse then prints the figures of the rows, each with the run and edge
that set it. The rows on them are given in the following table.

| Row                     | Figure                  | Limit       | Runs                                                  |
|-------------------------|-------------------------|-------------|-------------------------------------------------------|
| charge_balance          | charge_error            | at most 1 % | full_scale, magnitude, worst run                      |
| overshoot               | overshoot               | at most 5 % | full_scale, threshold_code_1 and residual, worst edge |
| residual_overshoot      | residual_overshoot      | at most 5 % | residual, worst edge                                  |
| code_change_balance     | code_change_error       | at most 1 % | code_change, magnitude                                |
| code_change_overshoot   | code_change_overshoot   | at most 5 % | code_change, worst edge                               |
| code_change_amplitude   | code_change_amplitude   | at most 1 % | code_change against its reference, i_ca and i_an      |
| offset_change_balance   | offset_change_error     | at most 1 % | offset_change, magnitude                              |
| offset_change_overshoot | offset_change_overshoot | at most 5 % | offset_change, worst edge                             |
| offset_change_amplitude | offset_change_amplitude | at most 1 % | offset_change against offset_reference                |
| moving_input_balance    | moving_input_error      | at most 1 % | moving_input, magnitude                               |
| low_input_balance       | low_input_error         | at most 1 % | low_input, magnitude                                  |

charge_balance and overshoot are the specification's rows. The others are the
project's own, in signoff/channel.toml. q_ca and q_an are those of
full_scale_e5_d20. The bench also prints moving_input_overshoot and
low_input_overshoot, the worst edge of those groups, which no row holds
(section 6).

## 5 Solver tolerance

At ngspice's default reltol of 1e-3, gear gave up to 0.99 % of overshoot on an
ideal stand-in whose load current cannot overshoot (tests/cases/pulse_standin.sp,
full_scale_e5_d20). The step after each edge jumped past the load's 100 ns
time constant. The same runs were repeated with four settings of the bench
on the first release's channel schematic, unit 6 um by 6 um, and the
figures are given in the following table (urbane.spice.run of
benches/pulse.sp with the settings changed, tt, 37 C, 4.5 V). The reference
holds reltol at 1e-5 and the largest step at a four-hundredth of the clock.
No run here has repeated the comparison on the adopted channel.

| Run, figure                           | reltol 1e-3  | reltol 1e-4  | reltol 1e-5  | Reference  |
|---------------------------------------|--------------|--------------|--------------|------------|
| Stand-in, cathodic_start              | 0.986 %      | 0.086 %      | 0.009 %      |            |
| full_scale_e5_d20, anodic_start       | 0.929 %      | 0.088 %      | 0.009 %      | 0.000 %    |
| full_scale_e5_d20, charge_error       | -0.021 %     | -0.028 %     | -0.029 %     | -0.029 %   |
| threshold_code_1_e5_d50, anodic_start | 0.904 %      | 0.526 %      | 0.812 %      | 0.863 %    |
| threshold_code_1_e5_d50, anodic_end   | 0.088 %      | 0.088 %      | 0.217 %      | 0.220 %    |
| residual_minus, cathodic_start        | 1.104 %      | 1.095 %      | 1.087 %      | 1.087 %    |
| Time of one run                       | 2.1 to 2.4 s | 2.7 to 2.9 s | 4.6 to 5.1 s | 15 to 18 s |

The bench runs at reltol 1e-5, which stays within 0.06 % of the reference in
every figure of the table, at a third of its time. The first figures of this
bench, at the default, read the full-scale overshoot 0.9 % high.

## 6 Results after extraction

signoff run signoff/channel.toml at commit 31ad91a ran the three benches on
the extracted channel, with its gain hold, at the three corners of
signoff/channel.limits.toml. The figures of the rows are given in the
following table, each with the run that set it.

| Row figure              | tt, 37 C                               | ss_cold, -40 C                          | ff_hot, 125 C                        |
|-------------------------|----------------------------------------|-----------------------------------------|--------------------------------------|
| charge_error            | 0.036 %, full_scale_e5_d20             | 0.063 %, full_scale_e5_d20              | 0.041 %, full_scale_e5_d50           |
| q_ca, q_an              | 4.427, 4.429 nC                        | 4.424, 4.422 nC                         | 4.436, 4.438 nC                      |
| overshoot               | 2.59 %, residual_plus, anodic start    | 3.50 %, residual_minus, anodic end      | 3.09 %, residual_plus, anodic start  |
| residual_overshoot      | 2.59 %                                 | 3.50 %                                  | 3.09 %                               |
| code_change_error       | 0.106 %, code_change_minus             | 0.098 %, code_change_minus              | 0.121 %, code_change_minus           |
| code_change_overshoot   | 3.41 %, code_change_plus, anodic start | 3.76 %, code_change_minus, anodic end   | 4.11 %, code_change_plus, anodic start |
| code_change_amplitude   | 0.001 %                                | 0.001 %                                 | 0.001 %                              |
| offset_change_error     | 0.096 %                                | 0.091 %                                 | 0.113 %                              |
| offset_change_overshoot | 2.09 %, anodic start                   | 2.49 %, anodic end                      | 2.44 %, anodic start                 |
| offset_change_amplitude | 0.000 %                                | 0.000 %                                 | 0.000 %                              |
| moving_input_error      | 0.046 %, moving_input_50k_rising       | 0.048 %, moving_input_50k_rising        | 0.051 %, moving_input_50k_rising     |
| low_input_error         | 0.110 %, low_input_50k                 | 0.123 %, low_input_50k                  | 0.181 %, low_input_50k               |

The charge error at the two delay limits and the worst edge of the full-scale
and threshold-code-1 runs are given in the following table (the same run).

| Corner  | charge_error, 5 ns, 20 ns delays | charge_error, 5 ns, 50 ns delays | Worst edge, full scale        | Worst edge, threshold code 1  |
|---------|----------------------------------|----------------------------------|-------------------------------|-------------------------------|
| tt      | -0.036 %                         | -0.035 %                         | 0.07 %, e5_d20 cathodic start | 2.39 %, e5_d50 anodic start   |
| ss_cold | +0.063 %                         | +0.055 %                         | 0.17 %, e5_d20 cathodic start | 3.40 %, e5_d20 anodic end     |
| ff_hot  | -0.039 %                         | -0.041 %                         | 0.08 %, e5_d20 cathodic start | 2.81 %, e5_d50 anodic start   |

Every row is met with 10 pF from each electrode to ground (section 2). The
overshoot row at ss_cold, 3.50 %, is set by the spike at the end of the anodic
phase of threshold code 1 in residual_minus, and the code-change overshoot at
ff_hot, 4.11 %, takes 82 % of its limit. On the first release's extracted
channel, source switches 4 um and return switches 2.1 um, the overshoot row
read 1.21 % to 1.62 % and the code-change overshoot 2.34 % (its sign-off run,
doc/layout.md of that release).

The gain hold's history on the first release's schematic is kept here.
Before the gain hold, the offset change left the second pair 2.7 % to 4.2 %
out of balance, because at 150 nA input and offset code 7 the input diode
carries 10 nA and its gate line recovered slowly after the gain units
switched (design review R3). With the buffer on that line the error fell to
0.06 % to 0.08 %, and the full-scale error at ss_cold from 0.037 % to
0.002 %. The moving input gave 2.74 % and 11.3 % of imbalance without the
hold at tt (doc/review_cases.md), and 50 nA at gain code 15 gave 1.86 % at
ss_cold without the buffer. On the adopted extracted channel these errors
are 0.091 % to 0.113 % for the offset change, 0.046 % to 0.051 % for the
moving input and 0.110 % to 0.181 % at 50 nA.

The low-input runs show the largest overshoot of the bench, 9.12 % at tt,
7.72 % at ss_cold and 10.38 % at ff_hot, all at the anodic start of
low_input_200k, against 4.21 % to 5.14 % on the first release's schematic.
The anodic amplitude there is 0.83 uA, well below the 2 uA of threshold
code 1, the least amplitude that the overshoot row names. On the first
release's schematic the excursion came in the first 30 ns of the clock,
while the return switches change and before the source switch closes, so
it is switch charge against that small current. No row holds it. The
moving-input runs overshoot by 0.13 % at most.

The run times that follow are of the first release's channel. The bench
ran 21 runs a corner. In .ci/run on a clean clone, held to two cores by
taskset, it took 106 s at tt, 106 s at ss_cold and 91 s at ff_hot,
tt and ss_cold side by side (from the times of the run's files), and the
whole of .ci/run 11 min 57 s.

The runs now fall into three benches of 10, 5 and 6 runs a corner, and every
ngspice run keeps to one thread. On the extracted channel, in .ci/run on a
clean clone of de0b5e7 held to two cores, the three corners of each bench
together took 180 s (pulse), 149 s (pulse_change) and 105 s (pulse_input),
from the times of the run's files. The planted faults on charge_balance and
overshoot run the pulse bench alone and took 217 s and 265 s, against 473 s
and 642 s when one bench held all 20 runs (clean clone of dc60c81).

## 7 Tests

The tests are listed in the following table.

| File                       | Holds                                                                                                                                                                                                              |
|----------------------------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| tests/test_stimuli.py      | ring repair, loader cases, sequence and timing limits at both sides, edge order and on-time, header, settings errors, the residual formula, the moving input's range, slope and mid-swing crossing by hand |
| tests/test_pulse.py        | figures of the stand-in against hand values, the 5 % limit at 5.1 % and 4.9 %, the end-of-phase spike, a run with no edge, stale and missing stimuli, the worst run and edge in both orders, the moving and low input groups, q_an of the schematic |
| tests/test_review_cases.py | review cases 1 and 3 at the sequencer's clock 32 and 64 SHORT clocks, the residual formula against the cycle map, and case 2 on the moving-input runs at tt |

On the stand-in, q_ca is 4.400 nC and q_an 4.000 nC against the hand values
of 5 clocks at 176 uA and 20 clocks at 40 uA, so a swapped window or a factor
of 2 fails. On the schematic at tt, q_an of full_scale_e5_d20 is held against
20 / f_CLK times its own i_an within 0.5 %, and against 4.4 nC within 2 %. The
cycle map of review_short.sp at 64 SHORT clocks, with the switch resistances
of the first release's schematic (doc/review_cases.md section 3), settles at
0.186 mV and 0.272 mV for ratio errors of 3 % and 4.4 %, against 0.194 mV
and 0.285 mV by the formula of section 3, 4.5 % and 4.7 % apart.

## 8 Fault

tests/faults/cathodic_shift_x2.patch wires the cathodic select one bit left
instead of two in designs/channel.toml, so that the cathodic phase carries
twice the anodic code's weight and not four times. The branches of weight 16
and 32 are then left with no term, which the sizing loader refuses, so the
patch also lets an empty term list through. The [[fault]] in
signoff/channel.toml rebuilds the netlist, stimuli and layout in the copy, and
charge_balance on the extracted copy then reads 100.03 % to 100.05 % at the
three corners (q_ca 2.21 nC against q_an 4.43 nC at tt, the faults check of
signoff run signoff/channel.toml at commit 31ad91a), and catches it.
