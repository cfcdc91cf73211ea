#!/usr/bin/env tclsh
# ==============================================================================
# make_pattern.tcl  Writer of the store's pattern bench
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set output [file join $here pattern.sp]
set first  0
set model  0
set usage  "usage: tclsh designs/edram/benches/make_pattern.tcl ?-o FILE? ?-first CYCLES? ?-model?"
while {[llength $argv] > 0} {
    set argv [lassign $argv option]
    if {$option eq "-model"} {
        set model 1
        continue
    }
    if {[llength $argv] == 0} {
        puts stderr $usage
        exit 2
    }
    set argv [lassign $argv value]
    switch -- $option {
        -o      { set output $value }
        -first  {
            if {![string is integer -strict $value] || $value < 1} {
                puts stderr $usage
                exit 2
            }
            set first $value
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}

# ------------------------------------------------------------------------------
# Timing of a cycle, ns from its start
# ------------------------------------------------------------------------------

set cycle_ns   50
set start_ns   20
set edge_ns    0.1
set write_on   5
set write_off  25
set pre_off    8
set pre_on     40
set read_on    10
set read_off   30
set check_at   48
set rwl_from   13
set full_row   6
set hold_lead  2
set hold_us    100

# ------------------------------------------------------------------------------
# Operations
# ------------------------------------------------------------------------------

# The full-row read comes first, because the preset of its row can only be
# made at the start of a transient; the 16 cycles and the coefficient pair
# follow, and a last idle cycle checks both latches after the reads.
set operations [list [list read $full_row 0xFF]]
foreach {row word} {0 0x00 7 0xFF 3 0xAA 4 0x55} {
    lappend operations [list write $row $word]
}
foreach {row word} {0 0x00 7 0xFF 3 0xAA 4 0x55} {
    lappend operations [list read $row $word]
}
foreach {row word} {0 0xFF 7 0x00 3 0x55 4 0xAA} {
    lappend operations [list write $row $word]
}
foreach {row word} {0 0xFF 7 0x00 3 0x55 4 0xAA} {
    lappend operations [list read $row $word]
}
lappend operations {write 0 0x35} {write 1 0x1A} {read 0 0x35} {read 1 0x1A} {idle 0 0x00}

# a shorter deck for the tests, from the first cycles alone and an idle
# cycle that holds the park's samples after a last write
if {$first > 0} {
    set operations [lrange $operations 0 [expr {$first - 1}]]
    lappend operations {idle 0 0x00}
}

# ------------------------------------------------------------------------------
# Stimuli
# ------------------------------------------------------------------------------

set changes   [dict create we {0 0} re {0 0} pre_n {0 0}]
foreach bit {0 1 2} { dict set changes a$bit {0 0} }
foreach bit {0 1 2 3 4 5 6 7} { dict set changes d$bit {0 0} }

set number 0
foreach operation $operations {
    lassign $operation kind row word
    set begin [expr {$number * $cycle_ns}]
    foreach bit {0 1 2} {
        dict lappend changes a$bit $begin [expr {($row >> $bit) & 1}]
    }
    switch -- $kind {
        write {
            foreach bit {0 1 2 3 4 5 6 7} {
                dict lappend changes d$bit $begin [expr {($word >> $bit) & 1}]
            }
            dict lappend changes we [expr {$begin + $write_on}] 1 [expr {$begin + $write_off}] 0
        }
        read {
            dict lappend changes pre_n [expr {$begin + $pre_off}] 1 [expr {$begin + $pre_on}] 0
            dict lappend changes re [expr {$begin + $read_on}] 1 [expr {$begin + $read_off}] 0
        }
    }
    incr number
}
set stop_ns [expr {$start_ns + $number * $cycle_ns}]

# Piecewise-linear levels in units of the supply, times in ns from the
# start parameter; the level before the start is the first entry's.
proc pwl_line {name node changes {to 0}} {
    set points {}
    set last [lindex $changes 1]
    set rest [lrange $changes 2 end]
    if {[llength $rest] > 0 && [lindex $rest 0] == 0} {
        set last [lindex $rest 1]
        set rest [lrange $rest 2 end]
    }
    lappend points "0 {vdd*$last}"
    foreach {time level} $rest {
        if {$level == $last} {
            continue
        }
        lappend points "{start+[format %.6g [expr {$time - $::edge_ns}]]n} {vdd*$last}"
        lappend points "{start+[format %.6g $time]n} {vdd*$level}"
        set last $level
    }
    return "v[format %-7s $name] [format %-6s $node] $to pwl([join $points { }])"
}

# The write of the hold run, in series with the pattern's own source:
# levels in units of the supply, times in ns from hold_start, 0 outside.
proc hold_line {name node changes} {
    set points [list "0 0"]
    set last 0
    foreach {time level} $changes {
        lappend points "{hold_start+[format %.6g [expr {$time - $::edge_ns}]]n} {vdd*$last}"
        lappend points "{hold_start+[format %.6g $time]n} {vdd*$level}"
        set last $level
    }
    return "v[format %-7s $name] [format %-6s $node] 0 pwl([join $points { }])"
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set lines {}
if {$model} {
    lappend lines "* pattern_model  Write and read pattern of the store's Verilog-A model"
} else {
    lappend lines "* pattern  Write and read pattern of the 8x8 gain-cell store"
}
lappend lines ""
lappend lines "* Generated by designs/edram/benches/make_pattern.tcl; do not edit."
lappend lines ""
lappend lines "* ------------------------------------------------------------------------------"
lappend lines "* Parameters"
lappend lines "* ------------------------------------------------------------------------------"
lappend lines ""
if {$model} {
    lappend lines "* The stimuli of the pattern bench's last run, which starts at $start_ns ns"
    lappend lines "* with the hold run's write sources at 0."
    lappend lines ".param start=${start_ns}n hold_start=1"
} else {
    lappend lines "* The pattern's stimuli start at 1 s during the hold runs, so the array"
    lappend lines "* stays idle, and at $start_ns ns during the pattern. The write of the first"
    lappend lines "* hold run starts at $hold_lead ns, and at 1 s in the runs after it."
    lappend lines "* hold_level is the preset of row $full_row."
    lappend lines ".param start=1 hold_start=${hold_lead}n hold_level=0"
}
lappend lines ".csparam supply={vdd}"
lappend lines ""
lappend lines "* Gear integration: with the default trapezoidal rule one run at ss and"
lappend lines "* 1.08 V stopped on a too small time step at a comparator clock edge."
lappend lines "* With the KLU solver the runs at tt and 1.08 and 1.32 V stopped the same"
lappend lines "* way at a comparator clock, and at 0.1 ns steps the run at tt and 1.2 V,"
lappend lines "* so the default solver is kept."
lappend lines ".option method=gear"
lappend lines ""
lappend lines "* ------------------------------------------------------------------------------"
lappend lines "* Store and bench loads"
lappend lines "* ------------------------------------------------------------------------------"
lappend lines ""
lappend lines "vsupply  vdd    0 {vdd}"
set qa [lmap bit {7 6 5 4 3 2 1 0} {string cat qa $bit}]
set qb [lmap bit {7 6 5 4 3 2 1 0} {string cat qb $bit}]
set data [lmap bit {7 6 5 4 3 2 1 0} {string cat d $bit}]
lappend lines "xdut     vdd 0 a2 a1 a0 we re pre_n [join $data { }] [join $qa { }] [join $qb { }] edram"
lappend lines ""
if {!$model} {
    lappend lines "* 10 fF of wire on every bitline, 5 fF a cell on every word line"
    for {set column 0} {$column < 8} {incr column} {
        lappend lines [format "cwbl%d    xdut.wbl%d 0 10f" $column $column]
        lappend lines [format "crbl%d    xdut.rbl%d 0 10f" $column $column]
    }
    for {set row 0} {$row < 8} {incr row} {
        lappend lines [format "cwwl%d    xdut.wwl%d 0 40f" $row $row]
        lappend lines [format "crwl%d    xdut.rwl%d 0 40f" $row $row]
    }
    lappend lines ""
    lappend lines "* full row: row $full_row at the level of a 1 after 100 us of hold, every other node a fresh 1"
    set preset {}
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            set level [expr {$row == $full_row ? "{hold_level}" : "{vdd}"}]
            lappend preset "v(xdut.xcell${row}_$column.sn)=$level"
        }
        lappend lines ".ic [join $preset { }]"
        set preset {}
    }
    lappend lines ""
}
lappend lines "* ------------------------------------------------------------------------------"
lappend lines "* Stimuli"
lappend lines "* ------------------------------------------------------------------------------"
lappend lines ""
foreach bit {2 1 0} {
    lappend lines [pwl_line a$bit a$bit [dict get $changes a$bit]]
}
lappend lines [pwl_line we we [dict get $changes we] we_hold]
foreach name {re pre_n} {
    lappend lines [pwl_line $name $name [dict get $changes $name]]
}
foreach bit {7 6 5 4 3 2 1 0} {
    lappend lines [pwl_line d$bit d$bit [dict get $changes d$bit] d${bit}_hold]
}
lappend lines ""
lappend lines "* hold run: 0xFF written to row $full_row, whose address the first cycle sets from the start"
lappend lines [hold_line we_hold we_hold [list $write_on 1 $write_off 0]]
foreach bit {7 6 5 4 3 2 1 0} {
    lappend lines [hold_line d${bit}_hold d${bit}_hold [list 0 1 $cycle_ns 0]]
}
lappend lines ""
lappend lines "* ------------------------------------------------------------------------------"
lappend lines "* Analysis"
lappend lines "* ------------------------------------------------------------------------------"
lappend lines ""
if {$model} {
    lappend lines "* Each latch sample is echoed as a record line, as in the pattern bench."
} else {
    lappend lines "* Each read and latch sample is echoed as a record line; pattern_figures.tcl"
    lappend lines "* reads them from the log and prints the figures."
}
lappend lines ".control"
lappend lines "set num_threads=1"
lappend lines "let half = supply/2"
lappend lines ""
if {!$model} {
    lappend lines "* Hold of a 1, as in the retention bench: 0xFF written to row $full_row at"
    lappend lines "* the 50 ns cycle, then $hold_us us from an operating point with the row"
    lappend lines "* at the level written, the write bitlines at the park and RBL and every"
    lappend lines "* RWL at VDD."
    set written_at [expr {$hold_lead + $cycle_ns}]
    lappend lines "tran 10p [expr {$written_at + 1}]n 0 1n"
    lappend lines "meas tran written find v(xdut.xcell${full_row}_0.sn) at=${written_at}n"
    lappend lines "alterparam hold_level = \$&written"
    lappend lines "alterparam hold_start = 1"
    lappend lines "reset"
    lappend lines "tran 1n [expr {1000 * $hold_us + 1}]n 0 [expr {$hold_us / 200.0}]u"
    lappend lines "meas tran hold find v(xdut.xcell${full_row}_0.sn) at=${hold_us}u"
    lappend lines "echo \"record hold \$&hold\""
    lappend lines "alterparam hold_level = \$&hold"
    lappend lines "alterparam start = ${start_ns}n"
    lappend lines "reset"
    lappend lines ""
}
lappend lines "* pattern, at most 0.1 ns a step: at 0.2 ns the run at tt and 1.32 V stopped"
lappend lines "* on a too small time step at the clock of the read of cycle 19"
lappend lines "tran 10p ${stop_ns}n 0 0.1n"
lappend lines "echo \"record cycle_ns $cycle_ns\""
lappend lines "echo \"record supply \$&supply\""
lappend lines ""
lappend lines "* waveforms for the model comparison and the datasheet's plot"
set waves [list v(a2) v(a1) v(a0) v(we) v(re) v(pre_n)]
if {!$model} {
    lappend waves v(xdut.clk) v(xdut.ref) v(xdut.rbl0)
}
foreach latch {qa qb} {
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend waves v($latch$bit)
    }
}
lappend lines "set wr_singlescale"
lappend lines "set wr_vecnames"
lappend lines "wrdata pattern.dat [join $waves { }]"
lappend lines ""
if {!$model} {
    lappend lines "meas tran park_idle find v(xdut.park) at=[expr {$start_ns - 1}]n"
    lappend lines "echo \"record park_idle \$&park_idle\""
}

