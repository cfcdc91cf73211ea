# ==============================================================================
# decay.tcl  Floor plan of the exponential-decay solver cell
# ==============================================================================

namespace eval decay {
    variable params_file designs/decay/decay.params.tcl
    variable amplifier   opamp

    # Every unit stands upright in one row, between dummies, with the switch
    # block, the integrator's capacitors, the integrator and the summer in a
    # column at its right. Nets of the row meet in horizontal channels above
    # and below it; those that leave the row rise on vertical trunks in the
    # gap between row and column.

    # buses of the column, um
    variable bus_width      0.40
    variable bus_pitch      1.00
    variable bus_margin     0.30
    variable stub_space     1.50
    variable plate_overlap  0.40
    variable top_overlap    0.50

    # trunks and gaps, um
    variable trunk_width    0.40
    variable trunk_pitch    1.40
    variable supply_width   1.00
    variable edge_gap       1.50
    variable block_gap      3.00
    variable cap_gap        3.00
    variable ring_clear     1.20
    variable ring_width     0.60
    variable label_inset    0.30
    variable converter_pad  0.60
    variable input_gap      3.00
}

source [file join [file dirname [info script]] .. .. .. layout tiler.tcl]
source [file join $tiler::root layout leaf_passive.tcl]
source [file join $tiler::root layout place.tcl]
source [file join [file dirname [info script]] array.tcl]

# ------------------------------------------------------------------------------
# Roles from the params
# ------------------------------------------------------------------------------

# The integrator is the amplifier whose inverting input the switches reach;
# the other is the summer. Its capacitors are those on that input, the
# summer's those on its own; any other capacitor bypasses a line of the row.
proc decay::roles {params} {
    variable amplifier
    set devices   [dict get $params devices]
    set instances [dict get $params instances]
    set channel   {}
    dict for {name device} $devices {
        if {[dict get $device kind] in {nmos pmos}} {
            lappend channel [dict get $device s] [dict get $device d]
        }
    }
    set integrator {}
    set summer     {}
    dict for {name instance} $instances {
        if {[dict get $instance block] ne $amplifier} {
            error "instance $name places [dict get $instance block]; the floor plan places $amplifier only"
        }
        if {[dict get $instance map INN] in $channel} {
            lappend integrator $name
        } else {
            lappend summer $name
        }
    }
    if {[llength $integrator] != 1 || [llength $summer] != 1} {
        error "the floor plan takes one integrator, whose INN the switches reach, and one summer;\
               the params give [llength $integrator] and [llength $summer]"
    }
    set vg [dict get $instances $integrator map INN]
    set sn [dict get $instances $summer map INN]
    set caps {integrator {} summer {} line {}}
    dict for {name device} $devices {
        if {[dict get $device kind] ne "cap"} {
            continue
        }
        set nets [list [dict get $device p] [dict get $device n]]
        if {$vg in $nets} {
            dict lappend caps integrator $name
        } elseif {$sn in $nets} {
            dict lappend caps summer $name
        } else {
            dict lappend caps line $name
        }
    }
    dict create integrator $integrator summer $summer vg $vg sn $sn caps $caps
}

