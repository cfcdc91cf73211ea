# ==============================================================================
# array.tcl  Resistor units of the decay cell in one matched row
# ==============================================================================

namespace eval array {
    # Channel tracks, um. A grounded shield runs between every two rows of
    # tracks, because a row's nets step with the input or the integrator while
    # the summer's lines beside them sit at a high impedance; 1.5 fF of such
    # coupling on a summer node left a tail of several us on the output.
    variable track_width    0.28
    variable shield_width   0.20
    variable track_pitch    0.98
    variable track_margin   0.25
    variable track_gap      0.30
    variable first_track    0.50
}

# ------------------------------------------------------------------------------
# Units, hubs and chains
# ------------------------------------------------------------------------------

# Every resistor is one unit of a bank bit, of R0 on the auxiliary input or
# of the summer, found by its name.
proc array::group_of {name} {
    if {[regexp {^R([AB])([0-9]+)[A-Z]*_[0-9]+$} $name -> bank bit]} {
        return $bank$bit
    }
    if {[regexp {^RU_[0-9]+$} $name]} {
        return U
    }
    if {[regexp {^RS[IF]_[0-9]+$} $name]} {
        return S
    }
    error "resistor $name is no unit of a bank bit (RA*, RB*), of R0 (RU_*) or of the summer (RSI_*, RSF_*)"
}

# Units by name with their ends, all of one size.
proc array::units {devices} {
    set units {}
    set size  {}
    dict for {name device} $devices {
        if {[dict get $device kind] ne "res"} {
            continue
        }
        set this [list [dict get $device w] [dict get $device l]]
        if {$size eq ""} {
            set size $this
        } elseif {$this ne $size} {
            error "resistor $name is $this um, the first unit [join $size { by }] um; every unit must be alike"
        }
        array::group_of $name
        dict set units $name [dict create p [dict get $device p] n [dict get $device n]]
    }
    if {[dict size $units] == 0} {
        error "the params file has no resistor units"
    }
    return [list $units {*}$size]
}

# Nets that reach anything but two unit ends: ports, transistors,
# capacitors, placed blocks, or three or more unit ends.
proc array::hubs {units params} {
    set ends {}
    dict for {name unit} $units {
        dict incr ends [dict get $unit p]
        dict incr ends [dict get $unit n]
    }
    set hubs [dict get $params ports]
    dict for {name device} [dict get $params devices] {
        if {[dict get $device kind] eq "res"} {
            continue
        }
        foreach key {d g s p n} {
            if {[dict exists $device $key]} {
                lappend hubs [dict get $device $key]
            }
        }
    }
    dict for {name instance} [dict get $params instances] {
        lappend hubs {*}[dict values [dict get $instance map]]
    }
    dict for {net count} $ends {
        if {$count != 2} {
            lappend hubs $net
        }
    }
    return [lsort -unique $hubs]
}

# Chains of units between hubs, each a list of {unit from to} in order.
proc array::chains {units hubs} {
    set at {}
    dict for {name unit} $units {
        dict lappend at [dict get $unit p] $name
        dict lappend at [dict get $unit n] $name
    }
    set seen   {}
    set chains {}
    dict for {name unit} $units {
        if {[dict exists $seen $name]} {
            continue
        }
        if {[dict get $unit p] in $hubs} {
            set net [dict get $unit p]
        } elseif {[dict get $unit n] in $hubs} {
            set net [dict get $unit n]
        } else {
            continue
        }
        set chain {}
        set current $name
        while 1 {
            dict set seen $current 1
            set ends [dict get $units $current]
            set next [expr {[dict get $ends p] eq $net ? [dict get $ends n] : [dict get $ends p]}]
            lappend chain [list $current $net $next]
            if {$next in $hubs} {
                break
            }
            set others [lsearch -all -inline -not -exact [dict get $at $next] $current]
            set current [lindex $others 0]
            set net $next
        }
        set groups [lsort -unique [lmap link $chain {array::group_of [lindex $link 0]}]]
        if {[llength $groups] != 1} {
            error "the chain from [lindex $chain 0 1] to [lindex $chain end 2] joins units of groups [join $groups {, }]"
        }
        lappend chains $chain
    }
    set lost [lmap name [dict keys $units] {expr {[dict exists $seen $name] ? [continue] : $name}}]
    if {[llength $lost] > 0} {
        error "units [join $lost {, }] form a loop that reaches no other net"
    }
    return $chains
}

