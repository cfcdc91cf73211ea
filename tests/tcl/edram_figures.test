# ==============================================================================
# edram_figures.test  Pattern figures from hand-made records
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root designs edram benches pattern_figures.tcl]

namespace eval edram_figures {
    variable records [file join $::root tests cases edram records.txt]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc edram_figures::text {} {
    variable records
    set handle [open $records r]
    set text [read $handle]
    close $handle
    return $text
}

# Figures of the hand-made records with one line swapped for another
proc edram_figures::with {old new} {
    set text [text]
    set at [string first $old $text]
    if {$at < 0} {
        error "no line '$old' in the records"
    }
    set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    return [pattern::figures [pattern::parse $text]]
}

proc edram_figures::figure {figures name} {
    return [format %.4f [dict get $figures $name]]
}

# ------------------------------------------------------------------------------
# Figures against the hand sums
# ------------------------------------------------------------------------------

test edram-figures-1 {hand-made records give the hand-summed figures} -body {
    set figures [pattern::figures [pattern::parse [edram_figures::text]]]
    list [dict get $figures errors] [dict get $figures cycle_ns] \
        [edram_figures::figure $figures read_margin_mv] [edram_figures::figure $figures rwl_low_v] \
        [edram_figures::figure $figures park_settled_mv] [edram_figures::figure $figures park_peak_mv]
} -result {0 50.0 150.0000 0.4400 30.0000 250.0000}

test edram-figures-2 {a latch level just over half the supply reads as 1} -body {
    dict get [edram_figures::with "record latch 3 QB 0x0F 0 0 0 0" "record latch 3 QB 0x0F 0.601 0 0 0"] errors
} -result 1

test edram-figures-3 {a latch level just under half the supply reads as 0} -body {
    dict get [edram_figures::with "record latch 3 QB 0x0F 0 0 0 0" "record latch 3 QB 0x0F 0.599 0 0 0"] errors
} -result 0

test edram-figures-4 {every wrong bit counts} -body {
    dict get [edram_figures::with "record latch 1 QA 0xFF" "record latch 1 QA 0x00"] errors
} -result 8

test edram-figures-5 {a 1 left above REF gives a negative margin} -body {
    edram_figures::figure [edram_figures::with "0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.7" \
                               "0.6 0.6 0.6 0.6 0.6 0.6 0.6 1.001"] read_margin_mv
} -result -1.0000

test edram-figures-6 {a 0 just under REF gives a negative margin} -body {
    edram_figures::figure [edram_figures::with "1.2 1.2 1.2 1.15 0.6" "1.2 1.2 1.2 0.999 0.6"] read_margin_mv
} -result -1.0000

# least and greatest in both orders
test edram-figures-7 {the least margin is found in the later read} -body {
    edram_figures::figure [edram_figures::with "record read 3 7 0x0F 1.0 0.40 1.2 1.2 1.2 1.15" \
                               "record read 3 7 0x0F 1.0 0.40 1.2 1.2 1.2 1.05"] read_margin_mv
} -result 50.0000

test edram-figures-8 {the least margin is found in the earlier read} -body {
    edram_figures::figure [edram_figures::with "0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.7" \
                               "0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.95"] read_margin_mv
} -result 50.0000

test edram-figures-9 {the highest RWL is found in the later read} -body {
    edram_figures::figure [edram_figures::with "record read 3 7 0x0F 1.0 0.40" "record read 3 7 0x0F 1.0 0.52"] rwl_low_v
} -result 0.5200

test edram-figures-10 {the highest RWL is found in the earlier read} -body {
    edram_figures::figure [edram_figures::with "record read 3 7 0x0F 1.0 0.40" "record read 3 7 0x0F 1.0 0.439"] rwl_low_v
} -result 0.4400

test edram-figures-11 {the worst settled park is found in the earlier write} -body {
    edram_figures::figure [edram_figures::with "0.82 0.88 0.9 0.65" "0.82 0.84 0.9 0.65"] park_settled_mv
} -result 60.0000

test edram-figures-12 {the worst park peak is found in the later write} -body {
    edram_figures::figure [edram_figures::with "0.93 1.12 0.9" "0.93 1.16 0.9"] park_peak_mv
} -result 260.0000

# ------------------------------------------------------------------------------
# Missing or garbled records fail
# ------------------------------------------------------------------------------

test edram-figures-13 {a log without its end record fails} -body {
    edram_figures::with "record end" ""
} -returnCodes error -match glob -result {*no end record*}

test edram-figures-14 {a garbled level fails} -body {
    edram_figures::with "record latch 3 QB 0x0F 0 0" "record latch 3 QB 0x0F nan 0"
} -returnCodes error -match glob -result {*garbled number 'nan'*}

test edram-figures-15 {a garbled word fails} -body {
    edram_figures::with "record read 3 7 0x0F" "record read 3 7 0x0G"
} -returnCodes error -match glob -result {*garbled word*}

test edram-figures-16 {a short read record fails} -body {
    edram_figures::with "1.2 1.2 1.2 1.15 0.6 0.6 0.6 0.6" "1.2 1.2 1.2 1.15 0.6 0.6 0.6"
} -returnCodes error -match glob -result {*not 14*}

test edram-figures-17 {a missing supply fails} -body {
    edram_figures::with "record supply 1.2" ""
} -returnCodes error -match glob -result {*no supply record*}

test edram-figures-18 {a log without reads fails} -body {
    set text [edram_figures::text]
    regsub -all -line {^record read .*$} $text {} text
    pattern::parse $text
} -returnCodes error -match glob -result {*no reads records*}

test edram-figures-19 {an unknown record fails} -body {
    edram_figures::with "record park_range" "record parking 1 2\nrecord park_range"
} -returnCodes error -match glob -result {*unknown record*}

test edram-figures-20 {an unknown latch fails} -body {
    edram_figures::with "record latch 3 QB" "record latch 3 QC"
} -returnCodes error -match glob -result {*unknown latch*}

test edram-figures-21 {an empty log fails} -body {
    pattern::parse ""
} -returnCodes error -match glob -result {*no end record*}

test edram-figures-22 {the command fails on a missing log} -body {
    exec tclsh [file join $::root designs edram benches pattern_figures.tcl] \
        [file join $::root tests cases edram no_such.log]
} -returnCodes error -match glob -result {*pattern_figures:*}
