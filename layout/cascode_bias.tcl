# -----------------------------------------------------------------------------
# cascode_bias.tcl   Magic generator of the cascode gate bias
# -----------------------------------------------------------------------------
# Run by make layout in build/mag with SIZING_TCL, OUT and PINS set. The NMOS
# diode and mirror sit side by side in one orientation over a substrate tap
# strip, gates joined along their lower contacts. The ITH copy, the stack unit
# and the stack cascode share one n-well row under an n-tap strip. The copy's
# drain lies straight above the diode's, so bias_n runs in one metal1 line,
# and vcp drops from the cascode to the mirror along one metal1 track.

drc off
source $::env(SIZING_TCL)
source [file join [file dirname [info script]] common.tcl]

set ports {VDD VSS ITH bias_n vcp}

set copy    [dict get $group bias_copy]
set unit    [dict get $group bias_stack_unit]
set cascode [dict get $group bias_stack_cascode]
set pair    [dict get $group bias_nmos]
set parts   [dict create copy $copy unit $unit cascode $cascode pair $pair]
foreach {name part count} [list bias_copy $copy 1 bias_stack_unit $unit 1 \
        bias_stack_cascode $cascode 1 bias_nmos $pair 2] {
    if {[dict get $part count] != $count} {
        error "group $name has [dict get $part count] devices, the bias draws $count"
    }
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# PMOS gates contact at the top, NMOS gates at the bottom, away from the gap.
proc device {part top bottom} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__[dict get $part device] \
        w [dict get $part w] l [dict get $part l] nf 1 m 1 guard 0 \
        topc $top botc $bottom viasrc 100 viadrn 100 viagate 0]
}

set cells [dict create \
    copy    [device $copy    1 0] \
    unit    [device $unit    1 0] \
    cascode [device $cascode 1 0] \
    pair    [device $pair    0 1]]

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

foreach name {copy unit cascode} {
    set cell [dict get $cells $name]
    dict set diffusion $name [span $cell mvpdiff]
    dict set contact   $name [span $cell polycont]
    dict set well      $name [span $cell nwell]
}
dict set diffusion pair [span [dict get $cells pair] mvndiff]
dict set contact   pair [span [dict get $cells pair] polycont]

# -----------------------------------------------------------------------------
# Geometry, in um
# -----------------------------------------------------------------------------

# Pins
set pin_width      0.6
set pin_gap        1.4
set pin_length     1.0
set supply_width   2.0
set pin_pitch      [expr {$pin_width + $pin_gap}]

# Wiring
set line_half      0.15
set pad_half       0.16
set strip_half     0.115
set contact_half   0.085
set via_half       0.13
set track_half     0.15
set contact_inset  0.145
set jumper_overlap 0.1

# Taps, well and device spacing
set tap_width      0.53
set tap_contact    0.17
set tap_li         0.33
set tap_inset      0.3
set substrate_gap  0.25
set n_tap_gap      0.3
set well_gap       0.4
set well_enclosure 0.4
set well_margin    0.4
set edge_margin    0.65
set device_gap     0.6

# -----------------------------------------------------------------------------
# Rows, bottom up
# -----------------------------------------------------------------------------

proc low {name} {
    global diffusion
    return [lindex [dict get $diffusion $name] 1]
}

set p_tap_y     [expr {$tap_width / 2}]
set n_bottom    [expr {$tap_width + $substrate_gap + [low pair] \
    - [lindex [dict get $contact pair] 1]}]
set n_top       [expr {$n_bottom + [dict get $pair w]}]
set n_origin    [expr {$n_bottom - [low pair]}]
set well_bottom [expr {$n_top + $well_gap}]
set enclosure   $well_enclosure
foreach name {copy unit cascode} {
    set enclosure [expr {max($enclosure, \
        [low $name] - [lindex [dict get $well $name] 1])}]
}
set p_bottom    [expr {$well_bottom + $enclosure}]
set track_y     [expr {($n_top + $p_bottom) / 2}]

# Align every PMOS diffusion on p_bottom.
set contact_top 0
foreach name {copy unit cascode} {
    dict set origin_y $name [expr {$p_bottom - [low $name]}]
    set contact_top [expr {max($contact_top, \
        [dict get $origin_y $name] + [lindex [dict get $contact $name] 3])}]
}
set n_tap_y     [expr {$contact_top + $n_tap_gap + $tap_width / 2}]
set well_top    [expr {$n_tap_y + $tap_width / 2 + $well_margin}]
set top         [expr {$well_top + $edge_margin}]