# ------------------------------------------------------------------------------
# Order in the row
# ------------------------------------------------------------------------------

# A group's units as mirror pairs and at most one unit left over. Each
# chain pairs its first unit with its last, and so on inward, so that it
# runs out along one half and back along the other; the chains' pairs are
# taken in turn. Middle units pair among themselves, those with the same
# ends first.
proc array::group_pairs {chains} {
    set lists   {}
    set middles {}
    foreach chain $chains {
        set names [lmap link $chain {lindex $link 0}]
        set count [llength $names]
        set pairs {}
        for {set i 0} {$i < $count / 2} {incr i} {
            lappend pairs [list [lindex $names $i] [lindex $names end-$i]]
        }
        lappend lists $pairs
        if {$count % 2 == 1} {
            set link [lindex $chain [expr {$count / 2}]]
            lappend middles [list [lindex $link 0] [lsort [lrange $link 1 2]]]
        }
    }
    set result {}
    for {set round 0} {1} {incr round} {
        set taken 0
        foreach pairs $lists {
            if {$round < [llength $pairs]} {
                lappend result [lindex $pairs $round]
                incr taken
            }
        }
        if {!$taken} {
            break
        }
    }
    set middles [lmap item [lsort -index 1 $middles] {lindex $item 0}]
    foreach {first second} $middles {
        if {$second ne ""} {
            lappend result [list $first $second]
        }
    }
    set centre [expr {[llength $middles] % 2 == 1 ? [lindex $middles end] : ""}]
    return [list $result $centre]
}

# Slot of every unit from the left, and the slots of the dummies inside the
# row. The bank bits and R0 share the left part: each group's pairs stand
# at slots mirrored about that part's middle, spread evenly over each half
# and interleaved with the other groups; a unit left over in a group takes
# one of the slots nearest the middle, so its group's centroid misses R0's
# by half a pitch or more. The summer's units stand apart at the right end,
# behind a dummy, because its lines sit at a high impedance and the banks'
# lines step beside them: each of its chains runs out along one side of the
# block and back along the other, the first chain outermost, so that every
# chain shares the block's centroid and most of its units join their
# neighbours directly.
proc array::order {chains} {
    set by_group {}
    foreach chain $chains {
        dict lappend by_group [array::group_of [lindex $chain 0 0]] $chain
    }
    set names [lsort [lsearch -all -inline -not -exact [dict keys $by_group] S]]
    set pairs {}
    set centres {}
    foreach group $names {
        lassign [array::group_pairs [dict get $by_group $group]] list centre
        dict set pairs $group $list
        if {$centre ne ""} {
            lappend centres $centre
        }
    }
    set count [expr {2 * [tcl::mathop::+ 0 {*}[lmap group $names {llength [dict get $pairs $group]}]] + [llength $centres]}]
    set middle [expr {($count - 1) / 2.0}]

    # middle slots for units left over
    set near {}
    for {set slot 0} {$slot < $count} {incr slot} {
        lappend near [list [expr {abs($slot - $middle)}] $slot]
    }
    set slots {}
    foreach centre $centres item [lrange [lsort -real -index 0 $near] 0 [llength $centres]-1] {
        dict set slots $centre [lindex $item 1]
    }
    set taken [dict values $slots]

    # pairs spread over the free left slots
    set free {}
    for {set slot 0} {$slot < $middle} {incr slot} {
        if {$slot ni $taken} {
            lappend free $slot
        }
    }
    set wanted {}
    foreach group $names {
        set list [dict get $pairs $group]
        set size [llength $list]
        for {set j 0} {$j < $size} {incr j} {
            lappend wanted [list [expr {($j + 0.5) / $size}] [lsearch $names $group] [lindex $list $j]]
        }
    }
    if {[llength $wanted] != [llength $free]} {
        error "[llength $wanted] mirror pairs for [llength $free] free slots a half"
    }
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $wanted]] slot $free {
        lassign [lindex $item 2] left right
        dict set slots $left  $slot
        dict set slots $right [expr {$count - 1 - $slot}]
    }

    # summer block behind a dummy
    set dummies {}
    set total $count
    if {[dict exists $by_group S]} {
        lappend dummies $count
        set first [expr {$count + 1}]
        set size  0
        foreach chain [dict get $by_group S] {
            if {[llength $chain] % 2 != 0} {
                error "summer chain from [lindex $chain 0 1] has an odd unit count, which no mirror holds"
            }
            incr size [llength $chain]
        }
        set last [expr {$first + $size - 1}]
        set k 0
        foreach chain [dict get $by_group S] {
            set names_s [lmap link $chain {lindex $link 0}]
            set half [expr {[llength $names_s] / 2}]
            for {set i 0} {$i < $half} {incr i} {
                dict set slots [lindex $names_s $i] [expr {$first + $k}]
                dict set slots [lindex $names_s end-$i] [expr {$last - $k}]
                incr k
            }
        }
        set total [expr {$last + 1}]
    }
    return [list $slots $total $centres $dummies]
}

