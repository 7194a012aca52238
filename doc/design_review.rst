.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings and what covers them
.. ----------------------------------------------------------------------------

======================================
Stimulator channel, review findings
======================================

1 Scope
=======

The channel's plan was reviewed twice before design work. The first review
hunted failures in ordinary operation (O), in limits and mode changes (L) and
in the budgets (B), and looked once more at the revised topology (R). A second
review raised four cases (S) by reading only, and a third read the revision
that followed (V). A fourth read the third revision (H). A random draw of
schematic mutations and pulse runs with less electrode capacitance added two
probes (P), and a random draw of design mistakes at a later review added six
more (D).
This page lists every finding in the project's terms, with its fix and the
test, run or open item that covers it. A finding whose part is not built yet names the later part and its row in
signoff/pending.

2 First review
==============

The findings of the first review are given in the following table. A row
whose cover is a pending row stays open until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - Unit drains near the rail leave the units at their saturation knee, so
       full scale and phase ratio move with each branch's switch drop.
     - serious
     - VCP is referenced to VDD by a unit diode over a cascode diode, and the
       select pairs and cascodes scale with the branch weight, so every unit
       keeps about its diode voltage.
     - benches/dnl.sp prints unit_vsd_min. Schematic, signoff sim dnl: 1.25 V
       at tt, 1.38 V at ss_cold, 1.10 V at ff_hot. tests/test_full_scale.py
       holds 0.8 V at tt. The extracted channel follows its layout
       (channel:spec rows).
   * - O2
     - A cut SRC to RDUM switch hardly moves full-scale overshoot, so the
       steering fault is seen only at threshold code 1.
     - serious
     - Overshoot is measured at full scale and at threshold code 1, and the
       fault is entered against lvs and overshoot.
     - benches/pulse.sp runs both, 4 runs each (doc/pulse.md). The fault
       needs the channel layout: urbane:fault:steering_switch_open.
   * - O3
     - The first edge order diverted the current to VSS during the overlap.
     - minor
     - New edge order, overlap 20 ns to 50 ns, both limits run.
     - Pulse bench, full scale at 20 ns and 50 ns delays. Schematic, signoff
       run: charge_error -0.029 % and -0.027 % at tt, +0.036 % and +0.037 %
       at ss_cold, -0.033 % and -0.035 % at ff_hot (5 ns edges). The
       extracted channel follows its layout (channel:spec:charge_balance).
   * - O4
     - A signed DNL maximum passes a step 0.58 LSB short, because endpoint
       DNLs sum to zero.
     - minor
     - thr_dnl and gain_dnl are the largest magnitude over every step of both
       phases.
     - tests/test_dnl_measure.py: a step 0.6 LSB short reads 0.6, the worst
       step and phase are found in both orders.
   * - O5
     - A subthreshold core sized for 1 kHz cannot take 2 uA of input.
     - serious (stretch)
     - The core works on a scaled copy of the input or in the log domain.
     - Filter not designed: urbane:lpf:schematic.
   * - L1
     - At threshold code 1 the end of a phase spikes above the amplitude from
       the charge of DUM closing, which an overshoot beyond 0 A cannot see.
     - serious
     - Overshoot is the excursion outside the band of the settled values
       before and after an edge. DUM is 1 um wide with two half-size shorted
       devices on its inverted gate (designs/channel.toml).
     - benches/pulse.sp uses the band. tests/test_pulse.py counts a spike
       above the amplitude at the end of each phase on a stand-in. Schematic,
       signoff run: the phase ends of threshold code 1 reach 0.24 % at most.
       The extracted channel follows its layout (channel:spec:overshoot).
   * - L2
     - Under the first edge order the SRC charge of a cut steering switch went
       to VSS, and the operating point left the blocking capacitor charged.
     - serious
     - The new return closes at the edge, the old one opens 20 ns to 50 ns
       later, then the source switch, then DUM. The pulse deck starts
       discharged.
     - urbane.stimuli writes this order, and tests/test_stimuli.py holds it
       at both delay limits and both edge rates. Every pulse run starts
       discharged (.ic) or from its settled residual.
   * - L3
     - The overlap moved charge balance by a third of the row, and only one
       overlap was run.
     - serious
     - Edge order removes the dependence, overlap capped at 50 ns, both limits
       run.
     - Pulse bench, both delay limits at both edge rates. Schematic, signoff
       run: the delay moves charge_error by 0.004 % at most (ff_hot, 20 ns
       edges).
   * - L4
     - The open-items list holds the next release's rows, so no release can be
       cut while they stand.
     - minor
     - None. The list holds every item not yet built, including the next
       release's parts.
     - signoff/pending keeps the urbane:next rows.
   * - L5
     - The loader asserted LOAD-DATA on the last start bit, so the data
       register held the sync word.
     - minor
     - The frame shifts through the register to a far-end detector.
     - urbane.stimuli.Loader. tests/test_stimuli.py: a frame whose data hold
       the start sequence loads that data once.
   * - B1
     - A summing mirror shared by both phases carries 44 uA and 176 uA, so its
       mismatch differs between the phases (4.2 % at three sigma).
     - serious
     - The PMOS DAC sources straight into SRC. No device outside the units
       carries stimulation current with a phase-dependent mismatch.
     - tests/test_netlist.py holds the cascodes' drains on SRC.
       phase_ratio_3sigma on the schematic, 40 samples at ss_cold: 0.863 %
       (stretch row, limit 1 %).
   * - R1
     - Swapping both returns at one edge left 21 fC on the electrode about to
       be driven, up to 11 % overshoot with 5 ns edges.
     - serious
     - Staggered returns, returns sized for about 0.2 V at 176 uA (2.1 um,
       0.17 V at tt in a single-device run), both edge rates run.
     - Pulse bench, threshold code 1 at 5 ns and 20 ns edges. Schematic,
       signoff run, worst edge of code 1: 0.84 % at tt, 0.77 % at ss_cold,
       1.06 % at ff_hot.
   * - R2
     - The far-end detector alone loads a truncated frame while the clock
       runs.
     - serious
     - Stop sequence at the input end, both ends must match in one clock.
     - tests/test_stimuli.py: truncated frames idling low and high, and a
       frame without 64 leading zeros, load nothing, and a truncated frame
       keeps the codes loaded before it.
   * - R3
     - At 50 nA input and gain code 15 the gain gate line recovers slowly,
       1.8 % charge error at ss -40 C.
     - minor
     - Buffer the gain gate line, or hold the off drains near their on
       voltage. The unit array's shared gate lines add 685 fF of wiring to
       IIN (dac_array extraction), which makes the line slower still.
     - Gain hold and buffer (doc/gain_hold.md). Before it, the pulse bench
       at 50 nA input, gain code 15, threshold code 0 and 200 kHz gave 1.86 %
       at ss -40 C and 3.38 % at tt. Own rows low_input_balance (50 nA at
       50 kHz and 200 kHz, 0.086 % to 0.105 % at the three corners) and
       offset_change_balance (0.062 % to 0.079 %), and gate_settling of the
       gain_hold bench (0.014 % at worst), signoff run of
       signoff/channel.toml on the schematic.

