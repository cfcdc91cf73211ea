# ==============================================================================
# lef.tcl  LEF abstract of a block from its Magic layout
# ==============================================================================

namespace eval lef {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc lef::main {} {
    variable root

    if {![info exists ::env(LEF_BLOCK)] || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $::env(LEF_BLOCK)]} {
        error "set LEF_BLOCK to the block's cell name"
    }
    set block  $::env(LEF_BLOCK)
    set mag    [file join $root build mag $block.mag]
    set output [file join $root build lef $block.lef]

    # Magic creates an empty cell for a name it cannot read, so the file is
    # checked first.
    file delete -force $output
    if {![file readable $mag]} {
        error "no layout at $mag"
    }
    file mkdir [file dirname $output]
    load [file rootname $mag]
    if {[cellname list self] ne $block} {
        error "$mag holds cell [cellname list self], not $block"
    }
    select top cell
    if {[port last] < 1} {
        error "$block has no port labels"
    }

    # Pins are the Metal3 stretches under the port labels; everything else,
    # the pins' own nets below Metal3 included, lies under obstructions.
    lef write $output -hide
    if {![file exists $output]} {
        error "lef write left no $output"
    }

    # origin note
    set handle [open $output r]
    set text   [read $handle]
    close $handle
    set handle [open $output w]
    puts $handle "# $block  LEF abstract written by layout/lef.tcl (Magic lef write) from build/mag/$block.mag; do not edit"
    puts -nonewline $handle $text
    close $handle
}

# Magic stays up after a script error, so the error ends it with a failing status.
if {[catch lef::main message]} {
    puts stderr "lef.tcl: $message"
    exit 1
}
quit -noprompt
