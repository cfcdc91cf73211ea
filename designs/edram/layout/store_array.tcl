# ==============================================================================
# store_array.tcl  Gain-cell array of the store with ties and ring
# ==============================================================================

namespace eval store_array {
    variable root [file normalize [file join [file dirname [info script]] .. .. ..]]

    # well ties beside the rows, um
    variable well_width    1.20
    variable well_gap      0.10
    variable tie_width     0.60
    variable tie_inset     0.30
    variable well_above    1.20

    # supply bridge over the top row, um
    variable bridge_low    0.40
    variable bridge_high   0.80

    # substrate ring, um
    variable ring_width    0.60
    variable ring_clear    0.30
    variable ring_below    0.60

    # pin stubs, um
    variable bitline_stub  0.40
    variable wordline_stub 1.00

    # TopMetal1 sheet beyond the array on the right and top, um
    variable sheet_over    0.50

    # Metal5 shields between the rows' plates, and the bar on the left that
    # joins them to the ring's corner, um
    variable shield_beyond 0.30
    variable shield_bar    0.62

    # column heads below the array, um: the active area of each device row
    # (lowest and highest y) and its left and right edge in the column
    variable precharge_y   {-1.32 -0.51}
    variable precharge_x   {2.05 3.05}
    variable park_p_y      {-2.45 -1.64}
    variable park_n_y      {-3.90 -3.09}
    variable park_x        {0.10 1.10}
    variable heads_well    {-2.77 -0.19}
    variable preb_pad_x    0.90
    variable pad_beyond    0.52
    variable park_join     {0.78 1.08}
    variable rail_start    1.40
}

source [file join $store_array::root layout leaf.tcl]
source [file join $store_array::root layout leaf_mos.tcl]
source [file join $store_array::root layout leaf_passive.tcl]
source [file join $store_array::root layout leaf_tap.tcl]
source [file join $store_array::root designs edram layout gain_cell.tcl]

# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------

# N+ well tie running up, contacted along its whole length
proc store_array::well_tie {x1 y1 x2 y2} {
    set middle [expr {($x1 + $x2) / 2.0}]
    set half   [expr {$leaf::contact / 2.0}]
    leaf::rect nsd $x1 $y1 $x2 $y2
    leaf::rect nsc [expr {$middle - $half}] [expr {$y1 + $leaf::diff_over_contact}] \
                   [expr {$middle + $half}] [expr {$y2 - $leaf::diff_over_contact}]
    leaf::rect metal1 $x1 $y1 $x2 $y2
}

# Device of width x2 - x1 whose gate runs along x, the gate poly drawn by
# the caller; returns the centres of its upper and lower contact rows and
# of its gate.
proc store_array::flat_device {kind x1 x2 y1 y2} {
    set over   $leaf::diff_over_contact
    set cut    $leaf::contact
    set region [expr {$over + $cut + $leaf::contact_to_gate}]
    set gate_top    [expr {$y2 - $region}]
    set gate_bottom [expr {$y1 + $region}]
    leaf::rect [leaf::layer $kind diff] $x1 $y1 $x2 $y2
    leaf::rect [leaf::layer $kind channel] $x1 $gate_bottom $x2 $gate_top
    set rows {}
    foreach centre [list [expr {$y2 - $over - $cut / 2.0}] [expr {$y1 + $over + $cut / 2.0}]] {
        leaf::rect [leaf::layer $kind contact] [expr {$x1 + $over}] [expr {$centre - $cut / 2.0}] \
                                               [expr {$x2 - $over}] [expr {$centre + $cut / 2.0}]
        leaf::rect metal1 [expr {$x1 + 0.02}] [expr {$centre - $cut / 2.0 - $leaf::via_endline}] \
                          [expr {$x2 - 0.02}] [expr {$centre + $cut / 2.0 + $leaf::via_endline}]
        lappend rows $centre
    }
    lassign $rows upper lower
    dict create upper $upper lower $lower gate [list $gate_bottom $gate_top]
}

# Poly contact at (x, y) on a gate line, up to Metal3
proc store_array::gate_pad {x y} {
    set half [expr {$gain_cell::pad / 2.0}]
    leaf::rect poly [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    gain_cell::square pc $x $y [expr {$leaf::contact / 2.0}]
    leaf::rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.02}] [expr {$x + $half}] [expr {$y + $half + 0.02}]
    gain_cell::via_up 1 $x $y
    gain_cell::via_up 2 $x $y
}

