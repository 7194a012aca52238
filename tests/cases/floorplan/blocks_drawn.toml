# -----------------------------------------------------------------------------
# blocks_drawn.toml   Drawn bounds of four blocks at the grid's ends
# -----------------------------------------------------------------------------
# Written from the bounds line of build/gds/BLOCK.pins, as drawn by
# `make place netlist build/gds/BLOCK.gds` in a copy of the project whose
# designs/channel.toml was urbane.optimise.write_candidate of each point: the
# base grid point, the first release's committed one, with the variables
# given, the groups following as optimise.groups_of derives them. signoff run signoff/channel.toml --only
# drc,lvs in that copy found each of these blocks clean in DRC and LVS at
# every point. Bounds are x1 y1 x2 y2 in um.

[base]
point = { unit_width = 6.0, unit_length = 6.0, select_width = 1.0, cascode_ratio = 2, source_width = 4.0, return_width = 2.1, hold_count = 3, buffer_width = 10.0 }

[[case]]
name           = "select_least"
point          = { select_width = 0.5, cascode_ratio = 2 }
code_select    = [  -1.880,  -10.000,  129.345,   10.005]
output_stage   = [  -3.160,   -3.160,   30.160,   12.550]
cascode_bias   = [   0.000,    0.000,   18.040,    9.225]
select_drivers = [   0.000,    0.000,   61.400,    6.710]

[[case]]
name           = "select_most"
point          = { select_width = 2.0, cascode_ratio = 4 }
code_select    = [  -1.880,  -10.000,  255.900,   10.005]
output_stage   = [  -3.160,   -3.160,   30.160,   12.550]
cascode_bias   = [   0.000,    0.000,   18.040,   10.225]
select_drivers = [   0.000,    0.000,   61.400,    6.710]

[[case]]
name           = "bridge_least"
point          = { source_width = 2.0, return_width = 1.4 }
code_select    = [  -1.880,  -10.000,  145.870,   10.005]
output_stage   = [  -3.160,   -3.160,   30.160,   11.800]
cascode_bias   = [   0.000,    0.000,   18.040,    9.225]
select_drivers = [   0.000,    0.000,   61.400,    6.710]

[[case]]
name           = "bridge_most"
point          = { source_width = 6.0, return_width = 3.5 }
code_select    = [  -1.880,  -10.000,  145.870,   10.005]
output_stage   = [  -3.160,   -3.160,   30.160,   14.550]
cascode_bias   = [   0.000,    0.000,   18.040,    9.225]
select_drivers = [   0.000,    0.000,   61.400,    6.710]

[[case]]
name           = "bridge_crossed"
point          = { source_width = 2.0, return_width = 3.5 }
code_select    = [  -1.880,  -10.000,  145.870,   10.005]
output_stage   = [  -3.160,   -3.160,   30.160,   13.900]
cascode_bias   = [   0.000,    0.000,   18.040,    9.225]
select_drivers = [   0.000,    0.000,   61.400,    6.710]

[[case]]
name           = "bridge_fault"
point          = { source_width = 4.0, return_width = 2.8 }
code_select    = [  -1.880,  -10.000,  145.870,   10.005]
output_stage   = [  -3.160,   -3.160,   30.160,   13.200]
cascode_bias   = [   0.000,    0.000,   18.040,    9.225]
select_drivers = [   0.000,    0.000,   61.400,    6.710]

[[case]]
name           = "unit_least"
point          = { unit_width = 4.0, unit_length = 4.0 }
code_select    = [  -1.880,  -10.000,  145.870,   10.005]
output_stage   = [  -3.160,   -3.160,   30.160,   12.550]
cascode_bias   = [   0.000,    0.000,   14.255,    8.225]
select_drivers = [   0.000,    0.000,   61.400,    6.710]

[[case]]
name           = "unit_most"
point          = { unit_width = 8.0, unit_length = 8.0 }
code_select    = [  -1.880,  -10.000,  145.870,   10.005]
output_stage   = [  -3.160,   -3.160,   30.160,   12.550]
cascode_bias   = [   0.000,    0.000,   22.040,   10.225]
select_drivers = [   0.000,    0.000,   61.400,    6.710]
