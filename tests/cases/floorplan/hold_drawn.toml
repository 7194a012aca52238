# -----------------------------------------------------------------------------
# hold_drawn.toml   Drawn bounds of the gain hold at the searched sizings
# -----------------------------------------------------------------------------
# Written from the drawn GDS of each sizing. The sizing is designs/channel.toml
# with the hold_capacitor count and the buffer_input w of its case, every pair
# of the sizing tool's hold counts and buffer widths. In a copy of the project
# holding that sizing, make place netlist build/gds/gain_hold.gds drew the
# block and klayout -b -r layout/bounds.py -rd gds=build/gds/gain_hold.gds gave
# the bounds, which equal the bounds line of build/gds/gain_hold.pins. Then
# signoff run signoff/channel.toml --only drc,lvs found cell gain_hold clean in
# both at each case. Sizes in um.

[[case]]
hold_count   = 1
buffer_width = 4.0
bounds       = [0.000, 0.000, 57.630, 43.880]

[[case]]
hold_count   = 1
buffer_width = 6.0
bounds       = [0.000, 0.000, 57.630, 43.880]

[[case]]
hold_count   = 1
buffer_width = 8.0
bounds       = [0.000, 0.000, 57.630, 43.880]

[[case]]
hold_count   = 1
buffer_width = 10.0
bounds       = [0.000, 0.000, 57.630, 44.335]

[[case]]
hold_count   = 1
buffer_width = 12.0
bounds       = [0.000, 0.000, 57.630, 44.835]

[[case]]
hold_count   = 2
buffer_width = 4.0
bounds       = [0.000, 0.000, 64.920, 43.880]

[[case]]
hold_count   = 2
buffer_width = 6.0
bounds       = [0.000, 0.000, 64.920, 43.880]

[[case]]
hold_count   = 2
buffer_width = 8.0
bounds       = [0.000, 0.000, 64.920, 43.880]

[[case]]
hold_count   = 2
buffer_width = 10.0
bounds       = [0.000, 0.000, 64.920, 44.335]

[[case]]
hold_count   = 2
buffer_width = 12.0
bounds       = [0.000, 0.000, 64.920, 44.835]

[[case]]
hold_count   = 3
buffer_width = 4.0
bounds       = [0.000, 0.000, 64.920, 76.080]

[[case]]
hold_count   = 3
buffer_width = 6.0
bounds       = [0.000, 0.000, 64.920, 76.080]

[[case]]
hold_count   = 3
buffer_width = 8.0
bounds       = [0.000, 0.000, 64.920, 76.080]

[[case]]
hold_count   = 3
buffer_width = 10.0
bounds       = [0.000, 0.000, 64.920, 76.535]

[[case]]
hold_count   = 3
buffer_width = 12.0
bounds       = [0.000, 0.000, 64.920, 77.035]

[[case]]
hold_count   = 4
buffer_width = 4.0
bounds       = [0.000, 0.000, 64.920, 76.080]

[[case]]
hold_count   = 4
buffer_width = 6.0
bounds       = [0.000, 0.000, 64.920, 76.080]

[[case]]
hold_count   = 4
buffer_width = 8.0
bounds       = [0.000, 0.000, 64.920, 76.080]

[[case]]
hold_count   = 4
buffer_width = 10.0
bounds       = [0.000, 0.000, 64.920, 76.535]

[[case]]
hold_count   = 4
buffer_width = 12.0
bounds       = [0.000, 0.000, 64.920, 77.035]