# Precharge and park devices below every column, with their gate lines
# across the row of columns; returns the pins {net x y layer use} and the
# lowest y that the heads take.
proc store_array::column_heads {cell columns} {
    variable precharge_y
    variable precharge_x
    variable park_p_y
    variable park_n_y
    variable park_x
    variable heads_well
    variable preb_pad_x
    variable pad_beyond
    variable park_join
    variable rail_start
    variable well_width
    variable well_gap
    variable tie_inset
    variable tie_width
    variable wordline_stub

    set pitch  [dict get $cell pitch]
    set width  [expr {$columns * $pitch}]
    set half   [expr {$gain_cell::line_width / 2.0}]
    set endcap $leaf::poly_endcap
    set via    [expr {$leaf::via / 2.0}]
    set pins   {}

    leaf::nwell [expr {-$well_width}] [lindex $heads_well 0] \
                [expr {$width + $well_gap + $well_width}] [lindex $heads_well 1]

    set lines {}
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$column * $pitch}]
        set wbl  [expr {$left + [dict get $cell wbl]}]
        set rbl  [expr {$left + [dict get $cell rbl]}]

        # precharge PMOS, RBL above, VDD below
        set device [store_array::flat_device pmos [expr {$left + [lindex $precharge_x 0]}] \
                        [expr {$left + [lindex $precharge_x 1]}] {*}$precharge_y]
        gain_cell::square via1 $rbl [dict get $device upper] $via
        dict set lines precharge [dict get $device gate]
        set rail [dict get $device lower]

        # park gate: PMOS with WBL above, NMOS with WBL below, PARK between
        set x1 [expr {$left + [lindex $park_x 0]}]
        set x2 [expr {$left + [lindex $park_x 1]}]
        set upper [store_array::flat_device pmos $x1 $x2 {*}$park_p_y]
        set lower [store_array::flat_device nmos $x1 $x2 {*}$park_n_y]
        gain_cell::square via1 $wbl [dict get $upper upper] $via
        gain_cell::square via1 $wbl [dict get $lower lower] $via
        dict set lines park_p [dict get $upper gate]
        dict set lines park_n [dict get $lower gate]
        set join_x1 [expr {$left + [lindex $park_join 0]}]
        set join_x2 [expr {$left + [lindex $park_join 1]}]
        set join_mid [expr {($join_x1 + $join_x2) / 2.0}]
        set park_y  [lindex $heads_well 0]
        leaf::rect metal1 $join_x1 [expr {[dict get $lower upper] - 0.13}] $join_x2 [expr {[dict get $upper lower] + 0.13}]
        gain_cell::via_up 1 $join_mid $park_y
        gain_cell::via_up 2 $join_mid $park_y
    }

    # gate lines: PREB from its pad on the left, WEX and WEXN to pads on the right
    set last_left [expr {($columns - 1) * $pitch}]
    set pad_left  $preb_pad_x
    set pad_right [expr {$last_left + [lindex $park_x 1] + $pad_beyond}]
    set precharge_end [expr {$last_left + [lindex $precharge_x 1] + $endcap}]
    set park_start    [expr {[lindex $park_x 0] - $endcap}]
    set pad_half      [expr {$gain_cell::pad / 2.0}]
    foreach {key net x_start x_end pad} [list precharge PREB [expr {$pad_left - $pad_half}] $precharge_end $pad_left \
                                              park_p WEX $park_start [expr {$pad_right + $pad_half}] $pad_right \
                                              park_n WEXN $park_start [expr {$pad_right + $pad_half}] $pad_right] {
        lassign [dict get $lines $key] gate_bottom gate_top
        set gate_y [expr {($gate_bottom + $gate_top) / 2.0}]
        leaf::rect poly $x_start $gate_bottom $x_end $gate_top
        store_array::gate_pad $pad $gate_y
        if {$net eq "PREB"} {
            leaf::rect metal3 [expr {-$wordline_stub}] [expr {$gate_y - $half}] $pad [expr {$gate_y + $half}]
            lappend pins [list $net [expr {-$wordline_stub / 2.0}] $gate_y metal3 signal]
        } else {
            set stub_end [expr {$width + $well_gap + $well_width}]
            leaf::rect metal3 $pad [expr {$gate_y - $half}] $stub_end [expr {$gate_y + $half}]
            lappend pins [list $net [expr {$stub_end - $wordline_stub / 2.0}] $gate_y metal3 signal]
        }
    }

    # PARK on Metal3 across the columns, VDD rail on Metal1 to the right tie
    set park_y [lindex $heads_well 0]
    leaf::rect metal3 [expr {-$wordline_stub}] [expr {$park_y - $half}] $width [expr {$park_y + $half}]
    lappend pins [list PARK [expr {-$wordline_stub / 2.0}] $park_y metal3 signal]
    set tie_right [expr {$width + $well_gap + $tie_inset + $tie_width}]
    leaf::rect metal1 $rail_start [expr {$rail - 0.13}] $tie_right [expr {$rail + 0.13}]

    dict create pins $pins bottom [lindex $park_n_y 0] well [lindex $heads_well 0]
}

