# -----------------------------------------------------------------------------
# code_select.tcl   Magic generator of the code select switches and cascodes
# -----------------------------------------------------------------------------
# Run by make layout in build/mag with SIZING_TCL, OUT and PINS set. Each DAC
# branch is one column between n-tap strips, with one kit device per term and
# the branch cascode beside it. In a term's device the phase and code switches
# are neighbouring fingers in series around a shared middle diffusion. A pair
# wider than the finger limit folds into chains whose middles join in met2,
# and a second term mirrors the first on the cascode's other side. Gates rise
# in met1 to met3 buses under the pins, buses that do not overlap share a
# track, drains drop in met2 from their pins, and the cascode sources fall to
# a met2 bus over the bottom of the n-tap ring. Each column ends in the
# branch's drain pull-up, a series pair on CATH and ANOD whose VDD end joins
# the next n-tap strip in met1.

drc off
source $::env(SIZING_TCL)
source [file join [file dirname [info script]] common.tcl]

if {![info exists branch]} {
    error "the sizing has no branch list"
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set gates  {CATH_b ANOD_b T0_b T1_b T2_b G0_b G1_b G2_b G3_b O0_b O1_b O2_b}
set phases {CATH ANOD}
set drains {}
foreach name [dict keys $branch] {
    lappend drains d$name
}
set ports [concat {VDD src vcp IIN} $phases $drains $gates]

cellname create code_select
load code_select

# -----------------------------------------------------------------------------
# Geometry, in um
# -----------------------------------------------------------------------------

# Columns
set finger_limit   8
set device_gap     0.6
set slot_clear     0.3
set link_offset    0.3
set link_width     0.3
set strip_half     0.115
set stub_half      0.1
set stub_shift     0.1

# Vias and wires
set via1_half      0.13
set via1_pad       0.16
set via2_half      0.14
set pad_half       0.185
set stack_drop     0.35
set wire_half      0.15

# Channel
set ring_clear     0.6
set link_rise      0.8
set bus_rise       0.9
set bus_pitch      0.7
set bus_half       0.2
set bus_overhang   0.3
set bus_space      0.4
set top_clear      2.2

# Rings and strips
set tap_width      0.53
set tap_contact    0.17
set tap_li         0.33
set tap_metal      0.4
set tap_gap        0.3
set ring_drop      1.2
set well_margin    0.4

# Pins and source bus
set pin_half       0.32
set pin_gap        1.5
set pin_length     1.1
set supply_width   2.2
set source_width   1.6

set tap_half       [expr {$tap_width / 2}]

# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------

set select  [dict get $group select_switches]
set cascode [dict get $group cascodes]
set offset  [dict get $group offset_switches]
set pullup  [dict get $group pullup_switches]

proc width_of {size weight} {
    if {[dict get $size per_weight]} {
        return [expr {[dict get $size w] * $weight}]
    }
    return [dict get $size w]
}

# Split the branches into DAC branches with their terms and offset switches.
set dac_branches    {}
set offset_branches {}
set select_count    0
dict for {name entry} $branch {
    set terms [dict get $entry terms]
    if {[dict get $entry dac] eq "offset"} {
        if {[llength $terms] != 1} {
            error "offset branch $name has [llength $terms] terms"
        }
        lappend offset_branches $name
        continue
    }
    if {[llength $terms] > 2} {
        error "branch $name has more terms than the two sides of its cascode"
    }
    lappend dac_branches $name
    incr select_count [expr {2 * [llength $terms]}]
}
foreach {size count} [list $select $select_count $cascode [llength $dac_branches] \
        $offset [llength $offset_branches] $pullup [expr {2 * [llength $dac_branches]}]] {
    if {[dict get $size count] != $count} {
        error "the sizing counts [dict get $size count] devices where the branches need $count"
    }
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

set devices {}

proc device {size w nf} {
    global devices
    set key [list [dict get $size device] $w [dict get $size l] $nf]
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell \
            sky130::sky130_fd_pr__[dict get $size device] \
            w $w l [dict get $size l] nf $nf m 1 guard 0 topc 1 botc 0 \
            viasrc 100 viadrn 100 viagate 100]
    }
    return $key
}

