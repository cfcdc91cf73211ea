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

# Places the gain cell with its origin at (x, y).
proc store_array::place_cell {name x y} {
    box values [leaf::internal $x] [leaf::internal $y] [leaf::internal $x] [leaf::internal $y]
    getcell gain_cell child 0 0
    identify $name
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

# Builds the cell gain_cell and the block of rows by columns of it, writes
# build/mag and build/gds/BLOCK.gds, and returns the block's size.
proc store_array::build {block rows columns} {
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
    set cell  [gain_cell::draw]
    set pitch [dict get $cell pitch]
    save

    # tiles by abutment
    load $block
    cellname filepath $block $mag_dir
    set width  [expr {$columns * $pitch}]
    set height [expr {$rows * $pitch}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            store_array::place_cell cell_${row}_$column [expr {$column * $pitch}] [expr {$row * $pitch}]
        }
    }

    # NWell columns that join the rows' wells, with their ties
    set well_top [expr {$height + $well_above}]
    set left_well  [list [expr {-$well_width}] 0 0 $well_top]
    set right_well [list [expr {$width + $well_gap}] 0 [expr {$width + $well_gap + $well_width}] $well_top]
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
    set ring_y1 [expr {-$ring_below - $ring_width}]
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

    # pins
    for {set column 0} {$column < $columns} {incr column} {
        foreach net {wbl rbl} {
            set x [expr {$column * $pitch + [dict get $cell $net]}]
            set half [expr {$gain_cell::line_width / 2.0}]
            leaf::rect metal2 [expr {$x - $half}] [expr {-$bitline_stub}] [expr {$x + $half}] 0
            leaf::port_label "[string toupper $net]\[$column\]" $x [expr {-$bitline_stub / 2.0}] metal2 signal
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        foreach net {wwl rwl} {
            set y [expr {$row * $pitch + [dict get $cell $net]}]
            set half [expr {$gain_cell::line_width / 2.0}]
            leaf::rect metal3 [expr {-$wordline_stub}] [expr {$y - $half}] 0 [expr {$y + $half}]
            leaf::port_label "[string toupper $net]\[$row\]" [expr {-$wordline_stub / 2.0}] $y metal3 signal
        }
    }
    leaf::port_label VDD [leaf::snap [expr {$width / 2.0}]] $bridge_mid metal2 power
    leaf::port_label VSS [leaf::snap [expr {$width / 2.0}]] [expr {$ring_y1 + $ring_width / 2.0}] metal1 ground

    select top cell
    set size [list [expr {$ring_x2 - $ring_x1}] [expr {$ring_y2 - $ring_y1}]]
    puts [format "layout of %s: %d x %d cells at %.3f um, cells %.3f x %.3f um (%.1f um2), block %.3f x %.3f um (%.1f um2)" \
        $block $rows $columns $pitch $width $height [expr {$width * $height}] {*}$size \
        [expr {[lindex $size 0] * [lindex $size 1]}]]
    gds write [file join $gds_dir $block.gds]
    save
    return $size
}
