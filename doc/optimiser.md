# Sizing optimiser

urbane size (src/urbane/optimise.py) searches the free dimensions of the
channel sizing for the least area that meets every binding row, and urbane
remeasure (src/urbane/remeasure.py) measures the figures of its best sizing
again in fresh runs (architecture section 7). This page gives the design
variables and their grid, the objective, the constraints, the searches and
the runs that made each figure.

## 1 Design variables

A candidate is one point of a fixed grid. It is written as a sizing file,
the committed designs/channel.toml with the point's values, into the run's
folder under build/size, and sizing.load must accept it. The topology's
counts never change, and of the counts only the hold capacitor count is a
variable. The
variables and their grids are given in the following table.

| Variable      | Grid                            | Committed | Groups it sets                                   |
|---------------|---------------------------------|-----------|--------------------------------------------------|
| unit_width    | 1, 2, 3, 4, 5, 6 um             | 6         | W of every unit group, W / 2 of bias_copy and bias_stack_unit |
| unit_length   | 1, 2, 3, 4, 5, 6 um             | 6         | L of every unit group, bias_copy and bias_stack_unit |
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

The grid holds the following limits, which optimise.grid_problems checks and
tests/test_optimise.py holds to a value just past each.

| Limit                                                         | Source                          |
|---------------------------------------------------------------|---------------------------------|
| Every W and L at or above the kit's least (0.42 um, 0.5 um)   | sizing.DEVICES                  |
| Unit W and L at most 6 um                                     | array generator, fixed 7.0 um by 8.4 um unit pitch |
| Cascode W an even count of select fingers                     | code select generator's folding |
| A quarter of the buffer input W at or above 0.42 um           | gain hold generator, two halves of two fingers |

The array generator draws every unit on its fixed pitch, which fits the
committed 6 um by 6 um unit. A smaller unit therefore shrinks the estimate
of section 2 but not the drawn array, until the generator's pitch follows
the unit.

## 2 Objective

The objective is optimise.area_estimate, the estimate of architecture
section 4.4 computed from the candidate's sizing, one part a layout block.
Device footprints are those of the kit's Magic device generators, as lengths
added to the drawn W and L, given in the following table. They were read
from the generators' bounding boxes with Magic 8.3.629, and
tests/test_optimise.py draws eleven devices again with the generators
(tests/cases/optimise/footprints.tcl) and holds each footprint to its
bounding box within 0.02 um2.

| Device          | Across the gate           | Along the gate |
|-----------------|---------------------------|----------------|
| pfet_g5v0d10v5  | fingers x L + 0.94 um + 0.29 um a finger after the first | W a finger + 1.00 um |
| nfet_g5v0d10v5  | fingers x L + 0.58 um + 0.29 um a finger after the first | W a finger + 0.88 um |
| cap_mim_m3_1    | W + 1.86 um               | L + 0.40 um, then L + 2.20 um a capacitor |
| res_high_po     | W                         | L + 4.16 um    |

A device wider than 8 um folds into equal fingers. The unit array is the
array generator's cell, the unit with 1.0 um across and 2.4 um along it, for
every active and dummy unit, inside a border of 19.78 um by 9.15 um. Every
other block adds to its devices' footprints the taps, rings, wiring and pins
that its generator drew around the committed sizing, its drawn area less its
footprints. Routing between the blocks, the guard rings and pins take the
15,000 um2 of section 4.4.

The estimate of the committed sizing, optimise.area_parts of
designs/channel.toml, is given against section 4.4 and the drawn layout in
the following table. The drawn areas are the cell areas of
the sign-off run of signoff/channel.toml (the figures cell.area_um2 of its
report, build/signoff/channel/report.json), and routing is the channel's
56,181 um2 of the row area (doc/layout.md) less its blocks.

| Part                                     | Section 4.4 | Estimate, committed | Drawn      |
|------------------------------------------|-------------|---------------------|------------|
| Unit array (dac_array)                   | 8,000       | 11,623              | 11,623     |
| Select switches, drivers, cascodes, bias (code_select, select_drivers, cascode_bias) | 5,000 | 3,555 | 3,555 |
| H-bridge, short switches, dummy resistor (output_stage) | 3,000 | 523          | 523        |
| Gain hold and buffer (gain_hold)         | 3,500       | 3,840               | 3,840      |
| Guard rings, VDD mesh, routing, pins     | 15,000      | 15,000              | 36,640     |
| Total                                    | 34,500      | 34,542              | 56,181     |

