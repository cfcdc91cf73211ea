#!/usr/bin/env tclsh
# ==============================================================================
# retention_figures.tcl  Figures of the store's retention bench
# ==============================================================================

namespace eval retention {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable nodes          {one zero}
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

proc retention::number {line value} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "garbled number '$value' in: $line"
    }
    return [expr {double($value)}]
}

proc retention::fields {line words count} {
    if {[llength $words] != $count} {
        error "record of [llength $words] fields, not $count: $line"
    }
}

proc retention::node {line value} {
    variable nodes
    if {$value ni $nodes} {
        error "unknown node '$value' in: $line"
    }
    return $value
}

# Returns a dict of the bench's records: supply, hold_us, written, park,
# disturb, hold and reads, the last three keyed by node.
proc retention::parse {text} {
    variable nodes
    set result [dict create reads {}]
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "record *" $line]} {
            continue
        }
        if {$ended} {
            error "record after the end: $line"
        }
        set words [lrange $line 1 end]
        set kind  [lindex $words 0]
        switch -- $kind {
            supply - hold_us - park {
                fields $line $words 2
                if {[dict exists $result $kind]} {
                    error "record given twice: $line"
                }
                dict set result $kind [number $line [lindex $words 1]]
            }
            written {
                fields $line $words 3
                dict set result written [lmap value [lrange $words 1 2] {number $line $value}]
            }
            disturb {
                fields $line $words 4
                set name [node $line [lindex $words 1]]
                dict set result disturb $name [lmap value [lrange $words 2 3] {number $line $value}]
            }
            hold {
                fields $line $words 5
                set name [node $line [lindex $words 1]]
                dict set result hold $name [lmap value [lrange $words 2 4] {number $line $value}]
            }
            read {
                fields $line $words 5
                set name [node $line [lindex $words 1]]
                dict lappend result reads [dict create node $name at [number $line [lindex $words 2]] \
                    level [number $line [lindex $words 3]] bit [number $line [lindex $words 4]]]
            }
            end {
                fields $line $words 1
                set ended 1
            }
            default {
                error "unknown record: $line"
            }
        }
    }
    if {!$ended} {
        error "no end record: the bench stopped early"
    }
    foreach key {supply hold_us written park} {
        if {![dict exists $result $key]} {
            error "no $key record"
        }
    }
    foreach key {disturb hold} {
        foreach name $nodes {
            if {![dict exists $result $key $name]} {
                error "no $key record of the $name"
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Retention of one node from its reads. A node still read right at the end
# of the hold holds at least the hold's length; one read wrong at the start
# holds 0 us; otherwise the last right read before the first wrong one
# counts. Right reads after a wrong one void the run.
proc retention::retention {records name} {
    set supply   [dict get $records supply]
    set length   [dict get $records hold_us]
    set expected [expr {$name eq "one" ? 1 : 0}]
    set right {}
    set wrong {}
    foreach read [dict get $records reads] {
        if {[dict get $read node] ne $name} {
            continue
        }
        set bit [expr {[dict get $read bit] > $supply / 2 ? 1 : 0}]
        if {$bit == $expected} {
            lappend right [dict get $read at]
        } else {
            lappend wrong [dict get $read at]
        }
    }
    if {[llength $right] + [llength $wrong] == 0} {
        error "no reads of the $name"
    }
    if {[llength $wrong] == 0} {
        if {$length ni $right} {
            error "the $name was not read at the end of the hold"
        }
        return $length
    }
    set first [tcl::mathfunc::min {*}$wrong]
    if {[llength $right] == 0} {
        if {$first != 0} {
            error "the $name read wrong at $first us but was not read at the start"
        }
        return 0.0
    }
    set last [tcl::mathfunc::max {*}$right]
    if {$last >= $first} {
        error "the $name read right at $last us after a wrong read at $first us"
    }
    return $last
}

# Change in uV over the cycle of an opposite write, toward the node's
# trip, less that of the reference column's node, whose bitline stayed at
# the park: a 1 falls and a 0 rises.
proc retention::disturb {records} {
    lassign [dict get $records disturb one] change reference
    set one [expr {($reference - $change) / 1000.0}]
    lassign [dict get $records disturb zero] change reference
    set zero [expr {($change - $reference) / 1000.0}]
    return [list $one $zero]
}

proc retention::figures {records} {
    set one  [retention $records one]
    set zero [retention $records zero]
    set least [expr {min($one, $zero)}]
    lassign [disturb $records] disturb_one disturb_zero
    lassign [dict get $records written] written_one written_zero
    lassign [dict get $records hold one]  one_start  one_100  one_end
    lassign [dict get $records hold zero] zero_start zero_100 zero_end
    return [dict create \
        retention_us       $least \
        holds              [expr {$least >= 100 ? 1 : 0}] \
        disturb_mv         [expr {max($disturb_one, $disturb_zero)}] \
        retention_one_us   $one \
        retention_zero_us  $zero \
        disturb_one_mv     $disturb_one \
        disturb_zero_mv    $disturb_zero \
        written_one_v      $written_one \
        written_zero_v     $written_zero \
        one_100us_v        $one_100 \
        zero_100us_v       $zero_100 \
        one_end_v          $one_end \
        zero_end_v         $zero_end \
        park_v             [dict get $records park]]
}

proc retention::report {figures} {
    set lines {}
    dict for {name value} $figures {
        if {$name eq "holds"} {
            lappend lines "$name = $value"
        } elseif {[string match *_us $name]} {
            lappend lines "$name = [format %.1f $value]"
        } else {
            lappend lines "$name = [format %.4f $value]"
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set log [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: tclsh designs/edram/benches/retention_figures.tcl ?LOG?"
        exit 2
    }
    if {[catch {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        puts [retention::report [retention::figures [retention::parse $text]]]
    } message]} {
        puts stderr "retention_figures: $message"
        exit 1
    }
}
