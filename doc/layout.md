# Channel layout

The channel is laid out whole in Magic from Tcl generators that read the
committed sizing (architecture section 5). This page gives the blocks, the
floorplan, the routing between the blocks and the results of the layout
checks and of the rows after extraction.

## 1 Blocks

The schematic has one subcircuit for each layout cell, and every block port
carries the name of the channel net that it joins (src/urbane/templates/
channel.spice.j2). The blocks are listed in the following table, with the
sizes that their generators print in make layout at commit 31ad91a (the
bounds line of each pins file in build/gds).

| Cell           | Generator               | Contents                                                  | Size (um)      |
|----------------|-------------------------|-----------------------------------------------------------|----------------|
| dac_array      | layout/dac_array.tcl    | Unit array with its dummy ring, n-well and substrate rings, VDD mesh | 139.78 x 93.15 |
| code_select    | layout/code_select.tcl  | Select pairs, cascodes and drain pull-ups by branch, offset switches | 147.75 x 20.01 |
| output_stage   | layout/output_stage.tcl | H-bridge, dummy switch with compensation, res_high_po, short pair, guard rings | 33.32 x 16.36 |
| select_drivers | layout/select_drivers.tcl | 14 inverters, one a control input                       | 61.40 x 6.71   |
| cascode_bias   | layout/cascode_bias.tcl | VCP bias: ITH copy, NMOS mirror, diode stack              | 20.04 x 9.23   |
| gain_hold      | layout/gain_hold.tcl    | Sample switch and compensation in an n-well on vg, hold capacitor, buffer | 57.63 x 43.88 |

The gain hold's generator lays the hold capacitors in two columns, filling
the left one first, so the one capacitor of the committed sizing stands in
the left column alone.

Devices come from the kit's Magic device generators. Each generator takes
every width, length, count and pitch from the sizing, labels its ports on
metal along the top edge of its cell and writes a pins file of their boxes.
make layout builds every block alone, for the blocks' own DRC and LVS items,
and the channel's generator draws them all again in one run of Magic.

The output stage holds the H-bridge, the short pair and the dummy load inside
a closed p+ ring on VSS, inside an n-well ring on VDD, so the electrodes are
kept apart from the mirrors and the hold. Its VDD port ties only that ring.
The sample switch and its compensation device sit in an n-well of their own
on the gain line vg (doc/gain_hold.md).

## 2 Floorplan and routing

layout/channel.tcl packs the blocks about one routing channel (architecture
section 5). The unit array sits at the lower left with its pins facing up,
and beside it stands a stack of the gain hold under the select drivers, the
drivers' top edge level with the array's. The output stage and the code
select form the upper row, turned upside down so that their pins face the
channel from above. The cascode bias is movable: it joins the upper row or
stands in the stack under the drivers, at the first place from the right
where none of its pins meets a stub passing from the gain hold. The box's
width is the greater of the lower row (array, gap, stack) and the upper row,
and its height is the taller of the array and the stack, plus the channel
and the upper row.

Every net with pins on two or more blocks takes a metal2 track in the
channel. Nets whose spans do not overlap share a track, by their left edges
from the bottom, and a net lies above every net whose stub its own stub or
pad would meet. VDD, VSS and src take tracks 2 um wide of their own. Each
pin reaches its track by one straight stub at its own x: a metal3 stub from
the lower row, a metal1 stub from the upper row, and a metal4 stub with via
pads at both ends from a block under the drivers, which it passes. The
array's metal1 and metal3 pins run on in their own layer. The generator
stops with an error where two shapes of different nets on one layer come
closer than the layer's spacing, or two shapes of one net come close without
touching.

Every port rises in metal4 to the box's top edge, where it is labelled, so
that three channels side by side reach all their ports from one edge. A
port rises straight from a pin of an upper block that holds no metal3 or
metal4 (the output stage, and the cascode bias when it is in the upper
row), or from the top of a driver's pin where no metal4 stub passes. The
other ports rise from their tracks at the first free place nearest their
pins. The generator plans the arrangements listed under Variants, the array
and the code select turned sideways or not and the upper row in three
orders, each with the cascode bias in the upper row and in the stack, and
draws the one of least box. An arrangement whose tracks cannot be ordered
or whose shapes meet is not drawn.

