# -----------------------------------------------------------------------------
# recorded_layout.toml   Sizing and drawn boxes behind the area model
# -----------------------------------------------------------------------------
# designs/channel.toml of commit eaf1b2d, and under [drawn] the boxes that
# make layout drew from it: the cell areas of its sign-off report
# (build/signoff/channel/report.json, figures CELL.area_um2), equal to the
# boxes that tests/cases/optimise/boxes.py reads. optimise.BLOCK_OVERHEAD is
# each block's box here less its footprints on this sizing, and
# optimise.DRAWN_AREA the channel's box. sizing.load reads the file as a
# sizing and passes over [drawn].

# -----------------------------------------------------------------------------
# Device groups
# -----------------------------------------------------------------------------

[group.reference_diodes]
device = "pfet_g5v0d10v5"
w      = 6.0
l      = 6.0
count  = 2
about  = "PMOS diodes for ITH and IOFS, one unit each"

[group.input_diode]
device = "pfet_g5v0d10v5"
w      = 6.0
l      = 6.0
count  = 1
about  = "PMOS diode at IIN, one unit"

[group.offset_units]
device = "pfet_g5v0d10v5"
w      = 6.0
l      = 6.0
count  = 7
about  = "Offset DAC units, branches of 1, 2 and 4"

[group.threshold_units]
device = "pfet_g5v0d10v5"
w      = 6.0
l      = 6.0
count  = 31
about  = "Threshold DAC units, branches of 1 to 16"

[group.gain_units]
device = "pfet_g5v0d10v5"
w      = 6.0
l      = 6.0
count  = 63
about  = "Gain DAC units, branches of 1 to 32"

[group.dummy_units]
device = "pfet_g5v0d10v5"
w      = 6.0
l      = 6.0
count  = 46
about  = "Dummy ring of the unit array, every terminal but the well on VSS"

[group.offset_switches]
device = "pfet_g5v0d10v5"
w      = 1.0
l      = 0.5
count  = 3
about  = "Offset DAC series switch, one per branch, on the code bit"

[group.select_switches]
device     = "pfet_g5v0d10v5"
w          = 1.0
l          = 0.5
per_weight = true
count      = 28
about      = "Series select pair, one pair per term, W scaled with the weight"

[group.cascodes]
device     = "pfet_g5v0d10v5"
w          = 2.0
l          = 1.0
per_weight = true
count      = 11
about      = "Branch cascode, gate at VCP, W scaled with the weight"

[group.pullup_switches]
device = "pfet_g5v0d10v5"
w      = 1.0
l      = 0.5
count  = 22
about  = "Series pair per DAC branch, unit drains to VDD between phases"

[group.inverter_pmos]
device = "pfet_g5v0d10v5"
w      = 2.0
l      = 0.5
count  = 14
about  = "Select, DUM and HOLD drivers, pull-up"

[group.inverter_nmos]
device = "nfet_g5v0d10v5"
w      = 1.0
l      = 0.5
count  = 14
about  = "Select, DUM and HOLD drivers, pull-down"

[group.bias_copy]
device = "pfet_g5v0d10v5"
w      = 3.0
l      = 6.0
count  = 1
about  = "Half-unit copy of ITH into the NMOS bias diode"

[group.bias_nmos]
device = "nfet_g5v0d10v5"
w      = 2.0
l      = 4.0
count  = 2
about  = "NMOS bias diode and its mirror into the VCP stack"

[group.bias_stack_unit]
device = "pfet_g5v0d10v5"
w      = 3.0
l      = 6.0
count  = 1
about  = "Upper diode of the VCP stack, unit density at half the unit current"

[group.bias_stack_cascode]
device = "pfet_g5v0d10v5"
w      = 1.0
l      = 1.0
count  = 1
about  = "Lower diode of the VCP stack, cascode density, drain at VCP"

[group.source_switches]
device = "nfet_g5v0d10v5"
w      = 4.0
l      = 0.5
count  = 2
about  = "H-bridge source side, SRC to E1 and SRC to E2"

[group.return_switches]
device = "nfet_g5v0d10v5"
w      = 2.1
l      = 0.5
count  = 2
about  = "H-bridge return side, E1 and E2 to VSS, about 0.2 V at 176 uA"

[group.dummy_switch]
device = "nfet_g5v0d10v5"
w      = 1.0
l      = 0.5
count  = 1
about  = "SRC to RDUM"

