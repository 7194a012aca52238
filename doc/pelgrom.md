# Pelgrom hand model of the unit DAC

This page gives the hand mismatch model of architecture section 4.2 as
src/urbane/pelgrom.py computes it from the kit's model files, and holds it
against three Monte Carlo runs. The unit is one pfet_g5v0d10v5 of W 6 um and
L 6 um at 2 uA, and the sizing is the committed designs/channel.toml.

Unless a section names another run, every figure comes from the following
command in the work tree, with the kit sky130A under /opt/pdk.

    build/venv/bin/python -m urbane pelgrom --samples 200

## 1 Model

The unit current error is gm/I times the unit's threshold sigma,
sigma_I/I = (gm/I) * A_VT / sqrt(W L). A DAC step's error is the sum of the
units that it switches in and out, so its sigma in LSB is sqrt(N) times the
unit sigma over the units of one LSB. The phase ratio error has

    sigma^2 = sigma_u^2 * (1/N_A + 1/N_C - 2 * N_S / (N_A * N_C))

with N_A anodic units at full scale, N_C cathodic units and N_S units that
serve both phases. The module derives every count from the sizing's branches
and terms, and reads the corners from signoff/channel.limits.toml.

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

The model header of kit.corner_header sets mismatch_factor to 1. The unit's
threshold sigma is 12 mV um over 6 um, or 2.000 mV. No other line of either
subcircuit draws mismatch, and the reader fails if one does.

## 3 Unit at its operating point

benches/unit_pair.sp holds a diode unit at 2 uA and a mirror unit on its
gate, with the mirror's drain at the least unit source-drain voltage that
benches/dnl.sp gives for the clean schematic at each corner
(doc/unit_vsd_spread.md section 3). gm/I is that of the mirror unit at its
operating point, without mismatch. The figures at each corner are given in
the following table.

| Corner  | Temperature | Source-drain | Mirror current | gm/I     | sigma_I/I | 3 sigma  |
|---------|-------------|--------------|----------------|----------|-----------|----------|
| tt      | 37 C        | 1.2469 V     | 1.9972 uA      | 5.610 /V | 1.122 %   | 3.366 %  |
| ss_cold | -40 C       | 1.3795 V     | 1.9971 uA      | 6.466 /V | 1.293 %   | 3.879 %  |
| ff_hot  | 125 C       | 1.1005 V     | 1.9972 uA      | 5.032 /V | 1.006 %   | 3.019 %  |

The ss_cold corner runs with high resistors and capacitors and ff_hot with
low ones. Architecture section 4.2 gives gm/I of about 5 /V at tt, where the
operating point gives 5.61 /V.

## 4 DAC steps

Code k to k + 1 switches in the branches of k + 1 that k leaves off and
switches out those of k that k + 1 leaves off. The cathodic phase selects
branches of four times the anodic weight, so its LSB is 4 units. Each row of
the following table gives a set of steps with the same units, and every
threshold and gain step of both phases is in one row.

| DAC       | Phase    | Steps                                          | In | Out | LSB units | 3 sigma tt | 3 sigma ss_cold | 3 sigma ff_hot |
|-----------|----------|------------------------------------------------|----|-----|-----------|------------|-----------------|----------------|
| threshold | anodic   | 0 to 1, 2 to 3, 4 to 5, 6 to 7                 | 1  | 0   | 1         | 0.0337 LSB | 0.0388 LSB      | 0.0302 LSB     |
| threshold | anodic   | 1 to 2, 5 to 6                                 | 2  | 1   | 1         | 0.0583 LSB | 0.0672 LSB      | 0.0523 LSB     |
| threshold | anodic   | 3 to 4                                         | 4  | 3   | 1         | 0.0891 LSB | 0.1026 LSB      | 0.0799 LSB     |
| threshold | cathodic | 0 to 1, 2 to 3, 4 to 5, 6 to 7                 | 4  | 0   | 4         | 0.0168 LSB | 0.0194 LSB      | 0.0151 LSB     |
| threshold | cathodic | 1 to 2, 5 to 6                                 | 8  | 4   | 4         | 0.0292 LSB | 0.0336 LSB      | 0.0261 LSB     |
| threshold | cathodic | 3 to 4                                         | 16 | 12  | 4         | 0.0445 LSB | 0.0513 LSB      | 0.0399 LSB     |
| gain      | anodic   | every step from an even code                   | 1  | 0   | 1         | 0.0337 LSB | 0.0388 LSB      | 0.0302 LSB     |
| gain      | anodic   | 1 to 2, 5 to 6, 9 to 10, 13 to 14              | 2  | 1   | 1         | 0.0583 LSB | 0.0672 LSB      | 0.0523 LSB     |
| gain      | anodic   | 3 to 4, 11 to 12                               | 4  | 3   | 1         | 0.0891 LSB | 0.1026 LSB      | 0.0799 LSB     |
| gain      | anodic   | 7 to 8                                         | 8  | 7   | 1         | 0.1304 LSB | 0.1502 LSB      | 0.1169 LSB     |
| gain      | cathodic | every step from an even code                   | 4  | 0   | 4         | 0.0168 LSB | 0.0194 LSB      | 0.0151 LSB     |
| gain      | cathodic | 1 to 2, 5 to 6, 9 to 10, 13 to 14              | 8  | 4   | 4         | 0.0292 LSB | 0.0336 LSB      | 0.0261 LSB     |
| gain      | cathodic | 3 to 4, 11 to 12                               | 16 | 12  | 4         | 0.0445 LSB | 0.0513 LSB      | 0.0399 LSB     |
| gain      | cathodic | 7 to 8                                         | 32 | 28  | 4         | 0.0652 LSB | 0.0751 LSB      | 0.0585 LSB     |