# A column is a list of items: devices with the net of each contact and of
# each finger, and slots where a gate pin may drop between two devices. A
# slot takes the first of its candidate nets that has no pin yet.
set columns {}
foreach name $dac_branches {
    set weight  [dict get $branch $name weight]
    set switch  [width_of $select $weight]
    set chains  [expr {int(ceil(double($switch) / $finger_limit - 1e-9))}]
    set finger  [expr {double($switch) / $chains}]
    set total   [width_of $cascode $weight]
    set fingers [expr {int(round($total / $finger))}]
    if {abs($fingers * $finger - $total) > 1e-6 || $fingers % 2} {
        error "cascode of $name, $total um, is no even count of $finger um fingers"
    }
    set pair [device $select $finger [expr {2 * $chains}]]
    set contacts {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend contacts [expr {$index % 2 ? "src" : "${name}_c"}]
    }

    # Slot candidates, code bits before phases
    set terms [dict get $branch $name terms]
    set slot  [list slot {} [concat \
        [lmap term $terms {expr {"[lindex [split $term .] 1]_b"}}] \
        [lmap term $terms {expr {"[lindex [split $term .] 0]_b"}}] vcp]]

    # Chains fold as d, phase, m, code, c, code, m, phase, d.
    set column {}
    set side   0
    foreach term $terms {
        lassign [split $term .] phase bit
        set pair_contacts {}
        set pair_gates    {}
        for {set index 0} {$index <= 2 * $chains} {incr index} {
            lappend pair_contacts [lindex [list d$name ${name}_m$side ${name}_c \
                ${name}_m$side] [expr {$index % 4}]]
        }
        for {set index 0} {$index < 2 * $chains} {incr index} {
            lappend pair_gates [expr {$index % 4 in {0 3} ? "${phase}_b" : "${bit}_b"}]
        }
        if {$side == 0} {
            lappend column [list device $pair $pair_contacts $pair_gates] $slot \
                [list device [device $cascode $finger $fingers] $contacts \
                [lrepeat $fingers vcp]]
        } else {
            lappend column $slot [list device $pair [lreverse $pair_contacts] \
                [lreverse $pair_gates]]
        }
        incr side
    }
    if {$side == 0} {
        error "branch $name has no term"
    }
    lappend column [list slot {} $phases] [list device \
        [device $pullup [dict get $pullup w] 2] [list d$name ${name}_up VDD] $phases]
    lappend columns $column
}

set column {}
foreach name $offset_branches {
    set switch [device $offset [dict get $offset w] 1]
    set net    [dict get $branch $name terms]_b
    lappend column [list device $switch [list d$name IIN] [list $net]]
    lappend column [list slot {} [list $net]]
}
if {[llength $column]} {
    lappend column [list slot IIN]
    lappend columns $column
}

# Measure the diffusion, contacts and gate contact row of each device.
units microns
set shape {}
dict for {key cell} $devices {
    load $cell
    foreach layer {mvpdiff mvpdiffc polycont} {
        select top cell
        select area $layer
        dict set shape $key $layer [select bbox]
    }
    dict set shape $key cell $cell
}
load code_select

proc contact_x {key} {
    global shape
    lassign [dict get $shape $key mvpdiffc] x1 y1 x2 y2
    set half [expr {[dict get $::sky130::ruleset contact_size] / 2.0}]
    set nf   [lindex $key 3]
    set step [expr {($x2 - $x1 - 2 * $half) / $nf}]
    set centres {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend centres [expr {$x1 + $half + $index * $step}]
    }
    return $centres
}

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------

