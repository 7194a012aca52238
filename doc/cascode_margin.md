# Cascode saturation margin and H-bridge drop

The headroom budget of architecture section 4.1 sets how far SRC may rise
before the branch cascodes leave saturation. Two own rows of
signoff/channel.toml hold the channel to it. This page defines both figures,
derives their limits from the budget, and gives the figures of the channel
and of three cases that change one size each.

## 1 Figures

### 1.1 Saturation margin

The dnl bench's post script, urbane saturation (src/urbane/saturation.py),
prints cascode_margin in V. It reads the netlist that the dnl run included,
runs the same circuit again at full scale of each phase (threshold code 7,
gain code 15, offset code 0, 2 uA input into 10 kOhm), and reads |Vds| and
vdsat of each device below from its operating point. The figure is the least
|Vds| - vdsat of both phases. The devices are given in the following table.

| Role              | Devices                                                       | Held                          |
|-------------------|---------------------------------------------------------------|-------------------------------|
| Branch cascode    | every PMOS with its gate on VCP and neither end on it         | in a phase where it carries at least 0.1 uA |
| VCP stack         | every device on a source-drain path from VCP to a supply, diodes left out | in both phases     |

A deck can't name the devices of an extracted netlist, whose instances the
extractor numbers, so the script takes the names from the netlist itself. A
diode of the stack is walked through but not held, because its gate on its
drain keeps it in saturation whatever its bias. The stack of the channel has
one current source, the NMOS mirror that draws 1 uA from VCP. The script
writes every device's margin to margins.csv in the run folder. The run fails
when a device is missing from the printout, a line is garbled, the netlist
has no cascode or no stack current source, or no cascode conducts in a phase.

Under the sign-off the script inherits the sign-off's ngspice start-up file
through SPICE_USERINIT_DIR, so a mismatch sample runs again with the draw of
its dnl run.

### 1.2 H-bridge drop

benches/dnl.sp prints hbridge_drop in V at cathodic full scale. It is
v(SRC) - v(E2) across the source switch plus v(E1) - v(VSS) across the
return switch, the two switches that carry the cathodic current.

## 2 Limits

### 2.1 Budget

At ss, -40 C and 4.5 V the budget of section 4.1 brings SRC to 2.2 V on the
dummy path at the high resistor corner. The electrode path at cathodic full
scale brings SRC to 1.76 V across the 10 kOhm load, 44 mV on the blocking
capacitor at the end of the phase, and the drop of the two switches.

### 2.2 Saturation margin

A cascode must stay in saturation with SRC at the budget's 2.2 V. The dnl
bench holds SRC at 1.76 V plus the switch drop, and never lower than 1.76 V.
A cascode's Vds then falls by at most 2.2 V - 1.76 V = 0.44 V from the
bench's value, so the margin at the bench must be 0.44 V or more. The stack's
current source is held to the same limit. The row holds at every corner.

### 2.3 H-bridge drop

The electrode path stays within the budget's 2.2 V at SRC while the two
switches drop no more than 2.2 V - 1.76 V - 0.044 V = 0.396 V, rounded down
to 0.39 V. The row holds at ss_cold alone, where the budget is set. At the
other corners the unit takes less of the supply (1.14 V at ff_hot against
1.41 V at ss_cold, dnl bench on the extracted channel in signoff run
signoff/channel.toml at commit 31ad91a), and cascode_margin holds the
headroom there.

### 2.4 Rows

The rows are given in the following table.

| Row            | Figure             | Limit         | Corners | Unit |
|----------------|--------------------|---------------|---------|------|
| cascode_margin | dnl.cascode_margin | at least 0.44 | all     | V    |
| hbridge_drop   | dnl.hbridge_drop   | at most 0.39  | ss_cold | V    |

## 3 Channel figures

The figures of the extracted channel as the sign-off reads them are given in
the following table (the dnl bench of signoff run signoff/channel.toml at
commit 31ad91a, the dnl runs' and the post script's figures).

| Corner  | cascode_margin | hbridge_drop | unit_vsd_min |
|---------|----------------|--------------|--------------|
| tt      | 0.8536 V       | 0.3324 V     | 1.2844 V     |
| ss_cold | 0.8360 V       | 0.2629 V     | 1.4120 V     |
| ff_hot  | 0.8675 V       | 0.4221 V     | 1.1420 V     |

The least margin lies on the weight-4 cascodes, of t4 and g4, in the
cathodic phase at every corner, with vdsat of 0.19 V to 0.27 V against the
budget's 0.3 V (margins.csv of the same runs). The stack's mirror keeps
1.20 V at ss_cold and more at the other corners. The drop at ff_hot exceeds
0.39 V, outside the row's corner, where the cascodes keep 0.87 V.

