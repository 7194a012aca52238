# Sizing optimiser

urbane size (src/urbane/optimise.py) searches the free dimensions of the
channel sizing for the least channel box that meets every binding row, and
urbane remeasure (src/urbane/remeasure.py) measures the figures of its best
sizing again in fresh runs (architecture section 7). This page gives the
design variables and their grid, the objective, the stages that judge a
candidate, the phase-ratio guard, the record of a trial, the searches and
the runs that made each figure.

## 1 Design variables

A candidate is one point of a fixed grid. It is written as a sizing file,
the committed designs/channel.toml with the point's values, into the run's
folder under build/size, and sizing.load and placement.build must accept
it. The topology's counts never change, and of the counts only the hold
capacitor count is a variable. The variables and their grids are given in
the following table.

| Variable      | Grid                            | Committed | Groups it sets                                   |
|---------------|---------------------------------|-----------|--------------------------------------------------|
| unit_width    | 4, 5, 6, 7, 8 um                | 6         | W of every unit group, W / 2 of bias_copy and bias_stack_unit |
| unit_length   | 4, 5, 6, 7, 8 um                | 6         | L of every unit group, bias_copy and bias_stack_unit |
| select_width  | 0.5, 0.75, 1, 1.5, 2 um         | 1         | select_switches, W per weight                    |
| cascode_ratio | 2, 4                            | 2         | cascodes at this times the select W per weight, bias_stack_cascode at half the cascode W |
| source_width  | 2, 3, 4, 5, 6 um                | 4         | source_switches                                  |
| return_width  | 1.4, 2.1, 2.8, 3.5 um           | 2.1       | return_switches                                  |
| hold_count    | 1, 2, 3, 4                      | 3         | hold_capacitor count, 30 um by 30 um each        |
| buffer_width  | 4, 6, 8, 10, 12 um              | 10        | buffer_input                                     |

The bias copy and the upper diode of the VCP stack are half units at half
the unit current, and the lower diode is a cascode at the cascode's current
density (architecture section 4.1). They therefore follow the unit and the
cascode, so that VCP keeps its place against the unit drains. The committed
sizing is the grid point of the table's committed column, and
optimise.committed_params refuses a sizing that is off the grid or whose
bias devices do not follow these rules.

The array generator's pitch follows the unit, so the unit grid reaches
8 um by 8 um and has no limit of its own. The least unit, 4 um by 4 um, has
a hand phase ratio of about 1.2 % at the committed unit's threshold
response, past its 1 % row, so the screen of section 3 turns it away
without a bench run. The grid holds the following limits, which
optimise.grid_problems checks and tests/test_optimise.py holds to a value
just past each.

| Limit                                                         | Source                          |
|---------------------------------------------------------------|---------------------------------|
| Every W and L at or above the kit's least (0.42 um, 0.5 um)   | sizing.DEVICES                  |
| Cascode W an even count of select fingers                     | code select generator's folding |
| A quarter of the buffer input W at or above 0.42 um           | gain hold generator, two halves of two fingers |

## 2 Objective

The objective is the area of the channel's box from the floorplan model,
floorplan.box of the candidate's sizing (src/urbane/floorplan.py,
architecture section 4.4). The model computes each block's drawn width and
height from the sizing as its generator does, from floorplan.block_sizes,
and packs the blocks as layout/channel.tcl does. The record of a trial keeps
the box, every block's width and height and the sum of the blocks' areas, so
that the packing of each candidate can be read from it.

A sizing that the model refuses raises floorplan.FloorplanError, and the
candidate then fails at stage area with the model's reason. So does a model
that gives a size that is not a finite positive length, or a box whose area
is not its width times its height. The area row holds the box at
80,000 um2 or less.

## 3 Stages

A candidate is judged in stages, the cheaper first, and stops at the first
stage with a row past its limit, so that a candidate that fails early costs
little (architecture section 7, design review finding H3). The stages are
given in the following table, in their order, with the bench runs of each at
the counts of make size (40 mismatch samples, 200 final samples).