# Align all diffusion tops on y = 0, with the left ring on x = 0. Each pin
# keeps the pin gap to the one before, which may push its device right.
set bus_nets     [concat vcp $phases $gates]
set placed       {}
set pins         {}
set tap_strips   {}
set last_right   0
set device_floor [expr {$tap_half + $tap_gap}]
set tap_floor    0
set pin_right    $pin_half

proc pin_floor {} {
    global pin_right pin_gap pin_half
    return [expr {$pin_right + $pin_gap + $pin_half}]
}

foreach column $columns {
    foreach item $column {
        if {[lindex $item 0] eq "slot"} {
            lassign $item - net candidates
            foreach candidate $candidates {
                if {$net eq "" && ![dict exists $pins $candidate]} {
                    set net $candidate
                }
            }
            if {$net eq ""} {
                continue
            }
            set x [expr {max($last_right + $slot_clear, [pin_floor])}]
            dict set pins $net $x
            set pin_right    [expr {$x + $pin_half}]
            set device_floor [expr {max($device_floor, $x + $slot_clear)}]
            set tap_floor    [expr {max($tap_floor, $x + $slot_clear + $tap_gap + $tap_half)}]
            continue
        }
        lassign $item - key contacts nets
        lassign [dict get $shape $key mvpdiff] x1 y1 x2 y2
        set centres [contact_x $key]
        set drain   [lindex $contacts 0]
        set pinned  [expr {$drain in $drains && ![dict exists $pins $drain]}]
        set x       $device_floor
        if {$pinned} {
            set reach [expr {[lindex $centres 0] - $x1}]
            set x     [expr {max($x, [pin_floor] - $reach)}]
            dict set pins $drain [expr {$x + $reach}]
            set pin_right [expr {$x + $reach + $pin_half}]
        }
        set dx [expr {$x - $x1}]
        set dy [expr {-$y2}]
        box values 0 0 0 0
        getcell [dict get $shape $key cell] child 0 0 parent [um $dx] [um $dy]
        lassign [dict get $shape $key polycont] -> pad_low -> pad_high
        lappend placed [dict create contacts $contacts gates $nets pinned $pinned \
            xs [lmap centre $centres {expr {$centre + $dx}}] \
            bottom [expr {$y1 - $y2}] pad [expr {($pad_low + $pad_high) / 2 + $dy}] \
            pad_top [expr {$pad_high + $dy}]]
        set last_right   [expr {$x + $x2 - $x1}]
        set device_floor [expr {$last_right + $device_gap}]
        set tap_floor    [expr {max($tap_floor, $last_right + $tap_gap + $tap_half)}]
    }
    lappend tap_strips $tap_floor
    set device_floor [expr {$tap_floor + $tap_half + $tap_gap}]
}
foreach net $bus_nets {
    if {![dict exists $pins $net]} {
        error "no slot is left for the gate pin $net"
    }
}
set ring_right [lindex $tap_strips end]
set tap_strips [lrange $tap_strips 0 end-1]

# -----------------------------------------------------------------------------
# Gate tracks
# -----------------------------------------------------------------------------

# Shift a stub off the drain drop beside its finger.
set stubs {}
set bus_x {}
foreach device $placed {
    set xs    [dict get $device xs]
    set index 0
    foreach net [dict get $device gates] {
        set x [expr {([lindex $xs $index] + [lindex $xs [expr {$index + 1}]]) / 2}]
        if {$index == 0 && [dict get $device pinned]} {
            set x [expr {$x + $stub_shift}]
        }
        lappend stubs [list $net $x [dict get $device pad]]
        dict lappend bus_x $net $x
        incr index
    }
}
foreach net $bus_nets {
    dict lappend bus_x $net [dict get $pins $net]
}

# Share a track between buses that do not overlap, leftmost first.
set spans {}
dict for {net xs} $bus_x {
    lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - $bus_overhang}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $bus_overhang}]]
}
set track_end {}
set track_of  {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net left right
    set track 0
    while {$track < [llength $track_end]
            && [lindex $track_end $track] + $bus_space > $left} {
        incr track
    }
    if {$track == [llength $track_end]} {
        lappend track_end $right
    } else {
        lset track_end $track $right
    }
    dict set track_of $net $track
    dict set bus_span $net [list $left $right]
}

