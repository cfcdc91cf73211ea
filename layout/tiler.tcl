# ==============================================================================
# tiler.tcl  Block tiler shared by the amplifier layouts
# ==============================================================================

namespace eval tiler {
    variable root [file normalize [file join [file dirname [info script]] ..]]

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
    variable column_gap    1.00
    variable column_end    0.30
    variable label_room    1.00
    variable strap_width   0.40

    # nets
    variable rail   {nmos VSS pmos VDD}
    variable ground VSS
    variable power  VDD
}

source [file join $tiler::root omegm params.tcl]
source [file join $tiler::root layout leaf.tcl]
source [file join $tiler::root layout leaf_mos.tcl]
source [file join $tiler::root layout leaf_tap.tcl]

# ------------------------------------------------------------------------------
# Fingers of each row
# ------------------------------------------------------------------------------

proc tiler::device_finger {devices name} {
    set device  [dict get $devices $name]
    set fingers [dict get $device nf]
    dict create device $name g [dict get $device g] s [dict get $device s] d [dict get $device d] \
        w [leaf::snap [expr {double([dict get $device w]) / $fingers}]] l [dict get $device l] dummy 0
}

proc tiler::dummy_finger {finger net} {
    dict create device dummy g $net s $net d $net w [dict get $finger w] l [dict get $finger l] dummy 1
}

# ABBA side order
proc tiler::abba {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [string index "0110" [expr {$i % 4}]]
    }
    return $order
}

proc tiler::check_device {devices name kind} {
    if {![dict exists $devices $name]} {
        error "device $name of the floor plan is not in the params file"
    }
    if {[dict get $devices $name kind] ne $kind} {
        error "device $name is [dict get $devices $name kind], placed in a $kind row"
    }
}

# Matched pair rows, each as fingers and the nets whose tracks are kept
# apart: the two drains, where the options ask for it.
proc tiler::pair_rows {devices names options rail} {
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
    set units [list [tiler::device_finger $devices $first] [tiler::device_finger $devices $second]]

    # upper split row swapped
    if {"split" in $options && $count % 4 == 0} {
        set orders [list [tiler::abba $count] [lmap side [tiler::abba $count] {expr {1 - $side}}]]
    } else {
        set orders [list [tiler::abba [expr {2 * $count}]]]
    }

    set apart {}
    if {"apart" in $options} {
        set apart [list [dict get $devices $first d] [dict get $devices $second d]]
    }
    foreach option $options {
        if {$option ni {dummies split apart}} {
            error "pair $first $second has unknown option '$option'"
        }
    }

    set result {}
    foreach order $orders {
        set fingers [lmap side $order {lindex $units $side}]
        if {"dummies" in $options} {
            set dummy   [tiler::dummy_finger [lindex $units 0] $rail]
            set fingers [concat [list $dummy] $fingers [list $dummy]]
        }
        lappend result [list $fingers $apart]
    }
    return $result
}

# rows of one plan entry, as fingers and nets kept apart
proc tiler::plan_row {devices kind groups rail rest} {
    set rows    {}
    set fingers {}
    set apart   {}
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
                    tiler::check_device $devices $name $kind
                }
                set pair [tiler::pair_rows $devices $names [lrange $group 3 end] $rail]
                lappend fingers {*}[lindex $pair 0 0]
                if {$apart eq ""} {
                    set apart [lindex $pair 0 1]
                }
                lappend rows {*}[lrange $pair 1 end]
                continue
            }
            default {
                error "unknown group kind '[lindex $group 0]'"
            }
        }
        foreach name $names {
            tiler::check_device $devices $name $kind
            lappend fingers {*}[lrepeat [dict get $devices $name nf] [tiler::device_finger $devices $name]]
        }
    }
    if {[llength $fingers] > 0} {
        set rows [linsert $rows 0 [list $fingers $apart]]
    }
    return $rows
}

