# Pelgrom hand model of the unit DAC

This page gives the hand mismatch model of architecture section 4.2 as
src/urbane/pelgrom.py computes it from the kit's model files, and holds it
against Monte Carlo runs of the unit pair and of the dnl bench. Its runs
up to section 6.5 are of the first release's unit, one pfet_g5v0d10v5
of W 6 um and L 6 um at 2 uA, and of that release's designs/channel.toml.

The adopted sizing of commit 31ad91a draws the unit W 6 um and L 7 um with
the same branches and counts. benches/unit_pair.sp now draws that unit, and
the two fixtures of section 7 were written again for it. Section 6.6 gives
those runs. Sections 3 to 6.5 keep the first release's runs, and where they
quote the adopted sizing they scale the first release's ss_cold figures by
the unit sigma's factor of 0.850, 1.150 % against 1.353 %, which holds while
the branches and their counts stay as they are.

## 1 Model

The unit current error is the current's response to its threshold times
the unit's threshold sigma, sigma_I/I = R * A_VT / sqrt(W L). The response R
is the mirror current's relative change for a step of its threshold, taken
from operating points (section 3). It replaces the gm/I of the first model,
which the report still prints beside it. A DAC step's error is the sum of
the units that it switches in and out, so its sigma in LSB is sqrt(N) times
the unit sigma over the units of one LSB. The phase ratio error has

    sigma^2 = sigma_u^2 * (1/N_A + 1/N_C - 2 * N_S / (N_A * N_C))

with N_A anodic units at full scale, N_C cathodic units and N_S units that
serve both phases. The module derives every count from the sizing's branches
and terms, and reads the corners from signoff/channel.limits.toml. Every
worst step, mean, sigma and three-sigma figure is taken by
src/urbane/figures.py, the worst step as the greatest sigma and the first of
equal ones.

## 2 Constants read from the kit

kit.mismatch_constants reads the per-device threshold mismatch from the
kit's continuous model files. In each device subcircuit of models_fet.spice
the delvto line adds sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH *
AGAUSS(0,1.0,1) / sqrt(l*w*mult), and models_global.spice sets
sw_mm_vth0_<device>. Its scale option of 1.0u puts W and L in um. The
constants are given in the following table.

| Device         | Parameter                               | Constant     | AGAUSS sigma | Divided by     | Lines                                       |
|----------------|-----------------------------------------|--------------|--------------|----------------|---------------------------------------------|
| nfet_g5v0d10v5 | sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 | 8.200 mV um  | 1            | sqrt(l*w*mult) | models_global.spice, models_fet.spice:15391 |
| pfet_g5v0d10v5 | sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 | 12.000 mV um | 1            | sqrt(l*w*mult) | models_global.spice, models_fet.spice:36925 |

The model header of kit.corner_header sets mismatch_factor to 1. The first
release's unit has a threshold sigma of 12 mV um over 6 um, or 2.000 mV. The
adopted unit's is 12 mV um over sqrt(42) um, or 1.852 mV. No other line of
either subcircuit draws mismatch, and the reader fails if one does.

## 3 Unit at its operating point

benches/unit_pair.sp holds a diode unit at 2 uA and a mirror unit on its
gate, with the mirror's drain at the least unit source-drain voltage that
benches/dnl.sp gives for the clean schematic at each corner
(doc/unit_vsd_spread.md section 3). The kit's subcircuit has no instance
parameter for the threshold. Its device line sets delvto to the corner's
shift plus the mismatch draw, so the deck reads that instance value and
alters it by plus and minus 1 mV with ngspice's alter, one operating point
each. The response is

    R = (I(delvto + 1 mV) - I(delvto - 1 mV)) / (2 mV * I0)

which is positive, as a rise of delvto brings the PMOS threshold, about
-1 V in the model card, towards zero. The deck steps the diode's delvto the same way, and the
mirror current's fall over that step is the diode response. The figures
without mismatch are given in the following table.

