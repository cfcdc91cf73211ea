# ==============================================================================
# ota.tcl  Tiler of the folded-cascode OTA layout
# ==============================================================================

namespace eval ota {
    variable root [file normalize [file join [file dirname [info script]] .. .. ..]]

    # Rows from the bottom, NMOS below the well. Pairs interleave ABBA, which
    # needs an even finger count a side; a split pair takes two rows, the
    # upper one BAAB, when each side has a multiple of four fingers. The rest
    # group takes every device of the row's kind named nowhere else, so a new
    # bias device needs no edit here.
    variable rows {
        {nmos {rest}}
        {nmos {pair M1 M2 dummies split}}
        {nmos {pair M7 M8}}
        {nmos {pair M5 M6}}
        {pmos {pair M3 M4} {rest}}
        {pmos {pair M10 M11}}
    }

    # spacings, um
    variable row_gap       0.60
    variable tie_height    0.60
    variable tie_gap       0.60
    variable tie_inset     0.30
    variable well_margin   0.60
    variable well_to_tie   0.80
    variable ring_width    0.60
    variable signal_column 0.30
    variable supply_column 1.00
    variable column_space  0.30
    variable column_end    0.30
    variable label_room    1.00

    # nets
    variable rail   {nmos VSS pmos VDD}
    variable ground VSS
    variable power  VDD
}

source [file join $ota::root omegm params.tcl]
source [file join $ota::root layout leaf.tcl]
source [file join $ota::root layout leaf_mos.tcl]
source [file join $ota::root layout leaf_tap.tcl]

# ------------------------------------------------------------------------------
# Fingers of each row
# ------------------------------------------------------------------------------

proc ota::device_finger {devices name} {
    set device  [dict get $devices $name]
    set fingers [dict get $device nf]
    dict create device $name g [dict get $device g] s [dict get $device s] d [dict get $device d] \
        w [leaf::snap [expr {double([dict get $device w]) / $fingers}]] l [dict get $device l] dummy 0
}

proc ota::dummy_finger {finger net} {
    dict create device dummy g $net s $net d $net w [dict get $finger w] l [dict get $finger l] dummy 1
}

# ABBA side order
proc ota::abba {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [string index "0110" [expr {$i % 4}]]
    }
    return $order
}

proc ota::check_device {devices name kind} {
    if {![dict exists $devices $name]} {
        error "device $name of the floor plan is not in the params file"
    }
    if {[dict get $devices $name kind] ne $kind} {
        error "device $name is [dict get $devices $name kind], placed in a $kind row"
    }
}

# matched pair rows
proc ota::pair_rows {devices names options rail} {
    lassign $names first second
    set count [dict get $devices $first nf]
    if {[dict get $devices $second nf] != $count} {
        error "pair $first $second has unequal finger counts"
    }
    if {[dict get $devices $first w] != [dict get $devices $second w] ||
        [dict get $devices $first l] != [dict get $devices $second l]} {
        error "pair $first $second has unequal sizes"
    }
    # no single row of an odd count a side shares one centroid
    if {$count % 2 != 0} {
        error "pair $first $second has $count fingers a side; a matched pair needs an even count"
    }
    set units [list [ota::device_finger $devices $first] [ota::device_finger $devices $second]]

    # upper split row swapped
    if {"split" in $options && $count % 4 == 0} {
        set orders [list [ota::abba $count] [lmap side [ota::abba $count] {expr {1 - $side}}]]
    } else {
        set orders [list [ota::abba [expr {2 * $count}]]]
    }

    set result {}
    foreach order $orders {
        set fingers [lmap side $order {lindex $units $side}]
        if {"dummies" in $options} {
            set dummy   [ota::dummy_finger [lindex $units 0] $rail]
            set fingers [concat [list $dummy] $fingers [list $dummy]]
        }
        lappend result $fingers
    }
    return $result
}