# Rows as kind, fingers, width and nets kept apart; a tie row has no fingers.
# The devices that the block places beside the rows are named in claimed.
proc tiler::plan {devices rows claimed} {
    variable rail

    # devices named in the floor plan, the rest by kind
    set named      {}
    set order      {}
    set rest_kinds {}
    foreach row $rows {
        set kind [lindex $row 0]
        if {$kind ni {nmos pmos tie}} {
            error "floor plan row of unknown kind '$kind'"
        }
        lappend order $kind
        foreach group [lrange $row 1 end] {
            switch -- [lindex $group 0] {
                single { lappend named {*}[lrange $group 1 end] }
                pair   { lappend named {*}[lrange $group 1 2] }
                rest   { lappend rest_kinds $kind }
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
        set kind [dict get $device kind]
        if {$name in $named || $name in $claimed} {
            continue
        }
        if {$kind ni {nmos pmos}} {
            error "device $name ($kind) has no place in the floor plan"
        }
        if {$kind ni $rest_kinds} {
            error "device $name ($kind) has no place in the floor plan, which has no $kind row with a rest group"
        }
        dict lappend rest $kind $name
    }

    set plans {}
    foreach row $rows {
        set kind [lindex $row 0]
        if {$kind eq "tie"} {
            lappend plans [list tie {} 0 {}]
            continue
        }
        foreach item [tiler::plan_row $devices $kind [lrange $row 1 end] [dict get $rail $kind] $rest] {
            lassign $item fingers apart
            lappend plans [list $kind $fingers [leaf::row_width $fingers] $apart]
        }
    }
    return $plans
}

# ------------------------------------------------------------------------------
# Rows, ties and well
# ------------------------------------------------------------------------------

# rows about one axis
proc tiler::place_rows {plans widest} {
    variable row_gap
    variable tie_height
    variable tie_gap
    variable well_margin
    variable well_to_tie

    set tracks {}
    set ptap_y {}
    set ntap_y {}
    set well_y {}
    set tie_y  {}
    set y      0
    foreach plan $plans {
        lassign $plan kind fingers width apart

        # substrate tie between NMOS rows, well tie between PMOS rows
        if {$kind eq "tie"} {
            set tie [leaf::snap [expr {$y - $row_gap + $tie_gap}]]
            if {$well_y eq ""} {
                lappend tie_y $tie
            } else {
                lappend ntap_y $tie
            }
            set y [leaf::snap [expr {$tie + $tie_height + $tie_gap}]]
            continue
        }

        # substrate tie, then the well with its lower tie
        if {$kind eq "pmos" && $well_y eq ""} {
            set ptap_y [leaf::snap [expr {$y - $row_gap + $tie_gap}]]
            set well_y [leaf::snap [expr {$ptap_y + $tie_height + $well_to_tie}]]
            lappend ntap_y [leaf::snap [expr {$well_y + $well_margin}]]
            set y [leaf::snap [expr {[lindex $ntap_y end] + $tie_height + $tie_gap}]]
        }

        set x [leaf::snap [expr {($widest - $width) / 2.0}]]
        set result [leaf::finger_row $kind $x $y $fingers $apart]
        lappend tracks {*}[dict get $result tracks]
        set y [leaf::snap [expr {[dict get $result y2] + $row_gap}]]
    }
    if {$well_y eq ""} {
        error "the floor plan has no PMOS row"
    }
    lappend ntap_y [leaf::snap [expr {$y - $row_gap + $tie_gap}]]
    set well_top [leaf::snap [expr {[lindex $ntap_y end] + $tie_height + $well_margin}]]
    return [dict create tracks $tracks ptap_y $ptap_y ntap_y $ntap_y tie_y $tie_y well_y $well_y well_top $well_top]
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

# Columns stand over the rows, the ground leftmost and the supply rightmost,
# and widen the block only when the rows are too narrow to hold them. Spread
# columns share the width evenly; near columns stand where their net's tracks
# need the least Metal2 to reach them, at least column_gap apart.
proc tiler::plan_columns {tracks ports widest placement} {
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
    switch -- $placement {
        spread { return [tiler::spread_columns $nets $widths $total $widest] }
        near   { return [tiler::near_columns $nets $widths $tracks $widest] }
        default { error "unknown column placement '$placement'" }
    }
}

proc tiler::spread_columns {nets widths total widest} {
    variable column_space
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

# The x that needs the least Metal2 to reach every span low to high: the
# cost is convex, so the best span ends bound the best range.
proc tiler::best_x {spans} {
    set ends [lsort -real [concat {*}$spans]]
    set best {}
    foreach x $ends {
        set cost 0.0
        foreach span $spans {
            lassign $span low high
            set cost [expr {$cost + max(0.0, $low - $x, $x - $high)}]
        }
        lappend best [list $cost $x]
    }
    set least  [lindex [lsort -real -index 0 $best] 0 0]
    set chosen {}
    foreach item $best {
        if {[lindex $item 0] <= $least + 1e-9} {
            lappend chosen [lindex $item 1]
        }
    }
    return [expr {([tcl::mathfunc::min {*}$chosen] + [tcl::mathfunc::max {*}$chosen]) / 2.0}]
}

# columns as net and centre, each at least column_gap right of the last
proc tiler::push_right {places widths low} {
    variable column_gap
    set result {}
    set edge   $low
    foreach item $places {
        lassign $item net x
        set half [expr {[dict get $widths $net] / 2.0}]
        set x    [expr {max($x, $edge + $half)}]
        lappend result [list $net $x]
        set edge [expr {$x + $half + $column_gap}]
    }
    return $result
}

proc tiler::right_edge {places widths} {
    if {[llength $places] == 0} {
        return 0.0
    }
    lassign [lindex $places end] net x
    return [expr {$x + [dict get $widths $net] / 2.0}]
}

proc tiler::near_columns {nets widths tracks widest} {
    variable column_space
    variable column_gap

    # wanted places, supplies at the ends
    set ground  [lindex $nets 0]
    set power   [lindex $nets end]
    set signals [lrange $nets 1 end-1]
    set wanted  {}
    foreach net $signals {
        set spans {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net} {
                lappend spans [lrange $track 3 4]
            }
        }
        lappend wanted [list $net [expr {[llength $spans] > 0 ? [tiler::best_x $spans] : $widest / 2.0}]]
    }
    set wanted [lsort -real -index 1 $wanted]

    # Pushed right past each other, back left inside the supply when they
    # overrun it, and right again when they then overrun the ground, which
    # widens the block.
    set low    [expr {$column_space + [dict get $widths $ground] + $column_gap}]
    set high   [expr {$widest - $column_space - [dict get $widths $power] - $column_gap}]
    set places [tiler::push_right $wanted $widths $low]
    if {[tiler::right_edge $places $widths] > $high} {
        set edge $high
        for {set i [expr {[llength $places] - 1}]} {$i >= 0} {incr i -1} {
            lassign [lindex $places $i] net x
            set half [expr {[dict get $widths $net] / 2.0}]
            set x    [expr {min($x, $edge - $half)}]
            lset places $i [list $net $x]
            set edge [expr {$x - $half - $column_gap}]
        }
        set places [tiler::push_right $places $widths $low]
    }

    set columns {}
    set half [expr {[dict get $widths $ground] / 2.0}]
    dict set columns $ground [list [leaf::snap [expr {$column_space + $half}]] [dict get $widths $ground]]
    foreach item $places {
        lassign $item net x
        dict set columns $net [list [leaf::snap $x] [dict get $widths $net]]
    }
    set half [expr {[dict get $widths $power] / 2.0}]
    set x    [expr {max($high, [tiler::right_edge $places $widths]) + $column_gap + $half}]
    dict set columns $power [list [leaf::snap $x] [dict get $widths $power]]
    return [list $columns [leaf::snap [expr {max($widest, $x + $half + $column_space)}]]]
}

# tracks onto columns
proc tiler::join_tracks {tracks columns} {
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
proc tiler::join_rails {columns rails vias} {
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

# A Metal4 strap at y from a net's column to x, on a Via3 at the column;
# returns y for the column's via list.
proc tiler::strap {columns net y x} {
    variable strap_width
    if {![dict exists $columns $net]} {
        error "net $net has no column to strap to"
    }
    lassign [dict get $columns $net] middle column
    set half     [expr {$column / 2.0}]
    set via_half [expr {$half - $leaf::via_endline}]
    set width    [expr {$strap_width / 2.0}]
    leaf::rect metal4 [expr {min($x, $middle - $half)}] [expr {$y - $width}] \
                      [expr {max($x, $middle + $half)}] [expr {$y + $width}]
    leaf::via_stack [expr {$middle - $via_half}] [expr {$y - $via_half}] \
                    [expr {$middle + $via_half}] [expr {$y + $via_half}] 3 4
    return $y
}

# A column's ends pass its outer vias; a port label goes in the longest
# stretch between vias, or in room added above a lone via. An inner net gets
# a plain label in that stretch, so that a reader of the GDS can name it.
proc tiler::draw_columns {columns vias ports ring_bottom ring_top} {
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
            tiler::net_label $net $middle [leaf::snap $label_y]
        }
    }
}

# A point label, because Magic writes a label's area to the text layer.
proc tiler::net_label {net x y {layer metal3}} {
    box values [leaf::internal $x] [leaf::internal $y] [leaf::internal $x] [leaf::internal $y]
    label $net c $layer
}

# ------------------------------------------------------------------------------
# Ties, well and guard ring
# ------------------------------------------------------------------------------

# Substrate and well ties across the well's width, the well, and the guard
# ring at left bottom right top, each joined to its supply column; returns
# the vias with the rails added.
proc tiler::frame {placed columns vias well_left well_right ring} {
    variable tie_height
    variable tie_inset
    variable ring_width
    variable power
    variable ground

    lassign $ring left ring_bottom right ring_top
    set tie_left  [leaf::snap [expr {$well_left + $tie_inset}]]
    set tie_right [leaf::snap [expr {$well_right - $tie_inset}]]
    set rails {}
    foreach y [concat [list [dict get $placed ptap_y]] [dict get $placed tie_y]] {
        leaf::tie_strip nmos $tie_left $y $tie_right [expr {$y + $tie_height}]
        lappend rails $ground [expr {$y + $tie_height / 2.0}] $tie_height
    }
    leaf::nwell $well_left [dict get $placed well_y] $well_right [dict get $placed well_top]
    foreach y [dict get $placed ntap_y] {
        leaf::tie_strip pmos $tie_left $y $tie_right [expr {$y + $tie_height}]
        lappend rails $power [expr {$y + $tie_height / 2.0}] $tie_height
    }
    leaf::guard_ring $left $ring_bottom $right $ring_top $ring_width
    lappend rails $ground [expr {$ring_bottom + $ring_width / 2.0}] $ring_width \
                  $ground [expr {$ring_top - $ring_width / 2.0}] $ring_width
    return [tiler::join_rails $columns $rails $vias]
}

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------

# The groups go under build/ for layout/centroid.py, which finds each side's
# fingers in the GDS itself.
proc tiler::write_groups {path block rows script} {
    set handle [open $path w]
    puts $handle "# Matched groups of $block, written by $script"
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

# Devices beside the rows are drawn by the command beside, called first as
# 'claim DEVICES', which returns the names of the devices it places, and then
# as 'draw DEVICES COLUMNS VIAS X Y1 Y2' with the free area right of x and
# the rows' span y1 to y2. That call returns the box it takes, clearance
# included, as x2 y1 y2, and vias, the strap ends on each column.
proc tiler::build {script params_file rows beside placement} {
    variable root
    variable well_margin
    variable well_to_tie
    variable ring_width

    set params  [omegm::params::read [file join $root $params_file]]
    dict for {name instance} [dict get $params instances] {
        error "$params_file:[dict get $instance line]: instance $name places block [dict get $instance block],\
            and the tiler draws devices only"
    }
    set block   [dict get $params block]
    set ports   [dict get $params ports]
    set devices [dict get $params devices]
    set claimed {}
    if {$beside ne ""} {
        set claimed [{*}$beside claim $devices]
    }
    set plans  [tiler::plan $devices $rows $claimed]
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
    set placed [tiler::place_rows $plans $widest]
    set tracks [dict get $placed tracks]
    lassign [tiler::plan_columns $tracks $ports $widest $placement] columns inner_right
    set vias [tiler::join_tracks $tracks $columns]

    # extents
    set well_left    [leaf::snap [expr {-$well_margin}]]
    set well_right   [leaf::snap [expr {$inner_right + $well_margin}]]
    set inside_right [expr {$well_right + $well_to_tie}]
    set inside_low   [expr {-$well_to_tie}]
    set inside_high  [expr {[dict get $placed well_top] + $well_to_tie}]

    # devices beside the rows
    if {$beside ne ""} {
        set taken [{*}$beside draw $devices $columns $vias $inside_right $inside_low $inside_high]
        set inside_right [expr {max($inside_right, [dict get $taken x2])}]
        set inside_low   [expr {min($inside_low, [dict get $taken y1])}]
        set inside_high  [expr {max($inside_high, [dict get $taken y2])}]
        dict for {net centres} [dict get $taken vias] {
            dict lappend vias $net {*}$centres
        }
    }
    set left        [leaf::snap [expr {$well_left - $well_to_tie - $ring_width}]]
    set right       [leaf::snap [expr {$inside_right + $ring_width}]]
    set ring_bottom [leaf::snap [expr {$inside_low - $ring_width}]]
    set ring_top    [leaf::snap [expr {$inside_high + $ring_width}]]

    set vias [tiler::frame $placed $columns $vias $well_left $well_right [list $left $ring_bottom $right $ring_top]]

    tiler::draw_columns $columns $vias $ports $ring_bottom $ring_top

    select top cell
    puts [format "layout of %s: %.3f x %.3f um" $block [expr {$right - $left}] [expr {$ring_top - $ring_bottom}]]
    tiler::write_groups [file join $groups_dir $block.groups] $block $rows $script
    gds write [file join $gds_dir $block.gds]
    save
}

# Options: -beside COMMAND for devices beside the rows, -columns spread or
# near. Magic stays up after a script error, so the error ends it with a
# failing status; the script names the block's entry point in the message.
proc tiler::run {script params_file rows args} {
    if {[catch {
        set options [tiler::options $args]
        tiler::build $script $params_file $rows [dict get $options -beside] [dict get $options -columns]
    } message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
    quit -noprompt
}

proc tiler::options {words} {
    set options {-beside {} -columns spread}
    if {[llength $words] % 2 != 0} {
        error "odd tiler option list '$words'"
    }
    foreach {key value} $words {
        if {![dict exists $options $key]} {
            error "unknown tiler option '$key'"
        }
        dict set options $key $value
    }
    return $options
}