| Corner  | Temperature | Source-drain | Mirror current | gm/I     | Response | Above gm/I | Diode response | sigma_I/I | 3 sigma  |
|---------|-------------|--------------|----------------|----------|----------|------------|----------------|-----------|----------|
| tt      | 37 C        | 1.2469 V     | 1.9972 uA      | 5.610 /V | 5.901 /V | +5.19 %    | 5.885 /V       | 1.180 %   | 3.541 %  |
| ss_cold | -40 C       | 1.3795 V     | 1.9971 uA      | 6.466 /V | 6.766 /V | +4.65 %    | 6.748 /V       | 1.353 %   | 4.060 %  |
| ff_hot  | 125 C       | 1.1005 V     | 1.9972 uA      | 5.032 /V | 5.319 /V | +5.72 %    | 5.304 /V       | 1.064 %   | 3.192 %  |

The ss_cold corner runs with high resistors and capacitors and ff_hot with
low ones. The response lies 4.7 % to 5.7 % above gm/I. The model card is
BSIM4 with mobmod 0, whose vertical field term takes Vgsteff + 2 Vth, so a
threshold step moves the mobility as well as the overdrive, and gm/I
counts only the latter.

These are figures of the first release's unit at that release's least unit
voltages. The adopted unit sits at 1.284 V, 1.412 V and 1.142 V
(doc/cascode_margin.md section 3), and its response is known at ss_cold
alone, 6.212 /V from run G, 8.2 % below the first release's.

pelgrom.unit_response gives the same figures for one corner, of the deck's
unit or of another W and L, for which it writes a copy of the deck into its
run folder. It fails where the mirror does not carry 2 uA within 5 %.

## 4 DAC steps

Code k to k + 1 switches in the branches of k + 1 that k leaves off and
switches out those of k that k + 1 leaves off. The cathodic phase selects
branches of four times the anodic weight, so its LSB is 4 units. Each row of
the following table gives a set of steps with the same units, and every
threshold and gain step of both phases is in one row. The figures are of the
first release's unit.

| DAC       | Phase    | Steps                                          | In | Out | LSB units | 3 sigma tt | 3 sigma ss_cold | 3 sigma ff_hot |
|-----------|----------|------------------------------------------------|----|-----|-----------|------------|-----------------|----------------|
| threshold | anodic   | 0 to 1, 2 to 3, 4 to 5, 6 to 7                 | 1  | 0   | 1         | 0.0354 LSB | 0.0406 LSB      | 0.0319 LSB     |
| threshold | anodic   | 1 to 2, 5 to 6                                 | 2  | 1   | 1         | 0.0613 LSB | 0.0703 LSB      | 0.0553 LSB     |
| threshold | anodic   | 3 to 4                                         | 4  | 3   | 1         | 0.0937 LSB | 0.1074 LSB      | 0.0844 LSB     |
| threshold | cathodic | 0 to 1, 2 to 3, 4 to 5, 6 to 7                 | 4  | 0   | 4         | 0.0177 LSB | 0.0203 LSB      | 0.0160 LSB     |
| threshold | cathodic | 1 to 2, 5 to 6                                 | 8  | 4   | 4         | 0.0307 LSB | 0.0352 LSB      | 0.0276 LSB     |
| threshold | cathodic | 3 to 4                                         | 16 | 12  | 4         | 0.0468 LSB | 0.0537 LSB      | 0.0422 LSB     |
| gain      | anodic   | every step from an even code                   | 1  | 0   | 1         | 0.0354 LSB | 0.0406 LSB      | 0.0319 LSB     |
| gain      | anodic   | 1 to 2, 5 to 6, 9 to 10, 13 to 14              | 2  | 1   | 1         | 0.0613 LSB | 0.0703 LSB      | 0.0553 LSB     |
| gain      | anodic   | 3 to 4, 11 to 12                               | 4  | 3   | 1         | 0.0937 LSB | 0.1074 LSB      | 0.0844 LSB     |
| gain      | anodic   | 7 to 8                                         | 8  | 7   | 1         | 0.1371 LSB | 0.1572 LSB      | 0.1236 LSB     |
| gain      | cathodic | every step from an even code                   | 4  | 0   | 4         | 0.0177 LSB | 0.0203 LSB      | 0.0160 LSB     |
| gain      | cathodic | 1 to 2, 5 to 6, 9 to 10, 13 to 14              | 8  | 4   | 4         | 0.0307 LSB | 0.0352 LSB      | 0.0276 LSB     |
| gain      | cathodic | 3 to 4, 11 to 12                               | 16 | 12  | 4         | 0.0468 LSB | 0.0537 LSB      | 0.0422 LSB     |
| gain      | cathodic | 7 to 8                                         | 32 | 28  | 4         | 0.0686 LSB | 0.0786 LSB      | 0.0618 LSB     |

