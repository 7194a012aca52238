# -----------------------------------------------------------------------------
# dac_array.tcl   Magic generator of the matched PMOS unit array
# -----------------------------------------------------------------------------
# Run by make layout in build/mag with MAP, SIZING_TCL and OUT set. Every unit
# is an instance of one unit cell, placed on a regular grid in map order. The
# unit cell holds the kit-generated device and all wiring shared by the units:
# met2 tracks for the branch drains and VSS, the met2 VDD strap, met1 lines
# over the channel, an n-tap strip and met3 straps of the VDD mesh. Only the
# vias that pick a unit's nets differ from unit to unit. The pitch follows the
# unit, its L in x and its W in y, and the tracks' height where that is more.

drc off
source $::env(SIZING_TCL)
source [file join [file dirname [info script]] common.tcl]

# -----------------------------------------------------------------------------
# Unit map
# -----------------------------------------------------------------------------

# Reverse the map's lines, which list the top row first.
set map_rows {}
set handle [open $::env(MAP)]
foreach line [split [read $handle] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set map_rows [linsert $map_rows 0 $line]
}
close $handle

set rows    [llength $map_rows]
set columns [llength [lindex $map_rows 0]]
if {$rows != $array_rows + 2 || $columns != $array_columns + 2} {
    error "map of $rows x $columns units does not fit the sizing's\
           $array_rows x $array_columns with its dummy ring"
}

# One geometry for every unit
set unit [dict get $group threshold_units]
foreach name {reference_diodes input_diode offset_units gain_units dummy_units} {
    foreach key {device w l} {
        if {[dict get $group $name $key] ne [dict get $unit $key]} {
            error "group $name differs from the threshold unit in $key"
        }
    }
}

set gate_of_dac {threshold ITH gain VG offset IOFS}
set diodes      {ith ITH iofs IOFS iin IIN}

proc drain_of {token} {
    global branch
    set dac [dict get $branch $token dac]
    return "D[string toupper [string index $dac 0]][dict get $branch $token weight]"
}

# Ports in subcircuit order
set drains {}
foreach token [dict keys $branch] {
    lappend drains [drain_of $token]
}
set ports [concat {VDD VSS ITH IOFS IIN VG} $drains]

foreach line $map_rows {
    foreach token $line {
        if {$token ne "dummy" && ![dict exists $diodes $token]
                && ![dict exists $branch $token]} {
            error "unknown map token $token"
        }
    }
}

# -----------------------------------------------------------------------------
# Geometry, in um
# -----------------------------------------------------------------------------

# Unit wiring, centred on the device
set contact_x      [expr {[dict get $unit l] / 2.0 + 0.145}]
set gate_contact_y [expr {[dict get $unit w] / 2.0 + 0.32}]
set contact_half   0.085
set strip_half     0.13
set strip_space    0.14
set track_pitch    0.4
set track_half     0.13
set track_first    0.77
set strap_half     0.5
set mesh_half      0.6
set well_tap_half  0.205

# Unit pitch around the device
set device_x       1.0
set device_y       2.4

# Gate lines in x order. Put the offset gate line between VSS and VDD: its
# diode carries only 20 nA.
set line_order     {VSS IOFS VDD ITH IIN VG}
set line_most      1.0
set line_step      0.1

# Rings and pins
set tap_width      0.53
set tap_contact    0.17
set tap_li         0.33
set tap_metal      0.4
set tap_gap        0.6
set well_margin    0.4
set well_gap       1.3
set ring_margin    0.2
set bus_gap        1.0
set pin_length     1.0
set riser_first    0.8
set riser_pitch    1.4
set riser_half     0.2
set supply_x       2.0
set supply_width   2.5
set supply_gap     2.0

# Track heights, VSS on top
set tracks  [linsert $drains end VSS]
set track_y {}
set below   [expr {[llength $tracks] / 2}]
for {set index 0} {$index < [llength $tracks]} {incr index} {
    if {$index < $below} {
        set y [expr {-($track_first + ($below - 1 - $index) * $track_pitch)}]
    } else {
        set y [expr {$track_first + ($index - $below) * $track_pitch}]
    }
    dict set track_y [lindex $tracks $index] $y
}

# Space the gate lines as widely as the gate allows up to line_most, each
# line a strip space clear of the drain and source strips.
set line_room   [expr {$contact_x - 2 * $strip_half - $strip_space}]
set line_middle [expr {([llength $line_order] - 1) / 2.0}]
set line_pitch  [expr {min($line_most,
                           $line_step * floor($line_room / $line_middle / $line_step))}]