| Stage    | Runs                                                                 | Rows judged                                   |
|----------|----------------------------------------------------------------------|-----------------------------------------------|
| sizing   | none, sizing.load and placement.build of the candidate file          | none, a refused file is infeasible            |
| area     | none, the floorplan model                                            | area                                          |
| screen   | one operating point of the unit pair at ss_cold a unit geometry      | hand_phase_ratio, hand_thr_dnl, hand_gain_dnl |
| dnl      | dnl at tt, 1 run                                                     | the dnl bench's rows held at tt, at tt        |
| corners  | dnl at ss_cold and ff_hot, idle and compliance at the three corners, gain_hold and the 8 pulse runs at ff_hot, 17 runs | every dc row at the worst of the three corners, the gain hold and pulse rows at ff_hot |
| mismatch | dnl at ss_cold, seeds 1 to 40                                        | thr_dnl_mc, gain_dnl_mc, thr_dnl_3sigma, gain_dnl_3sigma, phase_ratio_3sigma, phase_ratio_low_3sigma |
| final    | dnl at ss_cold, seeds 41 to 200, gain_hold and the 8 pulse runs at tt and ss_cold, 178 runs | phase_ratio_guard over seeds 1 to 200, the gain hold and pulse rows at the worst of the three corners |

The dnl rows are thr_dnl, gain_dnl, anodic_full_scale, cathodic_full_scale,
offset_lsb, unit_vsd_min, unit_vsd_spread, cascode_margin and hbridge_drop.
The dnl stage leaves out hbridge_drop, which is held at ss_cold alone, and
the corners stage judges every dnl row again over the three corners with
the tt run of the dnl stage. The idle and compliance benches are short and
run at all three corners in the corners stage, so that every dc row keeps
its worst of three corners. The pulse runs are the full_scale and
threshold_code_1 groups of benches/pulse.toml, and ff_hot is the corner of
least margin of charge_balance, overshoot, held_change and gate_settling
after extraction, so the worst corner runs before the mismatch samples and
the other two only for finalists. The 40-sample rows are those of the
sign-off, unchanged. The final stage's samples start with the mismatch
stage's 40 seeds, which are not run again.

A finalist is a candidate that passes every earlier stage with an area below
the best fully judged feasible area so far. Only a finalist runs the final
stage in an Optuna search. A candidate that passes every earlier stage
without being a finalist is written with stage finalist and a reason that
gives its area and the best one, and it is not feasible, as it can't become
the best. A candidate is feasible only when every stage ran and every row is
met, and its stage is then done.

Every row takes its limits from signoff/channel.limits.toml or
signoff/channel.toml through urbane.limits, and urbane.figures makes every
pick. A row takes the worst of its corners, a row of every sample the worst
sample, and a statistic row mean plus or less three sigma. charge_balance
takes the largest magnitude over the full-scale runs of a corner and
overshoot the largest edge over the 8 runs, as urbane crossings does. The
netlist is the candidate's rendered schematic.

The screen scales the sigma of the kit's threshold mismatch by the unit's
current response to a threshold step (pelgrom.unit_response), from one
operating point of the unit pair deck at ss_cold, which is cached a unit
geometry in the run folder's response.json. A candidate whose hand
three-sigma phase ratio passes 1 %, or whose worst hand step passes
0.5 LSB, is infeasible without a bench run.

Each row gives Optuna and pymoo one constraint, its distance past the nearer
limit over the row's scale (half the band of a two-sided row, else the
limit), so that zero or less is met. A row that a stopped candidate did not
run counts as one unit of violation, so that no candidate passes on a figure
it lacks.

## 4 Phase-ratio guard