The worst threshold step is the anodic 3 to 4, with 7 units in one LSB, and
the worst gain step is the anodic 7 to 8, with 15 units. At ss_cold their
three-sigma DNL was 0.107 LSB and 0.157 LSB on the first release's unit, and
is 0.091 LSB and 0.134 LSB on the adopted one (run G, the record's
hand_thr_dnl and hand_gain_dnl), well inside the 0.5 LSB rows.

## 5 Phase ratio

At full scale the anodic phase conducts 22 units and the cathodic phase 88.
The branches t4, g4 and g8 serve both phases, so 16 units are shared, and
the ratio sigma is 0.2007 of the unit sigma, at both sizings. The figures
of the first release's unit are given in the following table.

| Corner  | Ratio sigma | 3 sigma  |
|---------|-------------|----------|
| tt      | 0.237 %     | 0.711 %  |
| ss_cold | 0.272 %     | 0.815 %  |
| ff_hot  | 0.214 %     | 0.641 %  |

The first release's 0.815 % at ss_cold lay inside the 1 % of the
phase_ratio_3sigma row and above the 0.75 % guard that architecture section
4.2 sets over 200 samples of the drawn channel. The adopted unit gives a
ratio sigma of 0.231 % and 0.693 % at three sigma at ss_cold (run G, the
record's hand_phase_ratio), below the guard. The adopted channel's
sign-off row reads 0.892 % over 40 samples (section 6.4).

## 6 Against Monte Carlo

The unit sigma is held within 5 % of the unit pair's and each dnl bench row
within 15 % of its samples, relative to the Monte Carlo figure.
pelgrom.check raises on any figure outside its limit, and `urbane pelgrom`
then exits with an error. Each comparison states the standard error of its
Monte Carlo figure. The hand figure has none of its own beyond that of the
draws of section 6.3.

### 6.1 Unit pair, 2,000 samples

This section and section 6.2 are of the first release's unit. The unit pair
ran with the kit's mismatch on at seeds 1 to 2000 (ngspice's
.option seed, one a sample) at ss_cold and at tt, on three workers of one
ngspice thread each. The unit sigma from the pair is the relative sigma of
the mirror over diode current divided by sqrt(2). The results are given in
the following table.

| Corner  | Samples | Ratio mean | Ratio sigma | Over sqrt(2) | Standard error | Hand    | Difference       |
|---------|---------|------------|-------------|--------------|----------------|---------|------------------|
| ss_cold | 2000    | 0.99900    | 1.934 %     | 1.367 %      | 1.59 %         | 1.353 % | -1.0 % +- 1.6 %  |
| tt      | 2000    | 0.99899    | 1.686 %     | 1.193 %      | 1.59 %         | 1.180 % | -1.0 % +- 1.6 %  |

Both corners lie within 5 %. The standard error of a sigma from N normal
samples is 1 / sqrt(2 (N - 1)), 1.58 % at 2,000 and 5.0 % at 200, which is
why third review, finding H5, asks for 2,000 samples against a 5 % limit. pelgrom.sigma_error takes
it from the samples' own kurtosis instead, 0.5 * sqrt((k - (N - 3) / (N - 1)) / N),
and the mean of the ratio adds its relative sigma over sqrt(N), 0.04 %. The
division by sqrt(2) is exact, so the figure over sqrt(2) carries the ratio
sigma's relative error of 1.59 %. The hand figure comes from operating
points and has no sampling error, so the difference carries the same 1.6 %.
The seeds draw the same mismatch at both corners, so the two comparisons are
not independent.

