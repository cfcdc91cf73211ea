# ==============================================================================
# gain_cell.tcl  Two-transistor gain cell of the coefficient store
# ==============================================================================

if {[info commands ::leaf::rect] eq ""} {
    source [file join [file dirname [info script]] .. .. .. layout leaf.tcl]
}
if {[info commands ::leaf::finger] eq ""} {
    source [file join [file dirname [info script]] .. .. .. layout leaf_mos.tcl]
}
if {[info commands ::leaf::nwell] eq ""} {
    source [file join [file dirname [info script]] .. .. .. layout leaf_tap.tcl]
}
if {[info commands ::leaf::cap_cmim] eq ""} {
    source [file join [file dirname [info script]] .. .. .. layout leaf_passive.tcl]
}

namespace eval gain_cell {
    # cell pitch, um: the Metal5 plate of the storage node with its MIM.c
    # margin on each side, and the wide-metal space M5.e to the next plate;
    # rows also hold a grounded Metal5 shield of least width M5.a between
    # their plates
    variable plate_space    0.24
    variable shield_width   0.20
    variable mim_side       1.80

    # devices, um
    variable write_w        0.15
    variable write_l        1.00
    variable read_w         0.30
    variable read_l         0.13

    # bitlines on Metal2, word lines on Metal3, um
    variable line_width     0.22
    variable wbl_x          0.40
    variable rbl_x          2.84
    variable rwl_y          0.55
    variable wwl_y          2.67

    # write device, um
    variable write_y        2.30
    variable write_x        0.25
    variable gate_cut_y     2.59

    # read device and its gate strap, um
    variable read_y         0.40
    variable read_x         2.18
    variable strap_bottom   0.90
    variable strap_top      1.20

    # storage node's stack to Metal5, um
    variable stack_y        1.60

    # well, um
    variable well_bottom    1.90
    variable well_top       2.85
    variable well_overhang  0.10

    # pads, um
    variable pad            0.30
    variable pad_long       0.50
}

# Width of a column
proc gain_cell::pitch {} {
    variable plate_space
    variable mim_side
    return [leaf::snap [expr {$mim_side + 2 * $leaf::mim_plate_margin + $plate_space}]]
}

# Height of a row, whose edges carry the shields between column neighbours
proc gain_cell::row_pitch {} {
    variable plate_space
    variable shield_width
    variable mim_side
    return [leaf::snap [expr {$mim_side + 2 * $leaf::mim_plate_margin + 2 * $plate_space + $shield_width}]]
}

# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------

