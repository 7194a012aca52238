# -----------------------------------------------------------------------------
# output_stage.tcl   Magic generator of the H-bridge and dummy load
# -----------------------------------------------------------------------------
# Run by make in build/mag/output_stage with SIZING_TCL, OUT and PINS set. One
# row of NMOS switches runs under the top edge: the E1 path at the left, the
# dummy switch and its compensation devices in the middle and the E2 path at
# the right, mirrored. Each electrode's return and short switches are stacked
# beside its source switch, so that one short metal1 plate joins the three
# drains on the electrode. The row hangs from the taller of the source switch
# standing on the source bar and that stack standing clear of the dummy
# resistor, which lies along the bottom. A p+ ring on VSS inside an n-well
# ring on VDD encloses everything, and every route crosses both rings in
# metal2, which leaves them closed in all layers.

drc off
source $::env(SIZING_TCL)
source [file join [file dirname [info script]] common.tcl]

set ports {VDD VSS src E1 E2 SRC1 SRC2 RET1 RET2 DUM DUM_b SHORT}

cellname create output_stage
load output_stage

# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------

set drawn_counts {
    source_switches    2
    return_switches    2
    short_switches     2
    dummy_switch       1
    dummy_compensation 2
    dummy_resistor     1
}
dict for {name count} $drawn_counts {
    if {[dict get $group $name count] != $count} {
        error "group $name has [dict get $group $name count] devices, the layout\
               draws $count"
    }
}
foreach name {return_switches short_switches dummy_switch dummy_compensation} {
    if {[dict get $group $name l] != [dict get $group source_switches l]} {
        error "group $name differs from the source switches in length"
    }
}

set source       [dict get $group source_switches]
set return       [dict get $group return_switches]
set short        [dict get $group short_switches]
set dummy        [dict get $group dummy_switch]
set compensation [dict get $group dummy_compensation]
set resistor     [dict get $group dummy_resistor]

# -----------------------------------------------------------------------------
# Geometry, in um
# -----------------------------------------------------------------------------

# Generator offsets of a switch with its gate contact on top only, across from
# its centre line and up from its channel top
set length         [dict get $source l]
set strip_inner    [expr {$length / 2 + 0.03}]
set strip_outer    [expr {$length / 2 + 0.26}]
set pad_half       [expr {$length / 2 - 0.02}]
set pad_bottom     0.16
set gate_head      0.44
set gate_foot      0.13

# Generator offsets of the resistor, along its length from its centre
set res_width      [dict get $resistor w]
set res_length     [dict get $resistor l]
set res_end        [expr {$res_length / 2 + 2.08}]
set res_contact    [expr {$res_length / 2 + 1.0}]
set res_metal_half 0.295
set res_via_half   0.9

# Rings
set tap_width      0.53
set tap_contact    0.17
set tap_li         0.33
set tap_metal      0.4
set well_gap       1.3
set well_margin    0.4

# Routes
set pad_top        0.5
set via_rise       0.33
set via_half       0.13
set via_overhang   0.05
set wire_half      0.13
set plate_width    1.24
set plate_clear    [expr {$pad_half + 0.15}]
set plate_via      {0.3 1.6}
set bar_height     1.0
set bar_overlap    0.1
set tab_inset      0.3
set stack_gap      0.85
set stub_offset    0.6
set channel_half   0.16
set channel_rise   0.9
set jog_rise       1.5
set load_half      0.5
set load_gap       0.6
set supply_inset   0.1

# Pins
set pin_gap        1.4
set pin_height     1.0
set pin_width      0.6
set supply_width   2.0

# Placement inside the p+ ring, from its inner lower left corner
set res_margin     1.42
set res_clear      0.9
set res_gap        0.8
set short_clear    0.7
set stack_x        2.4
set middle_pitch   1.5
set top_clear      2.1

set inner_width    [expr {2 * ($res_end + $res_margin)}]
set res_x          [expr {$inner_width / 2}]
set res_y          [expr {$res_clear + $res_width / 2}]
set bar_bottom     [expr {$res_y + $res_width / 2 + $res_gap}]
set bar_top        [expr {$bar_bottom + $bar_height}]
set source_top     [expr {$bar_top - $bar_overlap + [dict get $source w]}]
set stack_top      [expr {$res_y + $res_width / 2 + $short_clear + [dict get $short w] \
    + $stack_gap + [dict get $return w]}]
set row_top        [expr {max($source_top, $stack_top)}]
set inner_height   [expr {$row_top + $top_clear}]
set source_x       [expr {$stack_x + $plate_width + 2 * $plate_clear}]
set return_bottom  [expr {$row_top - [dict get $return w]}]
set short_top      [expr {$return_bottom - $stack_gap}]
set short_bottom   [expr {$short_top - [dict get $short w]}]