3 Second review
===============

The second review's cases are given in the following table. Cases 1 to 3 were
run as short decks in tests/cases (doc/review_cases.md gives the runs and
figures). Case 4 was run with the dnl bench over 40 samples at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Codes may change in clock 8, between the phases of one pulse pair,
       within every code limit. The anodic phase then returns 0.20 nC of the
       4.39 nC delivered, 95.4 % imbalance (review_codes.sp, tt).
     - serious
     - The loader keeps a completed frame and transfers it only at the start
       of the SHORT clock, and the stimuli writer refuses a code edge at any
       other clock. Held to clock 32, the same run gives -0.03 %.
     - urbane.stimuli.Loader transfers at clock 32 only, and check_sequence
       refuses a code edge elsewhere (tests/test_stimuli.py).
       tests/test_review_cases.py runs the case at the first change that the
       loader allows, clock 32. Rows code_change_balance, _overshoot and
       _amplitude (section 4, V1).
   * - S2
     - The gain DAC follows a moving input between the phases. A 100 Hz
       full-swing input gives 2.74 % imbalance at 200 kHz and 11.3 % at 50 kHz
       (review_input.sp, tt).
     - serious
     - Sample the gain gate voltage in clock 0 and hold it through clock 31,
       with droop well under 4 mV over 16.5 clocks, and add a moving-input
       pulse case.
     - Gain hold and buffer (doc/gain_hold.md). Own rows
       moving_input_balance, 0.038 % to 0.039 % at the three corners, and
       held_change of the gain_hold bench, 0.0006 % at worst (signoff run
       of signoff/channel.toml on the schematic).
       tests/test_review_cases.py holds the moving-input runs at tt.
   * - S3
     - One SHORT clock removes 0.48 % of the residual a cycle, so at 3 %
       phase ratio error at threshold code 1 the capacitor settles at 12.4 mV
       and the anodic start overshoots 42.8 % (65.6 % at 4.4 %, the ss three
       sigma) (review_short.sp).
     - serious
     - SHORT lasts 8 clocks (2.6 % or less at both starts and ratios), and
       the pulse bench also starts from the settled voltage at the ss
       three-sigma ratio of both signs.
     - The revision chose 64 SHORT clocks (section 4, V1 and V3).
       review_short.sp at 64 clocks gives 0 % and 0.29 % at the two starts
       at 4.4 %, and the pulse bench's residual runs give 1.05 % to 1.18 %
       on the schematic (row residual_overshoot).
   * - S4
     - A signed ratio_error with a lone maximum passes a large negative mean,
       since mean plus three sigma stays below the limit while the lower tail
       lies beyond it. The same holds for fs_shift.
     - minor
     - ratio_error is the cathodic shortfall, 1 - I_CA / (4 I_AN), positive
       without mismatch (0.027 % to 0.030 % at the three corners on the
       schematic). The own stretch row phase_ratio_low_3sigma bounds mean less
       three sigma at -1 % (-0.869 % on the schematic). The compliance bench
       prints fs_shift as a magnitude.
     - Ratio: signoff/channel.toml and tests/test_dnl_measure.py (sense of
       ratio_error). fs_shift: benches/compliance.sp, and
       tests/test_compliance.py reads a current rising and one falling with
       the supply as the same magnitude, either side of the 2 % limit.
       Row compliance, 0.020 % to 0.021 % on the schematic.

