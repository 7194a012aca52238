# -----------------------------------------------------------------------------
# channel.tcl   Magic generator of the channel's top cell
# -----------------------------------------------------------------------------
# Run by make layout in build/mag/channel with MAP, SIZING_TCL and OUT set, and
# PLAN for the floorplan record. Draws every block from its generator and
# packs them about one routing channel (architecture section 5). The unit
# array and a stack of the gain hold under the select drivers face the
# channel from below, and the upper row, turned over, faces it from above.
# Nets that do not overlap share a metal2 track, and each pin takes one
# straight stub from its block's edge to its track: metal3 from the lower
# row, metal1 from the upper row, and metal4 from a block under another in
# the stack. Every port rises in metal4 to the top edge, where three
# channels side by side reach it. Of the arrangements listed under Variants,
# each with the movable blocks in the upper row or in the stack, the one of
# least box is drawn.

drc off
source $::env(SIZING_TCL)
source [file join [file dirname [info script]] common.tcl]

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

# Draw every block in this run of Magic from its own generator, which ends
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

# The array and the stack, bottom to top, face up; the upper row faces down.
set array_block   dac_array
set stack_blocks  {gain_hold select_drivers}
set upper_blocks  {output_stage code_select cascode_bias}
set movable       {cascode_bias}
set all_blocks    [concat $array_block $stack_blocks $upper_blocks]
set layout_folder [file dirname [info script]]