# -----------------------------------------------------------------------------
# Columns, left to right
# -----------------------------------------------------------------------------

proc extent {name} {
    global diffusion
    lassign [dict get $diffusion $name] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Put the bias_n pin over the copy's drain and ITH one pitch to its left.
set drain_offset [expr {[extent copy] - $contact_inset}]
set copy_left    [expr {max($edge_margin + $well_margin, $supply_width + $pin_gap \
    + $pin_width / 2 + $pin_pitch - $drain_offset)}]
set unit_left    [expr {$copy_left + [extent copy] + $device_gap}]
set cascode_left [expr {$unit_left + [extent unit] + $device_gap}]
set well_right   [expr {$cascode_left + [extent cascode] + $well_margin}]

set bias_n_x     [expr {$copy_left + $drain_offset}]
set ith_x        [expr {$bias_n_x - $pin_pitch}]
set vcp_x        [expr {$cascode_left + [extent cascode] - $contact_inset}]
set vss_left     [expr {$bias_n_x + $pin_width / 2 + $pin_gap}]
set vss_right    [expr {$vss_left + $supply_width}]
set width        [expr {$well_right + $edge_margin}]

# Diode drain under the copy's drain
set diode_left   [expr {$bias_n_x + $contact_inset - [extent pair]}]
set mirror_left  [expr {$diode_left + [extent pair] + $device_gap}]
set mirror_drain [expr {$mirror_left + [extent pair] - $contact_inset}]

if {$vcp_x - $pin_width / 2 < $vss_right + $pin_gap} {
    error "the vcp pin comes too close to the VSS pin"
}
set copy_centre  [expr {$copy_left + [extent copy] / 2}]
if {abs($ith_x - $copy_centre) > [dict get $copy l] / 2.0 - $pad_half} {
    error "the ITH pin misses the copy's gate"
}
if {$diode_left < $edge_margin || $mirror_left + [extent pair] > $width - $edge_margin} {
    error "the NMOS pair runs past the block's edges"
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# Place a device by its diffusion's lower left corner, return its centre x.
proc place {name cell left y instance} {
    global diffusion
    lassign [dict get $diffusion $name] x1 y1 x2 y2
    set x [expr {$left - $x1}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um [expr {$y - $y1}]]
    identify $instance
    return $x
}

# Join a diode's gate contact to its drain contact in li.
proc jumper {x drain edge contact_y1 contact_y2 length} {
    global contact_half jumper_overlap
    rectangle li [expr {$x + $length / 2.0 - $jumper_overlap}] \
        [expr {min($edge, $contact_y1)}] [expr {$drain + $contact_half}] \
        [expr {max($edge, $contact_y2)}]
}

proc strip {x y1 y2} {
    global strip_half
    rectangle metal1 [expr {$x - $strip_half}] $y1 [expr {$x + $strip_half}] $y2
}

# Land a via1 on metal1, and on li below it too if asked.
proc pad {x y {from_li 0}} {
    global pad_half via_half contact_half
    centred metal1 $x $y $pad_half $pad_half
    if {$from_li} {
        centred viali $x $y $contact_half $contact_half
    }
    centred via1 $x $y $via_half $via_half
}

proc pin {net x1 x2} {
    global top pin_length
    rectangle metal2 $x1 [expr {$top - $pin_length}] $x2 $top
    label_port $net metal2 $x1 [expr {$top - $pin_length}] $x2 $top
}

proc pin_line {x y} {
    global line_half pad_half top
    rectangle metal2 [expr {$x - $line_half}] [expr {$y - $pad_half}] \
        [expr {$x + $line_half}] $top
}

# -----------------------------------------------------------------------------
# NMOS pair
# -----------------------------------------------------------------------------

cellname create cascode_bias
load cascode_bias

set pair_cell [dict get $cells pair]
set diode_x   [place pair $pair_cell $diode_left $n_bottom bias_diode]
set mirror_x  [place pair $pair_cell $mirror_left $n_bottom bias_mirror]
lassign [dict get $contact pair] x1 gate_low x2 gate_high
set gate_low  [expr {$n_origin + $gate_low}]
set gate_high [expr {$n_origin + $gate_high}]
set half_l    [expr {[dict get $pair l] / 2.0}]

# Gates and diode
rectangle li [expr {$diode_x - $half_l}] $gate_low [expr {$mirror_x + $half_l}] $gate_high
jumper $diode_x $bias_n_x $n_bottom $gate_low $gate_high [dict get $pair l]

# Sources to the tap strip
foreach left [list $diode_left $mirror_left] {
    strip [expr {$left + $contact_inset}] $p_tap_y $n_bottom
}

# bias_n up to the copy, vcp along its track to the cascode
strip $bias_n_x $n_bottom $p_bottom
strip $mirror_drain $n_bottom [expr {$track_y + $track_half}]
rectangle metal1 [expr {$mirror_drain - $strip_half}] [expr {$track_y - $track_half}] \
    [expr {$vcp_x + $strip_half}] [expr {$track_y + $track_half}]
strip $vcp_x [expr {$track_y - $track_half}] $p_bottom

# -----------------------------------------------------------------------------
# PMOS row
# -----------------------------------------------------------------------------

place copy [dict get $cells copy] $copy_left $p_bottom bias_copy
set unit_x     [place unit [dict get $cells unit] $unit_left $p_bottom bias_unit]
set cascode_x  [place cascode [dict get $cells cascode] $cascode_left $p_bottom bias_stack]
set unit_drain [expr {$unit_left + [extent unit] - $contact_inset}]

# Sources to the n-tap strip
foreach left [list $copy_left $unit_left] {
    strip [expr {$left + $contact_inset}] $p_bottom $n_tap_y
}

# Diodes of the stack
foreach {name x drain} [list unit $unit_x $unit_drain cascode $cascode_x $vcp_x] {
    set origin [dict get $origin_y $name]
    lassign [dict get $contact $name] x1 y1 x2 y2
    jumper $x $drain [expr {$p_bottom + [dict get $parts $name w]}] \
        [expr {$origin + $y1}] [expr {$origin + $y2}] [dict get $parts $name l]
}

# bias_u from the unit's drain to the cascode's source
set cascode_middle [expr {$p_bottom + [dict get $cascode w] / 2.0}]
rectangle metal1 [expr {$unit_drain - $strip_half}] [expr {$cascode_middle - $track_half}] \
    [expr {$cascode_left + $contact_inset + $strip_half}] \
    [expr {$cascode_middle + $track_half}]

# Signal pins
lassign [dict get $contact copy] x1 y1 x2 y2
set ith_y [expr {[dict get $origin_y copy] + ($y1 + $y2) / 2}]
pad $ith_x $ith_y 1
pin_line $ith_x $ith_y
set bias_n_y [expr {$p_bottom + [dict get $copy w] / 2.0}]
pad $bias_n_x $bias_n_y
pin_line $bias_n_x $bias_n_y
pad $vcp_x $cascode_middle
pin_line $vcp_x $cascode_middle

foreach {net x} [list ITH $ith_x bias_n $bias_n_x vcp $vcp_x] {
    pin $net [expr {$x - $pin_width / 2}] [expr {$x + $pin_width / 2}]
}

# -----------------------------------------------------------------------------
# Well and tap strips
# -----------------------------------------------------------------------------

set tap_left  $copy_left
set tap_right [expr {$well_right - $well_margin}]
set half      [expr {$tap_width / 2}]
rectangle nwell [expr {$tap_left - $well_margin}] $well_bottom $well_right $well_top

# N-tap strip
tap_strip mvnsd mvnsc $tap_left $tap_right $n_tap_y 0

# Substrate tap strip
tap_strip mvpsd mvpsc 0 $width $p_tap_y 0

# -----------------------------------------------------------------------------
# Supply pins
# -----------------------------------------------------------------------------

tap_drop 0 $supply_width [expr {$n_tap_y - $half}] [expr {$n_tap_y + $half}] $top
pin VDD 0 $supply_width

tap_drop $vss_left $vss_right 0 $tap_width $top
pin VSS $vss_left $vss_right

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
set devices 0
dict for {name part} $parts {
    incr devices [dict get $part count]
}
puts "cascode_bias: [box width] x [box height] um, $devices devices"
finish_cell