On the first release's schematic, source switches 4 um and return switches
2.1 um wide, the drop at ss_cold split into 0.119 V across the source switch
and 0.135 V across the return switch (dnl.sp with both drops printed, kit
section ss, -40 C). The same runs at tt gave 0.154 V and 0.166 V, and at ff
0.200 V and 0.205 V. Scaled as 1 / W to the adopted 3 um and 2.8 um, the
two drops become 0.159 V and 0.101 V at ss, 0.205 V and 0.125 V at tt, and
0.267 V and 0.154 V at ff. Their sums, 0.260 V, 0.330 V and 0.420 V, lie
within 3 mV of the extracted channel's drops in the table above, so the
source switch now takes about three fifths of the drop.

### 3.1 Second estimate

tests/cases/saturation/margin_by_name.sp drives the channel schematic at
cathodic full scale from DC sources alone and reads the weight-4 gain cascode
and the stack mirror by the names that the netlist template gives them.
tests/test_saturation.py holds the post script's Vds and vdsat of both
devices within 0.1 mV of that deck at tt, which catches a swapped terminal,
a wrong phase or a device read under another name.

## 4 Cases

Each case is a patch to a copy of the channel netlist template,
src/urbane/templates/channel.spice.j2, whose first lines say that it is a
deliberate test bug. tests/test_bias_cases.py renders the copy and runs the
dnl bench with its post script at the three corners of the limits, and
judges every dnl row without samples. No run here has measured the cases
again at the adopted sizing. The figures of the first release's schematic,
unit 6 um by 6 um, source switches 4 um and return switches 2.1 um, are
given in the following table (dnl.sp and urbane saturation, kit sections
tt, ss and ff, on that sizing).

| Case                      | Change                     | Corner | cascode_margin | hbridge_drop | unit_vsd_min |
|---------------------------|----------------------------|--------|----------------|--------------|--------------|
| First release's sizing    |                            | tt     | 0.9113 V       | 0.3199 V     | 1.2470 V     |
|                           |                            | ss     | 0.8861 V       | 0.2539 V     | 1.3795 V     |
|                           |                            | ff     | 0.9330 V       | 0.4048 V     | 1.1006 V     |
| bias_diode_long.patch     | lower stack diode L 1.3 um | tt     | 0.8673 V       | 0.3202 V     | 1.2877 V     |
|                           |                            | ss     | 0.8495 V       | 0.2542 V     | 1.4134 V     |
|                           |                            | ff     | 0.8812 V       | 0.4053 V     | 1.1483 V     |
| bias_diode_short.patch    | lower stack diode L 0.7 um | tt     | 0.9783 V       | 0.3194 V     | 1.1849 V     |
|                           |                            | ss     | 0.9445 V       | 0.2535 V     | 1.3254 V     |
|                           |                            | ff     | 1.0097 V       | 0.4040 V     | 1.0300 V     |
| return_switch_narrow.patch | return switches W 1.5 um  | tt     | 0.8319 V       | 0.3993 V     | 1.2464 V     |
|                           |                            | ss     | 0.8233 V       | 0.3167 V     | 1.3791 V     |
|                           |                            | ff     | 0.8310 V       | 0.5068 V     | 1.0997 V     |

On that sizing the long diode lowered VCP and moved about 40 mV from the
cascodes to the units, and the short diode moved about 60 mV the other way.
Neither came near a limit, and the adopted channel keeps about 0.4 V of
cascode margin above its row, so no row catches them. Both stay listed in
signoff/pending as urbane:case:bias_diode_long and
urbane:case:bias_diode_short, and the tests that expect a row to catch them
are strict expected failures.

The patch draws the return switches 1.5 / 2.1 times the sizing's width,
1.5 um on the first release's 2.1 um and 2.0 um on the adopted 2.8 um. On
the first release the narrow return switch raised the drop at ss_cold by
0.063 V, against 0.054 V for a return drop scaled as 1 / W. The source
switch's drop rose a little more with its body effect, as E2 sat higher. At
0.317 V the drop stayed within the 0.39 V of the row. At the adopted sizing
the return drop of section 3, 0.101 V at ss, scaled as 1 / W rises by
0.040 V at 2.0 um, to about 0.30 V in all. The 0.127 V that the extracted
drop of 0.263 V leaves under the row allows a return drop of 0.228 V, so a
return switch narrower than about 1.2 um would pass 0.39 V at ss_cold, by
the same scaling. The change is benign and doc/design_review.rst gives it
as such.

## 5 Tests

The tests of the figures, the limits and the cases are given in the following
table.

| File                         | Holds                                                                                                      |
|------------------------------|------------------------------------------------------------------------------------------------------------|
| tests/test_saturation.py     | netlist reader, targets, conduction either side of 0.1 uA, least in both orders, garbled and missing inputs, the named deck at tt |
| tests/test_dnl_measure.py    | hbridge_drop on the stand-in either side of the limit, both switches in both orders, a missing SRC failing |
| tests/test_bias_cases.py     | committed sizing meets every dnl row, each case moves its figure the expected way, the narrow return switch within the rows |

Every test reads its limit from signoff/channel.toml.