# ------------------------------------------------------------------------------
# Ends at the bottom or the top
# ------------------------------------------------------------------------------

# Each hub's side, bottom or top, or both; a unit has one end at each side.
# Hubs at the switches are held at the bottom, by the switch row, and every
# chain then fixes its far hub; a hub reached from both sides is drawn on
# both. A chain whose hubs are otherwise free puts its far hub at the top.
proc array::sides {chains fixed} {
    set side {}
    foreach net $fixed {
        dict set side $net bottom
    }
    set open $chains
    while {[llength $open] > 0} {
        set chosen -1
        set rank 4
        foreach chain $open index [lsearch -all $open *] {
            set first [lindex $chain 0 1]
            set last  [lindex $chain end 2]
            set known [expr {([dict exists $side $first] && [dict get $side $first] ne "both") ||
                             ([dict exists $side $last] && [dict get $side $last] ne "both")}]
            set any   [expr {[dict exists $side $first] || [dict exists $side $last]}]
            set this  [expr {$known ? 0 : ($any ? 1 : 2)}]
            if {$this < $rank} {
                set rank $this
                set chosen $index
            }
        }
        set chain [lindex $open $chosen]
        set open  [lreplace $open $chosen $chosen]
        set first [lindex $chain 0 1]
        set last  [lindex $chain end 2]
        set flip  [expr {[llength $chain] % 2 == 1}]
        if {[dict exists $side $last] && [dict get $side $last] ne "both"} {
            set end [dict get $side $last]
            set start [expr {$flip ? [array::other $end] : $end}]
        } elseif {[dict exists $side $first] && [dict get $side $first] ne "both"} {
            set start [dict get $side $first]
            set end [expr {$flip ? [array::other $start] : $start}]
        } else {
            set end top
            set start [expr {$flip ? [array::other $end] : $end}]
        }
        array::claim side $first $start
        array::claim side $last $end
    }
    return $side
}

proc array::other {side} {
    return [expr {$side eq "bottom" ? "top" : "bottom"}]
}

proc array::claim {sideVar net wanted} {
    upvar 1 $sideVar side
    if {![dict exists $side $net]} {
        dict set side $net $wanted
    } elseif {[dict get $side $net] ne $wanted} {
        dict set side $net both
    }
}

# Each unit's bottom and top nets, from its chain and the hubs' sides.
proc array::ends {chains side} {
    set ends {}
    foreach chain $chains {
        set first [lindex $chain 0 1]
        set last  [lindex $chain end 2]
        set flip  [expr {[llength $chain] % 2 == 1}]
        if {[dict get $side $last] ne "both"} {
            set at [dict get $side $last]
            set at [expr {$flip ? [array::other $at] : $at}]
        } elseif {[dict get $side $first] ne "both"} {
            set at [dict get $side $first]
        } else {
            set at top
        }
        foreach link $chain {
            lassign $link name from to
            if {$at eq "bottom"} {
                dict set ends $name [list $from $to]
            } else {
                dict set ends $name [list $to $from]
            }
            set at [array::other $at]
        }
    }
    return $ends
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------

# Tracks by the left-edge rule: each net's span, from its pins and exits,
# goes on the first track whose last span ends far enough left. Returns
# net to track index, 0 beside the units, and the track count.
proc array::tracks {spans} {
    variable track_margin
    variable track_gap
    set order {}
    dict for {net xs} $spans {
        lappend order [list [expr {[tcl::mathfunc::min {*}$xs] - $track_margin}] \
                            [expr {[tcl::mathfunc::max {*}$xs] + $track_margin}] $net]
    }
    set ends   {}
    set result {}
    foreach item [lsort -real -index 0 [lsort -index 2 $order]] {
        lassign $item low high net
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $track_gap > $low} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        dict set result $net [list $index $low $high]
    }
    return [list $result [llength $ends]]
}