# Nets that a transistor shares with anything outside the switch block
proc decay::switch_ports {params} {
    set inside  {}
    set outside [dict get $params ports]
    dict for {name device} [dict get $params devices] {
        if {[dict get $device kind] in {nmos pmos}} {
            lappend inside [dict get $device g] [dict get $device s] [dict get $device d]
        } else {
            lappend outside {*}[lmap key {p n} {dict get $device $key}]
        }
    }
    dict for {name instance} [dict get $params instances] {
        lappend outside {*}[dict values [dict get $instance map]]
    }
    set result {}
    foreach net [lsort -unique $inside] {
        if {$net in $outside && $net ni {VDD VSS}} {
            lappend result $net
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------

proc decay::square {layer x y size} {
    set half [expr {$size / 2.0}]
    leaf::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc decay::vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    leaf::rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc decay::horizontal {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    leaf::rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# A Metal4 bus track spanning its connections
proc decay::bus {net y xs} {
    variable bus_width
    variable bus_margin
    set low  [leaf::snap [expr {[tcl::mathfunc::min {*}$xs] - $bus_margin}]]
    set high [leaf::snap [expr {[tcl::mathfunc::max {*}$xs] + $bus_margin}]]
    decay::horizontal metal4 $y $low $high $bus_width
    tiler::net_label $net [leaf::snap [expr {$low + 0.05}]] $y metal4
}

# A Metal5 tab from a bus down or up onto a bottom plate
proc decay::tab {x y_bus y_plate} {
    decay::square via4 $x $y_bus $place::escape_via
    decay::vertical metal5 $x [expr {$y_bus + ($y_plate > $y_bus ? -0.2 : 0.2)}] $y_plate $place::escape_width
}

# A TopMetal1 strap from a bus down or up onto a top plate
proc decay::top_stub {x y_bus y_plate} {
    decay::square via4 $x $y_bus $place::escape_via
    leaf::top_via $x $y_bus
    decay::vertical metal6 $x $y_bus $y_plate $leaf::top_metal_pad
}

# Metal4 down to Metal1, on a ring or a rail
proc decay::down_to_metal1 {x y} {
    set half [expr {$leaf::stack_via / 2.0}]
    leaf::via_stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] 1 4
}

# The x in low to high nearest wanted that keeps stub_space from every x used
proc decay::free_x {low high wanted used} {
    variable stub_space
    set best {}
    for {set x [leaf::snap $low]} {$x <= $high + 1e-9} {set x [leaf::snap [expr {$x + 0.05}]]} {
        set clear 1
        foreach other $used {
            if {abs($x - $other) < $stub_space - 1e-9} {
                set clear 0
                break
            }
        }
        if {$clear && ($best eq "" || abs($x - $wanted) < abs($best - $wanted))} {
            set best $x
        }
    }
    if {$best eq ""} {
        error "no room for a stub between $low and $high um"
    }
    return $best
}

# ------------------------------------------------------------------------------
# Switch block
# ------------------------------------------------------------------------------

# Rows from the bottom: the bank switches' NMOS, a substrate tie, the trim
# switches and word inverters in NMOS and PMOS, and the bank switches' PMOS,
# so that both halves of every bank switch lie at the block's edges. The
# input's switches stand at one end of their rows, because an input switch
# that is off carries the input's step up to its drain. Drawn at the
# origin; returns the rows' placement, columns, vias and extents.
proc decay::switch_block {params vg claimed input_nets} {
    set devices [dict get $params devices]
    set nmos {}
    set pmos {}
    set input {}
    dict for {name device} $devices {
        set kind [dict get $device kind]
        if {$kind ni {nmos pmos}} {
            continue
        }
        set ends [list [dict get $device s] [dict get $device d]]
        if {$vg ni $ends} {
            continue
        }
        if {[lsearch -all -inline -not -exact $ends $vg] in $input_nets} {
            lappend input $name
        } else {
            lappend $kind $name
        }
    }
    foreach name $input {
        lappend [dict get $devices $name kind] $name
    }
    if {[llength $nmos] == 0 || [llength $pmos] == 0} {
        error "no transistor of a switch reaches $vg"
    }
    set rows [list [list nmos [concat single $nmos]] {tie} {nmos {rest}} {pmos {rest}} [list pmos [concat single $pmos]]]
    set plans  [tiler::plan $devices $rows $claimed]
    set widest [tcl::mathfunc::max {*}[lmap plan $plans {lindex $plan 2}]]

    set placed [tiler::place_rows $plans $widest]
    set tracks [dict get $placed tracks]
    lassign [tiler::plan_columns $tracks [decay::switch_ports $params] $widest near] columns inner_right

    # Where a column of the input's switch nodes stands beside one of the
    # virtual ground's side, the columns from there on move right by
    # input_gap, which cuts their coupling over the block's height.
    set order [lsort -real -index 1 [lmap net [dict keys $columns] {list $net [lindex [dict get $columns $net] 0]}]]
    set shift 0.0
    set previous ""
    foreach item $order {
        set net [lindex $item 0]
        if {$previous ne "" && ([decay::side $previous $input_nets $vg] * [decay::side $net $input_nets $vg]) < 0} {
            set shift [expr {$shift + $decay::input_gap}]
        }
        lassign [dict get $columns $net] x width
        dict set columns $net [list [leaf::snap [expr {$x + $shift}]] $width]
        set previous $net
    }
    set inner_right [leaf::snap [expr {$inner_right + $shift}]]
    set vias [tiler::join_tracks $tracks $columns]

    set well_left  [leaf::snap [expr {-$tiler::well_margin}]]
    set well_right [leaf::snap [expr {$inner_right + $tiler::well_margin}]]
    set left   [leaf::snap [expr {$well_left - $tiler::well_to_tie - $tiler::ring_width}]]
    set right  [leaf::snap [expr {$well_right + $tiler::well_to_tie + $tiler::ring_width}]]
    set bottom [leaf::snap [expr {-$tiler::well_to_tie - $tiler::ring_width}]]
    set top    [leaf::snap [expr {[dict get $placed well_top] + $tiler::well_to_tie + $tiler::ring_width}]]
    set vias   [tiler::frame $placed $columns $vias $well_left $well_right [list $left $bottom $right $top]]
    dict create columns $columns vias $vias box [list $left $bottom $right $top]
}

# A switch block net's side: -1 for the input's switch nodes, 1 for the
# virtual ground and the nodes that sit at it through a switch that is on,
# 0 for the rest
proc decay::side {net input_nets vg} {
    if {$net in $input_nets} {
        return -1
    }
    if {$net eq $vg || [regexp {^(AS|US|TS)} $net]} {
        return 1
    }
    return 0
}

# Columns over their vias and out to where they leave the block; a column
# net that is a port gets its label where the column meets the cell's edge.
proc decay::switch_columns {block exits ports ground} {
    lassign [dict get $block box] - ring_bottom - ring_top
    dict for {net centres} [dict get $block vias] {
        lassign [dict get $block columns $net] middle width
        set low  [expr {[tcl::mathfunc::min {*}$centres] - $tiler::column_end}]
        set high [expr {[tcl::mathfunc::max {*}$centres] + $tiler::column_end}]
        if {$net eq $ground} {
            set low  $ring_bottom
            set high $ring_top
        }
        if {[dict exists $exits $net]} {
            foreach y [dict get $exits $net] {
                set low  [expr {min($low, $y - $tiler::column_end)}]
                set high [expr {max($high, $y + $tiler::column_end)}]
            }
        }
        decay::vertical metal3 $middle [leaf::snap $low] [leaf::snap $high] $width
        if {$net ni $ports} {
            tiler::net_label $net $middle [leaf::snap [expr {([lindex $centres 0] + [lindex $centres end]) / 2.0}]]
        }
    }
}

# ------------------------------------------------------------------------------
# Channels of the row
# ------------------------------------------------------------------------------

# Each net of a channel: its pins' x, and where it leaves: to the left edge
# (a port's label), to the join on the left (a net on both sides with no
# trunk), to its trunk, or to the converter onto Metal4 (a switch or a line
# bypass net). Returns net to a dict of pins and exits.
proc decay::channel_nets {ends side unit_x params trunks line_nets} {
    set index [expr {$side eq "bottom" ? 0 : 1}]
    set nets  {}
    dict for {name pair} $ends {
        set net [lindex $pair $index]
        dict lappend nets $net [dict get $unit_x $name]
    }
    set result {}
    dict for {net xs} $nets {
        set exits {}
        if {$net in [dict get $params ports]} {
            lappend exits left
        }
        if {$net in $trunks} {
            lappend exits trunk
        }
        if {$net in $line_nets && $side eq "bottom" && $net ni $trunks} {
            lappend exits convert
        }
        dict set result $net [dict create pins $xs exits $exits]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

proc decay::main {} {
    variable params_file
    variable amplifier
    variable bus_pitch
    variable trunk_width
    variable trunk_pitch
    variable supply_width
    variable edge_gap
    variable block_gap
    variable cap_gap
    variable ring_clear
    variable ring_width
    variable label_inset
    variable converter_pad
    variable plate_overlap
    variable top_overlap

    set root    $tiler::root
    set params  [omegm::params::read [file join $root $params_file]]
    set block   [dict get $params block]
    set ports   [dict get $params ports]
    set devices [dict get $params devices]
    set roles   [decay::roles $params]
    set vg      [dict get $roles vg]
    set sn      [dict get $roles sn]
    set int_name [dict get $roles integrator]
    set sum_name [dict get $roles summer]
    set instances [dict get $params instances]
    set mos {}
    dict for {name device} $devices {
        if {[dict get $device kind] in {nmos pmos}} {
            lappend mos $name
        }
    }
    set claimed [lmap name [dict keys $devices] {expr {$name in $mos ? [continue] : $name}}]

    # units, their order and their ends
    lassign [array::units $devices] units unit_w unit_l
    set hubs   [array::hubs $units $params]
    set chains [array::chains $units $hubs]
    lassign [array::order $chains] slots count centres inner_dummies
    set switch_nets [decay::switch_ports $params]
    set fixed {}
    dict for {name device} $devices {
        if {$name in $mos && $vg in [list [dict get $device s] [dict get $device d]]} {
            lappend fixed {*}[lsearch -all -inline -not -exact [list [dict get $device s] [dict get $device d]] $vg]
        }
    }
    set fixed [lsort -unique $fixed]
    set sides  [array::sides $chains $fixed]
    set ends   [array::ends $chains $sides]

    # amplifier layout as built
    set mag_dir    [file join $root build mag]
    set gds_dir    [file join $root build gds]
    set groups_dir [file join $root build layout]
    leaf::init
    set amp_ports [dict keys [dict get $instances $int_name map]]
    set measure [place::measure [file join $mag_dir $amplifier] $amp_ports]
    foreach port $amp_ports {
        if {![place::escape_free $amplifier $measure $port down]} {
            error "pin $port of $amplifier has no clear way down on Metal5 out of the block"
        }
    }

    file mkdir $mag_dir $gds_dir $groups_dir
    file delete -force [file join $mag_dir $block.mag] [file join $gds_dir $block.gds] \
        [file join $groups_dir $block.groups]
    load $block
    cellname filepath $block $mag_dir

    # --------------------------------------------------------------------------
    # Switch block at the origin
    # --------------------------------------------------------------------------

    # switch nodes of the input's lines: ends of bank B's chains
    set input_nets {}
    foreach chain $chains {
        if {[string match B* [array::group_of [lindex $chain 0 0]]]} {
            lappend input_nets [lindex $chain end 2]
        }
    }
    set switch [decay::switch_block $params $vg $claimed $input_nets]
    lassign [dict get $switch box] sw_left sw_bottom sw_right sw_top
    set columns [dict get $switch columns]

    # --------------------------------------------------------------------------
    # Row of units, left of the gap
    # --------------------------------------------------------------------------

    # trunks of the nets that reach the amplifiers, and the converter
    set amp_nets {}
    dict for {name instance} $instances {
        lappend amp_nets {*}[dict values [dict get $instance map]]
    }
    set line_caps [dict get $roles caps line]
    set line_nets $fixed
    foreach name $line_caps {
        lappend line_nets [dict get $devices $name p] [dict get $devices $name n]
    }
    set line_nets [lsort -unique $line_nets]
    set row_nets {}
    dict for {name pair} $ends {
        lappend row_nets {*}$pair
    }
    set trunk_nets [lmap net [lsort -unique $amp_nets] {expr {$net in $row_nets ? $net : [continue]}}]
    set x_convert [leaf::snap [expr {$sw_left - $edge_gap}]]
    set trunk_x {}
    set x [expr {$x_convert - $edge_gap}]
    foreach net [lreverse $trunk_nets] {
        dict set trunk_x $net [leaf::snap $x]
        set x [expr {$x - $trunk_pitch}]
    }
    set pitch     [expr {$unit_w + $leaf::res_segment_gap}]
    set row_right [leaf::snap [expr {$x + $trunk_pitch - $edge_gap}]]
    set row_left  [leaf::snap [expr {$row_right - ($count + 1) * $pitch - $unit_w}]]
    set x_join    [leaf::snap [expr {$row_left - $edge_gap}]]
    set left_inner [leaf::snap [expr {$x_join - $trunk_width / 2.0 - $edge_gap}]]
    set left_outer [expr {$left_inner - $ring_width}]

    # unit centres, dummies at both ends
    set unit_x {}
    dict for {name slot} $slots {
        dict set unit_x $name [leaf::snap [expr {$row_left + ($slot + 1) * $pitch + $unit_w / 2.0}]]
    }
    set dummy_x [list [leaf::snap [expr {$row_left + $unit_w / 2.0}]]]
    foreach slot $inner_dummies {
        lappend dummy_x [leaf::snap [expr {$row_left + ($slot + 1) * $pitch + $unit_w / 2.0}]]
    }
    lappend dummy_x [leaf::snap [expr {$row_left + ($count + 1) * $pitch + $unit_w / 2.0}]]

    # channels: exits, spans, then tracks; a port's label goes to the lower
    # channel that holds it
    set channel {}
    set tracks  {}
    set straps  {bottom {} top {}}
    foreach side {bottom top} {
        set nets [decay::channel_nets $ends $side $unit_x $params $trunk_nets $line_nets]
        set spans {}
        dict for {net info} $nets {
            set exits [dict get $info exits]
            if {$side eq "top" && [dict exists [dict get $channel bottom] $net]} {
                set exits [lsearch -all -inline -not -exact $exits left]
            }
            if {[dict exists $sides $net] && [dict get $sides $net] eq "both" && $net ni $trunk_nets} {
                lappend exits join
            }
            dict set nets $net exits $exits
            set xs [dict get $info pins]

            # neighbours joined at their ends need no track
            if {[llength $exits] == 0 && [llength $xs] == 2 &&
                abs(abs([lindex $xs 0] - [lindex $xs 1]) - $pitch) < 1e-6} {
                dict set straps $side $net $xs
                dict unset nets $net
                continue
            }
            foreach exit $exits {
                switch -- $exit {
                    left    { lappend xs [expr {$left_outer + $label_inset}] }
                    join    { lappend xs $x_join }
                    trunk   { lappend xs [dict get $trunk_x $net] }
                    convert { lappend xs $x_convert }
                }
            }
            dict set spans $net $xs
        }
        dict set channel $side $nets
        dict set tracks $side [array::tracks $spans]
    }

    foreach net $line_nets {
        if {$net in $row_nets && ![dict exists [dict get $channel bottom] $net]} {
            error "net $net of a switch or a line bypass lies at the top of the row only"
        }
    }

    # heights: the bottom channel over the shared ring, the row, the top channel
    lassign [dict get $tracks bottom] bottom_tracks bottom_count
    lassign [dict get $tracks top] top_tracks top_count
    set ring_bottom $sw_bottom
    set y_low  [leaf::snap [expr {$ring_bottom + $ring_width + $ring_clear + $array::track_width / 2.0}]]
    set bottom_y {}
    dict for {net item} $bottom_tracks {
        dict set bottom_y $net [leaf::snap [expr {$y_low + ($bottom_count - 1 - [lindex $item 0]) * $array::track_pitch}]]
    }
    set head   [leaf::rppd_head]
    set body_y [leaf::snap [expr {$y_low + ($bottom_count - 1) * $array::track_pitch + $array::first_track + $head}]]
    set body_top [expr {$body_y + $unit_l}]
    set top_first [leaf::snap [expr {$body_top + $head + $array::first_track}]]
    set top_y {}
    dict for {net item} $top_tracks {
        dict set top_y $net [leaf::snap [expr {$top_first + [lindex $item 0] * $array::track_pitch}]]
    }
    set row_high [expr {$top_first + ($top_count - 1) * $array::track_pitch + $array::track_width / 2.0}]

    # --------------------------------------------------------------------------
    # Column: switch block, feed bus, capacitors, bus, integrator
    # --------------------------------------------------------------------------

    set int_caps [dict get $roles caps integrator]
    set sum_caps [dict get $roles caps summer]
    set int_inst [dict get $instances $int_name]
    set sum_inst [dict get $instances $sum_name]
    set int_map  [dict get $int_inst map]
    set sum_map  [dict get $sum_inst map]

    # feed bus over the switch block: the nets of its columns that the
    # capacitors or the supply take, the integrator's input kept between
    # the supply and the others
    set feed {}
    foreach name $int_caps {
        foreach key {p n} {
            set net [dict get $devices $name $key]
            if {[dict exists $columns $net] && $net ni $feed && $net ne $vg} {
                lappend feed $net
            }
        }
    }
    lappend feed VDD $vg
    set feed_y {}
    set y [leaf::snap [expr {$sw_top + $ring_clear + $bus_pitch / 2.0}]]
    foreach net $feed {
        dict set feed_y $net $y
        set y [leaf::snap [expr {$y + $bus_pitch}]]
    }

    # capacitors left to right, the fixed Cf first
    set cap_order [lsort -command [list decay::larger $devices] $int_caps]
    set cap_bottom [leaf::snap [expr {$y - $bus_pitch / 2.0 + $block_gap}]]
    set plates {}
    set x [expr {$sw_left + $leaf::mim_plate_margin}]
    set cap_high $cap_bottom
    foreach name $cap_order {
        set w [dict get $devices $name w]
        set l [dict get $devices $name l]
        set cap_y [leaf::snap [expr {$cap_bottom + $leaf::mim_plate_margin}]]
        dict set plates $name [leaf::cap_cmim [leaf::snap $x] $cap_y $w $l]
        set cap_high [expr {max($cap_high, $cap_y + $l + $leaf::mim_plate_margin)}]
        set x [expr {$x + $w + 2 * $leaf::mim_plate_margin + $cap_gap}]
    }
    set caps_right [expr {$x - $cap_gap - $leaf::mim_plate_margin}]

    # bus under the integrator: supply, its input between the supplies, then
    # its output and the others
    set int_bus [list [dict get $int_map IBIAS] [dict get $int_map INP] [dict get $int_map OUT] VSS $vg VDD]
    set int_bus_y {}
    set y [leaf::snap [expr {$cap_high + $block_gap}]]
    foreach net $int_bus {
        dict set int_bus_y $net $y
        set y [leaf::snap [expr {$y + $bus_pitch}]]
    }
    set int_y [leaf::snap [expr {$y - $bus_pitch + $block_gap}]]

    lassign [dict get $measure bbox] ax1 ay1 ax2 ay2
    set amp_w [expr {$ax2 - $ax1}]
    set amp_h [expr {$ay2 - $ay1}]

    # summer group: capacitors, bus, summer, as high as the row allows
    set sum_bus [list [dict get $sum_map IBIAS] [dict get $sum_map INP] [dict get $int_map OUT] \
                      [dict get $sum_map OUT] VSS $sn VDD]
    set sum_cap_h 0
    foreach name $sum_caps {
        set sum_cap_h [expr {max($sum_cap_h, [dict get $devices $name l] + 2 * $leaf::mim_plate_margin)}]
    }
    set group_h [expr {$sum_cap_h + $block_gap + ([llength $sum_bus] - 1) * $bus_pitch + $block_gap + $amp_h}]
    set lowest  [expr {$int_y + $amp_h + $block_gap}]
    set highest [expr {$row_high + $ring_clear - $block_gap - $group_h}]
    set sum_cap_bottom [leaf::snap [expr {max($lowest, $highest)}]]
    set x [expr {$sw_left + $leaf::mim_plate_margin}]
    foreach name $sum_caps {
        set w [dict get $devices $name w]
        set l [dict get $devices $name l]
        dict set plates $name [leaf::cap_cmim [leaf::snap $x] [leaf::snap [expr {$sum_cap_bottom + $leaf::mim_plate_margin}]] $w $l]
        set x [expr {$x + $w + 2 * $leaf::mim_plate_margin + $cap_gap}]
    }
    set sum_bus_y {}
    set y [leaf::snap [expr {$sum_cap_bottom + $sum_cap_h + $block_gap}]]
    foreach net $sum_bus {
        dict set sum_bus_y $net $y
        set y [leaf::snap [expr {$y + $bus_pitch}]]
    }
    set sum_y [leaf::snap [expr {$y - $bus_pitch + $block_gap}]]
    set column_high [expr {$sum_y + $amp_h}]

    # amplifiers
    set integrator [place::instance $measure $amplifier $int_name $sw_left $int_y]
    set summer     [place::instance $measure $amplifier $sum_name $sw_left $sum_y]

    # line bypass beside the switch block, over the converted lines
    set line_y [lmap net [dict keys $bottom_y] {dict get $bottom_y $net}]
    set line_high [tcl::mathfunc::max {*}$line_y]
    set line_plates {}
    set x [expr {$sw_right + $edge_gap + $leaf::top_metal_pad + $edge_gap + $leaf::mim_plate_margin}]
    foreach name $line_caps {
        set w [dict get $devices $name w]
        set l [dict get $devices $name l]
        dict set line_plates $name [leaf::cap_cmim [leaf::snap $x] \
            [leaf::snap [expr {$line_high + $block_gap + $leaf::mim_plate_margin}]] $w $l]
        set x [expr {$x + $w + 2 * $leaf::mim_plate_margin + $edge_gap + $leaf::top_metal_pad + $edge_gap}]
    }
    set line_right [expr {$x - $edge_gap - $leaf::top_metal_pad - $edge_gap - $leaf::mim_plate_margin}]

    # right edge: supply trunk inside the ring
    set inner_right [tcl::mathfunc::max $sw_right $caps_right $line_right [lindex [dict get $integrator bbox] 2] \
                         [lindex [dict get $summer bbox] 2]]
    set x_supply [leaf::snap [expr {$inner_right + $edge_gap + $supply_width / 2.0}]]
    set right_inner [leaf::snap [expr {$x_supply + $supply_width / 2.0 + $edge_gap}]]
    set right_outer [expr {$right_inner + $ring_width}]
    set ring_x      [expr {$right_inner + $ring_width / 2.0}]
    set top_inner   [leaf::snap [expr {max($row_high, $column_high) + $ring_clear}]]
    set ring_top    [expr {$top_inner + $ring_width}]

    # --------------------------------------------------------------------------
    # Units and channels
    # --------------------------------------------------------------------------

    foreach x [concat $dummy_x [dict values $unit_x]] {
        leaf::rppd_segment [leaf::snap [expr {$x - $unit_w / 2.0}]] $body_y $unit_w $unit_l
    }
    set term_low  [expr {$body_y - $head}]
    set term_high [expr {$body_top + $head}]

    # dummies to the ring on both sides
    foreach x $dummy_x {
        decay::vertical metal1 $x [expr {$ring_bottom + $ring_width / 2.0}] [expr {$term_low + 0.1}] $unit_w
        decay::vertical metal1 $x [expr {$term_high - 0.1}] [expr {$ring_top - $ring_width / 2.0}] $unit_w
    }

    set labels   {}
    set via_half [expr {$leaf::via / 2.0}]
    set edge_x   [expr {$left_outer + $label_inset}]
    set join_y   {}
    set trunk_y  {}
    set convert_y {}
    foreach side {bottom top} {
        set track_y [expr {$side eq "bottom" ? $bottom_y : $top_y}]
        set track_info [lindex [dict get $tracks $side] 0]
        dict for {net info} [dict get $channel $side] {
            set y [dict get $track_y $net]
            lassign [dict get $track_info $net] - low high
            decay::horizontal metal2 $y [leaf::snap $low] [leaf::snap $high] $array::track_width
            foreach x [dict get $info pins] {
                if {$side eq "bottom"} {
                    decay::vertical metal1 $x [expr {$y - $via_half - $leaf::via_endline}] [expr {$term_low + 0.1}] $unit_w
                } else {
                    decay::vertical metal1 $x [expr {$term_high - 0.1}] [expr {$y + $via_half + $leaf::via_endline}] $unit_w
                }
                decay::square via1 $x $y $leaf::via
            }
            set exits [dict get $info exits]
            if {"left" in $exits} {
                lappend labels [list $net $edge_x $y metal2 signal]
            } else {
                tiler::net_label $net [leaf::snap [expr {$low + 0.05}]] $y metal2
            }
            if {"join" in $exits} {
                decay::square via2 $x_join $y $leaf::via
                dict lappend join_y $net $y
            }
            if {"trunk" in $exits} {
                decay::square via2 [dict get $trunk_x $net] $y $leaf::via
                dict lappend trunk_y $net $y
            }
            if {"convert" in $exits} {
                decay::square via2 $x_convert $y $leaf::via
                decay::horizontal metal3 $y [expr {$x_convert - $converter_pad / 2.0}] \
                    [expr {$x_convert + $converter_pad / 2.0}] $array::track_width
                decay::square via3 $x_convert $y $leaf::via
                dict set convert_y $net $y
            }
        }
    }
    # straps between neighbours, on the terminals' own Metal1
    set strap_low  [expr {$body_y - $leaf::res_cut_offset - $leaf::contact - $leaf::via_endline}]
    set strap_high [expr {$body_top + $leaf::res_cut_offset + $leaf::contact + $leaf::via_endline}]
    set strap_h    [expr {$leaf::contact + 2 * $leaf::via_endline}]
    foreach side {bottom top} {
        dict for {net xs} [dict get $straps $side] {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $unit_w / 2.0}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $unit_w / 2.0}]
            set y1 [expr {$side eq "bottom" ? $strap_low : $strap_high - $strap_h}]
            leaf::rect metal1 $x1 $y1 $x2 [expr {$y1 + $strap_h}]
            tiler::net_label $net [leaf::snap [expr {($x1 + $x2) / 2.0}]] [leaf::snap [expr {$y1 + $strap_h / 2.0}]] metal1
        }
    }

    # grounded shields between the rows of each channel, tied to the dummies'
    # risers at both ends of the row
    set shield_low  [expr {[lindex $dummy_x 0] - $unit_w / 2.0}]
    set shield_high [expr {[lindex $dummy_x end] + $unit_w / 2.0}]
    foreach {count first} [list $bottom_count $y_low $top_count $top_first] {
        for {set row 0} {$row < $count - 1} {incr row} {
            set y [leaf::snap [expr {$first + ($row + 0.5) * $array::track_pitch}]]
            decay::horizontal metal2 $y $shield_low $shield_high $array::shield_width
            foreach x $dummy_x {
                decay::square via1 $x $y $leaf::via
            }
        }
    }

    dict for {net ys} $join_y {
        if {[llength $ys] != 2} {
            error "net $net joins [llength $ys] channels"
        }
        decay::vertical metal3 $x_join [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $trunk_width
    }

    # --------------------------------------------------------------------------
    # Converted lines into the switch block and to the line bypass
    # --------------------------------------------------------------------------

    set exits {}
    set line_ends {}
    dict for {net y} $convert_y {
        set xs [list $x_convert]
        if {[dict exists $columns $net]} {
            set x [lindex [dict get $columns $net] 0]
            lappend xs $x
            decay::square via3 $x $y $leaf::via
            dict lappend exits $net $y
        }
        dict set line_ends $net $xs
    }
    dict for {name plate} $line_plates {
        set p [dict get $devices $name p]
        set n [dict get $devices $name n]
        lassign [dict get $plate bottom] bx1 by1 bx2 by2
        lassign [dict get $plate top] tx1 ty1 tx2 ty2
        foreach net [list $p $n] {
            if {![dict exists $convert_y $net]} {
                error "net $net of line bypass $name is not a converted line of the bottom channel"
            }
        }
        # bottom plate on its line from below, top plate by TopMetal1 from the left
        set x_tab [leaf::snap [expr {($bx1 + $bx2) / 2.0}]]
        decay::tab $x_tab [dict get $convert_y $n] [expr {$by1 + $plate_overlap}]
        dict lappend line_ends $n $x_tab
        set x_top [leaf::snap [expr {$bx1 - $edge_gap - $leaf::top_metal_pad / 2.0}]]
        set y_mid [leaf::snap [expr {($ty1 + $ty2) / 2.0}]]
        set half [expr {$leaf::top_metal_pad / 2.0}]
        decay::top_stub $x_top [dict get $convert_y $p] [expr {$y_mid + $half}]
        decay::horizontal metal6 $y_mid [expr {$x_top - $half}] [expr {$tx1 + $top_overlap}] $leaf::top_metal_pad
        dict lappend line_ends $p $x_top
    }
    set line_right 0
    dict for {net xs} $line_ends {
        set y [dict get $convert_y $net]
        set line_right [expr {max($line_right, [tcl::mathfunc::max {*}$xs] + 0.2)}]
        decay::horizontal metal4 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $array::track_width
    }

    # The lines of the input's switches step with the input while those of
    # the integrator's sit at its virtual ground, so grounded Metal4 shields
    # run between the lines as between the channel's rows, tied to the
    # switch block's ground column.
    set ground_x [lindex [dict get $columns VSS] 0]
    for {set row 0} {$row < $bottom_count - 1} {incr row} {
        set y [leaf::snap [expr {$y_low + ($row + 0.5) * $array::track_pitch}]]
        decay::horizontal metal4 $y [expr {$x_convert + $converter_pad}] $line_right $array::shield_width
        decay::square via3 $ground_x $y $leaf::via
    }

    # --------------------------------------------------------------------------
    # Buses of the column
    # --------------------------------------------------------------------------

    # each bus net's height, and the x of everything that it meets
    set bus_y {}
    foreach {bus heights} [list feed $feed_y int $int_bus_y sum $sum_bus_y] {
        dict for {net y} $heights {
            dict set bus_y $bus/$net $y
        }
    }
    set bus_x {}
    set used  {feed {} int {} sum {}}

    # switch columns up to the feed bus
    foreach net $feed {
        set y [dict get $bus_y feed/$net]
        set x [lindex [dict get $columns $net] 0]
        decay::square via3 $x $y $leaf::via
        dict lappend exits $net $y
        dict lappend bus_x feed/$net $x
    }

    # amplifier pins down to their buses
    foreach {bus placed map} [list int $integrator $int_map sum $summer $sum_map] {
        dict for {port net} $map {
            set y [dict get $bus_y $bus/$net]
            set x [place::escape $placed $port $y]
            decay::square metal4 $x $y $place::escape_pad
            decay::square via4 $x $y $place::escape_via
            dict lappend bus_x $bus/$net $x
            dict lappend used $bus $x
        }
    }

    # capacitor plates: bottom plates by Metal5 tabs, top plates by TopMetal1
    # straps, from the bus below (feed) or above (int, sum)
    set vg_done {}
    foreach {bus names from} [list feed $cap_order below int $cap_order above sum $sum_caps above] {
        foreach name $names {
            lassign [dict get $plates $name bottom] bx1 by1 bx2 by2
            lassign [dict get $plates $name top] tx1 ty1 tx2 ty2
            foreach key {n p} {
                set net [dict get $devices $name $key]
                if {![dict exists $bus_y $bus/$net]} {
                    continue
                }
                # the input's top plates are joined, so one strap a bus
                if {$key eq "p" && $net eq $vg} {
                    if {$bus in $vg_done} {
                        continue
                    }
                    lappend vg_done $bus
                }
                set y      [dict get $bus_y $bus/$net]
                if {[dict exists $bus_x $bus/$net]} {
                    set wanted [tcl::mathfunc::min {*}[dict get $bus_x $bus/$net]]
                } else {
                    set wanted [expr {($bx1 + $bx2) / 2.0}]
                }
                if {$key eq "p"} {
                    set x [decay::free_x [expr {$tx1 + 1.5}] [expr {$tx2 - 1.5}] $wanted [dict get $used $bus]]
                    set edge [expr {$from eq "below" ? $ty1 + $top_overlap : $ty2 - $top_overlap}]
                    decay::top_stub $x $y $edge
                } else {
                    set x [decay::free_x [expr {$bx1 + 1.0}] [expr {$bx2 - 1.0}] $wanted [dict get $used $bus]]
                    set edge [expr {$from eq "below" ? $by1 + $plate_overlap : $by2 - $plate_overlap}]
                    decay::tab $x $y $edge
                }
                dict lappend used $bus $x
                dict lappend bus_x $bus/$net $x
            }
        }
    }

    # top plates of the integrator's capacitors joined side by side
    set previous {}
    foreach name $cap_order {
        if {[dict get $devices $name p] ne $vg} {
            set previous {}
            continue
        }
        lassign [dict get $plates $name top] tx1 ty1 tx2 ty2
        if {$previous ne ""} {
            lassign $previous px2 py1
            set y [leaf::snap [expr {max($py1, $ty1) + 1.0 + $leaf::top_metal_pad / 2.0}]]
            decay::horizontal metal6 $y [expr {$px2 - $top_overlap}] [expr {$tx1 + $top_overlap}] $leaf::top_metal_pad
        }
        set previous [list $tx2 $ty1]
    }

    # trunks on the buses
    dict for {key xs} $bus_x {
        lassign [split $key /] bus net
        if {$net in $trunk_nets && $bus ne "feed"} {
            set x [dict get $trunk_x $net]
            set y [dict get $bus_y $key]
            decay::square via3 $x $y $leaf::via
            dict lappend bus_x $key $x
            dict lappend trunk_y $net $y
        }
    }
    dict for {net ys} $trunk_y {
        decay::vertical metal3 [dict get $trunk_x $net] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $trunk_width
    }

    # supplies and bias inputs at the right edge
    set supply_y {}
    set edge_right [expr {$right_outer - $label_inset}]
    dict for {key xs} $bus_x {
        lassign [split $key /] bus net
        set y [dict get $bus_y $key]
        if {$net eq "VDD"} {
            decay::square via3 $x_supply $y $leaf::via
            dict lappend bus_x $key $x_supply
            lappend supply_y $y
        } elseif {$net eq "VSS"} {
            decay::down_to_metal1 $ring_x $y
            dict lappend bus_x $key $ring_x
            if {$bus eq "int"} {
                lappend labels [list VSS [leaf::snap [expr {$ring_x - $edge_gap}]] $y metal4 ground]
            }
        } elseif {$net in $ports && $net ni [dict keys $trunk_x] && $net ni $row_nets} {
            dict lappend bus_x $key $edge_right
            lappend labels [list $net $edge_right $y metal4 signal]
        }
    }
    decay::vertical metal3 $x_supply [expr {[tcl::mathfunc::min {*}$supply_y] - 0.5}] \
        [expr {[tcl::mathfunc::max {*}$supply_y] + 0.5}] $supply_width
    lappend labels [list VDD $x_supply [leaf::snap [expr {([tcl::mathfunc::min {*}$supply_y] + \
        [tcl::mathfunc::max {*}$supply_y]) / 2.0}]] metal3 power]

    dict for {key xs} $bus_x {
        lassign [split $key /] bus net
        decay::bus $net [dict get $bus_y $key] $xs
    }

    # --------------------------------------------------------------------------
    # Switch columns, word ports and ring
    # --------------------------------------------------------------------------

    foreach net $switch_nets {
        if {$net in $ports} {
            dict lappend exits $net [expr {$ring_bottom + $tiler::column_end}]
            lappend labels [list $net [lindex [dict get $columns $net] 0] \
                [expr {$ring_bottom + $label_inset}] metal3 signal]
        }
    }
    decay::switch_columns $switch $exits $ports VSS
    leaf::guard_ring $left_outer $ring_bottom $right_outer $ring_top $ring_width
    foreach label $labels {
        leaf::port_label {*}$label
    }

    select top cell
    puts [format "layout of %s: %.3f x %.3f um" $block [expr {$right_outer - $left_outer}] \
        [expr {$ring_top - $ring_bottom}]]
    decay::write_groups [file join $groups_dir $block.groups] $block $chains $slots $centres $pitch
    gds write [file join $gds_dir $block.gds]
    save
}

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------

# Every bank bit against R0, the auxiliary input's units, and the summer's
# input units against its feedback units. A group with a unit left over in
# the middle of the row cannot share R0's centroid; its line states the
# offset that the order gives it, which the check then holds.
proc decay::write_groups {path block chains slots centres pitch} {
    set members {}
    foreach chain $chains {
        foreach link $chain {
            set name [lindex $link 0]
            dict lappend members [array::group_of $name] $name
        }
    }
    if {![dict exists $members U]} {
        error "no R0 units (RU_*) to match the bank bits against"
    }
    set reference [dict get $members U]
    set handle [open $path w]
    puts $handle "# Matched groups of $block, written by designs/decay/layout/decay.tcl"
    puts $handle "block $block"
    foreach group [lsort -dictionary [dict keys $members]] {
        if {$group eq "U"} {
            continue
        }
        set names [dict get $members $group]
        if {$group eq "S"} {
            set first  [lsearch -all -inline -glob $names RSI_*]
            set second [lsearch -all -inline -glob $names RSF_*]
        } else {
            set first  $names
            set second $reference
        }
        set line "units $group [join $first ,] [join $second ,]"
        set lone [lmap name [concat $first $second] {expr {$name in $centres ? $name : [continue]}}]
        if {[llength $lone] > 0} {
            set offset [expr {abs([decay::mean_slot $first $slots] - [decay::mean_slot $second $slots]) * $pitch}]
            append line [format " within %.3f" [expr {ceil($offset * 1000.0 - 1e-6) / 1000.0}]]
        }
        puts $handle $line
    }
    close $handle
}

proc decay::mean_slot {names slots} {
    set sum 0.0
    foreach name $names {
        set sum [expr {$sum + [dict get $slots $name]}]
    }
    return [expr {$sum / [llength $names]}]
}

# Capacitors by size, the largest first
proc decay::larger {devices first second} {
    set a [expr {[dict get $devices $first w] * [dict get $devices $first l]}]
    set b [expr {[dict get $devices $second w] * [dict get $devices $second l]}]
    return [expr {$a > $b ? -1 : ($a < $b ? 1 : 0)}]
}

# Magic stays up after a script error, so the error ends it with a failing status.
if {[catch decay::main message]} {
    puts stderr "decay.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
