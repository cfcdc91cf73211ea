# ==============================================================================
# leaf_passive.tcl  rppd resistors, cap_cmim plates and top vias
# ==============================================================================

if {[info commands ::leaf::rect] eq ""} {
    source [file join [file dirname [info script]] leaf.tcl]
}

namespace eval leaf {
    # rppd, um
    variable res_min_width      0.50
    variable res_min_length     0.50
    variable res_cut_offset     0.20
    variable res_segment_gap    0.48

    # cap_cmim, um
    variable mim_min_side       1.14
    variable mim_min_area       1.30
    variable mim_max_area       5625.0
    variable mim_plate_margin   0.60

    # stacked vias, um
    variable stack_via          0.30
    variable top_via            0.62
    variable top_metal_pad      1.64
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc leaf::on_grid {what value} {
    if {abs([leaf::snap $value] - $value) > 1e-9} {
        error "$what $value um is off the [set leaf::grid] um grid"
    }
}

# ------------------------------------------------------------------------------
# rppd resistor
# ------------------------------------------------------------------------------

# poly beyond each end of the body
proc leaf::rppd_head {} {
    variable contact
    variable poly_over_contact
    variable res_cut_offset
    return [expr {$res_cut_offset + $contact + $poly_over_contact}]
}

# One straight segment with its body from y to y + l, the current along y.
# Magic writes the poly ends and PolyRes, and from them pSD and SalBlock;
# the contact row lies exactly Rppd.c from the body, because SalBlock stops at
# the body's ends. Returns the Metal1 terminals, bottom and top.
proc leaf::rppd_segment {x y w l} {
    variable contact
    variable contact_space
    variable poly_over_contact
    variable via_endline
    variable res_cut_offset

    set head  [leaf::rppd_head]
    set top   [expr {$y + $l}]
    set right [expr {$x + $w}]
    leaf::rect pres $x $y $right $top
    leaf::rect poly $x [expr {$y - $head}] $right $y
    leaf::rect poly $x $top $right [expr {$top + $head}]

    # contacts across the width, centred
    set room  [expr {$w - 2 * $poly_over_contact}]
    set count [expr {int(($room + $contact_space) / ($contact + $contact_space) + 1e-9)}]
    set span  [expr {$count * $contact + ($count - 1) * $contact_space}]
    set first [leaf::snap [expr {$x + ($w - $span) / 2.0}]]

    set terminals {}
    foreach {cut_low cut_high} [list [expr {$y - $res_cut_offset - $contact}] [expr {$y - $res_cut_offset}] \
                                     [expr {$top + $res_cut_offset}] [expr {$top + $res_cut_offset + $contact}]] {
        for {set i 0} {$i < $count} {incr i} {
            set left [expr {$first + $i * ($contact + $contact_space)}]
            leaf::rect pc $left $cut_low [expr {$left + $contact}] $cut_high
        }
        set terminal [list $x [expr {$cut_low - $via_endline}] $right [expr {$cut_high + $via_endline}]]
        leaf::rect metal1 {*}$terminal
        lappend terminals $terminal
    }
    return $terminals
}

# An rppd of width w and length l from the lower-left corner of its first
# body at (x, y). With segments above 1 the body is split into that many
# equal straight segments side by side, joined in series by Metal1 at
# alternate ends; each segment is a device of its own, so LVS merges them in
# series to w and l. Returns x1 y1 x2 y2 of the poly and the Metal1 terminals
# p (first segment, bottom) and n.
proc leaf::rppd {x y w l {segments 1}} {
    variable res_min_width
    variable res_min_length
    variable res_segment_gap

    if {$w < $res_min_width - 1e-9} {
        error "rppd width $w um is under $res_min_width um (Rppd.a)"
    }
    if {![string is integer -strict $segments] || $segments < 1} {
        error "rppd segment count '$segments' is not a whole number from 1"
    }
    set length [expr {double($l) / $segments}]
    if {$length < $res_min_length - 1e-9} {
        error "rppd segment length $length um is under $res_min_length um (Rppd.e)"
    }
    leaf::on_grid "rppd width" $w
    leaf::on_grid "rppd segment length" $length

    set pitch [expr {$w + $res_segment_gap}]
    set ends  {}
    for {set i 0} {$i < $segments} {incr i} {
        lappend ends [leaf::rppd_segment [leaf::snap [expr {$x + $i * $pitch}]] $y $w $length]
    }

    # series straps, top after an even segment, bottom after an odd one
    for {set i 0} {$i < $segments - 1} {incr i} {
        set side [expr {$i % 2 == 0 ? 1 : 0}]
        lassign [lindex $ends $i $side] x1 y1
        lassign [lindex $ends [expr {$i + 1}] $side] - - x2 y2
        leaf::rect metal1 $x1 $y1 $x2 $y2
    }

    set last [expr {$segments - 1}]
    set free [expr {$last % 2 == 0 ? 1 : 0}]
    set head [leaf::rppd_head]
    dict create x1 $x y1 [expr {$y - $head}] \
        x2 [leaf::snap [expr {$x + $last * $pitch + $w}]] y2 [expr {$y + $length + $head}] \
        p [lindex $ends 0 0] n [lindex $ends $last $free]
}

# ------------------------------------------------------------------------------
# cap_cmim
# ------------------------------------------------------------------------------

# A MIM plate w by l from its lower-left corner (x, y). The Vmim contact
# covers the whole plate, so Magic writes the Vmim array MIM.d inside the
# plate's edge, and the plate stays a cap_cmim: no PWell:block is drawn,
# which would make it a cap_rfcmim. Returns the Metal5 bottom plate and the
# TopMetal1 top plate.
proc leaf::cap_cmim {x y w l} {
    variable mim_min_side
    variable mim_min_area
    variable mim_max_area
    variable mim_plate_margin

    if {min($w, $l) < $mim_min_side - 1e-9} {
        error "cap_cmim side [expr {min($w, $l)}] um is under $mim_min_side um (MIM.a)"
    }
    set area [expr {$w * $l}]
    if {$area < $mim_min_area - 1e-9 || $area > $mim_max_area + 1e-9} {
        error "cap_cmim area $area um2 is outside $mim_min_area to $mim_max_area um2 (MIM.f, MIM.g)"
    }
    leaf::on_grid "cap_cmim width" $w
    leaf::on_grid "cap_cmim length" $l

    set right  [expr {$x + $w}]
    set top    [expr {$y + $l}]
    set bottom [list [expr {$x - $mim_plate_margin}] [expr {$y - $mim_plate_margin}] \
                     [expr {$right + $mim_plate_margin}] [expr {$top + $mim_plate_margin}]]
    leaf::rect metal5 {*}$bottom
    leaf::rect mimcap $x $y $right $top
    leaf::rect mimcc  $x $y $right $top
    leaf::rect metal6 $x $y $right $top
    dict create bottom $bottom top [list $x $y $right $top]
}

# ------------------------------------------------------------------------------
# Vias to the top metal
# ------------------------------------------------------------------------------

# Metal1 to Metal5 centred on (x, y), with pads of the least metal area
proc leaf::stack_to_metal5 {x y} {
    variable stack_via
    variable via_endline
    set half [expr {$stack_via / 2.0}]
    set pad  [expr {$half + $via_endline}]
    leaf::rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    leaf::via_stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] 1 5
    leaf::rect metal5 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    return [list [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
}

# One TopVia1 centred on (x, y) with its Metal5 and TopMetal1 pads; returns
# the TopMetal1 pad, which is TM1.a wide.
proc leaf::top_via {x y} {
    variable top_via
    variable top_metal_pad
    set half [expr {$top_via / 2.0}]
    set pad  [expr {$top_metal_pad / 2.0}]
    leaf::rect metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    leaf::rect via5   [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set metal [list [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
    leaf::rect metal6 {*}$metal
    return $metal
}