The worst threshold step is the anodic 3 to 4, with 7 units in one LSB, and
the worst gain step is the anodic 7 to 8, with 15 units. At ss_cold their
three-sigma DNL is 0.103 LSB and 0.150 LSB, well inside the 0.5 LSB rows.

## 5 Phase ratio

At full scale the anodic phase conducts 22 units and the cathodic phase 88.
The branches t4, g4 and g8 serve both phases, so 16 units are shared, and
the ratio sigma is 0.2007 of the unit sigma. The figures are given in the
following table.

| Corner  | Ratio sigma | 3 sigma  |
|---------|-------------|----------|
| tt      | 0.225 %     | 0.676 %  |
| ss_cold | 0.260 %     | 0.779 %  |
| ff_hot  | 0.202 %     | 0.606 %  |

The 0.779 % at ss_cold lies inside the 1 % of the phase_ratio_3sigma row.

## 6 Against Monte Carlo

Each comparison holds the hand figure within 15 % of the Monte Carlo figure,
relative to the latter. pelgrom.check raises on any figure outside, and
`urbane pelgrom` then exits with an error.

### 6.1 Unit pair

The unit pair ran with the kit's mismatch on at seeds 1 to 200 at ss_cold
and at tt. The unit sigma from the pair is the relative sigma of the mirror
over diode current divided by sqrt(2). The results are given in the
following table.

| Corner  | Samples | Ratio mean | Ratio sigma | Over sqrt(2) | Hand    | Difference |
|---------|---------|------------|-------------|--------------|---------|------------|
| ss_cold | 200     | 1.00101    | 2.056 %     | 1.452 %      | 1.293 % | -11.0 %    |
| tt      | 200     | 1.00074    | 1.793 %     | 1.267 %      | 1.122 % | -11.4 %    |

Both corners are within 15 %. The deck also prints each unit's threshold
voltage, which splits the 11 % into two parts given in the following table.

| Corner  | Diode VT sigma | Mirror VT sigma | Correlation | Difference over sqrt(2) | Ratio sigma over gm/I times VT difference |
|---------|----------------|-----------------|-------------|-------------------------|-------------------------------------------|
| ss_cold | 2.082 mV       | 2.030 mV        | -0.097      | 2.153 mV                | 1.044                                     |
| tt      | 2.082 mV       | 2.030 mV        | -0.097      | 2.153 mV                | 1.050                                     |

The 200 draws give a threshold difference 7.7 % wider than the 2.000 mV of
the kit's constant, most of it from their chance correlation of -0.097. The
seeds draw the same values at both corners. The pair's current then moves
4 % to 5 % more than gm/I times the threshold difference, so gm/I of the
operating point slightly understates the current's response to delvto.
Together the two give the 11 %.

### 6.2 Channel schematic

The following command ran benches/dnl.sp on the channel schematic at
ss_cold, at seeds 1 to 200, with the model header and seed option composed
as the sign-off composes a mismatch sample.

    build/venv/bin/python -m urbane pelgrom --channel 200 --netlist build/netlist/channel.spice

The netlist is the one `make netlist` renders from designs/channel.toml. The
bench's DNL figures are the largest step over both phases against the
endpoint slope, and the rows are mean plus three sigma over the samples.
The hand model gives those figures from 20,000 seeded draws of the branch
currents at the hand unit sigma (pelgrom.drawn_rows, seed 1). The phase
ratio is compared as three sigma about the mean. The results are given in
the following table.

| Row                | Samples, mean | Samples, sigma | Samples, figure           | Hand figure               | Difference |
|--------------------|---------------|----------------|---------------------------|---------------------------|------------|
| phase_ratio_3sigma | 0.0321 %      | 0.2670 %       | 3 sigma 0.801 %           | 3 sigma 0.779 %           | -2.8 %     |
| thr_dnl_3sigma     | 0.0344 LSB    | 0.0162 LSB     | mean + 3 sigma 0.0831 LSB | mean + 3 sigma 0.0847 LSB | +1.9 %     |
| gain_dnl_3sigma    | 0.0552 LSB    | 0.0290 LSB     | mean + 3 sigma 0.1421 LSB | mean + 3 sigma 0.1269 LSB | -10.7 %    |