proc gain_cell::square {layer x y half} {
    leaf::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via of one level centred on (x, y), with a pad of the upper metal that is
# long in y, so that it meets the least metal area M2.d to M4.d.
proc gain_cell::via_up {level x y} {
    variable pad
    variable pad_long
    set upper [expr {$level + 1}]
    gain_cell::square via$level $x $y [expr {$leaf::via / 2.0}]
    if {$upper < 5} {
        leaf::rect metal$upper [expr {$x - $pad / 2.0}] [expr {$y - $pad_long / 2.0}] \
                               [expr {$x + $pad / 2.0}] [expr {$y + $pad_long / 2.0}]
    }
}

# Source or drain contact with its Metal1 pad, centred on (x, y). The pad
# is 0.04 um taller than wide, so that its area clears M1.d (0.09 um2).
proc gain_cell::sd_contact {kind x y} {
    variable pad
    set half_x [expr {$pad / 2.0}]
    set half_y [expr {$pad / 2.0 + 0.02}]
    gain_cell::square [leaf::layer $kind contact] $x $y [expr {$leaf::contact / 2.0}]
    leaf::rect metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# Paints one cell in the cell being edited, its lower-left corner at the
# origin. The nets abut those of the neighbours: WBL and RBL run up the
# whole height on Metal2, WWL and RWL across the whole width on Metal3.
# The shields on the row edges are the array's.
proc gain_cell::draw {} {
    variable write_w
    variable write_l
    variable read_w
    variable read_l
    variable line_width
    variable wbl_x
    variable rbl_x
    variable rwl_y
    variable wwl_y
    variable write_y
    variable write_x
    variable gate_cut_y
    variable read_y
    variable read_x
    variable strap_bottom
    variable strap_top
    variable stack_y
    variable well_bottom
    variable well_top
    variable well_overhang
    variable mim_side
    variable pad
    variable pad_long

    set pitch   [gain_cell::pitch]
    set height  [gain_cell::row_pitch]
    set cut     $leaf::contact
    set over    $leaf::diff_over_contact
    set endcap  $leaf::poly_endcap
    set half    [expr {$line_width / 2.0}]

    # write PMOS, narrow, so its contacts sit on widened diffusion
    set gap      [expr {$leaf::gate_to_diff + $over}]
    set pad_half [expr {$cut / 2.0 + $over}]
    set mid_y    [expr {$write_y + $write_w / 2.0}]
    set left_c   [expr {$write_x + $pad_half}]
    set gate_x   [leaf::snap [expr {$left_c + $cut / 2.0 + $gap}]]
    set gate_end [expr {$gate_x + $write_l}]
    set right_c  [leaf::snap [expr {$gate_end + $gap + $cut / 2.0}]]
    if {abs($left_c - $wbl_x) > 1e-9} {
        error "the write device's WBL contact at $left_c um is not under WBL at $wbl_x um"
    }
    leaf::rect pdiff [expr {$left_c - $pad_half}] [expr {$mid_y - $pad_half}] \
                     [expr {$left_c + $pad_half}] [expr {$mid_y + $pad_half}]
    leaf::rect pdiff [expr {$right_c - $pad_half}] [expr {$mid_y - $pad_half}] \
                     [expr {$right_c + $pad_half}] [expr {$mid_y + $pad_half}]
    leaf::rect pdiff [expr {$left_c + $pad_half}] $write_y [expr {$right_c - $pad_half}] [expr {$write_y + $write_w}]
    set gate_top [expr {$gate_cut_y + $cut + $leaf::poly_over_contact}]
    leaf::rect poly $gate_x [expr {$write_y - $endcap}] $gate_end $gate_top
    leaf::rect pmos $gate_x $write_y $gate_end [expr {$write_y + $write_w}]
    leaf::nwell [expr {-$well_overhang}] $well_bottom [expr {$pitch + $well_overhang}] $well_top

    # read NMOS, source on the left
    set source_c [expr {$read_x + $over + $cut / 2.0}]
    set read_g   [leaf::snap [expr {$source_c + $cut / 2.0 + $leaf::contact_to_gate}]]
    set drain_c  [leaf::snap [expr {$read_g + $read_l + $leaf::contact_to_gate + $cut / 2.0}]]
    set read_mid [expr {$read_y + $read_w / 2.0}]
    if {abs($drain_c - $rbl_x) > 1e-9} {
        error "the read device's RBL contact at $drain_c um is not under RBL at $rbl_x um"
    }
    leaf::rect ndiff $read_x $read_y [expr {$drain_c + $cut / 2.0 + $over}] [expr {$read_y + $read_w}]
    leaf::rect poly $read_g [expr {$read_y - $endcap}] [expr {$read_g + $read_l}] $strap_top
    leaf::rect nmos $read_g $read_y [expr {$read_g + $read_l}] [expr {$read_y + $read_w}]

    # read gate strap in poly to the storage node's column
    set node_x $right_c
    leaf::rect poly [expr {$node_x - $pad_half}] $strap_bottom [expr {$read_g + $read_l}] $strap_top
    set strap_mid [expr {($strap_bottom + $strap_top) / 2.0}]
    gain_cell::square pc $node_x $strap_mid [expr {$cut / 2.0}]

    # contacts
    gain_cell::sd_contact pmos $left_c $mid_y
    gain_cell::square pdc $right_c $mid_y [expr {$cut / 2.0}]
    gain_cell::sd_contact nmos $source_c $read_mid
    gain_cell::sd_contact nmos $drain_c $read_mid

    # storage node on Metal1, from the write drain down to the read gate
    set strip [expr {$leaf::strip_width / 2.0}]
    leaf::rect metal1 [expr {$node_x - $strip}] [expr {$strap_mid - $cut / 2.0 - $leaf::via_endline}] \
                      [expr {$node_x + $strip}] [expr {$mid_y + $pad_half}]

    # write gate up to WWL
    set gate_c [expr {($gate_x + $gate_end) / 2.0}]
    set cut_mid [expr {$gate_cut_y + $cut / 2.0}]
    if {abs($cut_mid - $wwl_y) > 1e-9} {
        error "the write gate's contact at $cut_mid um is not under WWL at $wwl_y um"
    }
    gain_cell::square pc $gate_c $cut_mid [expr {$cut / 2.0}]
    gain_cell::square metal1 $gate_c $cut_mid [expr {$pad / 2.0}]
    gain_cell::via_up 1 $gate_c $cut_mid
    gain_cell::via_up 2 $gate_c $cut_mid

    # read source up to RWL, drain to RBL, write source to WBL
    gain_cell::via_up 1 $source_c $read_mid
    gain_cell::via_up 2 $source_c $read_mid
    gain_cell::square via1 $drain_c $read_mid [expr {$leaf::via / 2.0}]
    gain_cell::square via1 $left_c $mid_y [expr {$leaf::via / 2.0}]

    # storage node up to the Metal5 plate
    gain_cell::square metal1 $node_x $stack_y [expr {$pad / 2.0}]
    foreach level {1 2 3 4} {
        gain_cell::via_up $level $node_x $stack_y
    }

    # lines
    leaf::rect metal2 [expr {$wbl_x - $half}] 0 [expr {$wbl_x + $half}] $height
    leaf::rect metal2 [expr {$rbl_x - $half}] 0 [expr {$rbl_x + $half}] $height
    leaf::rect metal3 0 [expr {$rwl_y - $half}] $pitch [expr {$rwl_y + $half}]
    leaf::rect metal3 0 [expr {$wwl_y - $half}] $pitch [expr {$wwl_y + $half}]

    # storage capacitor, centred, its top plate on TopMetal1
    set corner_x [leaf::snap [expr {($pitch - $mim_side) / 2.0}]]
    set corner_y [leaf::snap [expr {($height - $mim_side) / 2.0}]]
    leaf::cap_cmim $corner_x $corner_y $mim_side $mim_side

    dict create pitch $pitch row_pitch $height wbl $wbl_x rbl $rbl_x rwl $rwl_y wwl $wwl_y \
        well [list $well_bottom $well_top]
}
