# -----------------------------------------------------------------------------
# gain_hold.tcl   Magic generator of the gain hold and its buffer
# -----------------------------------------------------------------------------
# Run by make in build/mag/gain_hold with SIZING_TCL, OUT and PINS set. The
# hold capacitors lie in two columns at the bottom, the left one turned over,
# so that the free sides of both face each other across a gap where met3 and
# met4 bridges join the plates. Two rows of devices run above them. The lower
# row holds the vg well with the sample switch and its compensation, the input
# pair and the load mirror in the VDD well; the upper row the tails, the added
# tails and the added tail's switch. Met1 tracks between the rows join the
# devices of both, and met2 stubs reach the pins on the top edge. The held
# node runs on a met1 track under the lower row, from one via stack on the top
# plates to the switch and the gates of the pair.

drc off
source $::env(SIZING_TCL)
source [file join [file dirname [info script]] common.tcl]

set ports {VDD VSS IIN HOLD HOLD_b bias_n vg}

cellname create gain_hold
load gain_hold

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

set switch       [dict get $group hold_switch]
set compensation [dict get $group hold_compensation]
set capacitor    [dict get $group hold_capacitor]
set input        [dict get $group buffer_input]
set load         [dict get $group buffer_load]
set tail         [dict get $group buffer_tail]
set boost        [dict get $group buffer_boost]
set boost_switch [dict get $group buffer_boost_switch]

foreach {name size count} [list hold_switch $switch 1 hold_compensation $compensation 1 \
                               buffer_input $input 2 buffer_load $load 2 \
                               buffer_boost_switch $boost_switch 1] {
    if {[dict get $size count] != $count} {
        error "group $name holds [dict get $size count] devices, the layout draws $count"
    }
}

# Fill the left column first and align the right one with its top, so that
# both meet the device rows.
set capacitors    [dict get $capacitor count]
set left_count    [expr {($capacitors + 1) / 2}]
set right_count   [expr {$capacitors - $left_count}]

# Split each input device in halves, placed B A A B along the row with the
# held halves in the middle, and draw the wide devices with two fingers to
# keep the row low.
set pair_order           {line held held line}
set halves               [llength [lsearch -all $pair_order held]]
set input_fingers        2
set load_fingers         2
set boost_switch_fingers 2

# -----------------------------------------------------------------------------
# Geometry, in um
# -----------------------------------------------------------------------------

# Wiring
set stripe_half      0.115
set via_half         0.13
set metal_space      0.14
set pad_long         0.16
set track_half       0.15
set track_pitch      0.7
set bar_grow         0.03

# Taps and wells
set tap_width        0.53
set tap_contact      0.17
set tap_li           0.33
set tap_metal        0.4
set tap_inset        0.18
set well_margin      0.4
set well_tap_height  1.0

# Capacitor columns, joined across their gap by bridges reaching
# bridge_inset into the plates
set plate_margin     0.2
set plate_spacing    1.2
set column_gap       1.2
set bridge_inset     0.4

# Top plate via stack, clear of capm by rule capm.11
set capm_clearance   1.36
set island_height    0.55
set via2_half        0.14
set via3_half        0.16
set via3_metal       0.23
set via2_metal       0.19
set via_space        0.12
set island_margin    0.08
set tab_overlap      1.0

# Supply straps, via2 clear of capm by rule capm.8
set via_pitch        0.6
set via2_clearance   0.2
set supply_pad       0.3
set plate_overlap    0.4

# Heights above the capacitor array
set rail_rise        0.8
set device_rise      0.8
set track_rise       0.62
set pin_rise         0.5
set pin_length       1.0
set pin_width        0.6
set supply_width     2.0
set pin_space        1.4
set rail_gap         0.7
set rail_row_gap     0.8

# Gaps along the rows
set supply_x         0.8
set tail_gap         1.6
set pin_gap          1.6
set switch_gap       1.55
set hold_gap         1.42
set well_tap_gap     0.9
set pair_well_gap    1.2
set pair_gap         0.8
set load_pair_gap    2.3
set load_gap         1.0
set vdd_gap          1.7

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Draw the kit's devices under default units, as its generators misread the
# box in um, which a block drawn earlier in the same Magic run may have set.
units default