A mean plus three sigma from 40 samples errs by about 12.5 %, so a sizing
that meets the 1 % phase-ratio rows on 40 samples may miss them on a redraw
of the same channel (architecture section 4.2, design review finding H5).
The final stage therefore holds the phase ratio at mean plus three sigma and
at mean less three sigma, over the same 200 fixed-seed samples at ss_cold,
with each tail at the guard. The high tail of row phase_ratio_3sigma must be
0.75 % or less and the low tail of row phase_ratio_low_3sigma -0.75 % or
more. The guard is one constraint of its own, phase_ratio_guard. Its value
is the tail of least margin given as its distance from zero, in %, and its
place is the tail, high or low. Of equal margins the high tail is taken.
The record also keeps both tails, the mean and the sigma.

The constants of the guard and of the searches are given in the following
table, with their names in src/urbane/optimise.py.

| Name          | Value         | Meaning                                                       |
|---------------|---------------|---------------------------------------------------------------|
| GUARD         | phase_ratio_guard | name of the guard's constraint and row entry              |
| GUARD_LIMIT   | 0.75 %        | limit of either tail of the phase ratio at three sigma        |
| GUARD_SAMPLES | 200           | samples of the guard, seeds 1 to 200 at ss_cold, and the least final sample count of a search |
| SAMPLES       | 40            | mismatch samples of the 40-sample rows, seeds 1 to 40         |
| STARTUP       | 10            | random trials of the TPE sampler before its model             |
| SEARCH_TRIALS | 40            | trials of urbane size by default                              |

A search refuses a final sample count below GUARD_SAMPLES and an Optuna
trial count at or below STARTUP, and any run refuses a final sample count at
or below its mismatch sample count. Only a smoke search (--smoke) may take
fewer, and it is then named a smoke search in its run folder and output.

## 5 Trial record

Every evaluation is one line of the run folder's trials.jsonl, written once
it stops. Its fields are given in the following table.

| Field         | Contents                                                               |
|---------------|------------------------------------------------------------------------|
| key           | first 12 hex digits of the SHA-256 of the grid point                   |
| params        | the grid point by variable                                             |
| digest        | SHA-256 of the inputs (section 6)                                      |
| samples       | mismatch samples                                                       |
| final_samples | final samples of the guard                                             |
| sizing        | the candidate's sizing file                                            |
| area          | box area, um2, the objective, none where the model gave no box         |
| box           | width, height and area of the channel box, um and um2                  |
| blocks        | width and height of each block, um                                     |
| block_area    | sum of the blocks' areas, um2                                          |
| stage         | where the candidate stopped, one of sizing, area, screen, dnl, corners, mismatch, finalist and final, or done when feasible |
| reason        | why it stopped, the rows past their limits with value and place, the error of a run or of the model, or why it was no finalist |
| feasible      | true at stage done alone                                               |
| rows          | one entry a row judged, with value, place (corner, seed, tail, hand or model), margin and constraint |
| figures       | every bench run's figures by run, CORNER.BENCH, ss_cold.mismatch.seedN and CORNER.pulse.RUN |
| hand          | the screen's response, unit sigma, phase ratio and worst steps         |
| guard         | sample count, limit, mean, sigma and both tails of the final stage     |

A trials file whose line is no JSON, lacks a field of the record, gives a
stage of none of these names, or is feasible at a stage other than done,
fails the run with its line number.

## 6 Searches

Both searches see each variable as its index on the grid. Budgets are counts
of trials, generations, population and samples, and every draw is seeded.
Each candidate's runs spread over the given number of worker processes, one
ngspice thread and one run folder a run.

urbane size --method optuna runs Optuna's TPESampler with a fixed seed and
STARTUP random trials before its model, each row set as a named trial
constraint. The committed sizing is enqueued as the first trial. A
candidate with an area returns it, and the rows that it did not run count
against it, so a candidate that is no finalist is infeasible to the sampler.
A candidate without an area (stages sizing and area) is pruned. The study
lives in the run folder's study.db, so a run with the same folder resumes
and runs only the trials still missing from its count. A study with a
finished trial whose record the trials file lacks, as when trials.jsonl was
removed, fails rather than skip it.

