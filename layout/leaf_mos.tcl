# ==============================================================================
# leaf_mos.tcl  Unit fingers, dummies and finger rows
# ==============================================================================

if {[info commands ::leaf::rect] eq ""} {
    source [file join [file dirname [info script]] leaf.tcl]
}

namespace eval leaf {
    # front end, um
    variable contact_to_gate   0.11
    variable gate_to_diff      0.07
    variable island_gap        0.30
    variable poly_endcap       0.18
    variable poly_pad          0.30
    variable gate_contact_drop 0.22
    variable diff_for_contact  0.30

    # tracks, um
    variable strip_width       0.21
    variable signal_track      0.28
    variable supply_track      0.50
    variable track_space       0.25
    variable apart_space       0.60
    variable gate_track_gap    0.55
    variable sd_track_gap      0.30
    variable min_track_length  0.60

    # nets drawn wide
    variable supply_nets       {VDD VSS}
}

# ------------------------------------------------------------------------------
# Unit finger
# ------------------------------------------------------------------------------

# gate contacted below diffusion
proc leaf::finger {kind x y w l} {
    variable poly_endcap
    variable poly_pad
    variable poly_over_contact
    variable contact
    variable gate_contact_drop

    set center     [expr {$x + $l / 2.0}]
    set pad_half   [expr {max($l, $poly_pad) / 2.0}]
    set cut_top    [expr {$y - $gate_contact_drop}]
    set cut_bottom [expr {$cut_top - $contact}]
    set pad_bottom [expr {$cut_bottom - $poly_over_contact}]
    set pad_top    [expr {$cut_top + $poly_over_contact}]

    # gate poly and channel
    leaf::rect poly $x $pad_bottom [expr {$x + $l}] [expr {$y + $w + $poly_endcap}]
    leaf::rect poly [expr {$center - $pad_half}] $pad_bottom [expr {$center + $pad_half}] $pad_top
    leaf::rect [leaf::layer $kind channel] $x $y [expr {$x + $l}] [expr {$y + $w}]

    # gate contact
    leaf::rect pc [expr {$center - $contact / 2.0}] $cut_bottom [expr {$center + $contact / 2.0}] $cut_top
    return $center
}

# ------------------------------------------------------------------------------
# Finger order
# ------------------------------------------------------------------------------

# shared diffusion test
proc leaf::can_share {left right net_left net_right} {
    if {[dict get $left dummy] || [dict get $right dummy]} {
        return 0
    }
    if {abs([dict get $left w] - [dict get $right w]) > 1e-6} {
        return 0
    }
    return [expr {$net_left eq $net_right}]
}

# net at a finger end
proc leaf::end_net {finger flip side} {
    return [dict get $finger [expr {$flip == $side ? "s" : "d"}]]
}

# fewest diffusion breaks
proc leaf::orient {fingers} {
    set count [llength $fingers]
    set cost  [list [list 0 0]]
    set back  [list [list 0 0]]

    for {set i 1} {$i < $count} {incr i} {
        set previous [lindex $fingers [expr {$i - 1}]]
        set current  [lindex $fingers $i]
        set row_cost {}
        set row_back {}
        foreach flip {0 1} {
            set left [leaf::end_net $current $flip 0]
            set best {}
            set choice 0
            foreach before {0 1} {
                set right [leaf::end_net $previous $before 1]
                set step [expr {[leaf::can_share $previous $current $right $left] ? 0 : 1}]
                set total [expr {[lindex $cost end $before] + $step}]
                if {$best eq "" || $total < $best} {
                    set best $total
                    set choice $before
                }
            }
            lappend row_cost $best
            lappend row_back $choice
        }
        lappend cost $row_cost
        lappend back $row_back
    }

    set flip [expr {[lindex $cost end 1] < [lindex $cost end 0] ? 1 : 0}]
    set flips {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set flips [linsert $flips 0 $flip]
        set flip [lindex $back $i $flip]
    }

    set oriented {}
    foreach finger $fingers flip $flips {
        dict set finger left  [leaf::end_net $finger $flip 0]
        dict set finger right [leaf::end_net $finger $flip 1]
        lappend oriented $finger
    }
    return $oriented
}

proc leaf::islands {fingers} {
    set islands {}
    set island  {}
    foreach finger [leaf::orient $fingers] {
        if {[llength $island] > 0} {
            set previous [lindex $island end]
            if {![leaf::can_share $previous $finger [dict get $previous right] [dict get $finger left]]} {
                lappend islands $island
                set island {}
            }
        }
        lappend island $finger
    }
    if {[llength $island] > 0} {
        lappend islands $island
    }
    return $islands
}