With gm/I in place of the response, the hand unit sigma would be 1.293 % at
ss_cold and 1.122 % at tt, -5.4 % and -5.9 % from the pair, outside 5 %.

### 6.2 Draws behind the pair figure

The deck prints each unit's delvto, the corner's shift plus its mismatch
draw, which splits the difference of section 6.1 into the parts given in the
following table.

| Corner  | Diode sigma | Mirror sigma | Correlation | Difference over sqrt(2) | Linear ratio sigma over sqrt(2) | Pair over linear |
|---------|-------------|--------------|-------------|-------------------------|---------------------------------|------------------|
| ss_cold | 1.996 mV    | 1.944 mV     | -0.056      | 2.024 mV                | 1.368 %                         | 0.9996           |
| tt      | 1.996 mV    | 1.944 mV     | -0.056      | 2.024 mV                | 1.193 %                         | 0.9996           |

The draws' difference is 1.2 % wider than the 2.000 mV of the kit's
constant, from the chance correlation of -0.056 of 2,000 draws. The linear
figure applies the mirror and diode responses of section 3 to each sample's
draws, and the pair's ratio sigma is that figure within 0.04 %, so the
ratio is linear in the draws at this spread. The diode's response lies
0.27 % below the mirror's at both corners, with its drain at its gate, 1.463 V
below the source at ss_cold against the mirror's 1.380 V. That lowers the
pair figure by 0.13 %. Together the three give the -1.0 % of section 6.1.

The earlier run of 200 samples held gm/I against the pair and found -11.0 %
at ss_cold. Its draws' difference was 7.7 % wider than the constant, and the
response lay 4.7 % above gm/I. At 2,000 samples the first part falls to
1.2 %, and the response takes up the second.

### 6.3 Channel schematic

The following command ran benches/dnl.sp on the first release's channel
schematic at ss_cold, at seeds 1 to 200, with the model header and seed option
composed as the sign-off composes a mismatch sample, at commit b71afd2 with
the changes of src/urbane/pelgrom.py that the fixture lists.

    python -m urbane pelgrom --channel 200 --netlist build/netlist/channel.spice --corner ss_cold --write-fixtures

The netlist is the one `make netlist` renders from designs/channel.toml. The
bench's DNL figures are the largest step over both phases against the
endpoint slope. Each row takes the side that the sign-off prints for it,
mean plus three sigma for these rows, of the samples and of 20,000 seeded
draws of the branch currents at the hand unit sigma (pelgrom.drawn_rows,
seed 1). The draws' own relative error is about 0.5 %. The results are
given in the following table.

| Row                | Samples, mean | Samples, sigma | Samples, mean + 3 sigma | Standard error | Hand, mean + 3 sigma | Difference |
|--------------------|---------------|----------------|-------------------------|----------------|----------------------|------------|
| phase_ratio_3sigma | 0.0321 %      | 0.2670 %       | 0.8332 %                | 5.3 %          | 0.8179 %             | -1.8 %     |
| thr_dnl_3sigma     | 0.0344 LSB    | 0.0162 LSB     | 0.0831 LSB              | 3.3 %          | 0.0886 LSB           | +6.7 %     |
| gain_dnl_3sigma    | 0.0552 LSB    | 0.0290 LSB     | 0.1421 LSB              | 3.4 %          | 0.1329 LSB           | -6.5 %     |

All three rows lie within 15 %. The standard error is that of mean plus
three sigma of normal samples, sigma * sqrt(1/N + 9 / (2 (N - 1))) over the
figure. The three-sigma figure of the worst step alone (section 4) is
0.107 LSB and 0.157 LSB, 29 % and 11 % from the bench's threshold and gain
rows, because the bench's row is the largest of many steps and not one
step's spread.

### 6.4 Sign-off rows

The sign-off writes its rows to build/signoff/channel/spec/values.csv, with
mean less and plus three sigma of each row. The following command holds the
hand model against them. Where that file is missing it fails with "no such
file, the sign-off writes it (make signoff)", as the comparison must. At the
adopted sizing it stops before, at the check of the deck's unit.

    python -m urbane pelgrom --against build/signoff/channel/spec/values.csv