urbane size --method front runs pymoo's NSGA-II with a fixed seed, integer
rounding of its crossover and mutation, and the committed sizing first in
its initial population. Its objectives are the box area and the worse tail
of the three-sigma phase ratio, phase_ratio_guard where the final stage
ran, else the larger of phase_ratio_3sigma and less phase_ratio_low_3sigma,
else the hand ratio. Every candidate that passes the earlier stages runs
the final stage, as a larger area with a smaller phase ratio belongs to the
front. A resumed run draws the same candidates and reads every one that
finished from the trials file. The front is every feasible evaluation that
no other feasible one betters in both, written to front.json, and the
command prints it with the population and the generations.

Each run folder holds the files of the following table.

| File               | Contents                                                         |
|--------------------|------------------------------------------------------------------|
| run.json           | method, kind, seed, sample counts, start and the inputs' SHA-256, and a run of other settings refuses the folder |
| trials.jsonl       | one record an evaluation (section 5)                             |
| study.db           | the Optuna study (method optuna)                                 |
| response.json      | threshold response of each unit geometry at ss_cold              |
| candidates/KEY/    | the candidate's sizing file, netlists and one folder a bench run |
| stimuli/           | the PWL files of the pulse runs, written from benches/pulse.toml |
| best.json          | the best feasible record (method optuna)                         |
| front.json         | the front (method front)                                         |

A record is reused only while the SHA-256 of the committed sizing, the
limits, the bench decks, the pulse settings, the netlist templates, the
floorplan model, the grid, the corners of the stages, the sample counts and
the guard's limit is the one it was made with. The best sizing goes to
FOLDER/channel_best.toml or the file given with --best, and to a second copy
given with --copy. Neither may be designs/channel.toml.

## 7 Remeasurement

urbane remeasure reads best.json, renders the best sizing anew into a fresh
folder (by default build/size/remeasure, cleared first, and never inside a
folder that holds a trials file), takes its box from the floorplan model,
and runs every bench of every stage whose rows the record holds again with
ngspice, the final stage's samples included up to the record's
final_samples. It runs the unit pair's operating point for the hand screen,
and picks the rows and the guard again with urbane.figures. Each reported
figure, row, guard tail, box side, block side, block sum and the area are
compared by name with the fresh one. A ratio of 2 or more either way, a
sign that differs, a zero against a value other than zero, or a figure that
only one side has fails, and so does a row met on one side and missed on
the other. The command then exits 1 after printing every comparison, and it
writes the table to remeasure.txt in its folder. tests/test_remeasure.py
plants a factor of 2 and of 0.5, a swapped sign and a missing figure into a
copy of a real record (tests/cases/optimise/committed_record.json) and holds
each to failing, and a factor of 1.99 and an equal record to passing.

## 8 Commands

make size runs one Optuna search of SIZE_TRIALS 40 trials at seed 1, with
40 mismatch samples and 200 final samples (SIZE_SAMPLES, SIZE_FINAL), in
build/size/search, writes the best sizing to build/size/channel_best.toml
and designs/channel_best.toml, and then runs urbane remeasure on it. A
second make size resumes the same study, runs no new trial and remeasures
the best sizing again.

make size_ci runs the smoke search of CI, and .ci/run calls it after make
signoff. It is no sizing result. It shows that every stage of the evaluator
runs on the committed sizing, its first trial. Its counts are fixed in the
Makefile as SMOKE_TRIALS, SMOKE_SEED, SMOKE_SAMPLES and SMOKE_FINAL, which
give two trials at seed 1, 20 mismatch samples, and a final stage of 40
samples in place of 200, with the pulse and gain hold runs at every corner.

    build/venv/bin/python -m urbane size --smoke --folder build/size/smoke --trials 2 --seed 1 --samples 20 --final-samples 40 --workers 2 --best build/size/smoke_best.toml