set reads 0
set last_a ""
set last_b ""
set number 0
foreach operation $operations {
    lassign $operation kind row word
    set begin [expr {$start_ns + $number * $cycle_ns}]
    lappend lines "* cycle $number: $kind row $row [expr {$kind eq {idle} ? {} : $word}]"
    switch -- $kind {
        write {
            if {!$model && ($word == 0x00 || $word == 0xFF)} {
                set released [expr {$begin + $write_off}]
                set points {}
                foreach after {5 10 20 50} {
                    lappend lines "meas tran park_$number\_$after find v(xdut.park) at=[expr {$released + $after}]n"
                    lappend points "\$&park_$number\_$after"
                }
                lappend lines "meas tran park_$number\_high max v(xdut.park) from=${released}n to=[expr {$released + 50}]n"
                lappend lines "meas tran park_$number\_low min v(xdut.park) from=${released}n to=[expr {$released + 50}]n"
                lappend lines "echo \"record park $number $word [join $points { }] \$&park_$number\_high \$&park_$number\_low\""
            }
        }
        read {
            incr reads
            if {!$model} {
                lappend lines "meas tran clock_$reads when v(xdut.clk)=\$&half rise=$reads"
                lappend lines "meas tran ref_$reads find v(xdut.ref) at=\$&clock_$reads"
                set values {}
                for {set column 7} {$column >= 0} {incr column -1} {
                    lappend lines "meas tran rbl_$reads\_$column find v(xdut.rbl$column) at=\$&clock_$reads"
                    lappend values "\$&rbl_$reads\_$column"
                }
                lappend lines "meas tran rwl_$reads max v(xdut.rwl$row) from=[expr {$begin + $rwl_from}]n to=\$&clock_$reads"
                lappend lines "echo \"record read $number $row $word \$&ref_$reads \$&rwl_$reads [join $values { }]\""
            }
            if {$row % 2 == 0} {
                set last_a $word
            } else {
                set last_b $word
            }
        }
    }
    foreach latch {a b} expected [list $last_a $last_b] {
        if {$expected eq ""} {
            continue
        }
        set values {}
        for {set column 7} {$column >= 0} {incr column -1} {
            lappend lines "meas tran q$latch\_$number\_$column find v(q$latch$column) at=[expr {$begin + $check_at}]n"
            lappend values "\$&q$latch\_$number\_$column"
        }
        lappend lines "echo \"record latch $number Q[string toupper $latch] $expected [join $values { }]\""
    }
    incr number
}
if {!$model} {
    lappend lines "meas tran park_high max v(xdut.park) from=${start_ns}n to=${stop_ns}n"
    lappend lines "meas tran park_low min v(xdut.park) from=${start_ns}n to=${stop_ns}n"
    lappend lines "echo \"record park_range \$&park_low \$&park_high\""
}
lappend lines "echo \"record end\""
lappend lines ".endc"
lappend lines ""
lappend lines ".end"

set handle [open $output.partial w]
puts $handle [join $lines \n]
close $handle
file rename -force $output.partial $output
