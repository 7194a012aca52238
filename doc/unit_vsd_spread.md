# Unit source-drain voltage spread

Architecture section 2.2 asks that every DAC unit see the same drain voltage.
The row unit_vsd_spread in signoff/channel.toml holds the channel to it. This
page defines the figure, derives its limit from the matching budget of section
4.2, and gives the figures of the extracted channel and of the case
branch_cascode_shorted.

## 1 Figure

benches/dnl.sp prints unit_vsd_spread in V. At full scale in each phase
(threshold code 7, gain code 15, 2 uA input) it takes the source-drain voltage
of every conducting threshold and gain unit, and subtracts the least from the
greatest. The figure is the larger of the two phases. The unit drain nodes are
those that unit_vsd_min probes, given in the following table.

| Phase    | Sweep   | Unit drain nodes                     |
|----------|---------|--------------------------------------|
| Anodic   | full_an | dt1, dt2, dt4, dg1, dg2, dg4, dg8    |
| Cathodic | full_ca | dt4, dt8, dt16, dg4, dg8, dg16, dg32 |

The offset units are left out. Their switches drain into IIN and not into
SRC, so their drain voltage follows the input diode. A missing node fails the
run, because ngspice then reports an error.

## 2 Limit

### 2.1 Budget

A unit's current changes by gds/Id for each volt of source-drain voltage. The
nominal charge balance of section 4.2 gives 0.3 % to unit drain voltages that
differ between branches. The spread may therefore reach 0.3 % divided by the
largest gds/Id of a unit over the corners.

### 2.2 Unit output conductance

tests/cases/unit_output_conductance.sp holds one unit (pfet_g5v0d10v5, W 6 um,
L 6 um) at 2 uA with its drain at a set source-drain voltage, and a high-gain
loop sets its gate. It reads gds/Id from the operating point. Each corner of
signoff/channel.limits.toml runs at 4.5 V through urbane.spice.run with the
kit section tt, ss or ff. The drain voltage is the unit_vsd_min that dnl.sp
printed for the clean schematic of the first release at that corner. The
deck draws the first release's unit, 6 um by 6 um, and no run here has
measured the adopted unit of 6 um by 7 um. The results of the first
release's unit are given in the following table.

| Corner    | Voltage, from dnl.sp | gds/Id, operating point | Run                            |
|-----------|----------------------|-------------------------|--------------------------------|
| tt, 37 C  | 1.2469 V             | 0.01592 /V              | unit_output_conductance.sp, tt |
| ss, -40 C | 1.3795 V             | 0.01766 /V              | unit_output_conductance.sp, ss |
| ff, 125 C | 1.1005 V             | 0.01570 /V              | unit_output_conductance.sp, ff |

The ss corner at -40 C gives the largest gds/Id. At tt, gds/Id falls to
0.01538 /V at 1.40 V and to 0.01384 /V at 2.34 V (unit_output_conductance.sp,
tt), so the value at the least unit voltage also covers the units above it.
The channel-length modulation of a long unit goes about as 1 / L, so the
adopted unit's 7 um would bring the largest gds/Id to about
0.01766 x 6 / 7 = 0.0151 /V, a hand scaling and not a run.

### 2.3 Second estimate