# rows of one plan entry
proc ota::plan_row {devices kind groups rail rest} {
    set rows    {}
    set fingers {}
    foreach group $groups {
        switch -- [lindex $group 0] {
            single {
                set names [lrange $group 1 end]
            }
            rest {
                set names [dict get $rest $kind]
            }
            pair {
                set names [lrange $group 1 2]
                foreach name $names {
                    ota::check_device $devices $name $kind
                }
                set pair [ota::pair_rows $devices $names [lrange $group 3 end] $rail]
                lappend fingers {*}[lindex $pair 0]
                lappend rows {*}[lrange $pair 1 end]
                continue
            }
            default {
                error "unknown group kind '[lindex $group 0]'"
            }
        }
        foreach name $names {
            ota::check_device $devices $name $kind
            lappend fingers {*}[lrepeat [dict get $devices $name nf] [ota::device_finger $devices $name]]
        }
    }
    if {[llength $fingers] > 0} {
        set rows [linsert $rows 0 $fingers]
    }
    return $rows
}

# rows as kind, fingers, width
proc ota::plan {devices} {
    variable rows
    variable rail

    # devices named in the floor plan, the rest by kind
    set named {}
    set order {}
    foreach row $rows {
        lappend order [lindex $row 0]
        foreach group [lrange $row 1 end] {
            switch -- [lindex $group 0] {
                single { lappend named {*}[lrange $group 1 end] }
                pair   { lappend named {*}[lrange $group 1 2] }
            }
        }
    }
    if {[lsort -unique $named] ne [lsort $named]} {
        error "the floor plan names a device twice"
    }
    if {[string first "pmos nmos" $order] >= 0} {
        error "the floor plan puts an NMOS row above the well"
    }
    set rest {nmos {} pmos {}}
    dict for {name device} $devices {
        if {$name ni $named} {
            dict lappend rest [dict get $device kind] $name
        }
    }

    set plans {}
    foreach row $rows {
        set kind [lindex $row 0]
        foreach fingers [ota::plan_row $devices $kind [lrange $row 1 end] [dict get $rail $kind] $rest] {
            lappend plans [list $kind $fingers [leaf::row_width $fingers]]
        }
    }
    return $plans
}

# ------------------------------------------------------------------------------
# Rows, ties and well
# ------------------------------------------------------------------------------