set cells   [dict create]
set fingers [dict create]
set lengths [dict create]

proc device {name size w nf contact} {
    global cells fingers lengths
    dict set cells $name [magic::gencell_makecell \
        sky130::sky130_fd_pr__[dict get $size device] w $w l [dict get $size l] \
        nf $nf m 1 guard 0 topc [expr {$contact eq "top"}] \
        botc [expr {$contact eq "bottom"}]]
    dict set fingers $name $nf
    dict set lengths $name [dict get $size l]
}

set half_width         [expr {[dict get $input w] / double($halves * $input_fingers)}]
set load_width         [expr {[dict get $load w] / double($load_fingers)}]
set boost_switch_width [expr {[dict get $boost_switch w] / double($boost_switch_fingers)}]

device tail         $tail         [dict get $tail w]         [dict get $tail count]         top
device boost        $boost        [dict get $boost w]        [dict get $boost count]        top
device boost_switch $boost_switch $boost_switch_width        $boost_switch_fingers          top
device switch       $switch       [dict get $switch w]       [dict get $switch count]       top
device compensation $compensation [dict get $compensation w] [dict get $compensation count] top
device held         $input        $half_width                $input_fingers                 bottom
device line         $input        $half_width                $input_fingers                 top
device load         $load         $load_width                $load_fingers                  top

set columns [list [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w [dict get $capacitor w] l [dict get $capacitor l] nx 1 ny $left_count]]
if {$right_count > 0} {
    lappend columns [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w [dict get $capacitor w] l [dict get $capacitor l] nx 1 ny $right_count]
}

units microns

# Diffusion and gate contact boxes of a cell
proc measure {cell} {
    load $cell
    select top cell
    select clear
    select area mvndiff,mvpdiff,mvnfet,mvpfet
    set diffusion [select bbox]
    select top cell
    select clear
    select area polycont
    set contact [select bbox]
    select clear
    return [dict create diffusion $diffusion contact $contact]
}

set shapes [dict create]
dict for {name cell} $cells {
    dict set shapes $name [measure $cell]
}

# Column bounds and met3 boxes
set column_boxes {}
foreach cell $columns {
    load $cell
    select top cell
    set bounds [box values]
    select clear
    select area metal3
    lappend column_boxes [list $bounds [select bbox]]
    select clear
}
load gain_hold

# Place a device with its diffusion's lower left corner at x, y. Return its
# diffusion box, its stripe centres (sources on even, drains on odd places),
# its gate centres and the span of its gate contact bar.
proc place {name x y} {
    global cells shapes fingers lengths bar_grow
    lassign [dict get $shapes $name diffusion] x1 y1 x2 y2
    lassign [dict get $shapes $name contact] c1 c2 c3 c4
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    box values 0 0 0 0
    getcell [dict get $cells $name] child 0 0 parent [um $dx] [um $dy]
    set nf     [dict get $fingers $name]
    set l      [dict get $lengths $name]
    set width  [expr {$x2 - $x1}]
    set region [expr {($width - $nf * $l) / ($nf + 1)}]
    set stripes {}
    set gates   {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend stripes [expr {$x + $region / 2 + $index * ($l + $region)}]
        if {$index < $nf} {
            lappend gates [expr {$x + $region + $l / 2 + $index * ($l + $region)}]
        }
    }
    return [dict create left $x bottom $y right [expr {$x + $width}] \
        top [expr {$y + $y2 - $y1}] middle [expr {$y + ($y2 - $y1) / 2}] \
        stripes $stripes gates $gates \
        bar [list [expr {$c2 + $dy - $bar_grow}] [expr {$c4 + $dy + $bar_grow}]] \
        bar_x [list [expr {$c1 + $dx}] [expr {$c3 + $dx}]]]
}

proc sources {placed} {
    set result {}
    foreach {source drain} [dict get $placed stripes] {
        lappend result $source
    }
    return $result
}

