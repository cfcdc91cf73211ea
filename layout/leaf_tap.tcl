# ==============================================================================
# leaf_tap.tcl  Substrate and well ties, wells and guard ring
# ==============================================================================

if {[info commands ::leaf::rect] eq ""} {
    source [file join [file dirname [info script]] leaf.tcl]
}

# ------------------------------------------------------------------------------
# Ties, wells and guard ring
# ------------------------------------------------------------------------------

# substrate or well tie
proc leaf::tie_strip {kind x1 y1 x2 y2} {
    variable contact
    variable diff_over_contact
    set middle [expr {($y1 + $y2) / 2.0}]
    leaf::rect [leaf::layer $kind tie] $x1 $y1 $x2 $y2
    leaf::rect [leaf::layer $kind tie_contact] \
        [expr {$x1 + $diff_over_contact}] [expr {$middle - $contact / 2.0}] \
        [expr {$x2 - $diff_over_contact}] [expr {$middle + $contact / 2.0}]
    leaf::rect metal1 $x1 $y1 $x2 $y2
}

proc leaf::nwell {x1 y1 x2 y2} {
    leaf::rect nwell $x1 $y1 $x2 $y2
}

# Substrate ring of width around the box x1 y1 x2 y2. The side contacts stop
# a cut space short of the top and bottom rows, whose cuts reach the corners.
proc leaf::guard_ring {x1 y1 x2 y2 width} {
    variable contact
    variable contact_space
    set inner_bottom [expr {$y1 + $width}]
    set inner_top    [expr {$y2 - $width}]
    leaf::tie_strip nmos $x1 $y1 $x2 $inner_bottom
    leaf::tie_strip nmos $x1 $inner_top $x2 $y2

    foreach side [list $x1 [expr {$x2 - $width}]] {
        set right  [expr {$side + $width}]
        set middle [expr {($side + $right) / 2.0}]
        leaf::rect [leaf::layer nmos tie] $side $inner_bottom $right $inner_top
        leaf::rect [leaf::layer nmos tie_contact] \
            [expr {$middle - $contact / 2.0}] [expr {$inner_bottom + $contact_space}] \
            [expr {$middle + $contact / 2.0}] [expr {$inner_top - $contact_space}]
        leaf::rect metal1 $side $inner_bottom $right $inner_top
    }
}