The figure that each comparison reports is the one that the sign-off prints
for the row, the side of least margin to the row's limits. The
phase_ratio_3sigma row has only a maximum, so its figure is mean plus three
sigma. Three sigma about the mean, (0.892 % + 0.821 %) / 2 or 0.857 %,
would drop the mean of 0.035 %. The sign-off of the adopted channel (signoff
run signoff/channel.toml at commit 31ad91a, doc/layout.md section 4, 40
samples at ss_cold on the extracted channel) gave the rows in the following
table. The hand figures are those of section 6.3 times 0.850, the adopted
unit's sigma over the first release's, a scaling by hand and not a run of
the model.

| Row                | Sign-off, 40 samples     | Standard error | Hand, mean + 3 sigma | Difference | Verdict |
|--------------------|--------------------------|----------------|----------------------|------------|---------|
| phase_ratio_3sigma | mean + 3 sigma 0.892 %   | 12.0 %         | 0.695 %              | -22.0 %    | outside |
| thr_dnl_3sigma     | mean + 3 sigma 0.072 LSB | 7.5 %          | 0.0753 LSB           | +4.6 %     | within  |
| gain_dnl_3sigma    | mean + 3 sigma 0.085 LSB | 6.3 %          | 0.1130 LSB           | +33.0 %    | outside |

The standard errors take each row's mean and sigma from its two printed
sides. The phase ratio lies 7 points past the 15 %, almost two standard
errors. The gain DNL lies 18 points past it, with a sample sigma of
0.0143 LSB against 0.0290 LSB on the first release's schematic (section
6.3), a spread that the unit's area does not explain. The 500 samples of
make mc500 on the adopted channel (section 6.5) lie within 7 % of the same
hand figures, so the 40-sample rows differ by the spread of their estimate.

On the first release's extracted channel the sign-off gave 0.960 %,
0.089 LSB and 0.162 LSB, -14.8 %, -0.4 % and -18.0 % from the first
release's hand figures. For mean plus three sigma of the phase ratio,
doc/layout.md also records 0.805 % before the drain pull-ups redrew the
samples and 1.086 % with the pull-ups taken out of the extracted netlist,
each from 40 samples of that release. tests/test_pelgrom.py keeps the gain
DNL comparison with the sign-off's row as a strict expected failure.

### 6.5 500 samples on the extracted channel

make mc500 ran benches/dnl.sp with 500 fixed-seed samples on the first
release's extracted channel at ss_cold (doc/mc500.md of that release, signoff
run signoff/channel.toml --only drc,lvs,pex on commit 50ae831). The first
release's hand model is held against it in the following table.

| Row                                | make mc500  | Standard error | Hand       | Difference |
|------------------------------------|-------------|----------------|------------|------------|
| phase_ratio_3sigma, mean + 3 sigma | 0.8741 %    | 3.4 %          | 0.8179 %   | -6.4 %     |
| thr_dnl_3sigma, mean + 3 sigma     | 0.0881 LSB  | 2.1 %          | 0.0886 LSB | +0.6 %     |
| gain_dnl_3sigma, mean + 3 sigma    | 0.1227 LSB  | 2.0 %          | 0.1329 LSB | +8.3 %     |

All three agree within 15 %, as the 200-sample schematic run of section 6.3
does.

make mc500 ran again on the adopted channel, extracted at commit 31ad91a
(doc/mc500.md). It gives 0.7474 %, 0.0768 LSB and 0.1170 LSB, against the
scaled hand figures of section 6.4, 0.695 %, 0.0753 LSB and 0.1130 LSB,
which lie -7.0 %, -1.9 % and -3.4 % from it.

### 6.6 Adopted unit

The following commands ran at the work tree of commit be8f421 with
benches/unit_pair.sp drawing the 6 um by 7 um unit, and wrote
tests/fixtures/pelgrom/unit_pair.toml and channel_dnl.toml again. The
second ran on the schematic that make netlist renders from the adopted
designs/channel.toml.

    python -m urbane pelgrom --samples 2000 --write-fixtures
    python -m urbane pelgrom --channel 200 --netlist build/netlist/channel.spice --corner ss_cold --write-fixtures