The floorplan model, src/urbane/floorplan.py, reads the generator's blocks,
gaps and pitches, computes each block's width and height from the sizing by
its generator's own formulas, and packs them the same way, the cascode bias
where the box is least. The only figure of the model's own is the count of
plain tracks, 23, the drawn count at the committed sizing. urbane floorplan
prints the model's box and holds it against a drawn GDS, whose box
layout/bounds.py reads in KLayout. The model's box against the drawn one at
three sizings is given in the following table (make layout and make
grid_layout at commit 31ad91a, urbane floorplan --gds for each).

| Sizing                          | Model (um)      | Drawn (um)      | Area error | Tracks | Cascode bias |
|---------------------------------|-----------------|-----------------|------------|--------|--------------|
| Committed, unit 6 by 7 um       | 204.18 x 142.25 | 204.37 x 142.25 | -0.09 %    | 23     | stack        |
| Grid's smallest, unit 4 by 4 um | 184.07 x 134.25 | 184.07 x 134.96 | -0.52 %    | 23     | stack        |
| Grid's largest, unit 8 by 8 um  | 219.18 x 162.25 | 219.37 x 160.16 | +1.23 %    | 20     | upper row    |

tests/test_floorplan.py holds the model within 5 % of all three, and fails
at 6 % either way. The drawn box is up to 0.19 um wider than the model's,
where the high-voltage implant of a block at the right edge reaches past
the cell's box that Magic gives. The two grid ends are the committed sizing
with the unit at the grid's least and greatest W and L (urbane grid-sizing),
drawn in build/grid and checked in DRC and LVS by make grid_layout
(signoff/grid.toml, the channel cell, which holds every block). Both are
clean.

The committed channel measures 204.37 um by 142.25 um, 29,072 um2. Its
blocks' GDS files sum to 19,668 um2, so the box is 1.48 times their sum,
against 56,181 um2 and 2.88 times for the first release's two rows. At the
smallest unit the upper row sets the box's width, and the box is 1.69 times
its blocks.

## 3 Checks

The layout checks of signoff run signoff/channel.toml at commit 31ad91a are
given in the following table.

| Cell           | DRC (kit deck and Magic) | LVS                               |
|----------------|--------------------------|-----------------------------------|
| channel        | no violation             | 271 devices and 26 ports match    |
| dac_array      | no violation             | 150 devices and 20 ports match    |
| code_select    | no violation             | 64 devices and 32 ports match     |
| output_stage   | no violation             | 10 devices and 12 ports match     |
| select_drivers | no violation             | 28 devices and 30 ports match     |
| cascode_bias   | no violation             | 5 devices and 5 ports match       |
| gain_hold      | no violation             | 14 devices and 7 ports match      |

pex passes for every cell, and signoff runs every bench on the channel
extracted with its capacitances. The planted faults of architecture section
8.3 that signoff enters are given in the following table. Each rebuilds what
its patch touches in a copy of the project, and signoff's faults check holds
the named item to failing there.

| Fault                          | Patch                                  | Must fail       |
|--------------------------------|----------------------------------------|-----------------|
| cathodic_shift_x2              | tests/faults/cathodic_shift_x2.patch    | spec:charge_balance |
| threshold_unit_halved          | tests/faults/threshold_unit_halved.patch | spec:thr_dnl   |
| steering_switch_open_lvs       | tests/faults/steering_switch_open.patch | lvs             |
| steering_switch_open_overshoot | tests/faults/steering_switch_open.patch | spec:overshoot  |