The same deck holds a copy of the unit on the same gate. A DC sweep sets the
copy's drain 25 mV either side of the voltage. The current difference over
50 mV, divided by the current, gives a second gds/Id. The two estimates are
compared in the following table (unit_output_conductance.sp, each corner,
the first release's unit).

| Corner    | Operating point | Finite difference | Difference |
|-----------|-----------------|-------------------|------------|
| tt, 37 C  | 0.01592 /V      | 0.01581 /V        | -0.6 %     |
| ss, -40 C | 0.01766 /V      | 0.01758 /V        | -0.4 %     |
| ff, 125 C | 0.01570 /V      | 0.01551 /V        | -1.2 %     |

tests/test_unit_output_conductance.py holds the two within 5 % at every
corner, which catches a factor of 2 in either.

### 2.4 Result

The limit is 0.3 % over 0.01766 /V (ss, -40 C), or 0.170 V, rounded down to
0.15 V. At 0.15 V the largest unit current difference is 0.26 % at ss -40 C.
Both figures are of the first release's unit. With the hand scaling of
section 2.2 the adopted unit would allow 0.3 % over 0.0151 /V, or 0.20 V, so
the row's 0.15 V stays on the safe side. The row is given in the following
table.

| Row             | Figure              | Limit        | Unit |
|-----------------|---------------------|--------------|------|
| unit_vsd_spread | dnl.unit_vsd_spread | at most 0.15 | V    |

## 3 Channel figures

The dnl bench figures of the extracted channel at 4.5 V are given in the
following table (the dnl bench of signoff run signoff/channel.toml at
commit 31ad91a, kit sections tt, ss and ff).

| Figure          | tt, 37 C    | ss_cold, -40 C | ff_hot, 125 C |
|-----------------|-------------|----------------|---------------|
| thr_dnl         | 0.00139 LSB | 0.00146 LSB    | 0.00139 LSB   |
| gain_dnl        | 0.00252 LSB | 0.00270 LSB    | 0.00252 LSB   |
| ica_fs          | 175.50 uA   | 175.54 uA      | 175.43 uA     |
| ratio_error     | 0.033 %     | 0.034 %        | 0.033 %       |
| unit_vsd_min    | 1.2844 V    | 1.4120 V       | 1.1420 V      |
| unit_vsd_spread | 0.0598 V    | 0.0555 V       | 0.0650 V      |

The clean spread takes 37 % to 43 % of the limit. On the first release's
schematic it took about a quarter, 0.0338 V to 0.0379 V, and at tt it lay in
the anodic phase, between dt1 at 1.2917 V and dg8 at 1.2562 V (dnl.sp with
its full-scale vectors printed, tt, on that schematic). The run prints no
unit's own voltage, so which units set the extracted spread is not known
from it.

The row as the sign-off command reads it is given in the following table
(the same run). The same run took 40 mismatch samples at ss_cold, and none
at the other corners.

| Corner  | unit_vsd_spread | Mismatch samples   | Verdict |
|---------|-----------------|--------------------|---------|
| tt      | 0.0598 V        | not run            | met     |
| ss_cold | 0.0555 V        | 0.0430 to 0.0714 V | met     |
| ff_hot  | 0.0650 V        | not run            | met     |

## 4 Case branch_cascode_shorted

tests/cases/branch_cascode_shorted.patch merges node t8_c into src in a copy of
the netlist templates, rendered from the committed sizing. No run here has
measured the case again at the adopted sizing, and every figure of this
section is of the first release's schematic, unit 6 um by 6 um. The source
and drain of Xt8_cascode are then one node, and the weight-8 threshold units
see SRC through their select pair alone. The branch conducts in the
cathodic phase only. At cathodic full scale dt8 sat 2.34 V below VDD,
against 1.247 V to 1.255 V for the other units (dnl.sp with its full-scale
vectors printed, tt).

The dnl bench figures of the case at 4.5 V are given in the following table
(dnl.sp through urbane.spice.run on the patched copy of the first release,
kit sections tt, ss and ff).

| Figure          | tt, 37 C    | ss, -40 C   | ff, 125 C   |
|-----------------|-------------|-------------|-------------|
| thr_dnl         | 0.0497 LSB  | 0.0473 LSB  | 0.0535 LSB  |
| gain_dnl        | 0.00164 LSB | 0.00179 LSB | 0.00166 LSB |
| ica_fs          | 176.01 uA   | 176.02 uA   | 176.00 uA   |
| ratio_error     | -0.118 %    | -0.128 %    | -0.113 %    |
| unit_vsd_min    | 1.2469 V    | 1.3795 V    | 1.1004 V    |
| unit_vsd_spread | 1.094 V     | 1.017 V     | 1.161 V     |

DNL, full scale and the nominal phase ratio stay well inside their rows, and
the least unit voltage is unchanged. The spread is more than six times the
0.15 V limit at every corner. The phase ratio error moves by about
0.15 %, because the shorted units carry about 1.6 % more current and make up 8
of the 88 cathodic units. Over the 1.09 V step their gds/Id falls from
0.0159 /V to 0.0138 /V (unit_output_conductance.sp, tt).

## 5 Tests

The tests of the figure, the limit and the case are given in the following
table.

| File                                  | Holds                                                                                                                                                                  |
|---------------------------------------|------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| tests/test_dnl_measure.py             | spread on the stand-in either side of the limit, on first and last nodes, in the worse phase, phases kept apart, offset units left out, a missing node failing the run |
| tests/test_unit_output_conductance.py | unit at 2 uA, operating point against finite difference, row within 0.3 % at each corner                                                                               |
| tests/test_branch_cascode_shorted.py  | patch applies, case figures near section 4, case spread past the row, clean spread within it at tt                                                                     |

Every test reads the limit from signoff/channel.toml.