# ------------------------------------------------------------------------------
# Finger row
# ------------------------------------------------------------------------------

proc leaf::track_width {net} {
    variable supply_nets
    variable signal_track
    variable supply_track
    return [expr {$net in $supply_nets ? $supply_track : $signal_track}]
}

# Supplies outermost. Two nets kept apart go first and last, so that every
# other track, a supply too, lies between them.
proc leaf::track_order {nets {apart {}}} {
    variable supply_nets
    set signals  {}
    set supplies {}
    foreach net $nets {
        if {$net in $supply_nets} {
            lappend supplies $net
        } else {
            lappend signals $net
        }
    }
    lassign $apart first last
    if {[llength $apart] == 2 && $first in $signals && $last in $signals && $first ne $last} {
        set others {}
        foreach net $signals {
            if {$net ni $apart} {
                lappend others $net
            }
        }
        return [concat [list $first] $others $supplies [list $last]]
    }
    return [concat $signals $supplies]
}

# Tracks stacked upward; the tracks of the nets in wide keep apart_space
# from their neighbours, which cuts their coupling to about a half.
proc leaf::stack_tracks {nets y {wide {}}} {
    variable track_space
    variable apart_space
    set centres {}
    set edge    $y
    foreach net $nets next [lrange $nets 1 end] {
        set width [leaf::track_width $net]
        set space [expr {$net in $wide || $next in $wide ? $apart_space : $track_space}]
        dict set centres $net [leaf::snap [expr {$edge + $width / 2.0}]]
        if {$next eq ""} {
            set edge [leaf::snap [expr {$edge + $width}]]
        } else {
            set edge [leaf::snap [expr {$edge + $width + $space}]]
        }
    }
    return [list $centres $edge]
}

# Spacing of an island's contacts. A finger too narrow to hold a contact gets
# diffusion widened around each contact, and the widening keeps the gate
# spacing from the poly that overhangs the narrow channel.
proc leaf::island_rules {w} {
    variable contact
    variable diff_over_contact
    variable contact_to_gate
    variable gate_to_diff
    variable diff_for_contact
    if {$w < $diff_for_contact - 1e-9} {
        set gap    [expr {max($contact_to_gate, $gate_to_diff + $diff_over_contact)}]
        set height $diff_for_contact
    } else {
        set gap    $contact_to_gate
        set height $w
    }
    dict create gap $gap height $height \
        end    [expr {$gap + $contact + $diff_over_contact}] \
        shared [expr {2 * $gap + $contact}]
}

proc leaf::row_width {fingers} {
    variable island_gap
    set width 0
    foreach island [leaf::islands $fingers] {
        set rules [leaf::island_rules [dict get [lindex $island 0] w]]
        set span  [expr {2 * [dict get $rules end] + ([llength $island] - 1) * [dict get $rules shared]}]
        foreach finger $island {
            set span [expr {$span + [dict get $finger l]}]
        }
        set width [expr {$width + $span + $island_gap}]
    }
    return [leaf::snap [expr {$width - $island_gap}]]
}

