# ==============================================================================
# edram_retention_figures.test  Retention figures from hand-made records
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root designs edram benches retention_figures.tcl]

namespace eval edram_retention_figures {
    variable records [file join $::root tests cases edram retention_records.txt]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc edram_retention_figures::text {} {
    variable records
    set handle [open $records r]
    set text [read $handle]
    close $handle
    return $text
}

# Records with each old line swapped for its new one, in order
proc edram_retention_figures::edited {args} {
    set text [text]
    foreach {old new} $args {
        set at [string first $old $text]
        if {$at < 0} {
            error "no line '$old' in the records"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return $text
}

proc edram_retention_figures::with {args} {
    return [retention::figures [retention::parse [edited {*}$args]]]
}

# The reads of the 0 replaced by one right read at 0 us, one at RIGHT us
# and a wrong one at the end of the hold
proc edram_retention_figures::zero_right_until {right} {
    set text [text]
    regsub -all -line {^record read zero .*\n} $text {} text
    set reads "record read zero 1000 0.9 1.2\nrecord read zero 0 0.45 0\nrecord read zero $right 0.7 0\nrecord end"
    set text [string map [list "record end" $reads] $text]
    return [retention::figures [retention::parse $text]]
}

proc edram_retention_figures::figure {figures name} {
    return [format %.4f [dict get $figures $name]]
}

# ------------------------------------------------------------------------------
# Figures against the hand sums
# ------------------------------------------------------------------------------

test edram-retention-figures-1 {hand-made records give the hand-summed figures} -body {
    set figures [retention::figures [retention::parse [edram_retention_figures::text]]]
    list [dict get $figures retention_us] [dict get $figures holds] [dict get $figures retention_one_us] \
        [edram_retention_figures::figure $figures disturb_mv] [edram_retention_figures::figure $figures disturb_one_mv] \
        [edram_retention_figures::figure $figures disturb_zero_mv]
} -result {312.5 1 1000.0 0.0300 0.0100 0.0300}

test edram-retention-figures-2 {a node right at exactly 100 us holds} -body {
    dict get [edram_retention_figures::zero_right_until 100.0] holds
} -result 1

test edram-retention-figures-3 {a node right only until 99.9 us does not hold} -body {
    set figures [edram_retention_figures::zero_right_until 99.9]
    list [dict get $figures retention_us] [dict get $figures holds]
} -result {99.9 0}

test edram-retention-figures-4 {a node read wrong at the start of the hold reports 0 us} -body {
    set figures [edram_retention_figures::with "record read zero 0 0.45 0" "record read zero 0 0.45 1.2" \
                     "record read zero 250 0.7 0" "" "record read zero 312.5 0.72 0" ""]
    list [dict get $figures retention_zero_us] [dict get $figures retention_us] [dict get $figures holds]
} -result {0.0 0.0 0}

test edram-retention-figures-5 {a node right at the end of the hold reports the hold's length} -body {
    dict get [edram_retention_figures::with "record hold_us 1000" "record hold_us 800" \
                  "record read one 1000" "record read one 800"] retention_one_us
} -result 800.0

# least and greatest in both orders
test edram-retention-figures-6 {the least retention is the 1's when it trips first} -body {
    dict get [edram_retention_figures::with "record read one 1000 1.18 1.2" \
                  "record read one 1000 1.18 0\nrecord read one 0 1.3 1.2\nrecord read one 200 1.0 1.2\nrecord read one 250 0.95 0"] \
        retention_us
} -result 200.0

test edram-retention-figures-7 {the least retention is the 0's when it trips first} -body {
    dict get [edram_retention_figures::with "record read one 1000 1.18 1.2" \
                  "record read one 1000 1.18 0\nrecord read one 0 1.3 1.2\nrecord read one 400 1.0 1.2\nrecord read one 450 0.95 0"] \
        retention_us
} -result 312.5

test edram-retention-figures-8 {the greatest disturb is the 1's when it droops more} -body {
    edram_retention_figures::figure [edram_retention_figures::with "record disturb one -130 -120" \
                                         "record disturb one -170 -120"] disturb_mv
} -result 0.0500

test edram-retention-figures-9 {the greatest disturb is the 0's when it rises more} -body {
    edram_retention_figures::figure [edram_retention_figures::with "record disturb one -130 -120" \
                                         "record disturb one -140 -120"] disturb_mv
} -result 0.0300

test edram-retention-figures-10 {a 1 that rises in its disturb write gives a negative droop} -body {
    edram_retention_figures::figure [edram_retention_figures::with "record disturb one -130 -120" \
                                         "record disturb one -110 -120"] disturb_one_mv
} -result -0.0100

# ------------------------------------------------------------------------------
# Inconsistent, missing or garbled records fail
# ------------------------------------------------------------------------------

test edram-retention-figures-11 {a right read after a wrong one fails} -body {
    edram_retention_figures::with "record read zero 250 0.7 0" "record read zero 450 0.7 0"
} -returnCodes error -match glob -result {*read right at 450.0 us after a wrong read at 375.0 us*}

test edram-retention-figures-12 {a node never read at the end of the hold fails} -body {
    edram_retention_figures::with "record read one 1000 1.18 1.2" "record read one 900 1.18 1.2"
} -returnCodes error -match glob -result {*not read at the end of the hold*}

test edram-retention-figures-13 {a node read wrong but never read at the start fails} -body {
    edram_retention_figures::with "record read zero 0 0.45 0\n" "" "record read zero 250 0.7 0\n" "" \
        "record read zero 312.5 0.72 0\n" ""
} -returnCodes error -match glob -result {*was not read at the start*}

test edram-retention-figures-14 {a node without reads fails} -body {
    edram_retention_figures::with "record read one 1000 1.18 1.2\n" ""
} -returnCodes error -match glob -result {*no reads of the one*}

test edram-retention-figures-15 {a garbled level fails} -body {
    edram_retention_figures::with "record hold zero 0.45 0.6 0.9" "record hold zero 0.45 nan 0.9"
} -returnCodes error -match glob -result {*garbled number 'nan'*}

test edram-retention-figures-16 {an unknown node fails} -body {
    edram_retention_figures::with "record read one 1000" "record read two 1000"
} -returnCodes error -match glob -result {*unknown node 'two'*}

test edram-retention-figures-17 {a short disturb record fails} -body {
    edram_retention_figures::with "record disturb zero 50 20" "record disturb zero 50"
} -returnCodes error -match glob -result {*not 4*}

test edram-retention-figures-18 {a missing park fails} -body {
    edram_retention_figures::with "record park 0.9\n" ""
} -returnCodes error -match glob -result {*no park record*}

test edram-retention-figures-19 {a missing hold of the 0 fails} -body {
    edram_retention_figures::with "record hold zero 0.45 0.6 0.9\n" ""
} -returnCodes error -match glob -result {*no hold record of the zero*}

test edram-retention-figures-20 {a log without its end record fails} -body {
    edram_retention_figures::with "record end" ""
} -returnCodes error -match glob -result {*no end record*}

test edram-retention-figures-21 {a record after the end fails} -body {
    edram_retention_figures::with "record end" "record end\nrecord park 0.9"
} -returnCodes error -match glob -result {*record after the end*}

test edram-retention-figures-22 {an unknown record fails} -body {
    edram_retention_figures::with "record park 0.9" "record parking 0.9\nrecord park 0.9"
} -returnCodes error -match glob -result {*unknown record*}

test edram-retention-figures-23 {an empty log fails} -body {
    retention::parse ""
} -returnCodes error -match glob -result {*no end record*}

test edram-retention-figures-24 {the command fails on a missing log} -body {
    exec tclsh [file join $::root designs edram benches retention_figures.tcl] \
        [file join $::root tests cases edram no_such.log]
} -returnCodes error -match glob -result {*retention_figures:*}