The smoke search prints one line on the committed sizing and passes in two
cases only. Either the sizing is feasible, or it stops at stage final with
phase_ratio_guard the one row past its limit, which the line names with its
value, tail and sample count. Forty samples estimate the guard with an
error of about 12.5 % (architecture section 4.2), so the second case stays
a pass. It exits 1 naming the stage and the reason where the committed
sizing stops anywhere else or misses any other row. A smoke search that
finds no feasible sizing writes no best sizing.

The time of each bench run on the committed sizing's schematic is given in
the following table, from one run of each on one core (run T of section 9).

| Run                           | Time (s) |
|-------------------------------|----------|
| dnl at tt                     | 5.2      |
| idle at ss_cold               | 1.8      |
| compliance at ss_cold         | 1.8      |
| dnl at ss_cold, one seed      | 3.7      |
| gain_hold at ff_hot           | 26.9     |
| pulse at ff_hot, one run      | 4.9 to 5.5 |

From these a candidate costs about 5 s of one core at the dnl stage, 90 s
at the corners stage, 150 s at the mismatch stage and 730 s at the final
stage of make size. The smoke search's committed sizing takes about 380 s
of one core through every stage, and its second trial at most as much
again. Run C of section 9 took 309 s on two cores.

## 9 Runs

Every run of this section ran on the rendered schematic with ngspice-45 and
the kit at /opt/pdk/sky130A. Runs S and F ran with the floorplan model of
commit c66a319, a channel gap of 3 um and the cascode bias always in the
upper row, and runs G and C with that of commit 31ad91a, a channel gap of
2 um and the cascode bias where the box is least (doc/layout.md section 2).
The later model gives the adopted sizing 29,046 um2 against 29,732 um2. The
runs are listed in the following table.

| Run | Command                                                                    | Cores, workers | Time   |
|-----|----------------------------------------------------------------------------|----------------|--------|
| T   | one run of each bench of section 8 on designs/channel.toml, optimise.run_jobs | core 6, 1   | 50 s   |
| G   | tests/cases/optimise/record.py at commit 31ad91a                           | cores 2 to 5, 2 | 131 s |
| S   | make size JOBS=6 at commit c66a319                                        | cores 2 to 7, 6 | 62 min |
| C   | make size_ci in .ci/run on a clean clone of commit 31ad91a                 | cores 0 and 1, 2 | 309 s |

### 9.1 Record of the committed sizing

Run G evaluated the committed sizing, the adopted one of section 9.4,
through every stage with 2 mismatch and 3 final samples and wrote
tests/cases/optimise/committed_record.json. Its box is 29,046 um2 and its
blocks sum to 19,647 um2, so the box is 1.48 times their sum. Every row was
met but the guard, whose high tail over seeds 1 to 3 was 0.755 % against
0.75 %, and the record stopped at stage final. Three samples give no
estimate of the guard; the record holds the figures that the tests of
urbane remeasure compare. Its 40-sample row phase_ratio_3sigma, over seeds
1 and 2, was 0.514 %. tests/test_remeasure.py gives the record's own box
and blocks to the remeasurement, so that its tests do not follow changes of
the model.

### 9.2 Smoke search

Run C, the smoke search of CI, exited 0. Its two trials are given in the
following table.

| Trial | Key          | Grid point (unit W x L, select x ratio, source, return, hold, buffer) | Box (um2) | Blocks (um2) | Stage   | Reason |
|-------|--------------|-----------------------------|--------|--------|---------|--------------------------------------------------|
| 1     | 961c3f0d671f | 6 x 7, 1 x2, 3, 2.8, 1, 6 (committed) | 29,046 | 19,647 | done    | feasible |
| 2     | 448ebae95ac0 | 6 x 7, 0.5 x2, 2, 1.4, 1, 6 | 29,046 | 19,270 | corners | cascode_margin 0.363 V at ff_hot, hbridge_drop 0.502 V at ss_cold |

The committed sizing met every row. Its phase_ratio_3sigma over seeds 1 to
20 was 0.837 % against 1 %, and the guard's high tail over seeds 1 to 40
was 0.684 % against 0.75 %.