threshold_unit_halved halves W of the single threshold weight-1 unit in the
sizing that both views read, so that LVS still passes and thr_dnl must fail.
In the faults check of that run the faulted copy's extracted channel gives
0.587 LSB at tt and 0.570 LSB to 0.597 LSB over the three corners.
steering_switch_open leaves out the metal1 strip that joins the SRC-side
diffusion of the SRC to RDUM switch to the source bar, in the layout only. LVS
then finds the switch's drain on a net of its own, in the channel and in the
output stage. In the extracted copy SRC charges towards VDD while the dummy
load should take the current, and dumps that charge into the electrode when
the source switch closes. The overshoot figures of the faulted copy in the
faults check are given against the clean channel's in the following table
(signoff run signoff/channel.toml at commit 31ad91a).

| Corner  | Overshoot row, clean | Faulted | Faulted, full-scale runs alone |
|---------|----------------------|---------|--------------------------------|
| tt      | 2.59 %               | 1030 %  | 65.4 %                         |
| ss_cold | 3.50 %               | 1084 %  | 64.6 %                         |
| ff_hot  | 3.09 %               | 972 %   | 65.6 %                         |

The worst faulted edge is the anodic start of threshold_code_1_e20_d20 at
every corner, as design review finding O2 expects, where SRC's charge meets
the smallest electrode charge.

## 4 Rows after extraction

signoff run signoff/channel.toml at commit 31ad91a ran every bench on the
extracted channel at the three corners and 40 mismatch samples at ss_cold,
and ended in SIGNOFF PASS. The rows are given in the following table, each
with its worst figure and the corner that set it.

| Row                     | Worst, corner              | Limit            |
|-------------------------|----------------------------|------------------|
| thr_dnl                 | 0.0015 LSB, ss_cold        | at most 0.5 LSB  |
| gain_dnl                | 0.0027 LSB, ss_cold        | at most 0.5 LSB  |
| thr_dnl_mc              | 0.055 LSB, ss_cold sample 6 | at most 0.5 LSB |
| thr_dnl_3sigma          | 0.072 LSB                  | at most 0.5 LSB  |
| gain_dnl_mc             | 0.086 LSB, ss_cold sample 7 | at most 0.5 LSB |
| gain_dnl_3sigma         | 0.085 LSB                  | at most 0.5 LSB  |
| anodic_full_scale       | 43.872 uA, ff_hot          | 41.8 to 46.2 uA  |
| cathodic_full_scale     | 175.43 uA, ff_hot          | 167.2 to 184.8 uA |
| phase_ratio_3sigma      | 0.892 %, ss_cold           | at most 1 %      |
| phase_ratio_low_3sigma  | -0.821 %, ss_cold          | at least -1 %    |
| offset_lsb              | 20.48 nA, ss_cold          | 16 to 24 nA      |
| charge_balance          | 0.063 %, ss_cold           | at most 1 %      |
| overshoot               | 3.50 %, ss_cold            | at most 5 %      |
| compliance              | 0.025 %, ss_cold           | at most 2 %      |
| idle_current            | 8.44 uA, ss_cold           | at most 15 uA    |
| area                    | 29,072 um2                 | at most 80,000 um2 |
| unit_vsd_min            | 1.142 V, ff_hot            | at least 0.8 V   |
| unit_vsd_spread         | 0.065 V, ff_hot            | at most 0.15 V   |
| cascode_margin          | 0.836 V, ss_cold           | at least 0.44 V  |
| hbridge_drop            | 0.263 V, ss_cold           | at most 0.39 V   |
| residual_overshoot      | 3.50 %, ss_cold            | at most 5 %      |
| code_change_balance     | 0.121 %, ff_hot            | at most 1 %      |
| code_change_overshoot   | 4.11 %, ff_hot             | at most 5 %      |
| code_change_amplitude   | 0.0011 %, ss_cold          | at most 1 %      |
| offset_change_balance   | 0.113 %, ff_hot            | at most 1 %      |
| offset_change_overshoot | 2.49 %, ss_cold            | at most 5 %      |
| offset_change_amplitude | 0.0005 %, ss_cold          | at most 1 %      |
| moving_input_balance    | 0.051 %, ff_hot            | at most 1 %      |
| low_input_balance       | 0.181 %, ff_hot            | at most 1 %      |
| vdd_feed_drop           | 4.25 uV, ff_hot            | at most 100 uV   |
| held_change             | 0.038 %, ff_hot            | at most 0.25 %   |
| gate_settling           | 0.070 %, ff_hot            | at most 0.1 %    |
| sampling_error          | 0.95 %, ff_hot             | at most 1 %      |