# rows about one axis
proc ota::place_rows {plans widest} {
    variable row_gap
    variable tie_height
    variable tie_gap
    variable well_margin
    variable well_to_tie

    set tracks {}
    set ptap_y {}
    set ntap_y {}
    set well_y {}
    set y      0
    foreach plan $plans {
        lassign $plan kind fingers width

        # substrate tie, then the well with its lower tie
        if {$kind eq "pmos" && $well_y eq ""} {
            set ptap_y [leaf::snap [expr {$y - $row_gap + $tie_gap}]]
            set well_y [leaf::snap [expr {$ptap_y + $tie_height + $well_to_tie}]]
            lappend ntap_y [leaf::snap [expr {$well_y + $well_margin}]]
            set y [leaf::snap [expr {[lindex $ntap_y end] + $tie_height + $tie_gap}]]
        }

        set x [leaf::snap [expr {($widest - $width) / 2.0}]]
        set result [leaf::finger_row $kind $x $y $fingers]
        lappend tracks {*}[dict get $result tracks]
        set y [leaf::snap [expr {[dict get $result y2] + $row_gap}]]
    }
    if {$well_y eq ""} {
        error "the floor plan has no PMOS row"
    }
    lappend ntap_y [leaf::snap [expr {$y - $row_gap + $tie_gap}]]
    set well_top [leaf::snap [expr {[lindex $ntap_y end] + $tie_height + $well_margin}]]
    return [dict create tracks $tracks ptap_y $ptap_y ntap_y $ntap_y well_y $well_y well_top $well_top]
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

# Columns stand over the rows, spread evenly, and widen the block only when
# the rows are too narrow to hold them.
proc ota::plan_columns {tracks ports widest} {
    variable power
    variable ground
    variable signal_column
    variable supply_column
    variable column_space

    set nets [list $ground]
    foreach net $ports {
        if {$net ni [list $ground $power]} {
            lappend nets $net
        }
    }
    set count {}
    foreach track $tracks {
        dict incr count [lindex $track 0]
    }
    dict for {net number} $count {
        if {$number > 1 && $net ni $nets && $net ne $power} {
            lappend nets $net
        }
    }
    lappend nets $power

    set widths {}
    set total  0
    foreach net $nets {
        dict set widths $net [expr {$net in [list $power $ground] ? $supply_column : $signal_column}]
        set total [expr {$total + [dict get $widths $net]}]
    }
    set space [expr {max($column_space, double($widest - $total) / [llength $nets])}]

    set columns {}
    set x [expr {$space / 2.0}]
    foreach net $nets {
        set width [dict get $widths $net]
        dict set columns $net [list [leaf::snap [expr {$x + $width / 2.0}]] $width]
        set x [expr {$x + $width + $space}]
    }
    return [list $columns [leaf::snap [expr {max($widest, $x - $space / 2.0)}]]]
}

# tracks onto columns
proc ota::join_tracks {tracks columns} {
    set vias {}
    foreach track $tracks {
        lassign $track net centre width low high
        if {![dict exists $columns $net]} {
            continue
        }
        lassign [dict get $columns $net] middle column
        set half     [expr {$column / 2.0}]
        set via_half [expr {$half - $leaf::via_endline}]
        set via_h    [expr {max($leaf::via, $width - 2 * $leaf::via_endline) / 2.0}]
        leaf::rect metal2 [expr {min($low, $middle - $half)}] [expr {$centre - $width / 2.0}] \
                          [expr {max($high, $middle + $half)}] [expr {$centre + $width / 2.0}]
        leaf::via_stack [expr {$middle - $via_half}] [expr {$centre - $via_h}] \
                        [expr {$middle + $via_half}] [expr {$centre + $via_h}] 2 3
        dict lappend vias $net $centre
    }
    return $vias
}

# rails onto supply columns
proc ota::join_rails {columns rails vias} {
    foreach {net centre height} $rails {
        lassign [dict get $columns $net] middle column
        set via_half [expr {$column / 2.0 - $leaf::via_endline}]
        set via_h    [expr {$height / 2.0 - 2 * $leaf::via_endline}]
        leaf::via_stack [expr {$middle - $via_half}] [expr {$centre - $via_h}] \
                        [expr {$middle + $via_half}] [expr {$centre + $via_h}] 1 3
        dict lappend vias $net $centre
    }
    return $vias
}

# A column's ends pass its outer vias; a port label goes in the longest
# stretch between vias, or in room added above a lone via. An inner net gets
# a plain label in that stretch, so that a reader of the GDS can name it.
proc ota::draw_columns {columns vias ports ring_bottom ring_top} {
    variable column_end
    variable label_room
    variable ground
    variable power

    foreach net $ports {
        if {![dict exists $vias $net]} {
            error "port $net reaches no column"
        }
    }
    dict for {net centres} $vias {
        set centres [lsort -real $centres]
        lassign [dict get $columns $net] middle column
        set half   [expr {$column / 2.0}]
        set bottom [expr {[lindex $centres 0] - $column_end}]
        set top    [expr {[lindex $centres end] + $column_end}]
        if {$net eq $ground} {
            set bottom $ring_bottom
            set top    $ring_top
        }

        set label_y [lindex $centres 0]
        set gap     0
        foreach lower [lrange $centres 0 end-1] upper [lrange $centres 1 end] {
            if {$upper - $lower > $gap} {
                set gap     [expr {$upper - $lower}]
                set label_y [expr {($upper + $lower) / 2.0}]
            }
        }
        if {$net in $ports && $gap < $label_room} {
            set top     [expr {$top + $label_room}]
            set label_y [expr {$top - $label_room / 2.0}]
        }

        leaf::rect metal3 [expr {$middle - $half}] [leaf::snap $bottom] [expr {$middle + $half}] [leaf::snap $top]
        if {$net in $ports} {
            set use [expr {$net eq $ground ? "ground" : ($net eq $power ? "power" : "signal")}]
            leaf::port_label $net $middle [leaf::snap $label_y] metal3 $use
        } else {
            ota::net_label $net $middle [leaf::snap $label_y]
        }
    }
}

# A point label, because Magic writes a label's area to the text layer.
proc ota::net_label {net x y} {
    box values [leaf::internal $x] [leaf::internal $y] [leaf::internal $x] [leaf::internal $y]
    label $net c metal3
}

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------

# The groups go under build/ for layout/centroid.py, which finds each side's
# fingers in the GDS itself.
proc ota::write_groups {path block} {
    variable rows
    set handle [open $path w]
    puts $handle "# Matched groups of $block, written by designs/ota/layout/ota.tcl"
    puts $handle "block $block"
    foreach row $rows {
        foreach group [lrange $row 1 end] {
            if {[lindex $group 0] eq "pair"} {
                puts $handle "pair [lrange $group 1 2]"
            }
        }
    }
    close $handle
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc ota::main {} {
    variable root
    variable tie_height
    variable tie_inset
    variable well_margin
    variable well_to_tie
    variable ring_width
    variable power
    variable ground

    set params [omegm::params::read [file join $root designs ota ota.params.tcl]]
    set block  [dict get $params block]
    set ports  [dict get $params ports]
    set plans  [ota::plan [dict get $params devices]]
    set widest [tcl::mathfunc::max {*}[lmap plan $plans {lindex $plan 2}]]

    set mag_dir    [file join $root build mag]
    set gds_dir    [file join $root build gds]
    set groups_dir [file join $root build layout]
    file mkdir $mag_dir $gds_dir $groups_dir
    file delete -force [file join $mag_dir $block.mag] [file join $gds_dir $block.gds] \
        [file join $groups_dir $block.groups]
    leaf::init
    load $block
    cellname filepath $block $mag_dir

    # rows and columns
    set placed [ota::place_rows $plans $widest]
    set tracks [dict get $placed tracks]
    lassign [ota::plan_columns $tracks $ports $widest] columns inner_right
    set vias [ota::join_tracks $tracks $columns]

    # extents
    set well_left   [leaf::snap [expr {-$well_margin}]]
    set well_right  [leaf::snap [expr {$inner_right + $well_margin}]]
    set well_bottom [dict get $placed well_y]
    set well_top    [dict get $placed well_top]
    set left        [leaf::snap [expr {$well_left - $well_to_tie - $ring_width}]]
    set right       [leaf::snap [expr {$well_right + $well_to_tie + $ring_width}]]
    set ring_bottom [leaf::snap [expr {-$well_to_tie - $ring_width}]]
    set ring_top    [leaf::snap [expr {$well_top + $well_to_tie + $ring_width}]]

    # ties, well and guard ring
    set tie_left  [leaf::snap [expr {$well_left + $tie_inset}]]
    set tie_right [leaf::snap [expr {$well_right - $tie_inset}]]
    set ptap_y    [dict get $placed ptap_y]
    leaf::tie_strip nmos $tie_left $ptap_y $tie_right [expr {$ptap_y + $tie_height}]
    leaf::nwell $well_left $well_bottom $well_right $well_top
    set rails [list $ground [expr {$ptap_y + $tie_height / 2.0}] $tie_height]
    foreach y [dict get $placed ntap_y] {
        leaf::tie_strip pmos $tie_left $y $tie_right [expr {$y + $tie_height}]
        lappend rails $power [expr {$y + $tie_height / 2.0}] $tie_height
    }
    leaf::guard_ring $left $ring_bottom $right $ring_top $ring_width
    lappend rails $ground [expr {$ring_bottom + $ring_width / 2.0}] $ring_width \
                  $ground [expr {$ring_top - $ring_width / 2.0}] $ring_width
    set vias [ota::join_rails $columns $rails $vias]

    ota::draw_columns $columns $vias $ports $ring_bottom $ring_top

    select top cell
    puts [format "layout of %s: %.3f x %.3f um" $block [expr {$right - $left}] [expr {$ring_top - $ring_bottom}]]
    ota::write_groups [file join $groups_dir $block.groups] $block
    gds write [file join $gds_dir $block.gds]
    save
}

# Magic stays up after a script error, so the error ends it with a failing status.
if {[catch ota::main message]} {
    puts stderr "ota.tcl: $message"
    exit 1
}
quit -noprompt
