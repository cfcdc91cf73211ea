# ==============================================================================
# passives.tcl  Tiler of the passive leaf cells' test block
# ==============================================================================

namespace eval passives {
    variable root [file normalize [file join [file dirname [info script]] .. .. ..]]

    # resistor segments in series
    variable segments      1

    # spacings, um
    variable port_tab      1.00
    variable via_rise      1.00
    variable via_to_plate  2.00
    variable ring_clear    1.20
    variable ring_width    0.60
    variable tab_width     0.40
}

source [file join $passives::root omegm params.tcl]
source [file join $passives::root layout leaf.tcl]
source [file join $passives::root layout leaf_passive.tcl]
source [file join $passives::root layout leaf_tap.tcl]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# One resistor from a port to the capacitor's top plate, and the capacitor's
# bottom plate on the resistor's body net, which the guard ring ties.
proc passives::devices {params} {
    set found {}
    dict for {name device} [dict get $params devices] {
        dict lappend found [dict get $device kind] $device
    }
    if {[dict keys $found] ni {{res cap} {cap res}} ||
        [llength [dict get $found res]] != 1 || [llength [dict get $found cap]] != 1} {
        error "the test block takes one res and one cap device"
    }
    set res [lindex [dict get $found res] 0]
    set cap [lindex [dict get $found cap] 0]
    if {[dict get $res n] ne [dict get $cap p] || [dict get $res b] ne [dict get $cap n]} {
        error "the floor plan joins the resistor's n to the top plate and its body to the bottom plate"
    }
    set nets [list [dict get $res p] [dict get $res n] [dict get $res b]]
    if {[lsort $nets] ne [lsort [dict get $params ports]]} {
        error "the ports must be the resistor's p, n and body nets"
    }
    return [list $res $cap]
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc passives::main {} {
    variable root
    variable segments
    variable port_tab
    variable via_rise
    variable via_to_plate
    variable ring_clear
    variable ring_width
    variable tab_width

    set params [omegm::params::read [file join $root tests cases passives passives.params.tcl]]
    set block  [dict get $params block]
    lassign [passives::devices $params] res cap
    set cap_w [dict get $cap w]
    set cap_l [dict get $cap l]
    if {$cap_l < $leaf::top_metal_pad + 2 * $leaf::mim_plate_margin} {
        error "cap_cmim length $cap_l um leaves no room for the TopMetal1 strap on its side"
    }

    set mag_dir [file join $root build mag]
    set gds_dir [file join $root build gds]
    file mkdir $mag_dir $gds_dir
    file delete -force [file join $mag_dir $block.mag] [file join $gds_dir $block.gds]
    leaf::init
    load $block
    cellname filepath $block $mag_dir

    # resistor, with a port tab below
    set resistor [leaf::rppd 0 0 [dict get $res w] [dict get $res l] $segments]
    lassign [dict get $resistor p] x1 y1 x2 y2
    set tab_bottom [expr {$y1 - $port_tab}]
    leaf::rect metal1 $x1 $tab_bottom $x2 $y2
    leaf::port_label [dict get $res p] [expr {($x1 + $x2) / 2.0}] [expr {$y1 - $port_tab / 2.0}] metal1 signal

    # top plate net up to TopMetal1
    lassign [dict get $resistor n] x1 y1 x2 y2
    set via_x [leaf::snap [expr {($x1 + $x2) / 2.0}]]
    set via_y [leaf::snap [expr {$y2 + $via_rise}]]
    leaf::rect metal1 $x1 $y1 $x2 $via_y
    leaf::stack_to_metal5 $via_x $via_y
    lassign [leaf::top_via $via_x $via_y] pad_x1 pad_y1 pad_x2 pad_y2

    # capacitor, its top plate strapped at mid-side
    set cap_x  [leaf::snap [expr {$via_x + $via_to_plate}]]
    set cap_y  [leaf::snap [expr {$via_y - $cap_l / 2.0}]]
    set plates [leaf::cap_cmim $cap_x $cap_y $cap_w $cap_l]
    leaf::rect metal6 $via_x $pad_y1 $cap_x $pad_y2
    leaf::port_label [dict get $cap p] [leaf::snap [expr {($pad_x2 + $cap_x) / 2.0}]] $via_y metal6 signal

    # guard ring clear of the resistor's implants and the bottom plate
    lassign [dict get $plates bottom] plate_x1 plate_y1 plate_x2 plate_y2
    set left   [leaf::snap [expr {min([dict get $resistor x1], $pad_x1) - $ring_clear - $ring_width}]]
    set right  [leaf::snap [expr {$plate_x2 + $ring_clear + $ring_width}]]
    set bottom [leaf::snap [expr {min([dict get $resistor y1], $tab_bottom, $plate_y1) - $ring_clear - $ring_width}]]
    set top    [leaf::snap [expr {max([dict get $resistor y2], $pad_y2, $plate_y2) + $ring_clear + $ring_width}]]
    leaf::guard_ring $left $bottom $right $top $ring_width

    # bottom plate down to the ring
    set tab_x   [leaf::snap [expr {($plate_x1 + $plate_x2) / 2.0}]]
    set ring_y  [leaf::snap [expr {$bottom + $ring_width / 2.0}]]
    set half    [expr {$tab_width / 2.0}]
    leaf::rect metal5 [expr {$tab_x - $half}] [expr {$ring_y - $half}] [expr {$tab_x + $half}] $plate_y1
    leaf::stack_to_metal5 $tab_x $ring_y
    leaf::port_label [dict get $res b] $tab_x [leaf::snap [expr {($ring_y + $plate_y1) / 2.0}]] metal5 ground

    select top cell
    puts [format "layout of %s: %.3f x %.3f um" $block [expr {$right - $left}] [expr {$top - $bottom}]]
    gds write [file join $gds_dir $block.gds]
    save
}

# Magic stays up after a script error, so the error ends it with a failing status.
if {[catch passives::main message]} {
    puts stderr "passives.tcl: $message"
    exit 1
}
quit -noprompt