The least unit source-drain voltage, 1.14 V at ff_hot, holds the 0.8 V of
architecture section 2.1. Three rows come close to their limits, all at
ff_hot. sampling_error takes 95 % of its limit, code_change_overshoot 82 %
and gate_settling 70 %. The one hold capacitor holds a third of the first
release's capacitance, so held_change grew about threefold from the first
release's 0.011 %, and sampling_error, which also holds the buffer's
offset, by a third from 0.72 % (doc/gain_hold.md).

The mismatch rows rest on 40 samples, whose draw follows the order of the
devices in the extracted netlist, so every new layout draws them anew. On
the first release's channel, unit 6 um by 6 um, adding the 22 pull-up
devices redrew the samples and moved phase_ratio_3sigma from 0.805 % to
0.960 %. The same 40 sample decks run again with the pull-ups taken out of
that extracted netlist gave 1.086 %, so the spread was that of the estimate
from 40 samples and not of the pull-ups. make mc500 ran 500 fixed-seed
samples of the same bench on that first release's extracted channel and
gave 0.874 %, with every sample's ratio error inside 1 %. make mc500 on the
adopted channel's extraction at commit 31ad91a gives 0.747 % over 500
samples, every sample inside 1 % (doc/mc500.md), just under the 0.75 % that
architecture section 4.2 asks over 200 samples.

## 5 VDD feed of the unit sources

Architecture section 4.2 budgets 0.1 mV between any two unit sources at
cathodic full scale. Each unit's source reaches the met2 row strap through
its own contact and via1 and the met3 mesh through the same via2 rows, so
that path is alike for every unit that carries the same current. What
differs is the path in the met3 mesh, which the channel feeds at the
array's top-left corner through a pin 2.5 um wide.

### 5.1 Hand estimate

The array holds 15 by 10 unit sites on a pitch of L + 1.0 um = 8.0 um
across and max(W + 2.4 um, 7.6 um) = 8.4 um down, so its 10 rows span 84 um.
The mesh has 15 column straps 7.2 um wide on the 8.0 um pitch over that
height. Across the array the current runs in the column straps themselves
and crosses the 0.8 um slits between them in the 10 row straps, 1.2 um
wide, and the ring's two sides, 3.56 um wide, 19.1 um in all. With the
kit's typical met3 sheet resistance of 0.047 Ohm a square, one pitch across
is 0.047 x (7.2 / 84 + 0.8 / 19.1) = 6.0 mOhm and the 15 pitches 0.090 Ohm.
Down the array the 15 column straps, 108 um wide in all, give
0.047 x 84 / 108 = 0.037 Ohm. The 176 uA of cathodic full scale, drawn
evenly, drops half its full value through each direction's resistance from
the fed corner.

| Path                          | R (Ohm) | Drop (uV) |
|-------------------------------|---------|-----------|
| Across, straps and slits      | 0.090   | 7.9       |
| Down, column straps           | 0.037   | 3.2       |
| Largest, pin to far corner    |         | 11.1      |

The estimate, 11.1 uV, bounds the difference between any two unit sources
and lies within the 0.1 mV budget by a factor of nine. The first
release's array, unit 6 um by 6 um on a 7 um pitch, was estimated at
11.5 uV. A first estimate of 30 uV, on an earlier array of 13 columns, took
the row straps alone across the array and left out the column straps,
which carry most of that current.

### 5.2 Extracted run