if {$line_pitch < $track_pitch} {
    error "unit length [dict get $unit l] um leaves no room for six gate lines"
}
set lines {}
foreach net $line_order {
    dict set lines $net [expr {([lsearch $line_order $net] - $line_middle) * $line_pitch}]
}

# Grow the pitch in y where the tracks need more than the device: the
# strips stop half a strip space short of the unit's edge and reach 0.03 um
# past the last via.
set wiring_y [expr {2 * ([dict get $track_y VSS] + $track_half + 0.03 + $strip_space / 2)}]
set pitch_x  [expr {[dict get $unit l] + $device_x}]
set pitch_y  [expr {max([dict get $unit w] + $device_y, $wiring_y)}]
set half_x   [expr {$pitch_x / 2}]
set half_y   [expr {$pitch_y / 2}]

set strip_end    [expr {$half_y - $strip_space / 2}]
set column_strap [list [expr {0.4 - $half_x}] [expr {$half_x - 0.4}]]

# Stop the via2 arrays 0.4 um either side of the VDD line, clear of its via1.
set vdd_x        [dict get $lines VDD]
set via2_spans   [list [list [expr {0.9 - $half_x}] [expr {$vdd_x - 0.4}]] \
                       [list [expr {$vdd_x + 0.4}] [expr {$half_x - 0.9}]]]

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

proc to_ring {x_ring x_edge y half} {
    set x_end [expr {$x_ring < $x_edge ? $x_ring - 0.3 : $x_ring + 0.3}]
    rectangle metal2 $x_end [expr {$y - $half}] $x_edge [expr {$y + $half}]
}

# -----------------------------------------------------------------------------
# Unit cell
# -----------------------------------------------------------------------------

set device [magic::gencell_makecell sky130::sky130_fd_pr__[dict get $unit device] \
    w [dict get $unit w] l [dict get $unit l] nf 1 m 1 guard 0 \
    topc 1 botc 1 viasrc 100 viadrn 100 viagate 0]

cellname create dac_unit
load dac_unit
box values 0 0 0 0
getcell $device child 0 0 parent 0 0

rectangle nwell -$half_x -$half_y $half_x $half_y

# Drain and source strips
foreach x [list -$contact_x $contact_x] {
    rectangle metal1 [expr {$x - $strip_half}] -$strip_end \
        [expr {$x + $strip_half}] $strip_end
}

# Channel lines, IIN only where the input diode needs it
foreach {net x} $lines {
    if {$net eq "IIN"} {
        continue
    }
    rectangle metal1 [expr {$x - $strip_half}] -$half_y \
        [expr {$x + $strip_half}] $half_y
}

# Tracks and VDD strap
dict for {net y} $track_y {
    rectangle metal2 -$half_x [expr {$y - $track_half}] \
        $half_x [expr {$y + $track_half}]
}
rectangle metal2 -$half_x -$strap_half $half_x $strap_half

# Mesh straps
rectangle metal3 [lindex $column_strap 0] -$half_y [lindex $column_strap 1] $half_y
rectangle metal3 -$half_x -$mesh_half $half_x $mesh_half
foreach span $via2_spans {
    rectangle via2 [lindex $span 0] [expr {0.1 - $strap_half}] \
        [lindex $span 1] [expr {$strap_half - 0.1}]
}

# Tap the well on every row edge, as a ring alone leaves the middle units
# beyond the 15 um latch-up distance.
rectangle mvnsd -$half_x [expr {$half_y - $well_tap_half}] \
    $half_x [expr {$half_y + $well_tap_half}]
rectangle mvnsc [expr {0.3 - $half_x}] [expr {$half_y - $tap_contact / 2}] \
    [expr {$half_x - 0.3}] [expr {$half_y + $tap_contact / 2}]
rectangle li -$half_x [expr {$half_y - $tap_li / 2}] \
    $half_x [expr {$half_y + $tap_li / 2}]
centred viali $vdd_x $half_y $contact_half $contact_half
centred via1 $vdd_x 0 $strip_half [expr {$strap_half - 0.1}]

# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

cellname create dac_array
load dac_array

set width  [expr {$columns * $pitch_x}]
set height [expr {$rows * $pitch_y}]