[group.dummy_compensation]
device = "nfet_g5v0d10v5"
w      = 0.5
l      = 0.5
count  = 2
about  = "Half-size shorted devices on the inverted DUM gate, one each side"

[group.short_switches]
device = "nfet_g5v0d10v5"
w      = 2.0
l      = 0.5
count  = 2
about  = "Short pair, E1 and E2 to VSS"

[group.dummy_resistor]
device = "res_high_po"
w      = 0.69
l      = 20.0
count  = 1
about  = "Dummy load, RDUM to VSS, 10 kOhm"

[group.hold_switch]
device = "pfet_g5v0d10v5"
w      = 1.0
l      = 0.5
count  = 1
about  = "Gain hold sample switch, IIN to the hold node, on while HOLD is low"

[group.hold_compensation]
device = "pfet_g5v0d10v5"
w      = 0.5
l      = 0.5
count  = 1
about  = "Half-size shorted device on the hold node, gate on the inverted HOLD"

[group.hold_capacitor]
device = "cap_mim_m3_1"
w      = 30.0
l      = 30.0
count  = 3
about  = "Hold capacitor, hold node to VDD, repeated instances"

[group.buffer_input]
device = "nfet_g5v0d10v5"
w      = 10.0
l      = 2.0
count  = 2
about  = "Buffer input pair, the hold node and the gain gate line"

[group.buffer_load]
device = "pfet_g5v0d10v5"
w      = 4.0
l      = 4.0
count  = 2
about  = "Buffer mirror load"

[group.buffer_tail]
device = "nfet_g5v0d10v5"
w      = 2.0
l      = 4.0
count  = 2
about  = "Buffer tail, copies of the NMOS bias diode, repeated instances"

[group.buffer_boost]
device = "nfet_g5v0d10v5"
w      = 2.0
l      = 2.0
count  = 4
about  = "Buffer tail added while HOLD is high, at half the bias diode's length"

[group.buffer_boost_switch]
device = "nfet_g5v0d10v5"
w      = 4.0
l      = 0.5
count  = 1
about  = "Series switch of the added tail, gate on HOLD"

# -----------------------------------------------------------------------------
# Unit array
# -----------------------------------------------------------------------------
# Active units in rows by columns, inside a full ring of dummy units.

[array]
rows    = 8
columns = 13

# -----------------------------------------------------------------------------
# Branches
# -----------------------------------------------------------------------------
# Terms are PHASE.BIT pairs of the code shift. A branch conducts when the
# phase select and the code bit of one of its terms are both high.

[[branch]]
name   = "t1"
dac    = "threshold"
weight = 1
terms  = ["ANOD.T0"]

[[branch]]
name   = "t2"
dac    = "threshold"
weight = 2
terms  = ["ANOD.T1"]

[[branch]]
name   = "t4"
dac    = "threshold"
weight = 4
terms  = ["ANOD.T2", "CATH.T0"]

[[branch]]
name   = "t8"
dac    = "threshold"
weight = 8
terms  = ["CATH.T1"]

[[branch]]
name   = "t16"
dac    = "threshold"
weight = 16
terms  = ["CATH.T2"]

[[branch]]
name   = "g1"
dac    = "gain"
weight = 1
terms  = ["ANOD.G0"]

[[branch]]
name   = "g2"
dac    = "gain"
weight = 2
terms  = ["ANOD.G1"]

[[branch]]
name   = "g4"
dac    = "gain"
weight = 4
terms  = ["ANOD.G2", "CATH.G0"]

[[branch]]
name   = "g8"
dac    = "gain"
weight = 8
terms  = ["ANOD.G3", "CATH.G1"]

[[branch]]
name   = "g16"
dac    = "gain"
weight = 16
terms  = ["CATH.G2"]

[[branch]]
name   = "g32"
dac    = "gain"
weight = 32
terms  = ["CATH.G3"]

[[branch]]
name   = "o1"
dac    = "offset"
weight = 1
terms  = ["O0"]

[[branch]]
name   = "o2"
dac    = "offset"
weight = 2
terms  = ["O1"]

[[branch]]
name   = "o4"
dac    = "offset"
weight = 4
terms  = ["O2"]

# -----------------------------------------------------------------------------
# Drawn boxes
# -----------------------------------------------------------------------------
# um2 a top cell

[drawn]
channel        = 56180.52675
dac_array      = 11623.257
code_select    = 2955.73875
select_drivers = 425.90415
cascode_bias   = 173.2381
output_stage   = 523.4572
gain_hold      = 3839.874