set channel_y      [expr {$row_top + $channel_rise}]
set jog_y          [expr {$row_top + $jog_rise}]

set p_offset       [expr {$tap_width / 2}]
set n_offset       [expr {$tap_width + $well_gap + $well_margin + $tap_width / 2}]
set well_width     [expr {$tap_width + 2 * $well_margin}]
set outer          [expr {$n_offset + $well_width / 2}]
set top            [expr {$inner_height + $outer}]

# -----------------------------------------------------------------------------
# Pin plan
# -----------------------------------------------------------------------------

# Keep E1, E2 and src straight over their plates and bar, and jog the gates.
set e1_left        [expr {$stack_x + $plate_clear}]
set e1_right       [expr {$e1_left + $plate_width}]
set return_pin     [expr {$e1_left - $pin_gap - $pin_width / 2}]
set source_pin     [expr {$e1_right + $pin_gap + $pin_width / 2}]
set vdd_right      [expr {$return_pin - $pin_width / 2 - $pin_gap}]
set src_left       [expr {$source_pin + $pin_width / 2 + $pin_gap}]
set src_right      [expr {$src_left + $plate_width}]
set dummy_x        [expr {$src_right + $pin_gap + $pin_width / 2}]
set comp_r_x       [expr {$dummy_x + $middle_pitch}]
set comp_s_x       [expr {$comp_r_x + $middle_pitch}]
set inverse_x      [expr {($comp_r_x + $comp_s_x) / 2}]
set short_pin      [expr {$inverse_x + $pin_width + $pin_gap}]
set vss_left       [expr {$short_pin + $pin_width / 2 + $pin_gap}]

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# Measure x inwards from the left edge for E1, or from the right edge for E2.
set path_edge 0
set path_sign 1

proc at {offset} {
    global path_edge path_sign
    return [expr {$path_edge + $path_sign * $offset}]
}

proc mirror {x} {
    global inner_width
    return [expr {$inner_width - $x}]
}