# Join each diode's drain to its gate in li, which keeps the reference nets
# off the drain tracks and away from the switching drains.
set jog_x1 [expr {-$contact_x - $contact_half}]
set jog_x2 [expr {0.08 - [dict get $unit l] / 2.0}]
set jog_y1 [expr {[dict get $unit w] / 2.0 - 0.1}]
set jog_y2 [expr {$gate_contact_y + $contact_half}]

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set token [lindex $map_rows $row $column]
        set x     [expr {($column + 0.5) * $pitch_x}]
        set y     [expr {($row + 0.5) * $pitch_y}]
        box values 0 0 0 0
        getcell dac_unit child 0 0 parent [um $x] [um $y]
        identify unit_r${row}_c${column}

        set drain_x  [expr {$x - $contact_x}]
        set source_x [expr {$x + $contact_x}]
        set vss_y    [expr {$y + [dict get $track_y VSS]}]
        if {$token eq "dummy"} {
            set gate VSS
            centred via1 $drain_x $vss_y $track_half $track_half
            centred via1 $source_x $vss_y $track_half $track_half
        } else {
            centred via1 $source_x $y $strip_half [expr {$strap_half - 0.1}]
        }
        if {[dict exists $diodes $token]} {
            set gate [dict get $diodes $token]
            foreach side {1 -1} {
                rectangle li [expr {$x + $jog_x1}] [expr {$y + $side * $jog_y1}] \
                    [expr {$x + $jog_x2}] [expr {$y + $side * $jog_y2}]
            }
        } elseif {$token ne "dummy"} {
            set gate [dict get $gate_of_dac [dict get $branch $token dac]]
            centred via1 $drain_x [expr {$y + [dict get $track_y [drain_of $token]]}] \
                $track_half $track_half
        }
        set gate_x [expr {$x + [dict get $lines $gate]}]
        foreach side {1 -1} {
            centred viali $gate_x [expr {$y + $side * $gate_contact_y}] \
                $contact_half $contact_half
        }
    }
}

# -----------------------------------------------------------------------------
# Gate collectors
# -----------------------------------------------------------------------------

# Run VG nearest the array, which keeps the offset collector outermost.
set collectors  {VG IIN ITH IOFS}
set collector_y {}
foreach net $collectors {
    dict set collector_y $net \
        [expr {$height + 0.33 + [lsearch $collectors $net] * $track_pitch}]
}
set core_top    [expr {$height + 0.33 + [llength $collectors] * $track_pitch + 0.1}]

# Run IIN from the input diode up, so that the drain tracks do not cross it
# in every column and kick the diode's slow node.
for {set row 0} {$row < $rows} {incr row} {
    set column [lsearch -exact [lindex $map_rows $row] iin]
    if {$column >= 0} {
        set iin_column $column
        set line_x [expr {($column + 0.5) * $pitch_x + [dict get $lines IIN]}]
        rectangle metal1 [expr {$line_x - $strip_half}] [expr {$row * $pitch_y}] \
            [expr {$line_x + $strip_half}] $height
    }
}

# Line ends above array
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {($column + 0.5) * $pitch_x}]
    foreach net [linsert $collectors end VDD] {
        if {$net eq "IIN" && $column != $iin_column} {
            continue
        }
        set line_x [expr {$x + [dict get $lines $net]}]
        rectangle metal1 [expr {$line_x - $strip_half}] $height \
            [expr {$line_x + $strip_half}] $core_top
    }
    foreach net $collectors {
        if {$net eq "IIN" && $column != $iin_column} {
            continue
        }
        centred via1 [expr {$x + [dict get $lines $net]}] [dict get $collector_y $net] \
            $track_half $track_half
    }
    rectangle metal3 [expr {$x + [lindex $column_strap 0]}] $height \
        [expr {$x + [lindex $column_strap 1]}] $core_top
}

# -----------------------------------------------------------------------------
# Well and guard rings
# -----------------------------------------------------------------------------

set n_offset [expr {$tap_gap + $tap_width / 2}]
set n_ring   [list -$n_offset -$n_offset \
    [expr {$width + $n_offset}] [expr {$core_top + $n_offset}]]
set well     [expr {$n_offset + $tap_width / 2 + $well_margin}]
set p_offset [expr {$well + $well_gap + $tap_width / 2}]
set p_ring   [list -$p_offset -$p_offset \
    [expr {$width + $p_offset}] [expr {$core_top + $p_offset}]]
set outer    [expr {$p_offset + $tap_width / 2 + $ring_margin}]

rectangle nwell -$well -$well [expr {$width + $well}] [expr {$core_top + $well}]

# Leave the n-tap ring in li at top and bottom, where the VSS lines cross it.
ring mvnsd  {*}$n_ring $tap_width
ring mvnsc  {*}$n_ring $tap_contact
ring li     {*}$n_ring $tap_li
ring viali  {*}$n_ring $tap_contact {w e}
ring metal1 {*}$n_ring $tap_metal {w e}

