# -----------------------------------------------------------------------------
# select_drivers.tcl   Magic generator of the 5 V control inverters
# -----------------------------------------------------------------------------
# Run by make layout in build/mag with SIZING_TCL, OUT and PINS set. Each
# control input has a 4 um column with the pull-down over a substrate tap strip
# and the pull-up under an n-tap strip. A poly link joins the two gates across
# the well edge, and a metal1 line joins the drains. The column's input and
# output pins sit straight above it, with VDD at the left end of the pin row
# and VSS at the right.

drc off
source $::env(SIZING_TCL)
source [file join [file dirname [info script]] common.tcl]

set inputs  {CATH ANOD T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 DUM HOLD}
set outputs [lmap net $inputs {string cat $net _b}]
set ports   [concat {VDD VSS} $inputs $outputs]

set pull_up   [dict get $group inverter_pmos]
set pull_down [dict get $group inverter_nmos]
foreach part [list $pull_up $pull_down] {
    if {[dict get $part count] != [llength $inputs]} {
        error "sizing has [dict get $part count] inverter devices for\
               [llength $inputs] control inputs"
    }
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Contact both gates through the pull-down's top contact and a poly link.
set pmos [magic::gencell_makecell sky130::sky130_fd_pr__[dict get $pull_up device] \
    w [dict get $pull_up w] l [dict get $pull_up l] nf 1 m 1 guard 0 \
    topc 0 botc 0 viasrc 100 viadrn 100 viagate 0]
set nmos [magic::gencell_makecell sky130::sky130_fd_pr__[dict get $pull_down device] \
    w [dict get $pull_down w] l [dict get $pull_down l] nf 1 m 1 guard 0 \
    topc 1 botc 0 viasrc 100 viadrn 100 viagate 0]

# Switch to um only now, as the kit's generator misreads the box in um.
units microns

# Bounds of one layer in a device cell, as x1 y1 x2 y2
proc span {device layer} {
    load $device
    select top cell
    select area $layer
    set bounds [select bbox]
    select clear
    return $bounds
}

set p_diffusion [span $pmos mvpdiff]
set p_well      [span $pmos nwell]
set n_diffusion [span $nmos mvndiff]
set n_contact   [span $nmos polycont]

# -----------------------------------------------------------------------------
# Geometry, in um
# -----------------------------------------------------------------------------

# Pins
set pin_width      0.6
set pin_gap        1.4
set pin_length     1.0
set supply_width   2.0
set pitch          [expr {2 * ($pin_width + $pin_gap)}]
set input_x        [expr {$pin_gap / 2 + $pin_width / 2}]
set output_x       [expr {$input_x + $pitch / 2}]
set device_x       [expr {$pitch / 2}]

# Wiring
set line_half      0.15
set pad_half       0.16
set strip_half     0.115
set contact_half   0.085
set via_half       0.13
set stub_half      0.165
set li_clearance   0.2
set contact_inset  0.145
set contact_x      [expr {[dict get $pull_up l] / 2.0 + $contact_inset}]
set gate_half      [expr {[dict get $pull_up l] / 2.0}]

# Taps and well
set tap_width      0.53
set tap_contact    0.17
set tap_li         0.33
set tap_inset      0.3
set substrate_gap  0.45
set well_gap       0.4
set well_enclosure 0.4
set n_tap_gap      0.35
set well_margin    0.4
set edge_margin    0.65

# Longest inverter that the column holds, drawn clean at 1.5 um; at 2 um the
# drain strip reaches the output via.
set length_most    1.5

if {[dict get $pull_down l] != [dict get $pull_up l]} {
    error "inverter devices of unequal length"
}
if {[dict get $pull_up l] > $length_most} {
    error "inverter length [dict get $pull_up l] um exceeds the column's $length_most um"
}

# -----------------------------------------------------------------------------
# Rows, bottom up
# -----------------------------------------------------------------------------

set p_tap_y     [expr {$tap_width / 2}]
set n_bottom    [expr {$tap_width + $substrate_gap}]
set n_top       [expr {$n_bottom + [dict get $pull_down w]}]
set n_origin    [expr {$n_bottom - [lindex $n_diffusion 1]}]
set gate_y      [expr {$n_origin + [lindex $n_contact 1] + $stub_half}]
set well_bottom [expr {$n_top + $well_gap}]
set p_bottom    [expr {max($well_bottom + $well_enclosure, \
    $well_bottom + [lindex $p_diffusion 1] - [lindex $p_well 1], \
    $gate_y + $stub_half + $li_clearance)}]
set p_origin    [expr {$p_bottom - [lindex $p_diffusion 1]}]
set p_top       [expr {$p_bottom + [dict get $pull_up w]}]
set n_tap_y     [expr {$p_top + $n_tap_gap + $tap_width / 2}]
set well_top    [expr {$n_tap_y + $tap_width / 2 + $well_margin}]
set top         [expr {$well_top + $edge_margin}]

# Columns
set first       [expr {$supply_width + $pin_gap / 2}]
set columns     [llength $inputs]
set last        [expr {$first + $columns * $pitch}]
set width       [expr {$last + $pin_gap / 2 + $supply_width}]
set tap_left    [expr {$first + $well_margin}]
set tap_right   [expr {$last - $well_margin}]

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

proc pin {net x1 x2} {
    global top pin_length
    rectangle metal2 $x1 [expr {$top - $pin_length}] $x2 $top
    label_port $net metal2 $x1 [expr {$top - $pin_length}] $x2 $top
}

# -----------------------------------------------------------------------------
# Inverters
# -----------------------------------------------------------------------------

cellname create select_drivers
load select_drivers

for {set column 0} {$column < $columns} {incr column} {
    set input  [lindex $inputs $column]
    set output [lindex $outputs $column]
    set left   [expr {$first + $column * $pitch}]
    set x      [expr {$left + $device_x}]
    set source [expr {$x - $contact_x}]
    set drain  [expr {$x + $contact_x}]

    box values 0 0 0 0
    getcell $nmos child 0 0 parent [um $x] [um $n_origin]
    identify pull_down_$input
    box values 0 0 0 0
    getcell $pmos child 0 0 parent [um $x] [um $p_origin]
    identify pull_up_$input

    # Gate
    rectangle poly [expr {$x - $gate_half}] $n_top [expr {$x + $gate_half}] $p_bottom
    set in_x [expr {$left + $input_x}]
    rectangle li   [expr {$in_x - $stub_half}] [expr {$gate_y - $stub_half}] \
        $x [expr {$gate_y + $stub_half}]
    centred viali  $in_x $gate_y $contact_half $contact_half
    centred metal1 $in_x $gate_y $pad_half $pad_half
    centred via1   $in_x $gate_y $via_half $via_half
    rectangle metal2 [expr {$in_x - $line_half}] [expr {$gate_y - $pad_half}] \
        [expr {$in_x + $line_half}] $top

    # Sources to the tap strips, drains joined
    rectangle metal1 [expr {$source - $strip_half}] $p_tap_y \
        [expr {$source + $strip_half}] $n_top
    rectangle metal1 [expr {$source - $strip_half}] $p_bottom \
        [expr {$source + $strip_half}] $n_tap_y
    rectangle metal1 [expr {$drain - $strip_half}] $n_bottom \
        [expr {$drain + $strip_half}] $p_top

    # Output
    set out_x [expr {$left + $output_x}]
    rectangle metal1 [expr {$drain - $strip_half}] [expr {$gate_y - $pad_half}] \
        [expr {$out_x + $pad_half}] [expr {$gate_y + $pad_half}]
    centred via1 $out_x $gate_y $via_half $via_half
    rectangle metal2 [expr {$out_x - $line_half}] [expr {$gate_y - $pad_half}] \
        [expr {$out_x + $line_half}] $top

    pin $input  [expr {$in_x - $pin_width / 2}] [expr {$in_x + $pin_width / 2}]
    pin $output [expr {$out_x - $pin_width / 2}] [expr {$out_x + $pin_width / 2}]
}

# -----------------------------------------------------------------------------
# Well and tap strips
# -----------------------------------------------------------------------------

rectangle nwell [expr {$tap_left - $well_margin}] $well_bottom \
    [expr {$tap_right + $well_margin}] $well_top

# N-tap strip
set half [expr {$tap_width / 2}]
tap_strip mvnsd mvnsc $tap_left $tap_right $n_tap_y 0

# Substrate tap strip
tap_strip mvpsd mvpsc 0 $width $p_tap_y 0

# -----------------------------------------------------------------------------
# Supply pins
# -----------------------------------------------------------------------------

tap_drop 0 $supply_width [expr {$n_tap_y - $half}] [expr {$n_tap_y + $half}] $top
pin VDD 0 $supply_width

set vss_x [expr {$width - $supply_width}]
tap_drop $vss_x $width 0 $tap_width $top
pin VSS $vss_x $width

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "select_drivers: [box width] x [box height] um, $columns inverters"
finish_cell