### 9.3 Sample count

The three-sigma phase ratio of the first release's 6 um by 6 um unit over
the first seeds,
from the first optimiser's run of 8 trials at commit dc60c81 (make size with
40 samples, its first trial), is given in the following table. Seeds 1 to 8
alone put it past 1 %, and the estimate settles only past 20 samples, so the
smoke search takes 20 mismatch samples. That unit stays past the guard's
0.75 % at 40 samples, and past it at 200 samples in run S (0.833 %).

| Seeds   | Mean (%) | Sigma (%) | Mean + 3 sigma (%) | Mean - 3 sigma (%) |
|---------|----------|-----------|--------------------|--------------------|
| 1 to 8  | 0.046    | 0.375     | 1.171              | -1.079             |
| 1 to 16 | 0.126    | 0.306     | 1.044              | -0.793             |
| 1 to 20 | 0.092    | 0.294     | 0.974              | -0.790             |
| 1 to 30 | 0.063    | 0.277     | 0.894              | -0.769             |
| 1 to 40 | 0.040    | 0.252     | 0.797              | -0.716             |

The hand screen gives 0.815 % for that unit, from its threshold response
of 6.766 /V at ss_cold (tests/test_optimise.py), and 0.693 % for the
adopted 6 um by 7 um unit (run C).

### 9.4 Search and adoption

Run S searched 40 trials at seed 1 from the first release's sizing, the
first 10 drawn at random by the sampler. The stage at which each trial
stopped is given in the following table.

| Stage    | Trials | Meaning                                                        |
|----------|--------|----------------------------------------------------------------|
| screen   | 2      | hand phase ratio past 1 % (units 5 by 4 and 6 by 4 um)         |
| corners  | 9      | a dc, gain hold or pulse row missed at a corner                |
| final    | 5      | every row met, the guard missed at 200 samples (units 5 by 6 and 6 by 6 um) |
| finalist | 20     | every row met at 40 samples, area not below the best so far    |
| done     | 4      | feasible                                                       |

The four feasible sizings are given in the following table, with the
guard's tails over seeds 1 to 200 at ss_cold.

| Key          | Grid point (unit W x L, select x ratio, source, return, hold, buffer) | Box (um2) | Guard high (%) | Guard low (%) |
|--------------|-----------------------------|--------|-------|--------|
| 961c3f0d671f | 6 x 7, 1 x2, 3, 2.8, 1, 6   | 29,732 | 0.711 | -0.650 |
| d5d1bcc92f6b | 6 x 7, 1 x2, 3, 2.8, 2, 4   | 29,816 | 0.711 | -0.650 |
| 7acbfe68aabe | 7 x 7, 1 x2, 2, 3.5, 3, 4   | 31,893 | 0.719 | -0.653 |
| 599f53f72b3a | 8 x 8, 0.5 x2, 2, 3.5, 1, 8 | 35,848 | 0.642 | -0.551 |

The first release's 6 by 6 um unit missed the guard at 0.833 %, and so did
every 6 by 6 um trial. The best, 961c3f0d671f, has 1.17 times the unit area
with a longer channel, which lowers gm/I. urbane remeasure measured its 910
figures again in a fresh folder, and all agreed within a factor of 2, with
27 rows keeping their verdict. It was drawn, extracted and signed off from
its own sizing file in a clone with the generators and the sign-off
configuration of commit 31ad91a (make SIZING=designs/channel_best.toml
layout, then signoff run signoff/channel.toml --only lock,drc,lvs,pex,spec
-D sizing=designs/channel_best.toml), and met every row, own rows included.
Its box there, 204.37 um by 142.25 um, was 1.48 times its blocks. With the
generators of commit c66a319 it had drawn 1.51 times, past the 1.5 of
architecture section 4.4, and the cascode bias's place in the stack and
the 2 um channel gap of doc/layout.md section 2 came of that. It then became designs/channel.toml at commit
31ad91a, whose full sign-off passed (doc/layout.md section 4).