# -----------------------------------------------------------------------------
# Heights
# -----------------------------------------------------------------------------

set pad_top 0
set bottom  0
foreach device $placed {
    set pad_top [expr {max($pad_top, [dict get $device pad_top])}]
    set bottom  [expr {min($bottom, [dict get $device bottom])}]
}
set ring_top    [expr {$pad_top + $ring_clear}]
set ring_bottom [expr {$bottom - $ring_drop}]
set link_y      [expr {$ring_top + $link_rise}]
set bus_y       {}
dict for {net track} $track_of {
    dict set bus_y $net [expr {$link_y + $bus_rise + $track * $bus_pitch}]
}
set top         [expr {$link_y + $bus_rise + ([llength $track_end] - 1) * $bus_pitch \
    + $bus_half + $top_clear}]
set well_edge   [expr {$tap_half + $well_margin}]
set source_top  [expr {$ring_bottom + $source_width / 2}]
set source_low  [expr {$ring_bottom - $source_width / 2}]

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# Via1 with met1 and met2 around it by the two-edge enclosure
proc via1_at {x y} {
    global via1_half via1_pad
    centred metal1 $x $y $via1_pad $via1_pad
    centred metal2 $x $y $via1_pad $via1_pad
    centred via1 $x $y $via1_half $via1_half
}

# Stub end, via1 under the bus and via2 on it
proc via_stack {x y} {
    global via1_pad via2_half pad_half stack_drop
    set low [expr {$y - $stack_drop}]
    via1_at $x $low
    rectangle metal2 [expr {$x - $via1_pad}] [expr {$low - $via1_pad}] \
        [expr {$x + $via1_pad}] [expr {$y + $pad_half}]
    centred via2 $x $y $via2_half $via2_half
}

# Pin box and its met2 drop to y
proc pin_drop {net x y half} {
    global top pin_length pin_half
    set box [expr {max($half, $pin_half)}]
    rectangle metal2 [expr {$x - $half}] $y [expr {$x + $half}] $top
    label_port $net metal2 [expr {$x - $box}] [expr {$top - $pin_length}] \
        [expr {$x + $box}] $top
}

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

foreach stub $stubs {
    lassign $stub net x pad
    set y [dict get $bus_y $net]
    rectangle metal1 [expr {$x - $stub_half}] $pad [expr {$x + $stub_half}] \
        [expr {$y - $stack_drop}]
    via_stack $x $y
}

foreach net $bus_nets {
    set x [dict get $pins $net]
    set y [dict get $bus_y $net]
    pin_drop $net $x [expr {$y - $pad_half}] $wire_half
    centred via2 $x $y $via2_half $via2_half
    lassign [dict get $bus_span $net] left right
    rectangle metal3 $left [expr {$y - $bus_half}] $right [expr {$y + $bus_half}]
}

# -----------------------------------------------------------------------------
# Drains, links and sources
# -----------------------------------------------------------------------------

set points {}
foreach device $placed {
    foreach net [dict get $device contacts] x [dict get $device xs] {
        dict lappend points $net [list $x [dict get $device bottom]]
    }
}

