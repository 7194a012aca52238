# -----------------------------------------------------------------------------
# channel.tcl   Magic generator of the channel's top cell
# -----------------------------------------------------------------------------
# Run by make layout in build/mag/channel with MAP, SIZING_TCL and OUT set.
# Draws every block from its generator, places the blocks in two rows about
# a routing channel and joins their pins there. Each net takes one
# metal2 track across the channel, and each pin one straight stub from its
# block's edge to that track, in metal3 or in the pin's own metal1 or metal3.
# Stubs run at their pins' x, so a stub meets only its own net's track.

drc off
source $::env(SIZING_TCL)
source [file join [file dirname [info script]] common.tcl]

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

# Draw every block in this session from its own generator, which then ends
# here and not in a GDS file of its own.
# Leave Magic in its default units for the next block, as the kit's device
# generators misread the box in microns.
proc finish_cell {} {
    global pin_boxes current_block block_bounds block_pins
    select top cell
    units microns
    dict set block_bounds $current_block [box values]
    dict set block_pins   $current_block $pin_boxes
    units default
    select clear
}

# Blocks left to right; the upper row is turned upside down, pins facing down.
set blocks_lower  {dac_array code_select output_stage}
set blocks_upper  {select_drivers cascode_bias gain_hold}
set layout_folder [file dirname [info script]]

# Give each generator the globals it would find alone, and set the channel's
# own values after the blocks.
set block_bounds  {}
set block_pins    {}
set current_block {}
set channel_names [concat [info globals] channel_names name]
foreach current_block [concat $blocks_lower $blocks_upper] {
    foreach name [info globals] {
        if {$name ni $channel_names} {
            unset ::$name
        }
    }
    source [file join $layout_folder $current_block.tcl]
}

set ports {VDD VSS ITH IOFS IIN E1 E2 CATH ANOD SRC1 SRC2 RET1 RET2 DUM SHORT
           T0 T1 T2 G0 G1 G2 G3 O0 O1 O2 HOLD}
set pin_boxes {}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

set block_gap   8.0
set upper_shift 14.0
set channel_gap 3.0

# Tracks and stubs; a metal2 pin is carried pin_reach out of its block
set pin_reach    1.2
set landing      0.6
set track_pitch  0.7
set track_half   0.2
set stub_half    0.2
set wide_nets    {VDD VSS src E1 E2}
set wide_pitch   3.0
set wide_half    1.0

cellname create channel
load channel

# Lower row tops on y = 0; the upper row turned over, its pins on its bottom.
set placed {}
proc place {block x_left y_edge upside_down} {
    global block_bounds placed
    lassign [dict get $block_bounds $block] x1 y1 x2 y2
    set dx [expr {$x_left - $x1}]
    box values 0 0 0 0
    if {$upside_down} {
        set dy [expr {$y_edge + $y2}]
        getcell $block v child 0 0 parent [um $dx] [um $dy]
    } else {
        set dy [expr {$y_edge - $y2}]
        getcell $block child 0 0 parent [um $dx] [um $dy]
    }
    identify x$block
    dict set placed $block [list $dx $dy $upside_down]
    return [expr {$x_left + $x2 - $x1}]
}

