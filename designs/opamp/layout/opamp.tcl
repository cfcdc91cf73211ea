# ==============================================================================
# opamp.tcl  Floor plan of the two-stage amplifier layout
# ==============================================================================

namespace eval opamp {
    # Rows from the bottom, as in the OTA. The input pair stands right under
    # the well and the folding sources right above it, so that the folding
    # nodes F1 and F2 span three adjacent rows only. The cascode bias diodes
    # MB8 and MB7 stand beside the devices they copy, M8 and M6. Pairs marked
    # apart keep their two drain tracks apart, with every other track between
    # them. The NMOS rows are too tall for the ring and the well's substrate
    # tie alone to hold LU.b, so a tie row stands under the input pair, and
    # the 15 um fingers of the folding sources make the well too tall for its
    # two ties to hold LU.a, so a well tie stands above them.
    variable rows {
        {nmos {rest}}
        {nmos {pair M7 M8} {single MB8}}
        {nmos {single M6 MB7}}
        {tie}
        {nmos {pair M1 M2 dummies split apart}}
        {pmos {pair M10 M11 apart}}
        {tie}
        {pmos {pair M3 M4 apart} {rest}}
    }

    # spacings of the compensation network, um
    variable ring_clear    1.20
    variable via_rise      1.00
    variable via_to_plate  2.00
    variable strap_to_via  1.00
}

source [file join [file dirname [info script]] .. .. .. layout tiler.tcl]
source [file join $tiler::root layout leaf_passive.tcl]

# ------------------------------------------------------------------------------
# Compensation network
# ------------------------------------------------------------------------------

# The nulling resistor and the Miller capacitor in series, resistor first;
# p of the resistor and n of the capacitor are strapped to their columns.
proc opamp::network {devices} {
    set found {res {} cap {}}
    dict for {name device} $devices {
        set kind [dict get $device kind]
        if {$kind in {res cap}} {
            dict lappend found $kind $name
        }
    }
    if {[llength [dict get $found res]] != 1 || [llength [dict get $found cap]] != 1} {
        error "the floor plan places one res and one cap beside the rows, the params file has\
               [llength [dict get $found res]] and [llength [dict get $found cap]]"
    }
    set res [lindex [dict get $found res] 0]
    set cap [lindex [dict get $found cap] 0]
    if {[dict get $devices $res n] ne [dict get $devices $cap p]} {
        error "the floor plan joins n of $res to the top plate p of $cap, which are\
               [dict get $devices $res n] and [dict get $devices $cap p]"
    }
    return [list $res $cap]
}

# A stack from Metal1 to Metal4 centred on (x, y), with pads of the least
# metal area
proc opamp::stack_to_metal4 {x y} {
    set half [expr {$leaf::stack_via / 2.0}]
    set pad  [expr {$half + $leaf::via_endline}]
    leaf::rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    leaf::via_stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] 1 4
    leaf::rect metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

# The resistor's segment count: one straight body when it fits the rows'
# height, else the fewest equal segments that do. The count stays odd, so
# that the far end lies at the top.
proc opamp::segments {length room} {
    set count 1
    while {$length / $count > $room || abs([leaf::snap [expr {$length / $count}]] - $length / $count) > 1e-9} {
        incr count 2
        if {$count > 63} {
            error "rppd of $length um cannot be cut into equal segments on the grid that fit $room um"
        }
    }
    return $count
}

# The first height in the plate's span that keeps clear of the stacks
# already on Metal4
proc opamp::free_height {low high taken clearance} {
    set candidates [list [expr {($low + $high) / 2.0}] $low $high]
    foreach y $taken {
        lappend candidates [expr {$y + $clearance}] [expr {$y - $clearance}]
    }
    foreach y $candidates {
        set y     [leaf::snap $y]
        set clear [expr {$y >= $low && $y <= $high}]
        foreach other $taken {
            if {abs($y - $other) < $clearance} {
                set clear 0
            }
        }
        if {$clear} {
            return $y
        }
    }
    error "no room on the bottom plate's side for its strap"
}

# the tiler's calls for the devices beside the rows
proc opamp::beside {action devices args} {
    switch -- $action {
        claim {
            return [opamp::network $devices]
        }
        draw {
            return [opamp::draw_network $devices {*}$args]
        }
        default {
            error "unknown action '$action' beside the rows"
        }
    }
}

