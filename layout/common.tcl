# -----------------------------------------------------------------------------
# common.tcl   Drawing procedures shared by the layout generators
# -----------------------------------------------------------------------------
# Sourced by every generator, which then sets the global list ports, the
# cell's ports in subcircuit order, and ends with finish_cell. Lengths are in
# um.

proc um {value} {
    return "[format %.3f $value]um"
}

proc rectangle {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y half_x half_y} {
    rectangle $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc ring {layer left bottom right top thickness {sides {w e s n}}} {
    set half [expr {$thickness / 2.0}]
    set x1   [expr {$left - $half}]
    set y1   [expr {$bottom - $half}]
    set x2   [expr {$right + $half}]
    set y2   [expr {$top + $half}]
    foreach side $sides {
        switch $side {
            w { rectangle $layer $x1 $y1 [expr {$left + $half}] $y2 }
            e { rectangle $layer [expr {$right - $half}] $y1 $x2 $y2 }
            s { rectangle $layer $x1 $y1 $x2 [expr {$bottom + $half}] }
            n { rectangle $layer $x1 [expr {$top - $half}] $x2 $y2 }
        }
    }
}

# A tap strip of one diffusion and contact type centred on y, with its
# contacts inset from the ends and its metal1 reaching left to metal_left.
proc tap_strip {diffusion contact x1 x2 y metal_left} {
    global tap_width tap_contact tap_li tap_inset
    set half [expr {$tap_width / 2}]
    rectangle $diffusion $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach layer [list $contact viali] {
        rectangle $layer [expr {$x1 + $tap_inset}] [expr {$y - $tap_contact / 2}] \
            [expr {$x2 - $tap_inset}] [expr {$y + $tap_contact / 2}]
    }
    rectangle li     $x1 [expr {$y - $tap_li / 2}] $x2 [expr {$y + $tap_li / 2}]
    rectangle metal1 $metal_left [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# A metal2 drop from a tap strip's metal1 between y1 and y2 up to top.
proc tap_drop {x1 x2 y1 y2 top} {
    set inset 0.2
    rectangle metal2 $x1 $y1 $x2 $top
    rectangle via1   [expr {$x1 + $inset}] [expr {$y1 + 0.1}] \
        [expr {$x2 - $inset}] [expr {$y2 - 0.1}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set pin_boxes {}

# Label a port and keep its box for the pins file.
proc label_port {net layer x1 y1 x2 y2} {
    global ports pin_boxes
    set index [lsearch -exact $ports $net]
    if {$index < 0} {
        error "$net is not a port of this cell"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net center $layer
    port make [expr {$index + 1}]
    lappend pin_boxes [list $net $layer $x1 $y1 $x2 $y2]
}

# Write the cell's bounding box and port boxes, one line each, to path.
proc write_pins {path} {
    global ports pin_boxes
    foreach net $ports {
        if {[lsearch -exact -index 0 $pin_boxes $net] < 0} {
            error "port $net has no label"
        }
    }
    select top cell
    units microns
    set bounds [box values]
    set handle [open $path w]
    puts $handle "# [file tail $path]   Ports of the cell, written by its generator"
    puts $handle "bounds [join [lmap v $bounds {format %.3f $v}] { }]"
    foreach entry $pin_boxes {
        lassign $entry net layer x1 y1 x2 y2
        puts $handle [format "pin %s %s %.3f %.3f %.3f %.3f" $net $layer $x1 $y1 $x2 $y2]
    }
    close $handle
}

# -----------------------------------------------------------------------------
# End of a generator
# -----------------------------------------------------------------------------

# Write the pins file and the GDS, and leave Magic. The channel's generator
# defines its own finish_cell first, which keeps the cell in its session.
if {[info procs finish_cell] eq ""} {
    proc finish_cell {} {
        write_pins $::env(PINS)
        gds write $::env(OUT)
        quit -noprompt
    }
}