The blocks agree with the drawn blocks by construction at the committed
sizing. The estimate of the whole channel is 0.615 of the drawn channel,
because the routing channel between the two rows of blocks and the space
beside the shorter blocks take 2.4 times the routing budget of section 4.4.
tests/test_optimise.py reads the bounding boxes of build/gds/channel.gds and of
each block's GDS with KLayout (tests/cases/optimise/boxes.py). It holds every
block's estimate within 0.2 % of its drawn box, and the channel's estimate at
0.615 of the drawn box within 2 %, so that a factor of two or a dropped large
block fails. The estimate leaves out the floorplan. A lower unit array lowers the whole lower
row of the drawn channel, which the sum of parts does not see.

## 3 Constraints

A candidate runs in stages and stops at the first stage with a row past its
limit, so that a candidate that fails early costs little. The stages are
given in the following table, in their order.

| Stage     | Runs                                                      | Rows                                                    |
|-----------|-----------------------------------------------------------|---------------------------------------------------------|
| sizing    | sizing.load and placement.build of the candidate file     | none, a refused file is infeasible                      |
| area      | none                                                      | area                                                    |
| screen    | one operating point of the unit pair at ss_cold a unit geometry | hand_phase_ratio, hand_thr_dnl, hand_gain_dnl      |
| dc        | dnl with its saturation post script, idle and compliance at tt, ss_cold and ff_hot | thr_dnl, gain_dnl, anodic_full_scale, cathodic_full_scale, offset_lsb, unit_vsd_min, unit_vsd_spread, cascode_margin, hbridge_drop, idle_current, compliance |
| mismatch  | dnl at ss_cold, one run a seed, seeds 1 to the sample count | thr_dnl_mc, gain_dnl_mc, thr_dnl_3sigma, gain_dnl_3sigma, phase_ratio_3sigma, phase_ratio_low_3sigma |
| gain_hold | gain_hold at the three corners                            | held_change, gate_settling, sampling_error              |
| pulse     | the 8 runs of groups full_scale and threshold_code_1 of benches/pulse.toml at the three corners | charge_balance, overshoot |

Every row takes its limits from signoff/channel.limits.toml or
signoff/channel.toml, and urbane.figures makes every pick. A row takes the
worst of the three corners, a row of every sample the worst sample, and a
statistic row mean plus or less three sigma. hbridge_drop is held at ss_cold
alone, and a search held to fewer corners runs the dc stage at ss_cold as
well, so that the row is judged where it holds. charge_balance takes the
largest magnitude over the full-scale runs of a corner and overshoot the
largest edge over the 8 runs, as urbane crossings does. The netlist is the
candidate's sizing rendered by placement.build and netlist.render, and each
deck takes its corner's model header from kit.corner_header, .param vdd and
the netlist, as spice.compose builds them. A bench that prints no figure, or
an ngspice error, makes the candidate infeasible at that stage.

The screen applies the hand model of architecture section 4.2 through
urbane.pelgrom before any bench runs. The unit sigma is the unit current's
response to its threshold times the kit's threshold sigma of the unit
geometry. The response comes from benches/unit_pair.sp at ss_cold with the
candidate's W and L on its two units and the mirror's threshold stepped by
plus and minus 1 mV (doc/pelgrom.md). One set of operating points a unit
geometry runs, kept in the run folder's response.json. A candidate whose
hand three-sigma phase ratio passes 1 %, or whose worst hand step passes
0.5 LSB, is infeasible without a bench run.

Each row gives Optuna and pymoo one constraint, its distance past the nearer
limit over the row's scale (half the band of a two-sided row, else the
limit), so that zero or less is met. A row that a stopped candidate did not
run counts as one unit of violation, so that no candidate passes on a figure
it lacks. A candidate is feasible only when every stage ran and every row is
met.

## 4 Searches

Both searches see each variable as its index on the grid. Budgets are counts
of trials, generations, population and samples, and every draw is seeded.
Each candidate's runs spread over the given number of worker processes, one
ngspice thread and one run folder a run.

urbane size --method optuna runs Optuna's TPESampler with a fixed seed and 4
random trials before its model, each row set as a named trial constraint.
The committed sizing is enqueued as the first trial. A candidate whose area
estimate is not below the best feasible area so far is not simulated, as it
can't become the best, and its trial is pruned. The study lives in the run
folder's study.db, so a run with the same folder resumes and runs only the
trials still missing from its count.