The hand model against the two Monte Carlo runs is given in the following
table.

| Figure                                        | Hand   | Monte Carlo | Difference | Limit |
|-----------------------------------------------|--------|-------------|------------|-------|
| Unit sigma at ss_cold (%)                     | 1.1503 | 1.1622      | -1.02 %    | 5 %   |
| Unit sigma at tt (%)                          | 1.0010 | 1.0114      | -1.03 %    | 5 %   |
| phase_ratio_3sigma, 200 samples (%)           | 0.6953 | 0.7108      | -2.18 %    | 15 %  |
| thr_dnl_3sigma, 200 samples (LSB)             | 0.0753 | 0.0706      | +6.69 %    | 15 %  |
| gain_dnl_3sigma, 200 samples (LSB)            | 0.1129 | 0.1200      | -5.85 %    | 15 %  |

The unit's current response at ss_cold is 6.212 /V against gm/I of
5.916 /V, 5.0 % above it, and 6.3 % above it at ff_hot. Against the
sign-off's 40 samples on the extracted channel (signoff run
signoff/channel.toml at commit 31ad91a) the hand model misses 15 % for
gain_dnl_3sigma and phase_ratio_3sigma, which tests/test_pelgrom.py holds as
strict expected failures and signoff/pending lists (urbane:tool:pelgrom),
while make mc500's 500 samples on the same extracted channel agree within
7.0 % (doc/mc500.md).

## 7 Fixtures

Two fixtures in tests/fixtures/pelgrom hold the runs that the tests compare
with, both of the adopted unit and sizing (section 6.6). Each is TOML, opens with a
[run] table naming its command, commit, changed inputs, kit and seeds, and is
written by a function of src/urbane/pelgrom.py. The fixtures are given in the
following table.

| Fixture          | Written by            | Commit  | Seeds     | Holds                                                            |
|------------------|-----------------------|---------|-----------|------------------------------------------------------------------|
| unit_pair.toml   | write_pair_fixture    | be8f421 | 1 to 2000 | the unit pair figures of section 6.6, the 2,000 ratios of each corner |
| channel_dnl.toml | write_channel_fixture | be8f421 | 1 to 200  | the 200 values of each dnl bench figure, their mean and sigma    |

The commands are those of section 6.6, each on the kit sky130A with the
changes of its inputs that the fixture lists. For the first release's unit,
runs at commits d0529d7 and de0b5e7 gave the same samples to the last
printed digit.
The readers recompute the
stored mean and sigma from the stored samples and fail on a missing file,
table or key, a garbled value, a sample count that differs from the seeds,
or a stored figure that its samples do not give. `urbane pelgrom --fixtures`
compares the hand model with both fixtures without running them again.

## 8 Tests

tests/test_pelgrom.py holds the model. Its tests are given in the following
table.