proc drains {placed} {
    set result {}
    foreach {source drain} [dict get $placed stripes] {
        if {$drain ne ""} {
            lappend result $drain
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# Via1 with met1 and met2 pads long in y
proc via1_at {x y} {
    global via_half pad_long
    centred metal1 $x $y $via_half $pad_long
    centred metal2 $x $y $via_half $pad_long
    centred via1   $x $y $via_half $via_half
}

proc stub {x y1 y2} {
    global via_half
    rectangle metal2 [expr {$x - $via_half}] $y1 [expr {$x + $via_half}] $y2
}

proc drop {x y1 y2} {
    global stripe_half
    rectangle metal1 [expr {$x - $stripe_half}] $y1 [expr {$x + $stripe_half}] $y2
}

proc track {y ends} {
    global track_half via_half
    rectangle metal1 [expr {[tcl::mathfunc::min {*}$ends] - $via_half}] \
        [expr {$y - $track_half}] \
        [expr {[tcl::mathfunc::max {*}$ends] + $via_half}] [expr {$y + $track_half}]
}

# Vias spread evenly across a strap, a pitch apart
proc via_row {layer x1 x2 y half} {
    global via_pitch
    set count [expr {int(($x2 - $x1 - 2 * $half) / $via_pitch) + 1}]
    set first [expr {($x1 + $x2) / 2 - ($count - 1) * $via_pitch / 2}]
    for {set index 0} {$index < $count} {incr index} {
        centred $layer [expr {$first + $index * $via_pitch}] $y $half $half
    }
}

# Via1 on a track, joined into one with a via of the same track that it
# would crowd, as both rows land on the shared tracks
set landings {}
proc landing {x y} {
    global landings via_half pad_long metal_space
    via1_at $x $y
    foreach {other other_y} $landings {
        if {abs($other_y - $y) < 1e-6 && abs($other - $x) < 2 * $via_half + $metal_space} {
            foreach {layer half} [list metal1 $pad_long metal2 $pad_long via1 $via_half] {
                rectangle $layer $other [expr {$y - $half}] $x [expr {$y + $half}]
            }
        }
    }
    lappend landings $x $y
}

# Stripe or bar point up or down to a track
proc riser {x y y_track} {
    via1_at $x $y
    stub $x $y $y_track
    landing $x $y_track
}

# Gate bar of a device with a via pad above it
proc bar_via {placed x} {
    global pad_long
    set y [expr {[lindex [dict get $placed bar] 0] + $pad_long}]
    via1_at $x $y
    return $y
}

# Tap strip with its contacts, li and met1, along its longer side
proc tap {diffusion contact x1 y1 x2 y2} {
    global tap_width tap_contact tap_li tap_metal tap_inset
    set along_x [expr {$x2 - $x1 >= $y2 - $y1}]
    foreach {layer width inset} [list $diffusion $tap_width 0 $contact $tap_contact $tap_inset \
                                     viali $tap_contact $tap_inset li $tap_li 0 \
                                     metal1 $tap_metal 0] {
        set half [expr {$width / 2}]
        if {$along_x} {
            set y [expr {($y1 + $y2) / 2}]
            rectangle $layer [expr {$x1 + $inset}] [expr {$y - $half}] \
                [expr {$x2 - $inset}] [expr {$y + $half}]
        } else {
            set x [expr {($x1 + $x2) / 2}]
            rectangle $layer [expr {$x - $half}] [expr {$y1 + $inset}] \
                [expr {$x + $half}] [expr {$y2 - $inset}]
        }
    }
}

# -----------------------------------------------------------------------------
# Capacitor array
# -----------------------------------------------------------------------------

# Turn the left column over, which puts its bottom plate contacts on the
# block's left edge, with its lower left corner at 0, 0.
lassign [lindex $column_boxes 0] left_bounds left_plate
lassign $left_bounds k1 k2 k3 k4
set column_width [expr {$k3 - $k1}]
set plate_top    [expr {[lindex $left_plate 3] - $k2}]
box values 0 0 0 0
getcell [lindex $columns 0] h child 0 0 parent [um $k3] [um [expr {-$k2}]]
set array_right $column_width

# The right column as the kit draws it, its top plate met3 level with the left
set cap_height [expr {[dict get $capacitor l] + 2 * $plate_margin}]
if {$right_count > 0} {
    lassign [lindex $column_boxes 1] right_bounds right_plate
    set right_x [expr {$column_width + $column_gap}]
    box values 0 0 0 0
    getcell [lindex $columns 1] child 0 0 parent [um [expr {$right_x - [lindex $right_bounds 0]}]] \
        [um [expr {$plate_top - [lindex $right_plate 3]}]]
    set array_right [expr {$right_x + [lindex $right_bounds 2] - [lindex $right_bounds 0]}]

    # Bottom plates in met3 and top plates in met4 across the gap, a pair each
    for {set index 0} {$index < $right_count} {incr index} {
        set y2 [expr {$plate_top - $index * ($cap_height + $plate_spacing)}]
        set y1 [expr {$y2 - $cap_height}]
        rectangle metal3 $column_width $y1 $right_x $y2
        rectangle metal4 [expr {$column_width - $plate_margin - $bridge_inset}] \
            [expr {$y1 + $plate_margin + $bridge_inset}] \
            [expr {$right_x + $plate_margin + $bridge_inset}] \
            [expr {$y2 - $plate_margin - $bridge_inset}]
    }
}

set capm_top  [expr {$plate_top - $plate_margin}]
set rail_y    [expr {$plate_top + $rail_rise}]
set island_y1 [expr {$capm_top + $capm_clearance}]
set island_y2 [expr {$island_y1 + $island_height}]
set held_y    [expr {($island_y1 + $island_y2) / 2}]
set row_y     [expr {$held_y + $device_rise}]

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

# Lower row, left to right: the vg well, the input pair, the load mirror
set vss_x2 [expr {$supply_x + $supply_width}]
set sample      [place switch [expr {$vss_x2 + $pin_gap}] $row_y]
set compensator [place compensation [expr {[dict get $sample right] + $hold_gap}] $row_y]
set well_tap_x  [expr {[dict get $compensator right] + $well_tap_gap + $tap_width / 2}]
set well_right  [expr {$well_tap_x + $tap_width / 2 + $well_margin}]

set pair {}
set x    [expr {$well_right + $pair_well_gap}]
foreach side $pair_order {
    set placed [place $side $x $row_y]
    lappend pair [dict merge $placed [dict create side $side]]
    set x [expr {[dict get $placed right] + $pair_gap}]
}
set pair_right [expr {$x - $pair_gap}]
set vg_pin_x   [lindex [dict get [lindex $pair 0] gates] 0]

set load_m [place load [expr {$pair_right + $load_pair_gap}] $row_y]
set load_o [place load [expr {[dict get $load_m right] + $load_gap}] $row_y]
set vdd_x1 [expr {[dict get $load_o right] + $vdd_gap}]
set vdd_x2 [expr {$vdd_x1 + $supply_width}]

# Tracks over the lower row: those of its own nets lowest and the upper row's
# own net highest, so that no riser from one row crosses one from the other.
set row_top 0
foreach placed [concat [list $sample $compensator $load_m $load_o] $pair] {
    set row_top [expr {max($row_top, [lindex [dict get $placed bar] 1])}]
}
set track_y [dict create held $held_y]
set y       [expr {$row_top + $track_rise}]
foreach net {buffer_m vg buffer_t HOLD buffer_s} {
    dict set track_y $net $y
    set y [expr {$y + $track_pitch}]
}
set upper_rail_y [expr {[dict get $track_y buffer_s] + $rail_gap}]
set upper_row_y  [expr {$upper_rail_y + $rail_row_gap}]

# Upper row, clear of the lower row's pin stubs
set tails       [place tail [expr {$vg_pin_x + $pin_gap}] $upper_row_y]
set boosts      [place boost [expr {[dict get $tails right] + $pin_gap}] $upper_row_y]
set tail_switch [place boost_switch [expr {[dict get $boosts right] + $switch_gap}] $upper_row_y]
set upper_rail_x2 [expr {[dict get $tail_switch right] + $tail_gap / 2}]
if {$upper_rail_x2 + $pin_gap > $vdd_x1} {
    error "the upper row runs into the VDD strap"
}

set upper_top 0
foreach placed [list $tails $boosts $tail_switch] {
    set upper_top [expr {max($upper_top, [lindex [dict get $placed bar] 1])}]
}
set cell_top [expr {$upper_top + $pin_rise + $pin_length}]

# Track ends, one list a net
set ends [dict create buffer_t {} buffer_s {} buffer_m {} HOLD {} vg {} held {}]
set track_buffer_t [dict get $track_y buffer_t]
set track_buffer_s [dict get $track_y buffer_s]
set track_buffer_m [dict get $track_y buffer_m]
set track_hold     [dict get $track_y HOLD]
set track_vg       [dict get $track_y vg]

# -----------------------------------------------------------------------------
# Wells and taps
# -----------------------------------------------------------------------------

# Substrate rails under the input pair and under the upper row
set rail_x2 [expr {$pair_right + $load_pair_gap / 2}]
tap mvpsd mvpsc $supply_x [expr {$rail_y - $tap_width / 2}] \
    $rail_x2 [expr {$rail_y + $tap_width / 2}]
tap mvpsd mvpsc $supply_x [expr {$upper_rail_y - $tap_width / 2}] \
    $upper_rail_x2 [expr {$upper_rail_y + $tap_width / 2}]

# Well of the hold devices on vg, tapped on its right side
set well_tap_y2 [expr {$row_y + max([dict get $sample top] - $row_y, $well_tap_height)}]
tap mvnsd mvnsc [expr {$well_tap_x - $tap_width / 2}] $row_y \
    [expr {$well_tap_x + $tap_width / 2}] $well_tap_y2
rectangle nwell [expr {[dict get $sample left] - $well_margin}] [expr {$row_y - $well_margin}] \
    $well_right [expr {max($well_tap_y2, [lindex [dict get $sample bar] 1]) + $well_margin}]
riser $well_tap_x [expr {$well_tap_y2 - 2 * $pad_long}] $track_vg
dict lappend ends vg $well_tap_x

# VDD well of the load mirror, tapped along its bottom
tap mvnsd mvnsc [dict get $load_m left] [expr {$held_y - $tap_width / 2}] \
    [dict get $load_o right] [expr {$held_y + $tap_width / 2}]
rectangle metal1 [dict get $load_o right] [expr {$held_y - $tap_metal / 2}] \
    $vdd_x2 [expr {$held_y + $tap_metal / 2}]
rectangle nwell [expr {[dict get $load_m left] - $well_margin}] \
    [expr {$held_y - $tap_width / 2 - $well_margin}] \
    [expr {[dict get $load_o right] + $well_margin}] \
    [expr {[lindex [dict get $load_m bar] 1] + $well_margin}]

# -----------------------------------------------------------------------------
# Tails and added tails
# -----------------------------------------------------------------------------

# One bias_n bar over all their gates
lassign [dict get $tails bar] bar_y1 bar_y2
rectangle metal1 [lindex [dict get $tails bar_x] 0] $bar_y1 \
    [lindex [dict get $boosts bar_x] 1] $bar_y2
set bias_x [expr {([dict get $tails right] + [dict get $boosts left]) / 2}]
set bias_y [bar_via $tails $bias_x]

foreach x [sources $tails] {
    drop $x $upper_rail_y $upper_row_y
}
foreach x [drains $tails] {
    riser $x [dict get $tails middle] $track_buffer_t
    dict lappend ends buffer_t $x
}
foreach x [sources $boosts] {
    riser $x [dict get $boosts middle] $track_buffer_s
    dict lappend ends buffer_s $x
}
foreach x [drains $boosts] {
    riser $x [dict get $boosts middle] $track_buffer_t
    dict lappend ends buffer_t $x
}

# -----------------------------------------------------------------------------
# Added tail switch
# -----------------------------------------------------------------------------

# Reach the gate from above its first source, where the HOLD stub runs from
# its track to the pin.
set hold_pin_x [lindex [dict get $tail_switch stripes] 0]
lassign [dict get $tail_switch bar] bar_y1 bar_y2
rectangle metal1 [expr {$hold_pin_x - $via_half}] $bar_y1 \
    [lindex [dict get $tail_switch bar_x] 1] $bar_y2
bar_via $tail_switch $hold_pin_x
landing $hold_pin_x $track_hold
dict lappend ends HOLD $hold_pin_x

foreach x [sources $tail_switch] {
    drop $x $upper_rail_y $upper_row_y
}
foreach x [drains $tail_switch] {
    riser $x [dict get $tail_switch middle] $track_buffer_s
    dict lappend ends buffer_s $x
}

# -----------------------------------------------------------------------------
# Sample switch and compensation
# -----------------------------------------------------------------------------

# Switch source to IIN, drain down to held, gate over the drain up to HOLD
lassign [dict get $sample stripes] iin_x switch_drain
lassign [dict get $sample bar] bar_y1 bar_y2
rectangle metal1 [lindex [dict get $sample bar_x] 0] $bar_y1 \
    [expr {$switch_drain + $via_half}] $bar_y2
riser $switch_drain [bar_via $sample $switch_drain] $track_hold
dict lappend ends HOLD $switch_drain
set iin_y [dict get $sample middle]
via1_at $iin_x $iin_y
drop $switch_drain $held_y $row_y
dict lappend ends held $switch_drain

# Compensation source and drain down to held, gate up to HOLD_b
foreach x [dict get $compensator stripes] {
    drop $x $held_y $row_y
}
set hold_b_x [lindex [dict get $compensator gates] 0]
set hold_b_y [bar_via $compensator $hold_b_x]

# -----------------------------------------------------------------------------
# Input pair
# -----------------------------------------------------------------------------

foreach placed $pair {
    foreach x [sources $placed] {
        riser $x [dict get $placed middle] $track_buffer_t
        dict lappend ends buffer_t $x
    }
    lassign [dict get $placed bar] bar_y1 bar_y2
    lassign [dict get $placed bar_x] bar_x1 bar_x2
    rectangle metal1 $bar_x1 $bar_y1 $bar_x2 $bar_y2
    set gate [lindex [dict get $placed gates] 0]
    if {[dict get $placed side] eq "held"} {
        foreach x [drains $placed] {
            riser $x [dict get $placed middle] $track_buffer_m
            dict lappend ends buffer_m $x
        }
        rectangle metal1 [expr {$gate - $via_half}] $held_y [expr {$gate + $via_half}] $bar_y2
        dict lappend ends held $gate
    } else {
        # Tie the diode's drains to its gate bar
        foreach x [drains $placed] {
            drop $x [dict get $placed top] $bar_y2
        }
        riser $gate [bar_via $placed $gate] $track_vg
        dict lappend ends vg $gate
    }
}

# -----------------------------------------------------------------------------
# Load mirror
# -----------------------------------------------------------------------------

lassign [dict get $load_m bar] bar_y1 bar_y2
rectangle metal1 [lindex [dict get $load_m bar_x] 0] $bar_y1 \
    [lindex [dict get $load_o bar_x] 1] $bar_y2
foreach placed [list $load_m $load_o] {
    foreach x [sources $placed] {
        drop $x $held_y $row_y
    }
}
foreach x [drains $load_m] {
    drop $x [dict get $load_m top] $bar_y2
}
set load_tap_x [expr {([dict get $load_m right] + [dict get $load_o left]) / 2}]
riser $load_tap_x [bar_via $load_m $load_tap_x] $track_buffer_m
dict lappend ends buffer_m $load_tap_x
foreach x [drains $load_o] {
    riser $x [dict get $load_o middle] $track_vg
    dict lappend ends vg $x
}

# -----------------------------------------------------------------------------
# Top plates to held
# -----------------------------------------------------------------------------

# Bring the top plates up in met4 to a met3 island right of the well tap,
# then through via2 and via1 to the held track.
set island_x [expr {$well_right + $via3_half}]
set via3_x   [expr {$island_x - $via2_half - $via_space - $via3_half}]
set via1_x   [expr {$island_x + $via2_half + $via_space + $via_half}]
rectangle metal3 [expr {$via3_x - $via3_half - $island_margin}] $island_y1 \
    [expr {$island_x + $via2_half + $island_margin}] $island_y2
rectangle metal4 [expr {$via3_x - $via3_metal}] [expr {$capm_top - $tab_overlap}] \
    [expr {$via3_x + $via3_metal}] [expr {$held_y + $via3_metal}]
centred via3 $via3_x $held_y $via3_half $via3_half
rectangle metal2 [expr {$island_x - $via2_metal}] [expr {$held_y - $via2_metal}] \
    [expr {$via1_x + $via_half}] [expr {$held_y + $via2_metal}]
centred via2 $island_x $held_y $via2_half $via2_half
via1_at $via1_x $held_y
dict lappend ends held $via1_x

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

dict for {net y} $track_y {
    track $y [dict get $ends $net]
}

# Name the inner nets in the widest gap between their ends, clear of vias
foreach net {held buffer_t buffer_s buffer_m} {
    set sorted [lsort -real [dict get $ends $net]]
    set widest 0
    foreach left [lrange $sorted 0 end-1] right [lrange $sorted 1 end] {
        if {$right - $left > $widest} {
            set widest [expr {$right - $left}]
            set x      [expr {($left + $right) / 2}]
        }
    }
    set y [dict get $track_y $net]
    box values [um $x] [um $y] [um $x] [um $y]
    label $net center metal1
}

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

# VSS from its pin down to both rails
rectangle metal2 $supply_x [expr {$rail_y - $tap_metal / 2}] $vss_x2 $cell_top
via_row via1 $supply_x $vss_x2 $rail_y $via_half
via_row via1 $supply_x $vss_x2 $upper_rail_y $via_half

# VDD from its pin to the well tap and on down to the bottom plates, in met3
# along the array's top edge where the strap passes beyond it
set vdd_via [expr {$capm_top + $via2_clearance + $via2_half}]
rectangle metal2 $vdd_x1 [expr {$vdd_via - $supply_pad}] $vdd_x2 $cell_top
rectangle metal3 [expr {min($vdd_x1, $array_right - $supply_width)}] \
    [expr {$plate_top - $plate_overlap}] $vdd_x2 [expr {$vdd_via + $supply_pad}]
via_row via2 $vdd_x1 $vdd_x2 $vdd_via $via2_half
via_row via1 $vdd_x1 $vdd_x2 $held_y  $via_half

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

stub $bias_x     $bias_y      $cell_top
stub $hold_pin_x $track_hold  $cell_top
stub $iin_x      $iin_y       $cell_top
stub $hold_b_x   $hold_b_y    $cell_top
stub $vg_pin_x   $track_vg    $cell_top

set half [expr {$pin_width / 2}]
set pins [list \
    VSS    $supply_x                    $vss_x2 \
    bias_n [expr {$bias_x - $half}]     [expr {$bias_x + $half}] \
    HOLD   [expr {$hold_pin_x - $half}] [expr {$hold_pin_x + $half}] \
    IIN    [expr {$iin_x - $half}]      [expr {$iin_x + $half}] \
    HOLD_b [expr {$hold_b_x - $half}]   [expr {$hold_b_x + $half}] \
    vg     [expr {$vg_pin_x - $half}]   [expr {$vg_pin_x + $half}] \
    VDD    $vdd_x1                      $vdd_x2]

set pin_y1   [expr {$cell_top - $pin_length}]
set previous ""
foreach {net x1 x2} [concat {*}[lsort -real -index 1 [lmap {net x1 x2} $pins {list $net $x1 $x2}]]] {
    if {$previous ne "" && $x1 - $previous < $pin_space} {
        error "pin $net lies [format %.3f [expr {$x1 - $previous}]] um from its neighbour"
    }
    rectangle metal2 $x1 $pin_y1 $x2 $cell_top
    label_port $net metal2 $x1 $pin_y1 $x2 $cell_top
    set previous $x2
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
units microns
puts "gain_hold: [box width] x [box height] um"
finish_cell