urbane size --method front runs pymoo's NSGA-II with a fixed seed, integer
rounding of its crossover and mutation, and the committed sizing first in
its initial population. Its objectives are the area estimate and the worse
tail of the three-sigma phase ratio, the larger of phase_ratio_3sigma and
less phase_ratio_low_3sigma where the mismatch stage ran, else the hand
ratio. A resumed run draws the same candidates and reads every one that
finished from the trials file. The front is every feasible evaluation that
no other feasible one betters in both, written to front.json.

Each run folder holds the files of the following table.

| File               | Contents                                                         |
|--------------------|------------------------------------------------------------------|
| run.json           | method, seed, sample count, start and the inputs' SHA-256; a run of other settings refuses the folder |
| trials.jsonl       | one record an evaluation: grid point, area, stage, reason, every row and every bench figure |
| study.db           | the Optuna study (method optuna)                                 |
| response.json      | threshold response of each unit geometry at ss_cold              |
| candidates/KEY/    | the candidate's sizing file, netlists and one folder a bench run |
| stimuli/           | the PWL files of the pulse runs, written from benches/pulse.toml |
| best.json          | the best feasible record (method optuna)                         |
| front.json         | the front (method front)                                         |

A record is reused only while the SHA-256 of the committed sizing, the
limits, the bench decks, the pulse settings, the netlist templates, the grid
and the sample count is the one it was made with. The best sizing goes to
FOLDER/channel_best.toml or the file given with --best, and to a second copy
given with --copy. Neither may be designs/channel.toml.

## 5 Remeasurement

urbane remeasure reads best.json, renders the best sizing anew into a fresh
folder (by default build/size/remeasure, cleared first, and never inside a
folder that holds a trials file), and runs every bench of section 3 again
with ngspice, 12 DC and gain-hold runs, 24 pulse runs and one dnl run a
mismatch seed. It picks the rows again with urbane.figures, computes the area
estimate, and runs the unit pair's operating point for the hand screen. Each
reported figure, row and the area are compared by name with the fresh one.
A ratio of 2 or more either way, a sign that differs, a zero against a value
other than zero, or a figure that only one side has fails, and the command
then exits 1 after printing every comparison. It writes the table to
remeasure.txt in its folder. tests/test_remeasure.py plants a factor of 2 and
of 0.5, a swapped sign and a missing figure into a copy of a real record
(tests/cases/optimise/committed_record.json) and holds each to failing, and a
factor of 1.99 and an equal record to passing.

## 6 Commands

make size runs one Optuna search of 8 trials at seed 1 with 40 mismatch
samples in build/size/search, writes the best sizing to
build/size/channel_best.toml and designs/channel_best.toml, and then runs
urbane remeasure on it. A second make size resumes the same study, runs no
new trial and remeasures the best sizing again.

make size_ci runs the smoke search of CI, and .ci/run calls it after make
signoff. It is no sizing result. It shows that every stage of the evaluator
runs and that the committed sizing, its first trial, is feasible. Its counts
are fixed in the Makefile as SMOKE_TRIALS, SMOKE_SEED, SMOKE_SAMPLES and
SMOKE_CORNERS: two trials at seed 1, 20 mismatch samples at ss_cold, and the
dc, gain hold and pulse stages at ff_hot alone, the corner of least margin of
charge_balance, overshoot, held_change and gate_settling after extraction. The
committed sizing is feasible at 20 samples and not at 8 (section 7.1). The
search refuses fewer corners without --smoke, and the run folder records the
corners and the kind of search.

    build/venv/bin/python -m urbane size --smoke --folder build/size/smoke --trials 2 --seed 1 --samples 20 --corners ff_hot --workers 2 --best build/size/smoke_best.toml

On a clean clone of de0b5e7 held to two cores (.ci/run, JOBS 2) the smoke
search took about 125 s, from the sign-off's report to its best sizing, and
found the committed sizing feasible. The second trial fell at the mismatch
stage.

make size JOBS=6 then ran once with the subcommands in place. It read the
trials of run S back from build/size/search/trials.jsonl and ran no new
trial, wrote trial 2 to build/size/channel_best.toml and
designs/channel_best.toml, and remeasured it: 400 figures, each within a
factor of 2 of the search's, every ratio 1.0000.

## 7 Runs

Every run of this section ran on one core (core 3) with one worker, on the
rendered schematic, with ngspice-45 and the kit at /opt/pdk/sky130A. The
runs were made through optimise.main_size and remeasure.main_remeasure with
the arguments given, before the subcommands were entered in cli.py. Run S
took the arguments of make size less --copy, so it wrote no
designs/channel_best.toml, and ran without the remeasurement, which run R
made. The runs are listed in the following table.