# Place a switch of the given sizing with its channel top at y. The generator
# centres the cell on its bounding box, gate contact included.
proc place_switch {name size x y} {
    global gate_head gate_foot
    set device [magic::gencell_makecell sky130::sky130_fd_pr__[dict get $size device] \
        w [dict get $size w] l [dict get $size l] nf 1 m 1 guard 0 \
        topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
    set centre [expr {$y + $gate_head - ([dict get $size w] + $gate_head + $gate_foot) / 2}]
    box values 0 0 0 0
    getcell $device child 0 0 parent [um $x] [um $centre]
    identify $name
}

# Grow a gate pad to hold a via.
proc gate_via {x top} {
    global pad_half pad_bottom pad_top via_rise via_half
    rectangle metal1 [expr {$x - $pad_half}] [expr {$top + $pad_bottom}] \
        [expr {$x + $pad_half}] [expr {$top + $pad_top}]
    centred via1 $x [expr {$top + $via_rise}] $via_half $via_half
}

# Run metal2 up from a via at (x, y), across at the jog height to the pin and
# on to the top edge.
proc riser {x y pin_x} {
    global jog_y top wire_half via_half via_overhang
    set bottom [expr {$y - $via_half - $via_overhang}]
    if {$x == $pin_x} {
        rectangle metal2 [expr {$x - $wire_half}] $bottom [expr {$x + $wire_half}] $top
        return
    }
    rectangle metal2 [expr {$x - $wire_half}] $bottom \
        [expr {$x + $wire_half}] [expr {$jog_y + $wire_half}]
    rectangle metal2 [expr {min($x, $pin_x) - $wire_half}] [expr {$jog_y - $wire_half}] \
        [expr {max($x, $pin_x) + $wire_half}] [expr {$jog_y + $wire_half}]
    rectangle metal2 [expr {$pin_x - $wire_half}] [expr {$jog_y - $wire_half}] \
        [expr {$pin_x + $wire_half}] $top
}

set pin_spans {}

# Draw a pin box of the given width centred on x at the top edge.
proc pin {net x width} {
    global top pin_height pin_spans
    set x1 [expr {$x - $width / 2}]
    set x2 [expr {$x + $width / 2}]
    rectangle metal2 $x1 [expr {$top - $pin_height}] $x2 $top
    label_port $net metal2 $x1 [expr {$top - $pin_height}] $x2 $top
    lappend pin_spans [list $x1 $x2 $net]
}

# -----------------------------------------------------------------------------
# Electrode paths
# -----------------------------------------------------------------------------

proc electrode_path {index} {
    global source return short row_top return_bottom short_top short_bottom \
        stack_x source_x strip_inner pad_top via_rise via_half via_overhang \
        wire_half plate_clear plate_width plate_via tab_inset stub_offset \
        channel_y p_offset top return_pin source_pin pin_width path_sign

    place_switch source$index $source [at $source_x] $row_top
    place_switch return$index $return [at $stack_x]  $row_top
    place_switch short$index  $short  [at $stack_x]  $short_top

    # Electrode plate and riser
    set left  [at [expr {$stack_x + $plate_clear}]]
    set right [at [expr {$stack_x + $plate_clear + $plate_width}]]
    rectangle metal1 $left $short_bottom $right $row_top
    rectangle via1 $left [expr {$row_top - [lindex $plate_via 1]}] \
        $right [expr {$row_top - [lindex $plate_via 0]}]
    rectangle metal2 $left [expr {$row_top - [lindex $plate_via 1] - $via_overhang}] \
        $right $top
    pin E$index [expr {($left + $right) / 2}] $plate_width

    # VSS sides to the ring
    set inner [expr {$stack_x - $strip_inner}]
    foreach {bottom upper} [list $return_bottom $row_top $short_bottom $short_top] {
        rectangle metal1 [at -$p_offset] [expr {$bottom + $tab_inset}] \
            [at $inner] [expr {$upper - $tab_inset}]
    }

    # Gates
    gate_via [at $stack_x]  $row_top
    gate_via [at $source_x] $row_top
    gate_via [at $stack_x]  $short_top
    riser [at $stack_x]  [expr {$row_top + $via_rise}] [at $return_pin]
    riser [at $source_x] [expr {$row_top + $via_rise}] [at $source_pin]
    pin RET$index [at $return_pin] $pin_width
    pin SRC$index [at $source_pin] $pin_width

    # Short gate stub, from between the stacked switches up to the channel
    set stub     [at [expr {$stack_x - $stub_offset}]]
    set stub_y   [expr {$short_top + $via_rise}]
    set stub_end [expr {$channel_y + $via_half + $via_overhang}]
    rectangle metal2 [expr {$stub - $path_sign * $wire_half}] [expr {$stub_y - $wire_half}] \
        [at [expr {$stack_x + $wire_half + $via_overhang}]] [expr {$stub_y + $wire_half}]
    rectangle metal2 [expr {$stub - $wire_half}] [expr {$stub_y - $wire_half}] \
        [expr {$stub + $wire_half}] $stub_end
    centred via1 $stub $channel_y $via_half $via_half
}

electrode_path 1
set path_edge $inner_width
set path_sign -1
electrode_path 2

# Short gate channel
set channel_end [expr {$stack_x - $stub_offset - $via_half - $via_overhang}]
rectangle metal1 $channel_end [expr {$channel_y - $channel_half}] \
    [mirror $channel_end] [expr {$channel_y + $channel_half}]
centred via1 $short_pin $channel_y $via_half $via_half
riser $short_pin $channel_y $short_pin
pin SHORT $short_pin $pin_width

# -----------------------------------------------------------------------------
# Source node
# -----------------------------------------------------------------------------

set bar_left  [expr {$source_x + $strip_inner}]
rectangle metal1 $bar_left $bar_bottom [mirror $bar_left] $bar_top
rectangle via1 $src_left [expr {$bar_bottom + $bar_overlap}] \
    $src_right [expr {$bar_top - $bar_overlap}]
rectangle metal2 $src_left [expr {$bar_bottom + $bar_overlap - $via_overhang}] $src_right $top
pin src [expr {($src_left + $src_right) / 2}] $plate_width

# Strap the source switches down to the bar where the stack sets the row.
set source_bottom [expr {$row_top - [dict get $source w]}]
set strap_width   [expr {$strip_outer - $strip_inner}]
if {$source_bottom > $bar_top - $bar_overlap} {
    foreach x [list $bar_left [expr {[mirror $bar_left] - $strap_width}]] {
        rectangle metal1 $x [expr {$bar_top - $bar_overlap}] \
            [expr {$x + $strap_width}] [expr {$source_bottom + $bar_overlap}]
    }
}

# -----------------------------------------------------------------------------
# Dummy path
# -----------------------------------------------------------------------------

place_switch dummy_switch $dummy        $dummy_x  $row_top
place_switch dummy_comp_r $compensation $comp_r_x $row_top
place_switch dummy_comp_s $compensation $comp_s_x $row_top

set dummy_bottom [expr {$row_top - [dict get $dummy w]}]
set comp_bottom  [expr {$row_top - [dict get $compensation w]}]

# Source sides down to the bar
foreach {x bottom} [list \
        [expr {$dummy_x - $strip_outer}]  $dummy_bottom \
        [expr {$comp_s_x - $strip_outer}] $comp_bottom \
        [expr {$comp_s_x + $strip_inner}] $comp_bottom] {
    rectangle metal1 $x [expr {$bar_top - $bar_overlap}] \
        [expr {$x + $strip_outer - $strip_inner}] [expr {$bottom + $bar_overlap}]
}

# Load node under the dummy switch and its compensation device
set load_left   [expr {$dummy_x + $strip_inner}]
set load_right  [expr {$comp_r_x + $strip_outer}]
set load_top    [expr {$comp_bottom + $bar_overlap}]
set load_bottom [expr {$dummy_bottom - $load_gap}]
set load_x      [expr {($load_left + $load_right) / 2}]
rectangle metal1 $load_left $load_bottom $load_right $load_top
box values [um $load_left] [um $load_bottom] [um $load_right] [um $load_top]
label rdum center metal1
rectangle via1 [expr {$load_x - $load_half}] [expr {$load_bottom + $bar_overlap}] \
    [expr {$load_x + $load_half}] [expr {$comp_bottom - $bar_overlap}]

# Gates
gate_via $dummy_x $row_top
riser $dummy_x [expr {$row_top + $via_rise}] $dummy_x
pin DUM $dummy_x $pin_width
rectangle metal1 [expr {$comp_r_x - $pad_half}] [expr {$row_top + $pad_bottom}] \
    [expr {$comp_s_x + $pad_half}] [expr {$row_top + $pad_top}]
centred via1 $inverse_x [expr {$row_top + $via_rise}] $via_half $via_half
riser $inverse_x [expr {$row_top + $via_rise}] $inverse_x
pin DUM_b $inverse_x $pin_width

# Dummy resistor, lying along the bottom with its VSS end at the left
set device [magic::gencell_makecell \
    sky130::sky130_fd_pr__[dict get $resistor device]_[string map {. p} [format %.2f $res_width]] \
    w $res_width l $res_length m 1 nx 1 guard 0]
box values 0 0 0 0
getcell $device 90 child 0 0 parent [um $res_x] [um $res_y]
identify dummy_load

rectangle metal1 -$p_offset [expr {$res_y - $res_metal_half}] \
    [expr {$res_x - $res_contact}] [expr {$res_y + $res_metal_half}]

set contact_x [expr {$res_x + $res_contact}]
rectangle metal2 [expr {$load_x - $load_half}] [expr {$res_y - $load_half}] \
    [expr {$load_x + $load_half}] [expr {$comp_bottom - $via_overhang}]
rectangle metal2 [expr {$load_x - $load_half}] [expr {$res_y - $load_half}] \
    [expr {$contact_x + $res_via_half + $load_half}] [expr {$res_y + $load_half}]
centred via1 $contact_x $res_y $res_via_half $via_half

# -----------------------------------------------------------------------------
# Rings
# -----------------------------------------------------------------------------

set p_ring [list -$p_offset -$p_offset \
    [expr {$inner_width + $p_offset}] [expr {$inner_height + $p_offset}]]
set n_ring [list -$n_offset -$n_offset \
    [expr {$inner_width + $n_offset}] [expr {$inner_height + $n_offset}]]

ring nwell  {*}$n_ring $well_width
ring mvnsd  {*}$n_ring $tap_width
ring mvnsc  {*}$n_ring $tap_contact
ring li     {*}$n_ring $tap_li
ring viali  {*}$n_ring $tap_contact
ring metal1 {*}$n_ring $tap_metal

ring mvpsd  {*}$p_ring $tap_width
ring mvpsc  {*}$p_ring $tap_contact
ring li     {*}$p_ring $tap_li
ring viali  {*}$p_ring $tap_contact
ring metal1 {*}$p_ring $tap_metal

# -----------------------------------------------------------------------------
# Supply pins
# -----------------------------------------------------------------------------

set vdd_x [expr {$vdd_right - $supply_width / 2}]
set vss_x [expr {$vss_left + $supply_width / 2}]
set supply_via [expr {$supply_width / 2 - $supply_inset}]

pin VDD $vdd_x $supply_width
centred via1 $vdd_x [lindex $n_ring 3] $supply_via $via_half

pin VSS $vss_x $supply_width
rectangle metal2 [expr {$vss_x - $supply_width / 2}] \
    [expr {[lindex $p_ring 3] - $via_half - $via_overhang}] \
    [expr {$vss_x + $supply_width / 2}] $top
centred via1 $vss_x [lindex $p_ring 3] $supply_via $via_half

# Check the gaps between pins along the top edge.
set pin_spans [lsort -real -index 0 $pin_spans]
foreach left [lrange $pin_spans 0 end-1] right [lrange $pin_spans 1 end] {
    if {[lindex $right 0] - [lindex $left 1] < $pin_gap - 1e-6} {
        error "pins [lindex $left 2] and [lindex $right 2] are closer than $pin_gap um"
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
units microns
puts "output_stage: [box width] x [box height] um"
finish_cell