All three rows are within 15 %. The three-sigma figure of the worst step
alone (section 4) is 0.103 LSB and 0.150 LSB. It lies 24 % and 6 % from the
bench's threshold and gain rows, because the bench's row is the largest of
many steps and not one step's spread.

### 6.3 Sign-off rows

The sign-off writes its rows to build/signoff/channel/spec/values.csv. That
file is not in this work tree, so the following command fails with "no such
file", as the comparison must.

    build/venv/bin/python -m urbane pelgrom --against build/signoff/channel/spec/values.csv

The last recorded sign-off (doc/layout.md section 4, signoff run
signoff/channel.toml on the extracted channel, 40 samples at ss_cold) gave
the rows in the following table, beside the hand figures of section 6.2.

| Row                | Sign-off, 40 samples                  | Hand figure               | Difference | Verdict |
|--------------------|---------------------------------------|---------------------------|------------|---------|
| phase_ratio_3sigma | 0.960 % and -0.934 %, 3 sigma 0.947 % | 3 sigma 0.779 %           | -17.8 %    | outside |
| thr_dnl_3sigma     | mean + 3 sigma 0.089 LSB              | mean + 3 sigma 0.0847 LSB | -4.9 %     | within  |
| gain_dnl_3sigma    | mean + 3 sigma 0.162 LSB              | mean + 3 sigma 0.1269 LSB | -21.6 %    | outside |

A sigma from 40 samples is uncertain by about 1 / sqrt(2 * 39), or 11 %, and
the 200 schematic samples of section 6.2 agree with the hand model in all
three rows. For mean plus three sigma of the phase ratio, doc/layout.md
also records 0.805 % before the drain pull-ups redrew the samples and
1.086 % with the pull-ups taken out of the extracted netlist, each from 40
samples. The phase ratio and gain DNL comparisons
with the sign-off's rows therefore stay in tests/test_pelgrom.py as strict
expected failures.

### 6.4 500 samples on the extracted channel

make mc500 ran benches/dnl.sp with 500 fixed-seed samples on the extracted
channel at ss_cold (doc/mc500.md). The hand model is held against it in the
following table.

| Row                            | make mc500  | Hand       | Difference |
|--------------------------------|-------------|------------|------------|
| phase_ratio_3sigma, 3 sigma    | 0.845 %     | 0.779 %    | -7.8 %     |
| thr_dnl_3sigma                 | 0.0881 LSB  | 0.0847 LSB | -3.9 %     |
| gain_dnl_3sigma                | 0.1227 LSB  | 0.1269 LSB | +3.4 %     |

The phase ratio's three sigma is that of the 500 samples, 3 x 0.2818 %,
without the mean of 0.029 % that the row adds. All three agree within 15 %,
as the 200-sample schematic run of section 6.2 does.

## 7 Tests

tests/test_pelgrom.py holds the model. Its tests are given in the following
table.

| Test                                        | Holds                                                                 |
|---------------------------------------------|-----------------------------------------------------------------------|
| test_fake_kit_constants_are_read            | constants, AGAUSS spread and area of a made-up kit nokit              |
| test_missing_kit_fails                      | kit nokit absent                                                      |
| test_garbled_or_missing_constants_fail      | missing files, parameter, scale, subcircuit or .ends, a garbled value, a garbled delvto line, no mismatch, a second mismatch line |
| test_kit_constants_of_the_5v_devices        | 12 mV um and 8.2 mV um over 6 um                                      |
| test_unit_sigma_against_hand                | 6.5 /V times 2 mV is 1.3 %                                            |
| test_mismatch_factor_from_the_header        | mismatch_factor of the model header, set twice failing                |
| test_steps_of_the_committed_sizing          | 44 steps, the four worst of section 4.2 with their LSB, sqrt(15) * 1.3 % |
| test_worst_step_in_both_orders              | worst step of three given in both orders, and of the sizing's steps reversed |
| test_phase_units_from_the_branches          | 22, 88 and 16 units, factor 0.2007                                    |
| test_branch_without_a_phase_term_fails      | a bit that selects no branch in a phase                               |
| test_drawn_ratio_follows_the_hand_factor    | draws of the ratio against the factor, within 5 %                     |
| test_agreement_limit                        | 14.9 % passes and 15.1 % fails, both signs                            |
| test_nothing_to_compare_fails               | an empty comparison                                                   |
| test_rows_are_read                          | corner, samples and sigma of a case values.csv                        |
| test_missing_or_garbled_rows_fail           | values.csv missing, without a row, with one value or a garbled one    |
| test_operating_point_at_every_corner        | 2 uA, the drain voltage, 6.5 /V within 5 % at ss_cold                 |
| test_rows_of_the_case_agree                 | the case values.csv within 15 % of the hand model                     |
| test_unit_pair_monte_carlo_at_ss_cold       | 200 samples within 15 %                                               |
| test_sign_off_row_agrees                    | each row of values.csv, the phase ratio and gain DNL rows as strict expected failures |
