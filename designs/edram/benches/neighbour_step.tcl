#!/usr/bin/env tclsh
# ==============================================================================
# neighbour_step.tcl  Plate coupling and neighbour-write step of the array
# ==============================================================================

namespace eval neighbour_step {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # array of the extraction
    variable rows        8
    variable columns     8

    # victims in row 3 below the aggressor row 4; the aggressors over the
    # first victim step from a 0 to a 1, those over the second stay at 1
    variable victim_row  3
    variable moved       1
    variable held        5

    # tt, 27 C and 1.2 V, s
    variable supply      1.2
    variable park        0.9
    variable edge        0.2e-9
    variable before      38e-9
    variable after       62e-9
    variable stop        64e-9

    # cap_cmim of the cell at cap_typ: CJ of 1.5 fF/um2 on 1.8 by 1.8 um and
    # CJSW of 40 aF/um on its edge, F
    variable mim         5.148e-15

    # devices on the node, F: the read gate's oxide (0.30 x 0.13 um at
    # 15.4 fF/um2) and overlaps, and the write drain's junction and overlap
    variable devices     0.7e-15
}

# ------------------------------------------------------------------------------
# Extracted capacitances
# ------------------------------------------------------------------------------

proc neighbour_step::number {line value} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "garbled number '$value' in: $line"
    }
    return [expr {double($value)}]
}

proc neighbour_step::node {row column} {
    return xcell${row}_${column}_sn
}