signoff/channel.toml extracts the unit array with wire resistance
(parasitics = "rc" on the dac_array cell), and the bench vdd_feed (urbane
vdd-feed, src/urbane/vdd_feed.py) runs it at cathodic full scale. The
cathodic branches and the ITH and IIN diodes conduct 2 uA a unit with their
drains held 1.5 V below VDD, and the other 14 units idle with their drains
on VDD. One operating point gives every unit's source voltage. The results
of signoff run signoff/channel.toml at commit 31ad91a are given in the
following table.

| Figure                                        | tt      | ss_cold | ff_hot  |
|-----------------------------------------------|---------|---------|---------|
| source_drop, conducting units (uV)            | 4.24    | 4.23    | 4.25    |
| feed_drop, pin to the farthest idle unit (uV) | 10.38   | 10.37   | 10.40   |
| Supply current (uA)                           | 180.5   | 180.2   | 180.8   |

An idle unit's own path carries no current, so its source shows the mesh
alone. The farthest idle unit sits 10.38 uV below the pin at tt against the
hand estimate of 11.1 uV for the far corner. The nearest idle unit already
sits 7.7 uV below the pin, a drop that every unit shares, so the conducting
units differ by only 4.2 uV. Their sources sit about 84 uV below the mesh
beneath them, the drop of each unit's own 2 uA in its contact, local
interconnect and via1, about 42 Ohm a unit (the unit drops of the same run,
tt). That resistance is alike for every unit and degenerates each by a
gm R under 0.001, which leaves the ratios of the branches unchanged. The
row vdd_feed_drop of signoff/channel.toml holds source_drop to the 0.1 mV
budget.

## 6 Guard-ring check

layout/guard_ring.py is a KLayout Python check of the rings that architecture
sections 5 and 8.4 ask for. make guard_ring runs it on build/gds/channel.gds,
and .ci/run runs it after make layout. It reads the layer numbers by name
from the kit's layer map, sky130A.lyp, and checks the following.

| Step | What it finds                                                             |
|------|---------------------------------------------------------------------------|
| 1    | Every MOS gate and the resistor body of cell output_stage (the H-bridge, the short pair and the dummy load) |
| 2    | A closed p+ tap ring, a merged tap and psdm polygon with a hole, around each of them |
| 3    | That ring's net, traced through the contacts and metals, labelled VSS and nothing else |
| 4    | No MOS gate or capacitor of cells dac_array or gain_hold in the ring's hole |
| 5    | A closed n-well ring around the p+ ring, with its n-taps on VDD           |

It prints what it found and ends with guard_ring: PASS, or exits 1 with one
line guard_ring: FAIL and the reason, also when a file, a layer or a cell is
missing. On the channel it finds 9 MOS gates and 1 resistor body in the
output stage inside one p+ ring on VSS, 172 MOS gates and 1 capacitor of
the kept-out cells outside it, and the n-well ring with its n-tap on VDD.

tests/test_guard_ring.py runs the check on small layouts written by
tests/cases/guard_ring/make_fixtures.py and committed in KLayout's GDS2 text
format, as the project commits no GDS. The cases and their expected
verdicts are given in the following table.

| Fixture                          | Verdict                                   |
|----------------------------------|-------------------------------------------|
| ring_closed.gds.txt              | PASS                                      |
| ring_gap_0p28.gds.txt            | FAIL, the ring is open (a 0.28 um gap, just over the 0.27 um tap spacing) |
| mirror_inside_ring.gds.txt       | FAIL, a kept-out device inside the ring   |
| ring_not_tied_to_vss.gds.txt     | FAIL, the ring is not on VSS              |
| nmos_outside_ring.gds.txt        | FAIL, no ring around a device             |
| psdm_layer_missing.gds.txt       | FAIL, a layer missing from the layout     |
| ring_closed_garbled.gds.txt      | FAIL, the file is unreadable              |

A missing layout and a missing or short layer map fail too. The same test
file builds the channel with tests/faults/guard_ring_removed.patch applied in
a copy of the project and holds the check to failing on it, and holds it to
passing on the channel that make layout builds.