# Fingers are dicts with g s d w l dummy; tiles them from x at row bottom y,
# with the source and drain tracks of the two nets of apart kept apart.
# Returns x1 x2 y1 y2 and tracks: a list of {net y width x_low x_high}.
proc leaf::finger_row {kind x y fingers {apart {}}} {
    variable contact
    variable diff_over_contact
    variable island_gap
    variable gate_contact_drop
    variable strip_width
    variable via
    variable via_endline
    variable gate_track_gap
    variable sd_track_gap
    variable min_track_length

    # track nets
    set gate_nets {}
    set sd_nets   {}
    set widest    0
    foreach finger $fingers {
        set widest [expr {max($widest, [dict get [leaf::island_rules [dict get $finger w]] height])}]
        if {[dict get $finger g] ni $gate_nets} {
            lappend gate_nets [dict get $finger g]
        }
        foreach key {s d} {
            if {[dict get $finger $key] ni $sd_nets} {
                lappend sd_nets [dict get $finger $key]
            }
        }
    }

    # vertical plan
    lassign [leaf::stack_tracks [lreverse [leaf::track_order $gate_nets]] $y] gate_y gate_top
    set diff_y    [leaf::snap [expr {$gate_top + $gate_track_gap}]]
    set sd_bottom [leaf::snap [expr {$diff_y + $widest + $sd_track_gap}]]
    lassign [leaf::stack_tracks [leaf::track_order $sd_nets $apart] $sd_bottom $apart] sd_y row_top

    # islands of shared diffusion
    set gate_taps {}
    set sd_taps   {}
    set cursor    $x
    foreach island [leaf::islands $fingers] {
        set w      [dict get [lindex $island 0] w]
        set rules  [leaf::island_rules $w]
        set gap    [dict get $rules gap]
        set height [dict get $rules height]
        set left   $cursor
        set gate_x [leaf::snap [expr {$left + [dict get $rules end]}]]
        set last   [expr {[llength $island] - 1}]
        set sd_x   [list [list [expr {$left + $diff_over_contact + $contact / 2.0}] [dict get [lindex $island 0] left]]]
        set gates  {}

        set index 0
        foreach finger $island {
            set l [dict get $finger l]
            lappend gates [list $gate_x $finger]
            lappend sd_x  [list [expr {$gate_x + $l + $gap + $contact / 2.0}] [dict get $finger right]]
            if {$index < $last} {
                set gate_x [leaf::snap [expr {$gate_x + $l + [dict get $rules shared]}]]
            } else {
                set right [leaf::snap [expr {$gate_x + $l + [dict get $rules end]}]]
            }
            incr index
        }

        # diffusion, then gates over it
        leaf::rect [leaf::layer $kind diff] $left $diff_y $right [expr {$diff_y + $w}]
        foreach item $gates {
            lassign $item gate_left finger
            set centre [leaf::finger $kind $gate_left $diff_y $w [dict get $finger l]]
            lappend gate_taps [list $centre [dict get $finger g]]
        }

        # source and drain contacts, on widened diffusion where the finger is narrow
        set pad_half [expr {$contact / 2.0 + $diff_over_contact}]
        foreach item $sd_x {
            lassign $item centre net
            if {$height > $w} {
                leaf::rect [leaf::layer $kind diff] [expr {$centre - $pad_half}] $diff_y \
                                                    [expr {$centre + $pad_half}] [expr {$diff_y + $height}]
            }
            leaf::rect [leaf::layer $kind contact] \
                [expr {$centre - $contact / 2.0}] [expr {$diff_y + $diff_over_contact}] \
                [expr {$centre + $contact / 2.0}] [expr {$diff_y + $height - $diff_over_contact}]
            lappend sd_taps [list $centre $net]
        }
        set cursor [leaf::snap [expr {$right + $island_gap}]]
    }
    set row_right [leaf::snap [expr {$cursor - $island_gap}]]

    # metal1 risers, each dropping a via1 onto its own net's track only
    set half_strip  [expr {$strip_width / 2.0}]
    set half_via    [expr {$via / 2.0}]
    set riser_low   [expr {$diff_y + $diff_over_contact - $via_endline}]
    set stub_high   [expr {$diff_y - $gate_contact_drop + $via_endline}]
    set reach       {}
    foreach tap $sd_taps {
        lassign $tap centre net
        set track [dict get $sd_y $net]
        leaf::rect metal1 [expr {$centre - $half_strip}] $riser_low \
                          [expr {$centre + $half_strip}] [expr {$track + $half_via + $via_endline}]
        leaf::via_stack [expr {$centre - $half_via}] [expr {$track - $half_via}] \
                        [expr {$centre + $half_via}] [expr {$track + $half_via}] 1 2
        dict lappend reach [list sd $net] $centre
    }
    foreach tap $gate_taps {
        lassign $tap centre net
        set track [dict get $gate_y $net]
        leaf::rect metal1 [expr {$centre - $half_strip}] [expr {$track - $half_via - $via_endline}] \
                          [expr {$centre + $half_strip}] $stub_high
        leaf::via_stack [expr {$centre - $half_via}] [expr {$track - $half_via}] \
                        [expr {$centre + $half_via}] [expr {$track + $half_via}] 1 2
        dict lappend reach [list gate $net] $centre
    }

    # metal2 tracks spanning their vias
    set tracks {}
    dict for {key centres} $reach {
        lassign $key side net
        set centre [expr {$side eq "sd" ? [dict get $sd_y $net] : [dict get $gate_y $net]}]
        set half   [expr {[leaf::track_width $net] / 2.0}]
        set low    [expr {[tcl::mathfunc::min {*}$centres] - $half_via - $via_endline}]
        set high   [expr {[tcl::mathfunc::max {*}$centres] + $half_via + $via_endline}]
        set short  [expr {max(0, $min_track_length - ($high - $low)) / 2.0}]
        set low    [leaf::snap [expr {$low - $short}]]
        set high   [leaf::snap [expr {$high + $short}]]
        leaf::rect metal2 $low [expr {$centre - $half}] $high [expr {$centre + $half}]
        lappend tracks [list $net $centre [expr {2 * $half}] $low $high]
    }

    return [dict create x1 $x x2 $row_right y1 $y y2 $row_top tracks $tracks]
}