# The resistor stands upright right of the rows, its lower end at the
# lowest via of its column, so that the strap adds no column length; the
# capacitor stands right of it, its top plate strapped on TopMetal1 from the
# resistor's upper end and its bottom plate on Metal4 from its column.
proc opamp::draw_network {devices columns vias x y1 y2} {
    variable ring_clear
    variable via_rise
    variable via_to_plate
    variable strap_to_via

    lassign [opamp::network $devices] res_name cap_name
    set res     [dict get $devices $res_name]
    set cap     [dict get $devices $cap_name]
    set res_w   [dict get $res w]
    set res_l   [dict get $res l]
    set cap_w   [dict get $cap w]
    set cap_l   [dict get $cap l]
    set low_net [dict get $res p]
    set out_net [dict get $cap n]
    set top_net [dict get $res n]
    foreach net [list $low_net $out_net] {
        if {![dict exists $vias $net]} {
            error "net $net of the compensation network reaches no column"
        }
    }
    if {$cap_l < $leaf::top_metal_pad + 2 * $leaf::mim_plate_margin} {
        error "cap_cmim length $cap_l um of $cap_name leaves no room for its TopMetal1 strap"
    }

    # resistor
    set head     [leaf::rppd_head]
    set strap_y  [tcl::mathfunc::min {*}[dict get $vias $low_net]]
    set body_y   [leaf::snap [expr {$strap_y + $via_rise + $head}]]
    set room     [expr {$y2 - $body_y - $head - $via_rise - $leaf::top_metal_pad - $ring_clear}]
    set segments [opamp::segments $res_l [expr {max($room, $leaf::res_min_length)}]]
    set res_x    [leaf::snap [expr {$x + $ring_clear}]]
    set resistor [leaf::rppd $res_x $body_y $res_w $res_l $segments]

    # lower end down to its strap
    lassign [dict get $resistor p] x1 y1_p x2 -
    set low_x [leaf::snap [expr {($x1 + $x2) / 2.0}]]
    leaf::rect metal1 $x1 $strap_y $x2 $y1_p
    opamp::stack_to_metal4 $low_x $strap_y
    set strap_vias [dict create $low_net [list [tiler::strap $columns $low_net $strap_y $low_x]]]

    # upper end up to TopMetal1
    lassign [dict get $resistor n] x1 - x2 y2_n
    set top_x [leaf::snap [expr {($x1 + $x2) / 2.0}]]
    set top_y [leaf::snap [expr {$y2_n + $via_rise}]]
    leaf::rect metal1 $x1 $y2_n $x2 $top_y
    leaf::stack_to_metal5 $top_x $top_y
    lassign [leaf::top_via $top_x $top_y] pad_x1 pad_y1 pad_x2 pad_y2

    # Capacitor centred on the rows' span where its top plate can still
    # take the strap, so that the ring grows only for a large one.
    set pad_half [expr {$leaf::top_metal_pad / 2.0}]
    set cap_x    [leaf::snap [expr {max($top_x, [dict get $resistor x2]) + $via_to_plate}]]
    set lowest   [expr {$top_y + $pad_half - $cap_l}]
    set highest  [expr {$top_y - $pad_half}]
    set cap_y    [leaf::snap [expr {min($highest, max($lowest, ($y1 + $y2 - $cap_l) / 2.0))}]]
    set plates   [leaf::cap_cmim $cap_x $cap_y $cap_w $cap_l]
    leaf::rect metal6 $top_x $pad_y1 $cap_x $pad_y2
    tiler::net_label $top_net [leaf::snap [expr {($pad_x2 + $cap_x) / 2.0}]] $top_y metal6

    # bottom plate onto its column, clear of the resistor's stacks
    lassign [dict get $plates bottom] plate_x1 plate_y1 plate_x2 plate_y2
    set half  [expr {$leaf::stack_via / 2.0}]
    set out_y [opamp::free_height [expr {$plate_y1 + $strap_to_via}] [expr {$plate_y2 - $strap_to_via}] \
                   [list $strap_y $top_y] $strap_to_via]
    set via_x [leaf::snap [expr {$plate_x1 + $leaf::mim_plate_margin / 2.0}]]
    set end_x [expr {$via_x + $half + $leaf::via_endline}]
    leaf::via_stack [expr {$via_x - $half}] [expr {$out_y - $half}] [expr {$via_x + $half}] [expr {$out_y + $half}] 4 5
    dict lappend strap_vias $out_net [tiler::strap $columns $out_net $out_y $end_x]

    # box with the ring's clearance

    set box_x2 [expr {$plate_x2 + $ring_clear}]
    set box_y1 [expr {min($strap_y - $half - $leaf::via_endline, $plate_y1, [dict get $resistor y1]) - $ring_clear}]
    set box_y2 [expr {max($pad_y2, $plate_y2, [dict get $resistor y2]) + $ring_clear}]
    dict create x2 $box_x2 y1 $box_y1 y2 $box_y2 vias $strap_vias
}

tiler::run [info script] designs/opamp/opamp.params.tcl $opamp::rows -beside opamp::beside -columns near