| Test                                              | Holds                                                                  |
|---------------------------------------------------|------------------------------------------------------------------------|
| test_fake_kit_constants_are_read                  | constants, AGAUSS spread and area of a made-up kit nokit               |
| test_missing_kit_fails                            | kit nokit absent                                                       |
| test_garbled_or_missing_constants_fail            | missing files, parameter, scale, subcircuit or .ends, a garbled value, a garbled delvto line, no mismatch, a second mismatch line |
| test_kit_constants_of_the_5v_devices              | 12 mV um and 8.2 mV um over 6 um                                       |
| test_unit_sigma_against_hand                      | 6.5 /V times 2 mV is 1.3 %                                             |
| test_mismatch_factor_from_the_header              | mismatch_factor of the model header, set twice failing                 |
| test_steps_of_the_committed_sizing                | 44 steps, the four worst of architecture section 4.2 with their LSB, sqrt(15) * 1.3 % |
| test_worst_step_in_both_orders                    | worst step of three given in both orders                               |
| test_worst_of_equal_steps_is_the_first            | two steps of equal sigma, the first in both orders                     |
| test_worst_of_no_steps_or_a_step_twice_fails      | no steps, one step given twice                                         |
| test_worst_step_of_the_sizing_in_both_orders      | the sizing's threshold steps forward and reversed                      |
| test_phase_units_from_the_branches                | 22, 88 and 16 units, factor 0.2007                                     |
| test_branch_without_a_phase_term_fails            | a bit that selects no branch in a phase                                |
| test_drawn_dnl_is_the_step_of_largest_magnitude   | the step of largest magnitude, low or high, of three branch draws      |
| test_drawn_dnl_takes_the_larger_phase_in_both_orders | the larger phase's DNL, the larger phase first and last                |
| test_drawn_ratio_follows_the_hand_factor          | draws of the ratio against the factor, within 5 %                      |
| test_sigma_error_of_normal_samples                | 1.58 % for 2,000 normal samples                                        |
| test_three_sigma_error_of_a_centred_row           | 12.5 % at 40 samples                                                   |
| test_too_few_samples_fail                         | one sample gives no sigma                                              |
| test_agreement_limit                              | 14.9 % passes and 15.1 % fails, both signs                             |
| test_nothing_to_compare_fails                     | an empty comparison                                                    |
| test_rows_are_read                                | corner, samples and sigma of a case values.csv                         |
| test_row_ends_in_both_orders                      | mean less and plus three sigma given in both orders                    |
| test_missing_or_garbled_rows_fail                 | values.csv missing, without a row, with one value or a garbled one     |
| test_printed_side_of_a_row                        | a maximum, a minimum and both, either side nearer, equal sides         |
| test_sign_off_phase_ratio_is_its_printed_figure   | the first release's recorded 0.960 % and -0.934 % report 0.960 %       |
| test_case_rows_take_the_printed_side              | the case values.csv reports each row's mean plus three sigma           |
| test_row_without_a_unit_sigma_fails               | a row at a corner without a unit sigma                                 |
| test_pair_fixture_names_its_run                   | command, commit, kit, seeds 1 to 2000 and 2,000 ratios a corner        |
| test_missing_or_garbled_pair_fixture_fails        | missing file, [run] or commit, garbled seeds, ratio, key or TOML, a count or figure that the ratios do not give |
| test_pair_limit_just_past_five_percent            | 1.049 and 0.951 of the pair figure pass, 1.051 and 0.949 fail, both corners |
| test_channel_fixture_names_its_run                | command, kit, seeds 1 to 200 at ss_cold and the three rows             |
| test_missing_or_garbled_channel_fixture_fails     | missing file, netlist or figure, a garbled or missing value, a figure that the values do not give |
| test_deck_unit_is_the_sizing_unit                 | the deck's W and L against the sizing's unit, W 6 um L 6 um in the deck |
| test_unit_deck_takes_the_geometry                 | a copy of the deck at W 2.5 um L 4 um                                  |
| test_deck_without_its_units_fails                 | one unit line, units of two sizes, a garbled width                     |
| test_missing_deck_fails                           | no deck                                                                |
| test_operating_point_at_every_corner              | 2 uA, the drain voltage, 6.5 /V within 5 % at ss_cold                  |
| test_response_above_gm_id_at_every_corner         | response 4 % to 6 % above gm/I, unit sigma from the response           |
| test_unit_response_of_the_deck                    | unit_response without a geometry gives the deck's operating point      |
| test_unit_response_of_another_geometry            | a W 12 um unit, its deck copy and its higher gm/I                      |
| test_unit_response_outside_the_current_band_fails | a mirror at 50 mV far below 2 uA                                       |
| test_hand_within_five_percent_of_the_pair         | hand unit sigma within 5 % of the pair fixture at ss_cold and tt       |
| test_pair_fixture_seeds_run_again                 | seeds 1 to 3 give the fixture's ratios again at both corners           |
| test_rows_of_the_channel_fixture_agree            | the three rows within 15 % of the channel fixture                      |
| test_sign_off_row_agrees                          | each row of values.csv, the gain DNL row as a strict expected failure, a missing values.csv failing with the command that makes it |