# Grounded Metal5 lines on every row edge, between the plates of column
# neighbours, joined by a bar left of the array down to the TopVia1 pad in
# the ring's corner at (corner_x, corner_y). The bar keeps the wide-metal
# space M5.e from the plates of column 0.
proc store_array::shields {rows width row_pitch corner_x corner_y} {
    variable shield_beyond
    variable shield_bar
    set half      [expr {$gain_cell::shield_width / 2.0}]
    set inset     [expr {([gain_cell::pitch] - $gain_cell::mim_side) / 2.0 - $leaf::mim_plate_margin}]
    set bar_right [leaf::snap [expr {$inset - $gain_cell::plate_space}]]
    set bar_left  [expr {$bar_right - $shield_bar}]
    set pad       [expr {$leaf::top_via / 2.0}]
    for {set row 0} {$row <= $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        leaf::rect metal5 $bar_left [expr {$y - $half}] [expr {$width + $shield_beyond}] [expr {$y + $half}]
    }
    leaf::rect metal5 $bar_left [expr {$corner_y - $pad}] $bar_right [expr {$rows * $row_pitch + $half}]
    leaf::rect metal5 [expr {$corner_x - $pad}] [expr {$corner_y - $pad}] $bar_right [expr {$corner_y + $pad}]
}