4 Review of the revision
========================

The review of the revision read the fixes of S1 to S3 once more. Its findings
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - Eight SHORT clocks leave about 10 mV after full scale at the
       three-sigma ratio, and the first pairs at threshold code 1 then
       overshoot 31 % to 36 %.
     - serious
     - 64 SHORT clocks, and a code-change case from the settled full-scale
       residual of both signs.
     - benches/pulse.toml, code_change_plus and _minus (start 1.28 mV).
       Schematic, signoff run: code_change_error 0.094 %, overshoot 1.79 %,
       amplitude 0.001 % at worst. The extracted channel follows its layout.
   * - V2
     - A code change at clock 32 after both windows of a one-cycle bench could
       not fail, and a bench starting with HOLD high leaves the hold node to
       leakage.
     - serious
     - Every run starts in SHORT with HOLD low, and the code-change runs hold
       the second of two pairs, also for an offset change at 150 nA.
     - Pulse bench, every run. The offset change missed by 2.7 % to 4.2 %
       before the gain hold, as did the same run without a change (finding
       R3). With the hold, offset_change_balance gives 0.062 % to 0.079 %,
       overshoot 0.91 % and amplitude 0.0005 % at worst.
   * - V3
     - A 40-clock cycle broke the 32-state token sequencer.
     - serious
     - 32-bit slots chained into a 96-clock ring, the channel resting in
       SHORT while the token is in the other slots.
     - urbane.stimuli.TokenRing. tests/test_stimuli.py: 96 states a cycle,
       a lost or doubled token repaired within one cycle.
   * - V4
     - About 42 pulse runs a corner would overrun the CI budget.
     - serious
     - The largest step follows the clock, and bench times are measured.
     - Largest step a twentieth of the clock. With the gain hold the bench
       runs 21 runs a corner. .ci/run on two cores: 106 s at tt, 106 s at
       ss_cold, 91 s at ff_hot, and 11 min 57 s in all. Times after
       extraction wait for the layout.

5 Review of the third revision
==============================

A review of the third revision read the optimiser's objective, the phase-ratio
guard and the filter's plan (H). Its findings are given in the following
table. A finding whose part lands with a later issue names that part, and
its cover is filled in when the part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - A resistor-set PTAT bias moves the filter's cutoff by 18 % to 32 %
       over the kit's passive spread, which leaves no room for mismatch in
       800 Hz to 1200 Hz.
     - serious
     - A 3-bit bias trim of about 8 % a step, set at each corner and sample
       as a production test would.
     - Not built. The filter's issue builds it, and signoff/pending holds
       urbane:lpf:schematic until then.
   * - H2
     - Filter figures taken at 1 uA alone miss the output offset at 0 uA,
       the noise at 2 uA and the noise above 10 kHz that the gain hold
       samples.
     - serious
     - Figures at 0, 1 and 2 uA, and own rows on the noise at both ends, the
       noise to 1 MHz and the output offset at three sigma.
     - Not built. The filter's issue builds it, and signoff/pending holds
       urbane:lpf:schematic until then.
   * - H3
     - 200 samples for every candidate cost about 2,600 s of one core, and
       eight trials fall inside the sampler's random start-up.
     - serious
     - Staged judging, each cheaper stage first, more trials than the
       start-up in make size, and a two-trial smoke search in CI.
     - The smoke search: make size_ci, two trials from the committed sizing,
       every stage of urbane.optimise run once (doc/optimiser.md, section 6).
       The 40-sample stage and the 200-sample finalists land with the
       drawn-area issue.
   * - H4
     - A small hold capacitor could unbalance a low-input pair at 125 C and
       50 kHz through droop.
     - checked, no change
     - The held_change row already runs at 50 nA and 2 uA, 50 kHz and
       200 kHz, at all three corners, and the optimiser holds it.
     - Own row held_change of signoff/channel.toml, 0.011 % at ff_hot
       against 0.25 % (sign-off run of the extracted channel at e99b09f);
       urbane.optimise.HOLD_ROWS holds it in the gain_hold stage.
   * - H5
     - A mean plus three sigma from 40 samples errs by about 12.5 %, so a
       guard of 0.80 % fails the 1 % row once in thirty redraws, and a hand
       model within 5 % of 200 unit-pair samples misses on one seed set in
       three.
     - serious
     - Guard at 0.75 % over 200 samples, and the unit-pair check runs 2,000
       samples.
     - urbane pelgrom against a 2,000-sample unit-pair Monte Carlo at
       ss_cold and tt, -1.0 % at both with a standard error of 1.6 %
       (doc/pelgrom.md, tests/fixtures/pelgrom/unit_pair.toml). The 0.75 %
       guard over 200 samples lands with the drawn-area issue.