# Substrate ring
ring mvpsd  {*}$p_ring $tap_width
ring mvpsc  {*}$p_ring $tap_contact
ring li     {*}$p_ring $tap_li
ring viali  {*}$p_ring $tap_contact
ring metal1 {*}$p_ring $tap_metal

# VSS lines to substrate
for {set column 0} {$column < $columns} {incr column} {
    set line_x [expr {($column + 0.5) * $pitch_x + [dict get $lines VSS]}]
    rectangle metal1 [expr {$line_x - $strip_half}] [lindex $p_ring 1] \
        [expr {$line_x + $strip_half}] 0
    rectangle metal1 [expr {$line_x - $strip_half}] $core_top \
        [expr {$line_x + $strip_half}] [lindex $p_ring 3]
}

# -----------------------------------------------------------------------------
# VDD mesh
# -----------------------------------------------------------------------------

# Met3 ring
set top [expr {$core_top + $outer}]
rectangle metal3 -$outer -$outer 0 $top
rectangle metal3 $width -$outer [expr {$width + $outer}] $top
rectangle metal3 -$outer -$outer [expr {$width + $outer}] 0
rectangle metal3 -$outer $core_top [expr {$width + $outer}] $top

# Row straps to n-tap ring
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($row + 0.5) * $pitch_y}]
    foreach {x_ring x_edge} [list [lindex $n_ring 0] 0 [lindex $n_ring 2] $width] {
        to_ring $x_ring $x_edge $y $strap_half
        centred via1 $x_ring $y $strip_half [expr {$strap_half - 0.1}]
    }
}

# -----------------------------------------------------------------------------
# Track exits
# -----------------------------------------------------------------------------

set bus_x     {}
set first_bus [expr {$width + $outer + $bus_gap + $track_half}]
foreach net $drains {
    dict set bus_x $net [expr {$first_bus + [lsearch $drains $net] * $track_pitch}]
}
set right     [expr {$first_bus + ([llength $drains] - 1) * $track_pitch \
    + $track_half + $pin_length}]

# Row track exits
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {($row + 0.5) * $pitch_y}]
    set y  [expr {$y0 + [dict get $track_y VSS]}]
    foreach {x_ring x_edge} [list [lindex $p_ring 0] 0 [lindex $p_ring 2] $width] {
        to_ring $x_ring $x_edge $y $track_half
        centred via1 $x_ring $y $track_half $track_half
    }
    dict for {net x} $bus_x {
        set y [expr {$y0 + [dict get $track_y $net]}]
        rectangle metal2 $width [expr {$y - $track_half}] \
            [expr {$x + 0.3}] [expr {$y + $track_half}]
        centred via1 $x $y $track_half $track_half
    }
}

# Collectors to the right edge
dict for {net y} $collector_y {
    rectangle metal2 [expr {0.5 * $pitch_x + [dict get $lines $net] - 0.3}] \
        [expr {$y - $track_half}] $right [expr {$y + $track_half}]
}

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

# Every pin ends on the top edge, where the channel's tracks reach it.
dict for {net x} $bus_x {
    rectangle metal1 [expr {$x - $track_half}] 0 [expr {$x + $track_half}] $top
    label_port $net metal1 [expr {$x - $track_half}] [expr {$top - $pin_length}] \
        [expr {$x + $track_half}] $top
}

# Collectors up to the top edge in metal1, right of the drain pins
set riser_x {}
foreach net $collectors {
    dict set riser_x $net [expr {$right + $riser_first + [lsearch $collectors $net] * $riser_pitch}]
}
dict for {net y} $collector_y {
    set x [dict get $riser_x $net]
    rectangle metal2 [expr {$right - 0.3}] [expr {$y - $track_half}] \
        [expr {$x + $riser_half}] [expr {$y + $track_half}]
    centred via1 $x $y $track_half $track_half
    rectangle metal1 [expr {$x - $riser_half}] [expr {$y - $track_half}] \
        [expr {$x + $riser_half}] $top
    label_port $net metal1 [expr {$x - $riser_half}] [expr {$top - $pin_length}] \
        [expr {$x + $riser_half}] $top
}

# Supplies, VDD on the mesh ring and VSS up from the substrate ring
label_port VDD metal3 $supply_x [expr {$top - $pin_length}] \
    [expr {$supply_x + $supply_width}] $top
set x [expr {$supply_x + $supply_width + $supply_gap}]
rectangle metal1 $x [expr {[lindex $p_ring 3] - $tap_metal / 2}] \
    [expr {$x + $supply_width}] $top
label_port VSS metal1 $x [expr {$top - $pin_length}] [expr {$x + $supply_width}] $top

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
units microns
puts "dac_array: [box width] x [box height] um, $rows x $columns units"
finish_cell