| Run | Arguments                                                                  | Time   |
|-----|----------------------------------------------------------------------------|--------|
| S   | --folder build/size/search --trials 8 --seed 1 --samples 40 --workers 1 --best build/size/channel_best.toml | 777 s |
| C   | --folder build/size/ci --trials 3 --seed 1 --samples 20 --workers 1        | 447 s  |
| R   | remeasure --best build/size/search/best.json --folder build/size/remeasure --workers 1 | 784 s, sharing its core with run F |
| F   | --method front --folder build/size/front --population 4 --generations 2 --seed 1 --samples 40 --workers 1 | 2012 s, sharing its core with run R |

### 7.1 Sample count

The three-sigma phase ratio of the committed sizing over the first seeds of
run S's first trial is given in the following table. Seeds 1 to 8 alone put
it past 1 %, and the estimate settles only past 20 samples, so the short
search takes 20 samples and make size 40.

| Seeds   | Mean (%) | Sigma (%) | Mean + 3 sigma (%) | Mean - 3 sigma (%) |
|---------|----------|-----------|--------------------|--------------------|
| 1 to 8  | 0.046    | 0.375     | 1.171              | -1.079             |
| 1 to 16 | 0.126    | 0.306     | 1.044              | -0.793             |
| 1 to 19 | 0.090    | 0.302     | 0.996              | -0.816             |
| 1 to 20 | 0.092    | 0.294     | 0.974              | -0.790             |
| 1 to 30 | 0.063    | 0.277     | 0.894              | -0.769             |
| 1 to 40 | 0.040    | 0.252     | 0.797              | -0.716             |

The hand screen of these runs gave 0.779 % for the committed unit, from gm/I
of 6.465 /V at ss_cold, against 0.797 % from 40 samples. It now takes the
threshold response of 6.766 /V and gives 0.815 % (tests/test_optimise.py).

### 7.2 Search

The trials of run S are given in the following table. A pruned trial's area
estimate was not below the best feasible area at the time, so it ran no
bench.

| Trial | Key          | Grid point (unit W x L, select x ratio, source, return, hold, buffer) | Area (um2) | Result |
|-------|--------------|----------------------------------------------|--------|--------------------------------------------|
| 1     | f98d277464df | 6 x 6, 1 x2, 4, 2.1, 3, 10 (committed)        | 34,542 | feasible, phase ratio 0.797 %              |
| 2     | f508424b634a | 3 x 5, 0.5 x2, 2, 1.4, 1, 6                   | 27,478 | feasible, phase ratio 0.940 %              |
| 3     | e5813dd4358b | 3 x 4, 1 x4, 3, 3.5, 1, 10                    | 27,103 | screen, hand phase ratio 1.154 %           |
| 4     | 5143a70007b4 | 3 x 4, 0.5 x2, 6, 3.5, 2, 10                  | 27,587 | pruned                                     |
| 5     | 4d4441e8b84a | 6 x 3, 0.5 x2, 2, 1.4, 2, 4                   | 28,995 | pruned                                     |
| 6     | 07f7cc8d9f48 | 1 x 2, 0.75 x4, 3, 1.4, 3, 6                  | 25,715 | screen, hand phase ratio 2.272 %           |
| 7     | 05b000932ccf | 4 x 3, 2 x2, 3, 2.1, 4, 4                     | 30,214 | pruned                                     |
| 8     | 8130cbb4ab7d | 3 x 4, 1.5 x2, 3, 1.4, 1, 6                   | 27,039 | screen, hand phase ratio 1.154 %           |

The best sizing of run S is trial 2, 27,478 um2 against the committed
34,542 um2 of the estimate. Its rows, the worst of the three corners or the
statistic of 40 samples at ss_cold, are given in the following table.