# Pin boxes of a placed block in channel coordinates.
proc placed_pins {block} {
    global block_pins placed
    lassign [dict get $placed $block] dx dy upside_down
    set result {}
    foreach pin [dict get $block_pins $block] {
        lassign $pin net layer x1 y1 x2 y2
        if {$upside_down} {
            lassign [list [expr {$dy - $y2}] [expr {$dy - $y1}]] y1 y2
        } else {
            lassign [list [expr {$dy + $y1}] [expr {$dy + $y2}]] y1 y2
        }
        lappend result [list [net_of $net] $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

# A net with pins on two or more blocks takes a track; a port on one pin
# alone is labelled on that pin.
# SPICE folds case, and the unit array spells its nets in capitals. A net
# takes the spelling of a port, else that of the last block that names it.
set spelling {}
foreach block [concat $blocks_lower $blocks_upper] {
    foreach pin [dict get $block_pins $block] {
        dict set spelling [string tolower [lindex $pin 0]] [lindex $pin 0]
    }
}
foreach net $ports {
    dict set spelling [string tolower $net] $net
}
proc net_of {name} {
    global spelling
    return [dict get $spelling [string tolower $name]]
}

set pin_count {}
foreach block [concat $blocks_lower $blocks_upper] {
    foreach pin [dict get $block_pins $block] {
        dict incr pin_count [net_of [lindex $pin 0]]
    }
}
foreach net $ports {
    if {![dict exists $pin_count $net]} {
        error "port $net has no pin in any block"
    }
}
set nets {}
dict for {net count} $pin_count {
    if {$count > 1} {
        lappend nets $net
    } elseif {$net ni $ports} {
        error "net $net has one pin and is no port"
    }
}

# Tracks from the bottom of the channel, the wide nets first.
set y [expr {$channel_gap}]
set track_y {}
set wide  [lmap n $wide_nets {expr {$n in $nets ? $n : [continue]}}]
set plain [lsort [lmap n $nets {expr {$n in $wide_nets ? [continue] : $n}}]]
foreach net [concat $wide $plain] {
    set half [expr {$net in $wide_nets ? $wide_half : $track_half}]
    set pitch [expr {$net in $wide_nets ? $wide_pitch : $track_pitch}]
    dict set track_y $net [expr {$y + $half}]
    set y [expr {$y + $pitch}]
}
set channel_top [expr {$y + $channel_gap}]

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

set x 0.0
foreach block $blocks_lower {
    set x [expr {[place $block $x 0.0 0] + $block_gap}]
}
set x $upper_shift
foreach block $blocks_upper {
    set x [expr {[place $block $x $channel_top 1] + $block_gap}]
}

# -----------------------------------------------------------------------------
# Stubs
# -----------------------------------------------------------------------------

# Paint a contact over the overlap of two metals, Magic drawing the cuts
# inside it. A via1 keeps 0.17 um of both metals round it where the wires
# are wide enough, and at least 0.26 um of contact across.
proc via {layer x1 y1 x2 y2} {
    if {$layer eq "via1"} {
        foreach {low high} {x1 x2 y1 y2} {
            set inset [expr {[set $high] - [set $low] >= 0.6 ? 0.17 : \
                             max(0.0, ([set $high] - [set $low] - 0.26) / 2.0)}]
            set $low  [expr {[set $low] + $inset}]
            set $high [expr {[set $high] - $inset}]
        }
    }
    rectangle $layer $x1 $y1 $x2 $y2
}

set stubs {}
set reach {}
foreach block [concat $blocks_lower $blocks_upper] {
    set upper [expr {$block in $blocks_upper}]
    foreach pin [placed_pins $block] {
        lassign $pin net layer x1 y1 x2 y2
        if {$net ni $nets} {
            rectangle $layer $x1 $y1 $x2 $y2
            label_port $net $layer $x1 $y1 $x2 $y2
            continue
        }
        set ty [dict get $track_y $net]
        set th [expr {$net in $wide_nets ? $wide_half : $track_half}]
        if {$layer ne "metal2"} {
            # metal1 or metal3 pin, its stub in the same layer
            if {$upper} {
                error "$block pin $net on $layer"
            }
            set stub $layer
            lassign [list $x1 $x2 $y1 [expr {$ty + $th}]] sx1 sx2 bottom_y top_y
        } elseif {$upper} {
            # metal2 pin carried below the block, via1 to a metal1 stub
            set stub metal1
            set end [expr {$y1 - $pin_reach}]
            rectangle metal2 $x1 $end $x2 $y1
            via via1 $x1 $end $x2 [expr {$end + $landing}]
            lassign [list $x1 $x2 [expr {$ty - $th}] [expr {$end + $landing}]] sx1 sx2 bottom_y top_y
        } else {
            # metal2 pin carried above the block, via2 to a metal3 stub
            set stub metal3
            set end [expr {$y2 + $pin_reach}]
            rectangle metal2 $x1 $y2 $x2 $end
            via via2 $x1 [expr {$end - $landing}] $x2 $end
            lassign [list $x1 $x2 [expr {$end - $landing}] [expr {$ty + $th}]] sx1 sx2 bottom_y top_y
        }
        rectangle $stub $sx1 $bottom_y $sx2 $top_y
        set cut [expr {$stub eq "metal1" ? "via1" : "via2"}]
        via $cut $sx1 [expr {$ty - $th}] $sx2 [expr {$ty + $th}]
        lappend stubs [list $net $stub $sx1 $bottom_y $sx2 $top_y $block]
        dict lappend reach $net $sx1 $sx2
    }
}

# Stubs of different nets must not touch on one layer.
set spacing {metal1 0.14 metal3 0.3}
for {set i 0} {$i < [llength $stubs]} {incr i} {
    lassign [lindex $stubs $i] net layer ax1 ay1 ax2 ay2 block
    set gap [dict get $spacing $layer]
    for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
        lassign [lindex $stubs $j] other other_layer bx1 by1 bx2 by2 other_block
        if {$other eq $net || $other_layer ne $layer} {
            continue
        }
        if {$ax1 < $bx2 + $gap && $bx1 < $ax2 + $gap && $ay1 < $by2 + $gap && $by1 < $ay2 + $gap} {
            error "stubs of $net ($block) and $other ($other_block) meet on $layer"
        }
    }
}

# -----------------------------------------------------------------------------
# Tracks and labels
# -----------------------------------------------------------------------------

foreach net $nets {
    set ty  [dict get $track_y $net]
    set th  [expr {$net in $wide_nets ? $wide_half : $track_half}]
    set xs  [dict get $reach $net]
    set x1  [tcl::mathfunc::min {*}$xs]
    set x2  [tcl::mathfunc::max {*}$xs]
    if {$x2 - $x1 < 2.0} {
        set x2 [expr {$x1 + 2.0}]
    }
    rectangle metal2 $x1 [expr {$ty - $th}] $x2 [expr {$ty + $th}]
    if {$net in $ports} {
        label_port $net metal2 $x1 [expr {$ty - $th}] [expr {$x1 + 1.0}] [expr {$ty + $th}]
    } else {
        box values [um $x1] [um [expr {$ty - $th}]] [um [expr {$x1 + 1.0}]] [um [expr {$ty + $th}]]
        label $net center metal2
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
units microns
puts "channel: [box width] x [box height] um, [llength $nets] tracks"
gds write $::env(OUT)
quit -noprompt