set source_x {}
dict for {net list} $points {
    if {$net in $drains} {
        lassign [lindex $list 0] first
        pin_drop $net $first -$via1_pad $wire_half
        via1_at $first -$via1_pad
        foreach point [lrange $list 1 end] {
            lassign $point x
            rectangle metal2 [expr {min($first, $x) - $wire_half}] [expr {$link_y - $wire_half}] \
                [expr {max($first, $x) + $wire_half}] [expr {$link_y + $wire_half}]
            rectangle metal2 [expr {$x - $wire_half}] -$via1_pad \
                [expr {$x + $wire_half}] [expr {$link_y + $wire_half}]
            via1_at $x -$via1_pad
        }
    } elseif {$net eq "src"} {
        foreach point $list {
            lassign $point x low
            via1_at $x [expr {$low + $via1_pad}]
            rectangle metal2 [expr {$x - $wire_half}] $source_low \
                [expr {$x + $wire_half}] [expr {$low + $via1_pad}]
            lappend source_x $x
        }
    } elseif {$net eq "VDD"} {
        # pull-up end across to the n-tap strip on its right
        foreach point $list {
            lassign $point x low
            foreach strip [concat $tap_strips $ring_right] {
                if {$strip > $x} {
                    break
                }
            }
            rectangle metal1 [expr {$x - $strip_half}] $low \
                [expr {$strip + $tap_metal / 2}] 0
        }
    } elseif {[string match *_m* $net]} {
        if {[llength $list] > 1} {
            set xs [lmap point $list {lindex $point 0}]
            set y  [expr {[lindex $list 0 1] / 2}]
            foreach x $xs {
                via1_at $x $y
            }
            rectangle metal2 [expr {[lindex $xs 0] - $wire_half}] [expr {$y - $wire_half}] \
                [expr {[lindex $xs end] + $wire_half}] [expr {$y + $wire_half}]
        }
    } elseif {$net eq "IIN" || [string match *_c $net]} {
        set xs  [lmap point $list {lindex $point 0}]
        set low [tcl::mathfunc::min {*}[lmap point $list {lindex $point 1}]]
        set y2  [expr {$low - $link_offset}]
        set y1  [expr {$y2 - $link_width}]
        foreach x $xs {
            rectangle metal1 [expr {$x - $strip_half}] $y1 [expr {$x + $strip_half}] $low
        }
        set left  [expr {[tcl::mathfunc::min {*}$xs] - $strip_half}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + $strip_half}]
        if {$net eq "IIN"} {
            set x     [dict get $pins IIN]
            set y     [expr {($y1 + $y2) / 2}]
            set right $x
            via1_at $x $y
            pin_drop IIN $x $y $wire_half
        }
        rectangle metal1 $left $y1 $right $y2
    }
}

# Source bus and riser
set riser [expr {max($ring_right + $well_edge, $pin_right + $pin_gap) + $source_width / 2}]
rectangle metal2 [expr {[tcl::mathfunc::min {*}$source_x] - $wire_half}] $source_low \
    $riser $source_top
pin_drop src $riser $source_low [expr {$source_width / 2}]

# -----------------------------------------------------------------------------
# Well, ring and tap strips
# -----------------------------------------------------------------------------

rectangle nwell -$well_edge [expr {$ring_bottom - $well_edge}] \
    [expr {$ring_right + $well_edge}] [expr {$ring_top + $well_edge}]

# Leave the top side in li, where the gate stubs cross it.
set frame [list 0 $ring_bottom $ring_right $ring_top]
ring mvnsd  {*}$frame $tap_width
ring mvnsc  {*}$frame $tap_contact
ring li     {*}$frame $tap_li
ring viali  {*}$frame $tap_contact {w e s}
ring metal1 {*}$frame $tap_metal {w e s}

foreach x $tap_strips {
    foreach {layer width} [list mvnsd $tap_width mvnsc $tap_contact li $tap_li \
            viali $tap_contact] {
        rectangle $layer [expr {$x - $width / 2}] $ring_bottom \
            [expr {$x + $width / 2}] $ring_top
    }
    rectangle metal1 [expr {$x - $tap_metal / 2}] $ring_bottom \
        [expr {$x + $tap_metal / 2}] [expr {$ring_top + $tap_metal / 2}]
}

# VDD onto the left ring
via1_at 0 $ring_top
pin_drop VDD [expr {$pin_half - $supply_width / 2}] [expr {$ring_top - $via1_pad}] \
    [expr {$supply_width / 2}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
units microns
puts "code_select: [box width] x [box height] um, [llength $placed] devices"
finish_cell