6 Own probes
============

A random draw of schematic mutations, with a fixed seed on the rendered
channel netlist at tt, left the survivor P1, and pulse runs on the extracted
channel with less than 10 pF from each electrode to ground found P2. Both are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The cascode of the weight-8 threshold branch shorted passes every row,
       with its units 2.34 V below VDD at tt against about 1.25 V.
     - serious
     - benches/dnl.sp prints unit_vsd_spread, held by an own row at 0.15 V
       (doc/unit_vsd_spread.md).
     - tests/cases/branch_cascode_shorted.patch and
       tests/test_branch_cascode_shorted.py: 1.094 V at tt, 1.017 V at ss,
       1.161 V at ff against 0.036 V, 0.034 V and 0.038 V clean.
   * - P2
     - Overshoot holds only with the bench's 10 pF per electrode. On the
       extracted channel 3 pF fails threshold code 1 at ss_cold, and 1 pF
       also fails full scale.
     - minor
     - The pulse datasheet states the condition.
     - doc/pulse.md, section 2.

7 Random draw of design mistakes
================================

A later review drew six design mistakes from a catalogue of twenty with
Python's random.Random(20261223), each a change of the sizing, the netlist
template or the layout Tcl applied to the landed design. The record of the
draw names the three layout changes only as layout changes, so
this page does not name them either. The six and what caught each are given
in the following table, with the cover that the project added for the two
that reached sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1 to D3
     - Three changes of the layout Tcl.
     - serious
     - None needed. lvs caught each.
     - The lvs check of the sign-off.
   * - D4
     - Select switches of 0.6 um.
     - serious
     - None needed. The code-select generator refuses them.
     - The generator's own check of the select width.
   * - D5
     - The VCP stack's lower diode drawn with L 1.3 um in place of 1.0 um
       passed every row. unit_vsd_min rose by 33 mV to 48 mV and no row
       bounded how close the cascodes sit to leaving saturation.
     - moderate
     - The dnl bench's post script prints cascode_margin, the least
       Vds - vdsat of the conducting cascodes and the stack's current
       source, held at 0.44 V or more from the headroom budget
       (doc/cascode_margin.md). The change stays within it, 0.850 V at ss
       against 0.886 V clean, and so does its counterpart at L 0.7 um.
     - tests/cases/bias_diode_long.patch, bias_diode_short.patch and
       tests/test_bias_cases.py, listed as urbane:case:bias_diode_long and
       urbane:case:bias_diode_short.
   * - D6
     - Return switches of W 1.5 um in place of 2.1 um met every row.
     - minor
     - benches/dnl.sp prints hbridge_drop, held at 0.39 V or less at ss_cold
       from the headroom budget (doc/cascode_margin.md). The change gives
       0.317 V at ss_cold against 0.254 V clean, and the least cascode
       margin falls from 0.886 V to 0.823 V. The budget leaves room for
       1.5 um, so the change is benign. A switch narrower than about 1.05 um
       would fail the row.
     - tests/cases/return_switch_narrow.patch and tests/test_bias_cases.py,
       which hold the drop's rise to the width ratio and the case within
       every dnl row.

On the return-switch copy the draw's 40 samples moved
phase_ratio_low_3sigma to -1.021 %, and the sign-off left
phase_ratio_3sigma not measured, because a negative ratio_error meets an
upper bound by its sign alone. ratio_error is signed by design (finding S4),
and the dnl bench of signoff/channel.toml now takes it as printed.
tests/test_phase_ratio_tails.py runs the sign-off's dnl bench on a schematic
copy with one cathodic unit added, whose ratio error lies near -1.1 %, and
holds that both rows are measured, the upper one met and the lower one missed.
doc/mc500.md gives how far three reorders of the netlist move the four
40-sample rows.