# Give each generator the globals it would find alone, and set the channel's
# own values after the blocks.
set block_bounds  {}
set block_pins    {}
set current_block {}
set channel_names [concat [info globals] channel_names name]
foreach current_block $all_blocks {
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

set block_gap    3.0
set stack_gap    3.0
set channel_gap  2.0

# Tracks and stubs; a metal2 pin is carried pin_reach out of its block
set pin_reach    1.2
set landing      0.6
set track_pitch  0.7
set track_half   0.2
set track_space  1.0
set track_least  2.0
set wide_nets    {VDD VSS src}
set wide_pitch   3.0
set wide_half    1.0

# Metal4 risers and their via2 and via3 pads
set riser_half   0.23
set riser_room   1.5
set riser_step   0.05
set via2_half    0.14
set via3_half    0.16
set via3_offset  0.5
set pad_half     0.3
set pad_margin   0.1
set label_length 1.0

# Spacing by layer, and upper blocks free of metal3 and metal4
set spacing      {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3}
set clear_blocks {output_stage cascode_bias}

# -----------------------------------------------------------------------------
# Variants
# -----------------------------------------------------------------------------

# Blocks turned sideways, and orders of the upper row
set variants {
    {{}                      {output_stage code_select cascode_bias}}
    {{}                      {cascode_bias code_select output_stage}}
    {{dac_array}             {cascode_bias code_select output_stage}}
    {{dac_array}             {output_stage code_select cascode_bias}}
    {{dac_array code_select} {code_select output_stage cascode_bias}}
    {{dac_array code_select} {output_stage code_select cascode_bias}}
}

cellname create channel
load channel

proc width_of {block} {
    global block_bounds
    lassign [dict get $block_bounds $block] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc height_of {block} {
    global block_bounds
    lassign [dict get $block_bounds $block] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Lower blocks top on their edge: the array's and the stack's top block's on
# y = 0, each block under it lower by its height and the stack gap. A block
# under another of the stack reaches the channel in metal4.
proc stack_edges {} {
    global array_block stack_blocks stack_gap edge passing
    set edge {}
    dict set edge $array_block 0.0
    set y 0.0
    foreach block [lreverse $stack_blocks] {
        dict set edge $block $y
        set y [expr {$y - [height_of $block] - $stack_gap}]
    }
    set passing [lrange $stack_blocks 0 end-1]
    return [expr {-$y - $stack_gap}]
}

# A block's x range in the channel, turned sideways where it is mirrored.
proc placed_x {block x1 x2} {
    global block_bounds left mirrored
    lassign [dict get $block_bounds $block] bx1 by1 bx2 by2
    set x0 [dict get $left $block]
    if {$block in $mirrored} {
        return [list [expr {$x0 + $bx2 - $x2}] [expr {$x0 + $bx2 - $x1}]]
    }
    return [list [expr {$x0 + $x1 - $bx1}] [expr {$x0 + $x2 - $bx1}]]
}

# The left edge of a block moved into the stack, from the right of the
# stack's column leftwards, where none of its pins comes within a metal4
# stub's reach of a pin of a block under it, whose stub passes it.
proc stack_place {block stack_x stack_width} {
    global stack_blocks block_pins block_bounds spacing riser_step
    set under [lrange $stack_blocks 0 [expr {[lsearch $stack_blocks $block] - 1}]]
    set gap [dict get $spacing metal4]
    lassign [dict get $block_bounds $block] bx1 by1 bx2 by2
    for {set x [expr {$stack_x + $stack_width - [width_of $block]}]} {$x >= $stack_x - 1e-6} \
            {set x [expr {$x - $riser_step}]} {
        set free 1
        foreach pin [dict get $block_pins $block] {
            set px1 [expr {$x + [lindex $pin 2] - $bx1}]
            set px2 [expr {$x + [lindex $pin 4] - $bx1}]
            foreach other $under {
                foreach other_pin [dict get $block_pins $other] {
                    lassign [placed_x $other [lindex $other_pin 2] [lindex $other_pin 4]] ox1 ox2
                    if {$px1 < $ox2 + $gap && $ox1 < $px2 + $gap} {
                        set free 0
                    }
                }
            }
        }
        if {$free} {
            return $x
        }
    }
    error "$block finds no place in the stack clear of the stubs under it"
}

# A lower pin's y range in the channel.
proc lower_y {block y1 y2} {
    global block_bounds edge
    lassign [dict get $block_bounds $block] bx1 by1 bx2 by2
    set dy [expr {[dict get $edge $block] - $by2}]
    return [list [expr {$dy + $y1}] [expr {$dy + $y2}]]
}

# -----------------------------------------------------------------------------
# Nets
# -----------------------------------------------------------------------------

# SPICE folds case, and the unit array spells its nets in capitals. A net
# takes the spelling of a port, else that of the last block that names it.
set spelling {}
foreach block $all_blocks {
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

# True where two boxes on one layer break its spacing: boxes of two nets
# closer than the spacing, or of one net apart but closer than it, to
# within rounding.
proc clash {same gap ax1 ay1 ax2 ay2 bx1 by1 bx2 by2} {
    set gap [expr {$gap - 1e-6}]
    set near [expr {$ax1 < $bx2 + $gap && $bx1 < $ax2 + $gap && $ay1 < $by2 + $gap && $by1 < $ay2 + $gap}]
    if {!$same} {
        return $near
    }
    set touch [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
    return [expr {$near && !$touch}]
}

# True where a shape on one of the layers clashes with the box of a net.
proc meets {net layers x1 y1 x2 y2} {
    global shapes spacing
    foreach shape $shapes {
        lassign $shape other layer sx1 sy1 sx2 sy2
        if {$layer ni $layers} {
            continue
        }
        if {[clash [expr {$other eq $net}] [dict get $spacing $layer] \
                 $x1 $y1 $x2 $y2 $sx1 $sy1 $sx2 $sy2]} {
            return 1
        }
    }
    return 0
}

# Shapes must keep the spacing of their layer, or touch where they are of
# one net.
proc check_shapes {found} {
    global spacing
    for {set i 0} {$i < [llength $found]} {incr i} {
        lassign [lindex $found $i] net layer ax1 ay1 ax2 ay2 block
        set gap [dict get $spacing $layer]
        for {set j [expr {$i + 1}]} {$j < [llength $found]} {incr j} {
            lassign [lindex $found $j] other other_layer bx1 by1 bx2 by2 other_block
            if {$other_layer eq $layer
                    && [clash [expr {$other eq $net}] $gap $ax1 $ay1 $ax2 $ay2 $bx1 $by1 $bx2 $by2]} {
                error "shapes of $net ($block) and $other ($other_block) meet on $layer"
            }
        }
    }
}

# Metal3 pad of a via2 at y2 and a via3 at y3 on x
proc pad_box {x y2 y3} {
    global via2_half via3_half pad_half pad_margin
    set low  [expr {min($y2 - $via2_half, $y3 - $via3_half) - $pad_margin}]
    set high [expr {max($y2 + $via2_half, $y3 + $via3_half) + $pad_margin}]
    return [list [expr {$x - $pad_half}] $low [expr {$x + $pad_half}] $high]
}

proc half_of {net} {
    global wide_nets wide_half track_half
    return [expr {$net in $wide_nets ? $wide_half : $track_half}]
}

# -----------------------------------------------------------------------------
# Routing plan
# -----------------------------------------------------------------------------
# Plans one variant: stubs, tracks and risers, and the lower row's shapes,
# all in globals. Returns the channel's height; stops on a plan that can't
# be drawn.

proc plan {} {
    global all_blocks upper_blocks stack_blocks passing clear_blocks ports spacing \
        block_gap block_bounds block_pins left wide_nets track_least riser_room \
        track_pitch track_half track_space via3_offset via3_half pad_margin pad_half \
        riser_half riser_step channel_gap wide_pitch wide_half pin_reach landing \
        via2_half stubs direct nets span below level level_wide track_y channel_top \
        shapes risers
    global array_block movable
    stack_edges

    # Left edges: the array at the left, the stack beside it, the upper row
    # from the left
    set left {}
    dict set left $array_block 0.0
    set stack_x [expr {[width_of $array_block] + $block_gap}]
    set stack_width [tcl::mathfunc::max {*}[lmap b $stack_blocks {width_of $b}]]
    foreach block $stack_blocks {
        dict set left $block $stack_x
    }
    foreach block $stack_blocks {
        if {$block in $movable} {
            dict set left $block [stack_place $block $stack_x $stack_width]
        }
    }
    set x 0.0
    foreach block $upper_blocks {
        dict set left $block $x
        set x [expr {$x + [width_of $block] + $block_gap}]
    }

    # Stubs by pin: net, side, stub layer, x range, block, pin
    set stubs {}
    foreach block $all_blocks {
        set upper [expr {$block in $upper_blocks}]
        foreach pin [dict get $block_pins $block] {
            lassign $pin name layer x1 y1 x2 y2
            lassign [placed_x $block $x1 $x2] x1 x2
            if {$upper && $layer ne "metal2"} {
                error "$block pin $name on $layer faces the channel from above"
            }
            if {$block in $passing} {
                if {$layer ne "metal2"} {
                    error "$block pin $name on $layer can't pass the stack in metal4"
                }
                set stub metal4
            } elseif {$upper} {
                set stub metal1
            } elseif {$layer eq "metal2"} {
                set stub metal3
            } else {
                set stub $layer
            }
            lappend stubs [list [net_of $name] [expr {$upper ? "upper" : "lower"}] $stub \
                               $x1 $x2 $block $pin]
        }
    }

    set pin_count {}
    foreach stub $stubs {
        dict incr pin_count [lindex $stub 0]
    }
    foreach net $ports {
        if {![dict exists $pin_count $net]} {
            error "port $net has no pin in any block"
        }
    }

    # A port rises straight from a pin of an upper block that holds no
    # metal3 or metal4, or from a pin on top of the stack where no metal4
    # stub passes. Other ports rise from their tracks.
    set direct {}
    foreach net $ports {
        foreach stub $stubs {
            lassign $stub name side layer x1 x2 block
            if {$name eq $net && $side eq "upper" && $block in $clear_blocks} {
                dict set direct $net $stub
                break
            }
        }
        if {[dict exists $direct $net]} {
            continue
        }
        foreach stub $stubs {
            lassign $stub name side layer x1 x2 block
            if {$name ne $net || $block ne [lindex $stack_blocks end] || $layer ne "metal3"} {
                continue
            }
            set xc [expr {($x1 + $x2) / 2}]
            set gap [expr {[dict get $spacing metal4] + $riser_half}]
            set free 1
            foreach other [concat $stubs [dict values $direct]] {
                lassign $other other_name other_side other_layer ox1 ox2
                if {$other_name ne $net && ($other_layer eq "metal4" || $other in [dict values $direct])
                        && $xc > $ox1 - $gap && $xc < $ox2 + $gap} {
                    set free 0
                }
            }
            if {$free} {
                dict set direct $net $stub
                break
            }
        }
    }

    # Nets on tracks: every net of two pins or more, and a port that can't
    # rise from its pin
    set nets {}
    dict for {net count} $pin_count {
        if {$count > 1 || ($net in $ports && ![dict exists $direct $net])} {
            lappend nets $net
        } elseif {$net ni $ports} {
            error "net $net has one pin and is no port"
        }
    }

    # Track spans, a port's with room for its riser
    set span {}
    foreach net $nets {
        set xs {}
        foreach stub $stubs {
            if {[lindex $stub 0] eq $net} {
                lappend xs [lindex $stub 3] [lindex $stub 4]
            }
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net in $ports && ![dict exists $direct $net]} {
            set x2 [expr {$x2 + $riser_room}]
        }
        if {$x2 - $x1 < $track_least} {
            set x2 [expr {$x1 + $track_least}]
        }
        dict set span $net [list $x1 $x2]
    }

    # Nets share tracks by their left edges, from the bottom, each above
    # every net whose stub its own stub or pad would meet: an upper metal1
    # stub over a lower one, a metal4 pad's metal3 over a lower metal3 stub.
    # A wide net takes a track of its own, when no plain net is ready.
    set below {}
    foreach a $stubs {
        lassign $a net_a side_a layer_a ax1 ax2
        foreach b $stubs {
            lassign $b net_b side_b layer_b bx1 bx2
            if {$net_a eq $net_b || $side_b ne "lower" || $net_a ni $nets || $net_b ni $nets} {
                continue
            }
            if {$side_a eq "upper" && $layer_a eq "metal1" && $layer_b eq "metal1"} {
                set levels 1
                set gap [dict get $spacing metal1]
            } elseif {$side_a eq "lower" && $layer_a eq "metal4" && $layer_b eq "metal3"} {
                set levels [expr {int(ceil(($via3_offset + $via3_half + $pad_margin + $track_half \
                                            + [dict get $spacing metal3]) / $track_pitch - 1e-9))}]
                set gap [expr {[dict get $spacing metal3] + $pad_half}]
            } else {
                continue
            }
            if {$ax1 < $bx2 + $gap && $bx1 < $ax2 + $gap} {
                dict lappend below $net_a [list $net_b $levels]
            }
        }
    }

    set wide  [lmap n $wide_nets {expr {$n in $nets ? $n : [continue]}}]
    set plain [lmap n $nets {expr {$n in $wide_nets ? [continue] : $n}}]
    set level {}
    set level_wide {}
    set left_over [concat [lsort $plain] $wide]
    set current 0
    while {[llength $left_over] > 0} {
        set ready {}
        foreach net $left_over {
            if {$net ni $wide && [ready $net $current]} {
                lappend ready [list $net {*}[dict get $span $net]]
            }
        }
        if {[llength $ready] == 0} {
            foreach net $wide {
                if {$net in $left_over && [ready $net $current]} {
                    dict set level $net $current
                    dict set level_wide $current 1
                    break
                }
            }
        }
        set end -1e9
        foreach entry [lsort -real -index 1 $ready] {
            lassign $entry net x1 x2
            if {$x1 > $end + $track_space} {
                dict set level $net $current
                set end $x2
            }
        }
        set left_over [lmap n $left_over {expr {[dict exists $level $n] ? [continue] : $n}}]
        incr current
        if {$current > 4 * [llength $nets]} {
            error "the tracks' order has a cycle among [join $left_over {, }]"
        }
    }
    place_levels $current

    # Shapes of the lower row's stubs, for the risers' search
    set shapes {}
    foreach stub $stubs {
        lassign $stub net side layer sx1 sx2 block pin
        if {$side eq "lower" && $net in $nets} {
            foreach shape [lower_stub $stub] {
                lappend shapes [list $net {*}$shape $block]
            }
        }
    }
    set risers {}
    dict for {net stub} $direct {
        lassign $stub name side layer x1 x2 block pin
        set xc [expr {($x1 + $x2) / 2}]
        if {$side eq "lower"} {
            set y2 [expr {[lindex [lower_y $block [lindex $pin 3] [lindex $pin 5]] 1] + $pin_reach}]
            set y3 [expr {$y2 + $via3_offset}]
            dict set risers $net [list $xc $y2 $y3 lower $stub]
            lappend shapes [list $net metal3 {*}[pad_box $xc $y2 $y3] riser]
            lappend shapes [list $net metal4 [expr {$xc - $riser_half}] [expr {$y3 - $riser_half}] \
                                [expr {$xc + $riser_half}] 1e9 riser]
        } else {
            dict set risers $net [list $xc {} {} upper $stub]
            lappend shapes [list $net metal4 [expr {$xc - $riser_half}] -1e9 \
                                [expr {$xc + $riser_half}] 1e9 riser]
        }
    }

    # From the track, at the place nearest its pins where its pad and riser
    # meet no other net, the track lengthened to reach it. A port that finds
    # no place takes a track of its own above the others.
    set right [tcl::mathfunc::max {*}[lmap b $all_blocks {expr {[dict get $left $b] + [width_of $b]}}]]
    foreach net $ports {
        if {[dict exists $direct $net]} {
            continue
        }
        set found [riser_place $net 0.0 $right]
        if {$found eq ""} {
            dict set level $net $current
            incr current
            place_levels $current
            set found [riser_place $net 0.0 $right]
            if {$found eq ""} {
                error "port $net finds no free place to rise from its track"
            }
        }
        lassign [dict get $span $net] x1 x2
        dict set span $net [list [expr {min($x1, $found - $pad_half)}] \
                                 [expr {max($x2, $found + $pad_half)}]]
        set ty [dict get $track_y $net]
        set y3 [expr {$ty + $via3_offset}]
        dict set risers $net [list $found $ty $y3 track {}]
        lappend shapes [list $net metal3 {*}[pad_box $found $ty $y3] riser]
        lappend shapes [list $net metal4 [expr {$found - $riser_half}] [expr {$y3 - $riser_half}] \
                            [expr {$found + $riser_half}] 1e9 riser]
    }
    check_shapes $shapes
    return $channel_top
}

# A net whose every net below lies on lower tracks, enough of them
proc ready {net current} {
    global below level
    if {[dict exists $below $net]} {
        foreach entry [dict get $below $net] {
            lassign $entry other levels
            if {![dict exists $level $other] || [dict get $level $other] + $levels > $current} {
                return 0
            }
        }
    }
    return 1
}

# Track heights from the bottom, a wide level taller
proc place_levels {count} {
    global level level_wide track_y channel_top channel_gap wide_pitch track_pitch
    set level_y {}
    set y $channel_gap
    for {set index 0} {$index < $count} {incr index} {
        dict set level_y $index $y
        set y [expr {$y + ([dict exists $level_wide $index] ? $wide_pitch : $track_pitch)}]
    }
    set track_y {}
    dict for {net index} $level {
        dict set track_y $net [expr {[dict get $level_y $index] + [half_of $net]}]
    }
    set channel_top [expr {$y + $channel_gap}]
}

# The shapes of a lower stub, as layer and box
proc lower_stub {stub} {
    global track_y pin_reach landing via2_half via3_offset riser_half
    lassign $stub net side layer x1 x2 block pin
    lassign [lower_y $block [lindex $pin 3] [lindex $pin 5]] y1 y2
    set ty [dict get $track_y $net]
    set th [half_of $net]
    set xc [expr {($x1 + $x2) / 2}]
    if {$layer eq "metal4"} {
        set end  [expr {$y2 + $pin_reach}]
        set low  [expr {$end + $via3_offset - $riser_half}]
        set high [expr {$ty - $via3_offset + $riser_half}]
        return [list [list metal3 {*}[pad_box $xc $end [expr {$end + $via3_offset}]]] \
                     [list metal4 $x1 $low $x2 $high] \
                     [list metal3 {*}[pad_box $xc $ty [expr {$ty - $via3_offset}]]]]
    }
    if {[lindex $pin 1] eq "metal2"} {
        set end [expr {$y2 + $pin_reach}]
        return [list [list metal3 $x1 [expr {$end - $landing}] $x2 [expr {$ty + $th}]]]
    }
    return [list [list $layer $x1 $y1 $x2 [expr {$ty + $th}]]]
}

# The first free place of a port's riser on its track between low and high,
# searched outward from its pins
proc riser_place {net low high} {
    global span level track_y track_space pad_half riser_half riser_step via3_offset
    lassign [dict get $span $net] x1 x2
    dict for {other index} $level {
        if {$other eq $net || $index != [dict get $level $net] || ![dict exists $span $other]} {
            continue
        }
        lassign [dict get $span $other] ox1 ox2
        if {$ox2 < $x1} {
            set low [expr {max($low, $ox2 + $track_space)}]
        } elseif {$ox1 > $x2} {
            set high [expr {min($high, $ox1 - $track_space)}]
        }
    }
    set ty [dict get $track_y $net]
    set y3 [expr {$ty + $via3_offset}]
    set order {}
    for {set xc [expr {$x2 - $pad_half}]} {$xc >= $x1 + $pad_half} {set xc [expr {$xc - $riser_step}]} {
        lappend order $xc
    }
    set count [expr {int(($high - $low) / $riser_step) + 1}]
    for {set step 1} {$step <= $count} {incr step} {
        lappend order [expr {$x2 - $pad_half + $step * $riser_step}] \
                      [expr {$x1 + $pad_half - $step * $riser_step}]
    }
    foreach xc $order {
        if {$xc < $low + $pad_half || $xc > $high - $pad_half} {
            continue
        }
        if {![meets $net metal3 {*}[pad_box $xc $ty $y3]]
                && ![meets $net metal4 [expr {$xc - $riser_half}] [expr {$y3 - $riser_half}] \
                         [expr {$xc + $riser_half}] 1e9]} {
            return $xc
        }
    }
    return {}
}

# -----------------------------------------------------------------------------
# Choice of variant
# -----------------------------------------------------------------------------

# Each variant is planned with every movable block in the upper row and
# again under the stack's top block, and the least box is drawn.
set base_stack $stack_blocks
set best {}
foreach variant $variants {
    lassign $variant mirrored order
    foreach moved [list {} $movable] {
        set upper_blocks [lmap b $order {expr {$b in $moved ? [continue] : $b}}]
        set stack_blocks [linsert $base_stack end-1 {*}$moved]
        set name "[list $mirrored] [list $upper_blocks] [list $stack_blocks]"
        if {[catch {plan} height]} {
            puts "channel: variant $name not drawn, $height"
            continue
        }
        set lower_width [expr {[width_of $array_block] + $block_gap
                               + [tcl::mathfunc::max {*}[lmap b $stack_blocks {width_of $b}]]}]
        set upper_width [expr {[tcl::mathfunc::max {*}[lmap b $upper_blocks {
            expr {[dict get $left $b] + [width_of $b]}}]]}]
        set lower_height [expr {max([height_of $array_block], [stack_edges])}]
        set upper_height [tcl::mathfunc::max {*}[lmap b $upper_blocks {height_of $b}]]
        set area [expr {max($lower_width, $upper_width) * ($lower_height + $height + $upper_height)}]
        puts "channel: variant $name, channel [format %.2f $height] um, box [format %.0f $area] um2"
        if {$best eq "" || $area < [lindex $best 0] - 1e-6} {
            set best [list $area $mirrored $upper_blocks $stack_blocks]
        }
    }
}
if {$best eq ""} {
    error "no variant of the floorplan can be drawn"
}
lassign $best area mirrored upper_blocks stack_blocks
plan

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

# Lower blocks top on their edge; upper blocks turned over, bottom on the
# channel's top.
set placed {}
foreach block $all_blocks {
    lassign [dict get $block_bounds $block] x1 y1 x2 y2
    set upper [expr {$block in $upper_blocks}]
    set sideways [expr {$block in $mirrored}]
    set dx [expr {$sideways ? [dict get $left $block] + $x2 : [dict get $left $block] - $x1}]
    set dy [expr {$upper ? $channel_top + $y2 : [dict get $edge $block] - $y2}]
    set turn [dict get {00 {} 01 h 10 v 11 180} $upper$sideways]
    box values 0 0 0 0
    getcell $block {*}$turn child 0 0 parent [um $dx] [um $dy]
    identify x$block
    dict set placed $block [list $dy $upper]
}

# Pin box of a placed block in channel coordinates.
proc placed_pin {block pin} {
    global placed
    lassign [dict get $placed $block] dy upside_down
    lassign $pin name layer x1 y1 x2 y2
    if {$upside_down} {
        lassign [list [expr {$dy - $y2}] [expr {$dy - $y1}]] y1 y2
    } else {
        lassign [list [expr {$dy + $y1}] [expr {$dy + $y2}]] y1 y2
    }
    lassign [placed_x $block $x1 $x2] x1 x2
    return [list $x1 $y1 $x2 $y2]
}

set top_y [expr {$channel_top + [tcl::mathfunc::max {*}[lmap b $upper_blocks {height_of $b}]]}]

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

# Metal3 pad with a via2 at y2 and a via3 at y3, centred on x.
proc pad {x y2 y3} {
    global via2_half via3_half
    rectangle metal3 {*}[pad_box $x $y2 $y3]
    centred via2 $x $y2 $via2_half $via2_half
    centred via3 $x $y3 $via3_half $via3_half
}

# Every drawn stub and pad, for the check of different nets on one layer
set drawn {}
foreach stub $stubs {
    lassign $stub net side layer sx1 sx2 block pin
    if {$net ni $nets} {
        continue
    }
    lassign [placed_pin $block $pin] x1 y1 x2 y2
    set ty [dict get $track_y $net]
    set th [half_of $net]
    if {$layer eq "metal4"} {
        # metal2 carried above the block, pads at both ends
        set xc  [expr {($x1 + $x2) / 2}]
        set end [expr {$y2 + $pin_reach}]
        rectangle metal2 $x1 $y2 $x2 [expr {$end + $via2_half + 0.1}]
        pad $xc $end [expr {$end + $via3_offset}]
        rectangle metal4 $x1 [expr {$end + $via3_offset - $riser_half}] \
            $x2 [expr {$ty - $via3_offset + $riser_half}]
        pad $xc $ty [expr {$ty - $via3_offset}]
    } elseif {$side eq "upper"} {
        # metal2 pin carried below the block, via1 to a metal1 stub
        set end [expr {$y1 - $pin_reach}]
        rectangle metal2 $x1 $end $x2 $y1
        via via1 $x1 $end $x2 [expr {$end + $landing}]
        rectangle metal1 $x1 [expr {$ty - $th}] $x2 [expr {$end + $landing}]
        via via1 $x1 [expr {$ty - $th}] $x2 [expr {$ty + $th}]
        lappend drawn [list $net metal1 $x1 [expr {$ty - $th}] $x2 [expr {$end + $landing}] $block]
        continue
    } elseif {[lindex $pin 1] eq "metal2"} {
        # metal2 pin carried above the block, via2 to a metal3 stub
        set end [expr {$y2 + $pin_reach}]
        rectangle metal2 $x1 $y2 $x2 $end
        via via2 $x1 [expr {$end - $landing}] $x2 $end
        rectangle metal3 $x1 [expr {$end - $landing}] $x2 [expr {$ty + $th}]
        via via2 $x1 [expr {$ty - $th}] $x2 [expr {$ty + $th}]
    } else {
        # metal1 or metal3 pin, its stub in the same layer
        rectangle $layer $x1 $y1 $x2 [expr {$ty + $th}]
        via [expr {$layer eq "metal1" ? "via1" : "via2"}] $x1 [expr {$ty - $th}] $x2 [expr {$ty + $th}]
    }
    foreach shape [lower_stub $stub] {
        lappend drawn [list $net {*}$shape $block]
    }
}

# -----------------------------------------------------------------------------
# Risers and tracks
# -----------------------------------------------------------------------------

dict for {net riser} $risers {
    lassign $riser xc y2 y3 kind stub
    if {$kind eq "upper"} {
        lassign $stub name side layer sx1 sx2 block pin
        lassign [placed_pin $block $pin] x1 y1 x2 y2
        set y2 [expr {($y1 + $y2) / 2}]
        set y3 [expr {$y2 + $via3_offset}]
    } elseif {$kind eq "lower"} {
        lassign $stub name side layer sx1 sx2 block pin
        lassign [placed_pin $block $pin] x1 y1 x2 py2
        rectangle metal2 $x1 $py2 $x2 [expr {$y2 + $via2_half + 0.1}]
    }
    pad $xc $y2 $y3
    set rx1 [expr {$xc - $riser_half}]
    set rx2 [expr {$xc + $riser_half}]
    rectangle metal4 $rx1 [expr {$y3 - $riser_half}] $rx2 $top_y
    lappend drawn [list $net metal3 {*}[pad_box $xc $y2 $y3] riser]
    lappend drawn [list $net metal4 $rx1 [expr {$y3 - $riser_half}] $rx2 $top_y riser]
    label_port $net metal4 $rx1 [expr {$top_y - $label_length}] $rx2 $top_y
}

foreach net $nets {
    lassign [dict get $span $net] x1 x2
    set ty [dict get $track_y $net]
    set th [half_of $net]
    rectangle metal2 $x1 [expr {$ty - $th}] $x2 [expr {$ty + $th}]
    lappend drawn [list $net metal2 $x1 [expr {$ty - $th}] $x2 [expr {$ty + $th}] track]
    if {$net ni $ports} {
        box values [um $x1] [um [expr {$ty - $th}]] [um [expr {$x1 + 1.0}]] [um [expr {$ty + $th}]]
        label $net center metal2
    }
}

check_shapes $drawn

# -----------------------------------------------------------------------------
# Floorplan record
# -----------------------------------------------------------------------------

select top cell
units microns
lassign [box values] cx1 cy1 cx2 cy2
set plain_tracks [expr {[llength [lsort -unique [dict values $level]]] - [dict size $level_wide]}]
if {[info exists ::env(PLAN)]} {
    set handle [open $::env(PLAN) w]
    puts $handle "# [file tail $::env(PLAN)]   Floorplan of the channel, written by channel.tcl"
    puts $handle [format "box %.3f %.3f %.3f %.3f" $cx1 $cy1 $cx2 $cy2]
    puts $handle [format "tracks %d wide %d channel %.3f" $plain_tracks [dict size $level_wide] \
                      $channel_top]
    puts $handle "mirrored [list $mirrored]"
    puts $handle "stack [list $stack_blocks]"
    puts $handle "upper [list $upper_blocks]"
    foreach block $all_blocks {
        puts $handle [format "block %s %.3f %.3f %.3f" $block [width_of $block] \
                          [height_of $block] [dict get $left $block]]
    }
    close $handle
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

puts "channel: [box width] x [box height] um, $plain_tracks tracks and\
      [dict size $level_wide] wide"
gds write $::env(OUT)
quit -noprompt
