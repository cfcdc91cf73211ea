# ==============================================================================
# leaf.tcl  Common painting, grid, vias and labels of leaf cells
# ==============================================================================

namespace eval leaf {
    # drawing grid, um
    variable grid              0.005
    variable internal_per_um   200

    # contacts, um
    variable contact           0.16
    variable diff_over_contact 0.07
    variable poly_over_contact 0.07
    variable contact_space     0.18

    # metal stack, um
    variable via               0.20
    variable via_endline       0.05

    # layers of each device kind
    variable layers {
        nmos {diff ndiff contact ndc channel nmos tie psd tie_contact psc}
        pmos {diff pdiff contact pdc channel pmos tie nsd tie_contact nsc}
    }
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

# Magic's internal unit follows the tech's scalegrid, so it is measured here;
# box values then reads and writes internal units.
proc leaf::init {} {
    variable internal_per_um
    box 0um 0um 1um 1um
    units internal
    set internal_per_um [lindex [box values] 2]
    box values 0 0 0 0
}

proc leaf::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc leaf::internal {value} {
    variable internal_per_um
    return [expr {round($value * $internal_per_um)}]
}

proc leaf::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer rectangle ($x1 $y1 $x2 $y2)"
    }
    box values [leaf::internal $x1] [leaf::internal $y1] [leaf::internal $x2] [leaf::internal $y2]
    paint $layer
}

proc leaf::layer {kind role} {
    variable layers
    if {![dict exists $layers $kind]} {
        error "unknown device kind '$kind'"
    }
    return [dict get $layers $kind $role]
}

# stacked vias, level low to high
proc leaf::via_stack {x1 y1 x2 y2 low high} {
    variable via_endline
    for {set level [expr {$low + 1}]} {$level < $high} {incr level} {
        leaf::rect metal$level [expr {$x1 - $via_endline}] [expr {$y1 - $via_endline}] \
                               [expr {$x2 + $via_endline}] [expr {$y2 + $via_endline}]
    }
    for {set level $low} {$level < $high} {incr level} {
        leaf::rect via$level $x1 $y1 $x2 $y2
    }
}

# use: signal, power, ground
proc leaf::port_label {net x y layer use} {
    set half 0.1
    box values [leaf::internal [expr {$x - $half}]] [leaf::internal [expr {$y - $half}]] \
               [leaf::internal [expr {$x + $half}]] [leaf::internal [expr {$y + $half}]]
    label $net c $layer
    port make
    port use $use
    port class inout
}