# Coupling capacitors of a flat netlist, as a dict from the sorted pair of
# nets to the sum of their capacitance in F
proc neighbour_step::capacitors {text} {
    set pairs [dict create]
    foreach line [split $text \n] {
        if {![string match {[Cc]*} $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "capacitor line of [llength $line] fields, not 4: $line"
        }
        lassign $line - first second value
        set key [lsort [list $first $second]]
        dict set pairs $key [expr {[neighbour_step::between $pairs $first $second] + [neighbour_step::number $line $value]}]
    }
    if {[dict size $pairs] == 0} {
        error "no capacitor in the netlist"
    }
    return $pairs
}

proc neighbour_step::between {pairs first second} {
    set key [lsort [list $first $second]]
    if {[dict exists $pairs $key]} {
        return [dict get $pairs $key]
    }
    return 0.0
}

# Wiring capacitance of one net: the sum over every capacitor on it
proc neighbour_step::wiring {pairs net} {
    set total 0.0
    set found 0
    dict for {key value} $pairs {
        if {$net in $key} {
            set total [expr {$total + $value}]
            set found 1
        }
    }
    if {!$found} {
        error "no capacitor on $net"
    }
    return $total
}

# Least and greatest coupling of every node to its row neighbour (to the
# right) and its column neighbour (above), and of the nodes' wiring, in F
proc neighbour_step::coupling {pairs} {
    variable rows
    variable columns
    set values [dict create row {} column {} wiring {}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set here [neighbour_step::node $row $column]
            dict lappend values wiring [neighbour_step::wiring $pairs $here]
            if {$column + 1 < $columns} {
                dict lappend values row [neighbour_step::between $pairs $here [neighbour_step::node $row [expr {$column + 1}]]]
            }
            if {$row + 1 < $rows} {
                dict lappend values column [neighbour_step::between $pairs $here [neighbour_step::node [expr {$row + 1}] $column]]
            }
        }
    }
    set result [dict create]
    dict for {kind list} $values {
        dict set result $kind [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
    }
    return $result
}

# Step of a victim that the extraction predicts when the three aggressors
# above it move by the given steps (left, over, right), in V. The row
# neighbours under moved aggressors step with the victim, so their coupling
# carries no charge and is left out of the node's capacitance.
proc neighbour_step::estimate {pairs row column steps {along {}}} {
    variable mim
    variable devices
    set victim [neighbour_step::node $row $column]
    set total  [expr {[neighbour_step::wiring $pairs $victim] + $mim + $devices}]
    foreach net $along {
        set total [expr {$total - [neighbour_step::between $pairs $victim $net]}]
    }
    set charge 0.0
    foreach offset {-1 0 1} step $steps {
        set aggressor [neighbour_step::node [expr {$row + 1}] [expr {$column + $offset}]]
        set charge [expr {$charge + [neighbour_step::between $pairs $victim $aggressor] * $step}]
    }
    return [expr {$charge / $total}]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# Piecewise-linear source that starts at level and takes each {time value}
proc neighbour_step::pwl {level changes} {
    variable edge
    set points [list 0 $level]
    foreach {time value} $changes {
        lappend points [format %.4g $time] $level [format %.4g [expr {$time + $edge}]] $value
        set level $value
    }
    return "PWL([join $points { }])"
}

# The deck writes row 4 with 0s over the moved victim and 1s elsewhere,
# row 3 with 1s, and row 4 with 1s; it echoes one record of the victims
# and aggressors before and after the last write.
proc neighbour_step::deck {netlist ports} {
    variable columns
    variable victim_row
    variable moved
    variable held
    variable supply
    variable park
    variable before
    variable after
    variable stop

    set aggressor_row [expr {$victim_row + 1}]
    set lines [list "* neighbour-write step on the extracted array" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerCAP.lib cap_typ" ".temp 27" ".include $netlist" \
        ".option reltol=1e-5 abstol=1e-15 chgtol=1e-19" "vdd vdd 0 $supply"]

    # write bitlines: aggressor row, victim row, aggressor row again
    for {set column 0} {$column < $columns} {incr column} {
        set first [expr {abs($column - $moved) <= 1 ? 0 : $supply}]
        lappend lines "vwbl$column wbl$column 0 [neighbour_step::pwl $park \
            [list 2e-9 $first 14e-9 $park 16e-9 $supply 28e-9 $park 40e-9 $supply 52e-9 $park]]"
    }
    lappend lines "vwwl$aggressor_row wwl$aggressor_row 0 [neighbour_step::pwl $supply [list 3e-9 0 13e-9 $supply 41e-9 0 51e-9 $supply]]"
    lappend lines "vwwl$victim_row wwl$victim_row 0 [neighbour_step::pwl $supply [list 17e-9 0 27e-9 $supply]]"

    # array, every other line at VDD
    set nets {}
    foreach port $ports {
        if {$port eq "VSS"} {
            lappend nets 0
        } elseif {[regexp {^(WBL)\[(\d+)\]$} $port -> name index] ||
                  ([regexp {^(WWL)\[(\d+)\]$} $port -> name index] && $index in [list $victim_row $aggressor_row])} {
            lappend nets [string tolower $name]$index
        } else {
            lappend nets vdd
        }
    }
    lappend lines "xarray [join $nets { }] edram_array"

    set probes {}
    foreach column [list $moved $held] {
        lappend probes [neighbour_step::node $victim_row $column]
        foreach offset {-1 0 1} {
            lappend probes [neighbour_step::node $aggressor_row [expr {$column + $offset}]]
        }
    }
    lappend lines ".control" "set num_threads=1" "tran 0.01n [format %.4g $stop] 0 0.02n"
    set names {}
    foreach probe $probes {
        set probe "v(xarray.$probe)"
        foreach time [list $before $after] {
            set name m[llength $names]
            lappend lines "meas tran $name find $probe at=[format %.4g $time]"
            lappend names $name
        }
    }
    lappend lines "echo \"record [join [lmap name $names {string cat {$&} $name}] { }]\"" ".endc" ".end"
    return [join $lines \n]\n
}

# Ports of the extracted array's subcircuit, in order
proc neighbour_step::ports {text} {
    if {![regexp {(?n)^\.subckt edram_array (.*)$} $text -> ports]} {
        error "no subcircuit edram_array in the netlist"
    }
    return $ports
}

# Runs the deck in work and returns the record's values
proc neighbour_step::simulate {netlist work} {
    file mkdir $work
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $work .spiceinit]
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set deck [file join $work step.sp]
    set handle [open $deck w]
    puts -nonewline $handle [neighbour_step::deck [file normalize $netlist] [neighbour_step::ports $text]]
    close $handle
    set log [exec sh -c "cd [list $work] && ngspice -b step.sp 2>&1"]
    set records [regexp -all -inline -line {^record .*$} $log]
    if {[llength $records] != 1} {
        error "ngspice printed [llength $records] records, not 1:\n$log"
    }
    set values [lrange [lindex $records 0] 1 end]
    if {[llength $values] != 16} {
        error "record of [llength $values] values, not 16: [lindex $records 0]"
    }
    return [lmap value $values {neighbour_step::number [lindex $records 0] $value}]
}

# Simulated and estimated step of the moved victim, less the held one's,
# in V, with every node's level before and after
proc neighbour_step::step {netlist work} {
    variable victim_row
    variable moved
    variable held
    set handle [open $netlist r]
    set pairs [neighbour_step::capacitors [read $handle]]
    close $handle
    set values [neighbour_step::simulate $netlist $work]
    set result [dict create levels $values]
    foreach column [list $moved $held] part [list [lrange $values 0 7] [lrange $values 8 15]] {
        set steps {}
        foreach {b a} $part {
            lappend steps [expr {$a - $b}]
        }
        dict set result simulated $column [lindex $steps 0]
        set along {}
        if {$column == $moved} {
            set along [list [neighbour_step::node $victim_row [expr {$moved - 1}]] \
                            [neighbour_step::node $victim_row [expr {$moved + 1}]]]
        }
        dict set result estimated $column [neighbour_step::estimate $pairs $victim_row $column [lrange $steps 1 3] $along]
    }
    foreach kind {simulated estimated} {
        dict set result $kind difference [expr {[dict get $result $kind $moved] - [dict get $result $kind $held]}]
    }
    return $result
}

proc neighbour_step::report {pairs step} {
    set lines {}
    set coupling [neighbour_step::coupling $pairs]
    foreach {kind label} {row "row neighbour" column "column neighbour" wiring "node wiring"} {
        lassign [dict get $coupling $kind] least greatest
        lappend lines [format "%-17s %.4f to %.4f fF" $label [expr {$least * 1e15}] [expr {$greatest * 1e15}]]
    }
    if {$step ne ""} {
        lappend lines [format "%-17s simulated %.2f mV, estimated %.2f mV" "neighbour step" \
            [expr {[dict get $step simulated difference] * 1e3}] [expr {[dict get $step estimated difference] * 1e3}]]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh designs/edram/benches/neighbour_step.tcl NETLIST ?WORK?"
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr $usage
        exit 2
    }
    if {[catch {
        set netlist [lindex $argv 0]
        set handle [open $netlist r]
        set pairs [neighbour_step::capacitors [read $handle]]
        close $handle
        set step ""
        if {[llength $argv] == 2} {
            set step [neighbour_step::step $netlist [lindex $argv 1]]
        }
        puts [neighbour_step::report $pairs $step]
    } message]} {
        puts stderr "neighbour_step: $message"
        exit 1
    }
}