| Row                    | Value          | Where   | Limit          |
|------------------------|----------------|---------|----------------|
| hand_phase_ratio       | 0.895 %        | hand    | at most 1 %    |
| thr_dnl                | 0.0016 LSB     | ff_hot  | at most 0.5 LSB |
| gain_dnl               | 0.0028 LSB     | ff_hot  | at most 0.5 LSB |
| anodic_full_scale      | 43.880 uA      | ff_hot  | 41.8 to 46.2 uA |
| cathodic_full_scale    | 175.40 uA      | ff_hot  | 167.2 to 184.8 uA |
| offset_lsb             | 20.37 nA       | ss_cold | 16 to 24 nA    |
| unit_vsd_min           | 1.158 V        | ff_hot  | at least 0.8 V |
| unit_vsd_spread        | 0.066 V        | ff_hot  | at most 0.15 V |
| idle_current           | 8.61 uA        | ff_hot  | at most 15 uA  |
| compliance             | 0.046 %        | ff_hot  | at most 2 %    |
| thr_dnl_mc             | 0.090 LSB      | seed 15 | at most 0.5 LSB |
| gain_dnl_mc            | 0.165 LSB      | seed 17 | at most 0.5 LSB |
| thr_dnl_3sigma         | 0.087 LSB      | high    | at most 0.5 LSB |
| gain_dnl_3sigma        | 0.168 LSB      | high    | at most 0.5 LSB |
| phase_ratio_3sigma     | 0.940 %        | high    | at most 1 %    |
| phase_ratio_low_3sigma | -0.835 %       | low     | at least -1 %  |
| held_change            | 0.0033 %       | ff_hot  | at most 0.25 % |
| gate_settling          | 0.00007 %      | ff_hot  | at most 0.1 %  |
| sampling_error         | 0.489 %        | ff_hot  | at most 1 %    |
| charge_balance         | 0.084 %        | ff_hot  | at most 1 %    |
| overshoot              | 0.72 %         | ff_hot  | at most 5 %    |

The phase ratio binds, with 0.06 % of margin on 40 samples, and the same
sizing misses it at 20 samples (1.150 %, run C, trial 2). Of the 7,064 um2
saved, the unit of 3 um by 5 um gives 4,690 um2, which the array generator's
fixed pitch does not yet follow (section 1), and one hold capacitor in place
of three gives 2,052 um2. The rows are those of the schematic. The extracted
channel, and the rows that the optimiser does not hold (the residual, code
change, moving and low input runs of the pulse bench, and vdd_feed), are
still to be run on this sizing before it can replace the committed one.

Run C took the committed sizing as feasible (phase_ratio_3sigma 0.974 % at
20 samples), found trial 2 infeasible at the mismatch stage and trial 3 at
the screen, and wrote the committed sizing as its best.

### 7.3 Remeasurement

Run R wrote and rendered the best sizing of run S (f508424b634a) anew into
build/size/remeasure and ran its 76 bench runs again, 12 DC and gain-hold
runs, 24 pulse runs and 40 mismatch samples. Its 400 comparisons, 375 bench
figures, the 24 rows and the area estimate, all agree with the record of run
S, every one at a ratio of 1.0000.

### 7.4 Front

Run F evaluated 8 grid points, the committed sizing, 3 drawn at seed 1 and
4 offspring. Its evaluations are given in the following table, with the
phase ratio of the front's objective (section 4).

| Key          | Grid point (unit W x L, select x ratio, source, return, hold, buffer) | Area (um2) | Phase ratio (%) | Result |
|--------------|----------------------------------------------|--------|-------|-----------------------------|
| f98d277464df | 6 x 6, 1 x2, 4, 2.1, 3, 10 (committed)        | 34,542 | 0.797 | feasible, dominated          |
| 8e210d158d37 | 3 x 4, 1.5 x4, 2, 1.4, 4, 12                  | 30,563 | 1.154 | screen                       |
| 9cf0f5589b7b | 2 x 2, 2 x2, 3, 3.5, 2, 8                     | 25,782 | 2.367 | screen                       |
| 32ff64be972d | 4 x 4, 0.5 x2, 6, 3.5, 4, 8                   | 30,580 | 1.183 | screen                       |
| dfc19671d4f6 | 6 x 4, 1 x2, 4, 2.1, 4, 8                     | 32,746 | 1.208 | screen                       |
| 42c6aa40e5b0 | 6 x 6, 1 x2, 4, 1.4, 4, 10                    | 35,566 | 0.798 | feasible, dominated          |
| ea64d9caaea2 | 4 x 6, 0.5 x2, 6, 3.5, 3, 10                  | 31,772 | 0.785 | feasible, the front          |
| c02c74c93185 | 3 x 4, 1.5 x4, 2, 2.1, 3, 12                  | 29,539 | 1.154 | screen                       |

The front of run F holds one sizing, ea64d9caaea2, which betters the
committed sizing in both area and phase ratio. Its unit of 4 um by 6 um
keeps the committed L. At this unit current the unit sits in strong
inversion, where gm/I goes with the square root of W/L and the threshold
sigma with one over the square root of W L, so the current sigma follows
nearly 1/L alone. The screen gives 1.154 % for every 3 um by 4 um unit and
1.208 % for 6 um by 4 um, against 0.779 % for 6 um by 6 um. The units of L
6 um and less W are therefore the region that a longer search should
explore, and the front needs a larger population and more generations than
run F's to show its shape.