# Places the gain cell with its origin at (x, y).
proc store_array::place_cell {name x y} {
    box values [leaf::internal $x] [leaf::internal $y] [leaf::internal $x] [leaf::internal $y]
    getcell gain_cell child 0 0
    identify $name
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

# Builds the cell gain_cell and the block of rows by columns of it, with
# the column heads below it when heads is 1, writes build/mag and
# build/gds/BLOCK.gds, and returns the block's size.
proc store_array::build {block rows columns {heads 0}} {
    variable root
    variable well_width
    variable well_gap
    variable tie_width
    variable tie_inset
    variable well_above
    variable bridge_low
    variable bridge_high
    variable ring_width
    variable ring_clear
    variable ring_below
    variable bitline_stub
    variable wordline_stub
    variable sheet_over

    set mag_dir [file join $root build mag]
    set gds_dir [file join $root build gds]
    file mkdir $mag_dir $gds_dir
    file delete -force [file join $mag_dir $block.mag] [file join $mag_dir gain_cell.mag] \
        [file join $gds_dir $block.gds]
    leaf::init

    # cell
    load gain_cell
    cellname filepath gain_cell $mag_dir
    set cell      [gain_cell::draw]
    set pitch     [dict get $cell pitch]
    set row_pitch [dict get $cell row_pitch]
    save

    # tiles by abutment
    load $block
    cellname filepath $block $mag_dir
    set width  [expr {$columns * $pitch}]
    set height [expr {$rows * $row_pitch}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            store_array::place_cell cell_${row}_$column [expr {$column * $pitch}] [expr {$row * $row_pitch}]
        }
    }

    # heads
    set low      0
    set well_low 0
    set pins     {}
    if {$heads} {
        set drawn    [store_array::column_heads $cell $columns]
        set low      [dict get $drawn bottom]
        set well_low [dict get $drawn well]
        set pins     [dict get $drawn pins]
    }

    # NWell columns that join the rows' wells, with their ties
    set well_top [expr {$height + $well_above}]
    set left_well  [list [expr {-$well_width}] $well_low 0 $well_top]
    set right_well [list [expr {$width + $well_gap}] $well_low [expr {$width + $well_gap + $well_width}] $well_top]
    set ties {}
    foreach well [list $left_well $right_well] {
        lassign $well x1 y1 x2 y2
        leaf::nwell $x1 $y1 $x2 $y2
        set tie_x1 [expr {$x1 + $tie_inset}]
        set tie_x2 [expr {$tie_x1 + $tie_width}]
        store_array::well_tie $tie_x1 [expr {$y1 + $tie_inset}] $tie_x2 [expr {$y2 - $tie_inset}]
        lappend ties [expr {($tie_x1 + $tie_x2) / 2.0}]
    }

    # VDD bridge on Metal2 between the two ties, above the bitlines' ends
    set bridge_y1 [expr {$height + $bridge_low}]
    set bridge_y2 [expr {$height + $bridge_high}]
    set bridge_mid [expr {($bridge_y1 + $bridge_y2) / 2.0}]
    lassign $ties left_tie right_tie
    set half_tie [expr {$tie_width / 2.0}]
    leaf::rect metal2 [expr {$left_tie - $half_tie}] $bridge_y1 [expr {$right_tie + $half_tie}] $bridge_y2
    foreach x $ties {
        gain_cell::square via1 $x $bridge_mid [expr {$leaf::via / 2.0}]
    }

    # substrate ring
    set ring_x1 [expr {[lindex $left_well 0] - $ring_clear - $ring_width}]
    set ring_x2 [expr {[lindex $right_well 2] + $ring_clear + $ring_width}]
    set ring_y1 [expr {$low - $ring_below - $ring_width}]
    set ring_y2 [expr {$well_top + $ring_clear + $ring_width}]
    leaf::guard_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

    # top plates: one TopMetal1 sheet, down to the ring in its lower-left
    # corner, with the via's pad inside the ring's outline
    set corner_x [expr {$ring_x1 + $leaf::top_metal_pad / 2.0}]
    set corner_y [expr {$ring_y1 + $leaf::top_metal_pad / 2.0}]
    lassign [leaf::stack_to_metal5 $corner_x $corner_y] - - join_x join_y
    leaf::rect metal1 $ring_x1 $ring_y1 $join_x $join_y
    lassign [leaf::top_via $corner_x $corner_y] sheet_x1 sheet_y1
    leaf::rect metal6 $sheet_x1 $sheet_y1 [expr {$width + $sheet_over}] [expr {$height + $sheet_over}]
    store_array::shields $rows $width $row_pitch $corner_x $corner_y

    # pins
    for {set column 0} {$column < $columns} {incr column} {
        foreach net {wbl rbl} {
            set x [expr {$column * $pitch + [dict get $cell $net]}]
            set half [expr {$gain_cell::line_width / 2.0}]
            leaf::rect metal2 [expr {$x - $half}] [expr {$low - $bitline_stub}] [expr {$x + $half}] 0
            leaf::port_label "[string toupper $net]\[$column\]" $x [expr {$low - $bitline_stub / 2.0}] metal2 signal
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        foreach net {wwl rwl} {
            set y [expr {$row * $row_pitch + [dict get $cell $net]}]
            set half [expr {$gain_cell::line_width / 2.0}]
            leaf::rect metal3 [expr {-$wordline_stub}] [expr {$y - $half}] 0 [expr {$y + $half}]
            leaf::port_label "[string toupper $net]\[$row\]" [expr {-$wordline_stub / 2.0}] $y metal3 signal
        }
    }
    foreach pin $pins {
        leaf::port_label {*}$pin
    }
    leaf::port_label VDD [leaf::snap [expr {$width / 2.0}]] $bridge_mid metal2 power
    leaf::port_label VSS [leaf::snap [expr {$width / 2.0}]] [expr {$ring_y1 + $ring_width / 2.0}] metal1 ground

    select top cell
    set size [list [expr {$ring_x2 - $ring_x1}] [expr {$ring_y2 - $ring_y1}]]
    puts [format "layout of %s: %d x %d cells at %.3f by %.3f um, cells %.3f x %.3f um (%.1f um2), block %.3f x %.3f um (%.1f um2)" \
        $block $rows $columns $pitch $row_pitch $width $height [expr {$width * $height}] {*}$size \
        [expr {[lindex $size 0] * [lindex $size 1]}]]
    gds write [file join $gds_dir $block.gds]
    save
    return $size
}
