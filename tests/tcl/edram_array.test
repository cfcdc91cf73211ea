# ==============================================================================
# edram_array.test  Store's gain-cell layout and its array netlist
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

namespace eval edram_array {
    variable writer [file join $::root designs edram make_netlist.tcl]
    variable leaf   [file join $::root designs edram leaf.spice]
    variable cell   [file join $::root designs edram layout gain_cell.tcl]
    variable array  [file join $::root designs edram layout store_array.tcl]
    variable config [file join $::root signoff edram.toml]
    variable work   [file join $::root build tests edram_array]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc edram_array::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc edram_array::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs the writer (or a copy of it) with the options; returns the netlist.
proc edram_array::netlist {options {writer ""}} {
    variable work
    if {$writer eq ""} {
        set writer $edram_array::writer
    }
    file mkdir $work
    set output [file join $work [string map {- ""} [join $options _]].spice]
    file delete -force $output
    exec tclsh $writer {*}$options -o $output
    return [read_file $output]
}

proc edram_array::subckt_ports {text name} {
    if {![regexp "\n\\.subckt $name (\[^\n\]*)\n" $text -> ports]} {
        error "no subcircuit $name"
    }
    return $ports
}

proc edram_array::instances {text cell} {
    set found {}
    foreach line [split $text \n] {
        if {[string match X* $line] && [lindex $line end] eq $cell} {
            lappend found [lrange $line 0 end-1]
        }
    }
    return $found
}

# Draws the gain cell in a child interpreter whose box and paint record
# rectangles in um; returns the list of {layer x1 y1 x2 y2}, or the error.
proc edram_array::draw {{setup {}}} {
    variable cell
    set child [edram_array::recorder]
    $child eval [list source $cell]
    $child eval $setup
    set status [catch {$child eval gain_cell::draw} result]
    set painted [$child eval {set ::painted}]
    interp delete $child
    if {$status} {
        return -code error $result
    }
    return [list $result $painted]
}

# Shields of an array of rows, their bar and corner join, painted by the
# floor plan in a recording interpreter; returns the cell's dictionary and
# the rectangles.
proc edram_array::shields {rows width corner_x corner_y} {
    variable array
    set child [edram_array::recorder]
    $child eval [list source $array]
    set cell [$child eval gain_cell::draw]
    $child eval {set ::painted {}}
    $child eval [list store_array::shields $rows $width [dict get $cell row_pitch] $corner_x $corner_y]
    set painted [$child eval {set ::painted}]
    interp delete $child
    return [list $cell $painted]
}

# Child interpreter whose box and paint record rectangles in um
proc edram_array::recorder {} {
    set child [interp create]
    $child eval {
        set ::painted {}
        set ::current {0 0 0 0}
        proc box {what args} {
            if {$what eq "values" && [llength $args] == 4} {
                set ::current $args
            }
        }
        proc paint {layer} {
            lappend ::painted [concat $layer [lmap value $::current {expr {$value / 200.0}}]]
        }
    }
    return $child
}

proc edram_array::rects {painted layer} {
    lmap rect $painted {expr {[lindex $rect 0] eq $layer ? [lrange $rect 1 end] : [continue]}}
}

# Size of the schematic's device in the gain cell, in um
proc edram_array::schematic_size {device key} {
    variable leaf
    set text [read_file $leaf]
    regexp {(?w)^\.subckt gain_cell .*?^\.ends gain_cell$} $text body
    foreach line [split $body \n] {
        if {[lindex $line 0] eq $device} {
            regexp "$key=(\[0-9.\]+)u" $line -> value
            return $value
        }
    }
    error "no device $device"
}

# ------------------------------------------------------------------------------
# Netlist of the array
# ------------------------------------------------------------------------------

test edram_array-1.1 {the array holds each row and column's cell once, on its own lines} -body {
    set text [edram_array::netlist -array]
    set cells [edram_array::instances $text gain_cell]
    set wrong {}
    foreach row {0 1 2 3 4 5 6 7} {
        foreach column {0 1 2 3 4 5 6 7} {
            set want [list XCELL${row}_$column "WBL\[$column\]" "WWL\[$row\]" "RBL\[$column\]" "RWL\[$row\]" VDD VSS]
            if {[llength [lsearch -all -exact $cells $want]] != 1} {
                lappend wrong $row/$column
            }
        }
    }
    list [llength $cells] $wrong
} -result {64 {}}

test edram_array-1.2 {the array carries only the gain cell's subcircuit} -body {
    set text [edram_array::netlist -array]
    regexp -all -inline {\n\.subckt [^ ]+} $text
} -result [list "\n.subckt gain_cell" "\n.subckt edram_array"]

test edram_array-1.3 {the sign-off configuration's ports are the cell's, the array's and the heads', in order} -body {
    set config [edram_array::read_file $edram_array::config]
    # ports of each [[cell]] by its name
    set ports [dict create]
    foreach {- name list} [regexp -all -inline {(?n)^name\s*=\s*"([^"]*)"\n(?:^\w+\s*=.*\n)*?^ports\s*=\s*"([^"]*)"} $config] {
        dict set ports $name $list
    }
    list [expr {[dict get $ports edram_cell] eq [edram_array::subckt_ports [edram_array::netlist -cell] edram_cell]}] \
         [expr {[dict get $ports edram_array] eq [edram_array::subckt_ports [edram_array::netlist -array] edram_array]}] \
         [expr {[dict get $ports edram_heads] eq [edram_array::subckt_ports [edram_array::netlist -heads] edram_heads]}]
} -result {1 1 1}

test edram_array-1.6 {the heads put one precharge and one park gate on each column, on the store's control nets} -body {
    set text [edram_array::netlist -heads]
    set wrong {}
    foreach column {0 1 2 3 4 5 6 7} {
        set precharge [list XPRE$column "RBL\[$column\]" PREB VDD]
        set park      [list XPARK$column "WBL\[$column\]" PARK WEXN WEX VDD VSS]
        if {[lsearch -exact [edram_array::instances $text precharge] $precharge] < 0 ||
            [lsearch -exact [edram_array::instances $text park_gate] $park] < 0} {
            lappend wrong $column
        }
    }
    list [llength [edram_array::instances $text gain_cell]] [llength [edram_array::instances $text precharge]] \
         [llength [edram_array::instances $text park_gate]] $wrong
} -result {64 8 8 {}}

test edram_array-1.7 {the heads' park gate is driven as in the store: NMOS on WEXN, PMOS on WEX} -body {
    set store [edram_array::read_file [file join $::root build netlist edram.spice]]
    regexp {\nXPARK0 +(\S+) +(\S+) +(\S+) +(\S+)} $store -> wbl park nmos_gate pmos_gate
    list $wbl $park $nmos_gate $pmos_gate
} -result {WBL0 PARK WEXN WEX}

test edram_array-1.4 {a leaf file without the gain cell fails} -body {
    set copy [file join $edram_array::work garbled]
    file mkdir $copy
    file copy -force $edram_array::writer $copy
    edram_array::write_file [file join $copy leaf.spice] \
        [string map {".subckt gain_cell" ".subckt gain_cel"} [edram_array::read_file $edram_array::leaf]]
    edram_array::netlist -array [file join $copy make_netlist.tcl]
} -returnCodes error -match glob -result {*no subcircuit gain_cell*}

test edram_array-1.8 {a leaf file without the park gate fails the heads} -body {
    set copy [file join $edram_array::work garbled_park]
    file mkdir $copy
    file copy -force $edram_array::writer $copy
    edram_array::write_file [file join $copy leaf.spice] \
        [string map {".ends park_gate" ".ends park"} [edram_array::read_file $edram_array::leaf]]
    edram_array::netlist -heads [file join $copy make_netlist.tcl]
} -returnCodes error -match glob -result {*no subcircuit park_gate*}

test edram_array-1.5 {an unknown option fails} -body {
    edram_array::netlist -arrays
} -returnCodes error -match glob -result {*usage*}

# ------------------------------------------------------------------------------
# Gain cell
# ------------------------------------------------------------------------------

# 1.8 um plate, 0.6 um of Metal5 each side, 0.24 um to the next plate; rows
# also hold a 0.2 um shield, 0.24 um from the plate on each side
test edram_array-2.1 {the pitch is the plate, its margins and the wide-metal space, with a shield between rows} -body {
    lassign [edram_array::draw] cell painted
    list [dict get $cell pitch] [dict get $cell row_pitch]
} -result {3.24 3.68}

test edram_array-2.2 {bitlines and word lines reach both edges, so cells abut} -body {
    lassign [edram_array::draw] cell painted
    set pitch  [dict get $cell pitch]
    set height [dict get $cell row_pitch]
    set found {}
    foreach {net layer} {wbl metal2 rbl metal2} {
        set x [dict get $cell $net]
        foreach rect [edram_array::rects $painted $layer] {
            lassign $rect x1 y1 x2 y2
            if {$x1 < $x && $x < $x2 && $y1 == 0 && abs($y2 - $height) < 1e-9} {
                lappend found $net
            }
        }
    }
    foreach {net layer} {rwl metal3 wwl metal3} {
        set y [dict get $cell $net]
        foreach rect [edram_array::rects $painted $layer] {
            lassign $rect x1 y1 x2 y2
            if {$y1 < $y && $y < $y2 && $x1 == 0 && abs($x2 - $pitch) < 1e-9} {
                lappend found $net
            }
        }
    }
    set found
} -result {wbl rbl rwl wwl}

test edram_array-2.3 {the plate stays 0.12 um inside the sides and 0.34 um inside the row edges, and holds MIM.c} -body {
    lassign [edram_array::draw] cell painted
    set pitch  [dict get $cell pitch]
    set height [dict get $cell row_pitch]
    lassign [lindex [edram_array::rects $painted metal5] 0] x1 y1 x2 y2
    lassign [lindex [edram_array::rects $painted mimcap] 0] m1 n1 m2 n2
    lmap value [list $x1 $y1 [expr {$pitch - $x2}] [expr {$height - $y2}] \
                    [expr {$m1 - $x1}] [expr {$n1 - $y1}] [expr {$x2 - $m2}] [expr {$y2 - $n2}] \
                    [expr {$m2 - $m1}] [expr {$n2 - $n1}]] {format %.3f $value}
} -result {0.120 0.340 0.120 0.340 0.600 0.600 0.600 0.600 1.800 1.800}

test edram_array-2.4 {the drawn channels are the schematic's write and read devices} -body {
    lassign [edram_array::draw] cell painted
    lassign [lindex [edram_array::rects $painted pmos] 0] x1 y1 x2 y2
    lassign [lindex [edram_array::rects $painted nmos] 0] u1 v1 u2 v2
    list [expr {abs(($x2 - $x1) - [edram_array::schematic_size XW l]) < 1e-9}] \
         [expr {abs(($y2 - $y1) - [edram_array::schematic_size XW w]) < 1e-9}] \
         [expr {abs(($u2 - $u1) - [edram_array::schematic_size XR l]) < 1e-9}] \
         [expr {abs(($v2 - $v1) - [edram_array::schematic_size XR w]) < 1e-9}] \
         [expr {abs([lindex [edram_array::rects $painted mimcap] 0 2] - [lindex [edram_array::rects $painted mimcap] 0 0] \
                    - [edram_array::schematic_size XC w]) < 1e-9}]
} -result {1 1 1 1 1}

test edram_array-2.5 {a bitline moved off the write device's contact is refused} -body {
    edram_array::draw {set gain_cell::wbl_x 0.45}
} -returnCodes error -match glob -result {*not under WBL*}

test edram_array-2.6 {a word line moved off the write gate's contact is refused} -body {
    edram_array::draw {set gain_cell::wwl_y 2.70}
} -returnCodes error -match glob -result {*not under WWL*}

# ------------------------------------------------------------------------------
# Shields between column neighbours
# ------------------------------------------------------------------------------

# 8 rows of 3.68 um, 8 columns of 3.24 um, a corner pad as in the array's ring
test edram_array-3.1 {a shield of M5.a width lies on every row edge, 0.24 um from the plates on both sides} -body {
    lassign [edram_array::shields 8 25.92 -1.28 -0.38] cell painted
    set height [dict get $cell row_pitch]
    set plate_low  0.34
    set plate_high [expr {$height - 0.34}]
    set found {}
    foreach row {0 1 2 3 4 5 6 7 8} {
        set y [expr {$row * $height}]
        foreach rect [edram_array::rects $painted metal5] {
            lassign $rect x1 y1 x2 y2
            if {$x1 < 0 && $x2 > 25.92 && $y1 < $y && $y < $y2} {
                lappend found [format %.3f/%.3f/%.3f [expr {$y2 - $y1}] \
                                   [expr {$y1 - ($y - $height + $plate_high)}] [expr {($y + $plate_low) - $y2}]]
            }
        }
    }
    set found
} -result [lrepeat 9 0.200/0.240/0.240]

test edram_array-3.2 {the bar that joins the shields keeps M5.e from column 0's plates and meets the corner pad} -body {
    lassign [edram_array::shields 8 25.92 -1.28 -0.38] cell painted
    set bar {}
    set join {}
    foreach rect [edram_array::rects $painted metal5] {
        lassign $rect x1 y1 x2 y2
        if {$y2 - $y1 > 20} {
            set bar $rect
        } elseif {$x1 <= -1.28 - 0.31 + 1e-9} {
            set join $rect
        }
    }
    lassign $bar x1 y1 x2 y2
    lassign $join u1 v1 u2 v2
    list [format %.3f [expr {0.12 - $x2}]] [format %.3f [expr {$x2 - $x1}]] \
         [expr {$y1 <= $v1 + 1e-9 && abs($u2 - $x2) < 1e-9}] [format %.3f $y2]
} -result {0.240 0.620 1 29.540}

