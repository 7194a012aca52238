# -----------------------------------------------------------------------------
# array_drawn.toml   Drawn bounds of the unit array at five unit sizes
# -----------------------------------------------------------------------------
# Written from the drawn GDS of each sizing. The sizing is designs/channel.toml
# with w and l set in all six unit groups, and bias_copy and bias_stack_unit at
# w / 2 and l. In a copy of the project holding that sizing,
# make place netlist build/gds/dac_array.gds drew the array and
# klayout -b -r layout/bounds.py -rd gds=build/gds/dac_array.gds gave the
# bounds, which equal the bounds line of build/gds/dac_array.pins. Sizes in um.

[[case]]
w      = 4.0
l      = 4.0
bounds = [-3.560, -3.560,  91.220,  81.590]

[[case]]
w      = 4.0
l      = 8.0
bounds = [-3.560, -3.560, 151.220,  81.590]

[[case]]
w      = 8.0
l      = 4.0
bounds = [-3.560, -3.560,  91.220, 109.590]

[[case]]
w      = 8.0
l      = 8.0
bounds = [-3.560, -3.560, 151.220, 109.590]

[[case]]
w      = 6.0
l      = 6.0
bounds = [-3.560, -3.560, 121.220,  89.590]
