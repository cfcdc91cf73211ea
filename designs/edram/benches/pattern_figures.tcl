#!/usr/bin/env tclsh
# ==============================================================================
# pattern_figures.tcl  Figures of the store's pattern bench
# ==============================================================================

namespace eval pattern {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable word_pattern   {^0x[0-9A-Fa-f]{2}$}
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

proc pattern::number {line value} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "garbled number '$value' in: $line"
    }
    return [expr {double($value)}]
}

proc pattern::word {line value} {
    variable word_pattern
    if {![regexp $word_pattern $value]} {
        error "garbled word '$value' in: $line"
    }
    scan [string range $value 2 end] %x parsed
    return $parsed
}

proc pattern::fields {line words count} {
    if {[llength $words] != $count} {
        error "record of [llength $words] fields, not $count: $line"
    }
}

# Returns a dict of the bench's records: supply, cycle_ns, hold, park_idle,
# reads, latches, parks and park_range.
proc pattern::parse {text} {
    set result [dict create reads {} latches {} parks {}]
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
        switch -- [lindex $words 0] {
            supply - cycle_ns - hold - park_idle {
                fields $line $words 2
                if {[dict exists $result [lindex $words 0]]} {
                    error "record given twice: $line"
                }
                dict set result [lindex $words 0] [number $line [lindex $words 1]]
            }
            read {
                fields $line $words 14
                set rbl [lmap value [lrange $words 6 13] {number $line $value}]
                dict lappend result reads [dict create cycle [lindex $words 1] row [lindex $words 2] \
                    word [word $line [lindex $words 3]] ref [number $line [lindex $words 4]] \
                    rwl [number $line [lindex $words 5]] rbl $rbl]
            }
            latch {
                fields $line $words 12
                if {[lindex $words 2] ni {QA QB}} {
                    error "unknown latch '[lindex $words 2]' in: $line"
                }
                set values [lmap value [lrange $words 4 11] {number $line $value}]
                dict lappend result latches [dict create cycle [lindex $words 1] latch [lindex $words 2] \
                    word [word $line [lindex $words 3]] values $values]
            }
            park {
                fields $line $words 9
                set levels [lmap value [lrange $words 3 8] {number $line $value}]
                dict lappend result parks [dict create cycle [lindex $words 1] \
                    word [word $line [lindex $words 2]] levels $levels]
            }
            park_range {
                fields $line $words 3
                dict set result park_range [lmap value [lrange $words 1 2] {number $line $value}]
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
    foreach key {supply cycle_ns hold park_idle park_range} {
        if {![dict exists $result $key]} {
            error "no $key record"
        }
    }
    foreach key {reads latches parks} {
        if {[llength [dict get $result $key]] == 0} {
            error "no $key records"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Bit 7 comes first in every record. A 1 must leave RBL under REF at the
# clock and a 0 above it, so the margin of a read is signed.
proc pattern::figures {records} {
    set supply [dict get $records supply]
    set errors 0
    foreach latch [dict get $records latches] {
        set word [dict get $latch word]
        foreach value [dict get $latch values] bit {7 6 5 4 3 2 1 0} {
            set read     [expr {$value > $supply / 2 ? 1 : 0}]
            set expected [expr {($word >> $bit) & 1}]
            if {$read != $expected} {
                incr errors
            }
        }
    }

    set margin Inf
    set rwl   -Inf
    foreach read [dict get $records reads] {
        set word [dict get $read word]
        set ref  [dict get $read ref]
        foreach value [dict get $read rbl] bit {7 6 5 4 3 2 1 0} {
            if {($word >> $bit) & 1} {
                set difference [expr {$ref - $value}]
            } else {
                set difference [expr {$value - $ref}]
            }
            set margin [expr {min($margin, $difference)}]
        }
        set rwl [expr {max($rwl, [dict get $read rwl])}]
    }

    # park: worst offset one cycle after a full-word write, and the worst peak
    set idle [dict get $records park_idle]
    set settled 0.0
    set peak    0.0
    foreach park [dict get $records parks] {
        lassign [dict get $park levels] at5 at10 at20 at50 high low
        set settled [expr {max($settled, abs($at50 - $idle))}]
        set peak    [expr {max($peak, abs($high - $idle), abs($low - $idle))}]
    }

    return [dict create \
        errors         $errors \
        cycle_ns       [dict get $records cycle_ns] \
        read_margin_mv [expr {1000.0 * $margin}] \
        rwl_low_v      $rwl \
        hold_v         [dict get $records hold] \
        park_idle_v    $idle \
        park_settled_mv [expr {1000.0 * $settled}] \
        park_peak_mv   [expr {1000.0 * $peak}]]
}

proc pattern::report {figures} {
    set lines {}
    dict for {name value} $figures {
        if {$name in {errors cycle_ns}} {
            lappend lines "$name = [format %g $value]"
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
        puts stderr "usage: tclsh designs/edram/benches/pattern_figures.tcl ?LOG?"
        exit 2
    }
    if {[catch {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        puts [pattern::report [pattern::figures [pattern::parse $text]]]
    } message]} {
        puts stderr "pattern_figures: $message"
        exit 1
    }
}
