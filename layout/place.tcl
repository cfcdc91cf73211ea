# ==============================================================================
# place.tcl  Built blocks placed whole, and their pin escapes
# ==============================================================================

if {[info commands ::leaf::rect] eq ""} {
    source [file join [file dirname [info script]] leaf.tcl]
}

namespace eval place {
    # escape wires, um
    variable escape_width   0.40
    variable escape_pad     0.40
    variable escape_via     0.30
    variable label_via      0.20
    variable clearance      0.40

    # layers that a Metal5 escape must keep clear of
    variable metal5_layers  {metal5 via4 via5 mimcap mimcapcontact}
    variable metal4_layers  {metal4 via3 via4}
}

# ------------------------------------------------------------------------------
# Reading a built block
# ------------------------------------------------------------------------------

proc place::um {value} {
    return [expr {double($value) / $leaf::internal_per_um}]
}

# True when no paint of the layers lies in the box, in the cell being edited.
proc place::clear_of {layers x1 y1 x2 y2} {
    box values [leaf::internal $x1] [leaf::internal $y1] [leaf::internal $x2] [leaf::internal $y2]
    foreach layer $layers {
        select clear
        select area $layer
        if {[llength [lindex [what -list] 0]] > 0} {
            select clear
            return 0
        }
    }
    select clear
    return 1
}

# The block's box and, for each port, the centre of its label, the layer
# under it and the width of that metal across the label, all in the block's
# own um. The block is read from its .mag file as it was last built.
proc place::measure {path ports} {
    set cell [file tail $path]
    if {![file readable $path.mag]} {
        error "no built layout at $path.mag"
    }
    load $path
    if {[cellname list self] ne $cell} {
        error "$path.mag holds cell [cellname list self], not $cell"
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set result [dict create bbox [lmap value [list $x1 $y1 $x2 $y2] {place::um $value}] pins {}]
    foreach port $ports {
        if {[catch {findlabel $port}]} {
            error "$cell has no label $port"
        }
        lassign [box values] lx1 ly1 lx2 ly2
        select clear
        select area
        set layer {}
        foreach label [lindex [what -list] 1] {
            if {[lindex $label 0] eq $port && [lindex $label 2] eq ""} {
                set layer [lindex $label 1]
            }
        }
        if {$layer ni {metal3 metal4 metal5}} {
            error "label $port of $cell lies on '$layer', not on one of Metal3 to Metal5"
        }
        select clear
        select chunk $layer
        lassign [select bbox] cx1 cy1 cx2 cy2
        select clear
        set x [place::um [expr {($lx1 + $lx2) / 2.0}]]
        set y [place::um [expr {($ly1 + $ly2) / 2.0}]]
        dict set result pins $port [dict create x [leaf::snap $x] y [leaf::snap $y] layer $layer \
            width [place::um [expr {$cx2 - $cx1}]]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Placing
# ------------------------------------------------------------------------------

# Places CELL as instance NAME in the cell being edited, its box's lower
# left at (x, y); returns the measure with the box and pins moved there.
proc place::instance {measure cell name x y} {
    box values [leaf::internal $x] [leaf::internal $y] [leaf::internal $x] [leaf::internal $y]
    getcell $cell
    identify $name
    lassign [dict get $measure bbox] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    set placed [dict create name $name bbox [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]] \
        offset [list $dx $dy] pins {}]
    dict for {port pin} [dict get $measure pins] {
        dict set pin x [leaf::snap [expr {[dict get $pin x] + $dx}]]
        dict set pin y [leaf::snap [expr {[dict get $pin y] + $dy}]]
        dict set placed pins $port $pin
    }
    return $placed
}

# ------------------------------------------------------------------------------
# Pin escapes
# ------------------------------------------------------------------------------

# Whether a Metal5 escape from a pin straight down (or up) out of the block
# keeps clear of the block's own Metal4 at the via and its Metal5 along the
# way; read in the block's own coordinates, so CELL is loaded for it.
proc place::escape_free {cell measure port direction} {
    variable escape_width
    variable escape_pad
    variable clearance
    variable metal5_layers
    variable metal4_layers

    set pin [dict get $measure pins $port]
    lassign [dict get $measure bbox] x1 y1 x2 y2
    set x [dict get $pin x]
    set y [dict get $pin y]
    set half [expr {$escape_width / 2.0 + $clearance}]
    set pad  [expr {$escape_pad / 2.0 + $clearance}]
    if {$direction eq "down"} {
        set low $y1
        set high [expr {$y + $pad}]
    } else {
        set low [expr {$y - $pad}]
        set high $y2
    }
    load $cell
    set free 1
    if {[dict get $pin layer] ne "metal5"} {
        set free [place::clear_of $metal4_layers [expr {$x - $pad}] [expr {$y - $pad}] \
                                                  [expr {$x + $pad}] [expr {$y + $pad}]]
    }
    if {$free} {
        set free [place::clear_of $metal5_layers [expr {$x - $half}] $low [expr {$x + $half}] $high]
    }
    return $free
}

# Draws, in the cell being edited, the vias from a placed pin's own metal
# up to Metal5 and a Metal5 wire from the pin to height y; returns the
# wire's x.
proc place::escape {placed port y} {
    variable escape_width
    variable escape_pad
    variable escape_via
    variable label_via

    set pin   [dict get $placed pins $port]
    set x     [dict get $pin x]
    set y_pin [dict get $pin y]
    set layer [dict get $pin layer]
    if {$layer eq "metal3"} {
        if {[dict get $pin width] < $label_via + 2 * $leaf::via_endline - 1e-9} {
            error "pin $port of [dict get $placed name] is [dict get $pin width] um wide, too narrow for a via"
        }
        set half [expr {$label_via / 2.0}]
        leaf::rect via3 [expr {$x - $half}] [expr {$y_pin - $half}] [expr {$x + $half}] [expr {$y_pin + $half}]
    }
    if {$layer in {metal3 metal4}} {
        set half [expr {$escape_pad / 2.0}]
        leaf::rect metal4 [expr {$x - $half}] [expr {$y_pin - $half}] [expr {$x + $half}] [expr {$y_pin + $half}]
        set half [expr {$escape_via / 2.0}]
        leaf::rect via4 [expr {$x - $half}] [expr {$y_pin - $half}] [expr {$x + $half}] [expr {$y_pin + $half}]
    }
    set half [expr {$escape_width / 2.0}]
    set end  [expr {$escape_pad / 2.0}]
    leaf::rect metal5 [expr {$x - $half}] [expr {min($y, $y_pin) - $end}] \
                      [expr {$x + $half}] [expr {max($y, $y_pin) + $end}]
    return $x
}
