# ==============================================================================
# edram_retention.test  Retention and disturb against hand calculations
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root designs edram benches retention_figures.tcl]

namespace eval edram_retention {
    variable deck      [file join $::root designs edram benches retention.sp]
    variable netlist   [file join $::root build netlist edram_column.spice]
    variable spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    variable work      [file join $::root build tests edram_retention]
    variable pi        3.14159265358979

    # ff with bcs passives at 125 C and 1.08 V, where a stored 0 trips
    # within the hold, as signoff would write the header
    variable supply 1.08
    variable header {
        .lib cornerHBT.lib hbt_typ
        .lib cornerMOSlv.lib mos_ff
        .lib cornerRES.lib res_bcs
        .lib cornerCAP.lib cap_bcs
        .temp 125
        .param vdd=1.08
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc edram_retention::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc edram_retention::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc edram_retention::header {} {
    variable header
    return [lmap line [split [string trim $header] \n] {string trim $line}]
}

proc edram_retention::run {path} {
    variable spiceinit
    variable work
    file copy -force $spiceinit [file join $work .spiceinit]
    set log [file rootname $path].out
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $path > $log 2>@1}]
    cd $here
    if {$status} {
        error "ngspice failed on $path, see $log"
    }
    return [read_file $log]
}

# The committed bench with the header and netlist that signoff would give it
proc edram_retention::bench {} {
    variable deck
    variable netlist
    variable work
    file mkdir $work
    set body [lrange [split [read_file $deck] \n] 1 end]
    set path [file join $work retention.sp]
    write_file $path [join [list "* retention" {*}[header] ".include $netlist" {*}$body] \n]
    return [run $path]
}

# Leakage into the node at each level and the node's capacitance at the
# middle one, from one gain cell as the netlist draws it, with its node
# brought out through a 0 V source and held by another at each level. WBL
# sits at WBL_LEVEL, WWL, RBL and RWL at VDD.
proc edram_retention::node {name levels wbl_level} {
    variable netlist
    variable work
    variable supply
    variable pi
    set text [read_file $netlist]
    if {![regexp {\.subckt gain_cell WBL WWL RBL RWL VDD VSS\n(.*?)\.ends gain_cell} $text -> body]} {
        error "no gain_cell in $netlist"
    }
    set middle [lindex $levels [expr {[llength $levels] / 2}]]
    set lines [list "* $name" {*}[header] ".include $netlist"]
    lappend lines ".subckt gain_cell_probe WBL WWL RBL RWL VDD VSS PROBE"
    lappend lines [string trim $body]
    lappend lines "VPROBE PROBE SN 0" ".ends gain_cell_probe"
    lappend lines "vdd vdd 0 $supply" "vwbl wbl 0 $wbl_level"
    lappend lines "vsn sn 0 dc $middle ac 1"
    lappend lines "xcell wbl vdd vdd vdd vdd 0 sn gain_cell_probe"
    lappend lines ".control" "set num_threads=1"
    set index 0
    foreach level $levels {
        lappend lines "alter vsn dc = $level" "op" "let current = i(vsn)" "echo \"current $index \$&current\""
        incr index
    }
    lappend lines "alter vsn dc = $middle" "ac lin 1 1meg 1meg" "let c = imag(i(vsn)) / (2 * $pi * 1e6)"
    lappend lines "echo \"capacitance \$&c\"" ".endc" ".end"
    set path [file join $work $name.sp]
    write_file $path [join $lines \n]
    set log [run $path]
    # The cell's leakage into the node flows on into the source's plus
    # terminal, which i(vsn) counts positive.
    set currents {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        if {![regexp -line "^current $index (\\S+)" $log -> value]} {
            error "no current $index in $path"
        }
        lappend currents [expr {double($value)}]
    }
    if {![regexp -line {^capacitance (\S+)} $log -> capacitance]} {
        error "no capacitance in $path"
    }
    return [list $currents [expr {abs($capacitance)}]]
}

# ------------------------------------------------------------------------------
# Retention of a 0
# ------------------------------------------------------------------------------

namespace eval edram_retention {
    variable records {}
}

# The node rises from its written level to its trip level (the middle of
# the last right and first wrong reads' presets) at a rate set by its
# leakage, so t = C * sum(dV / I) over the levels between, each step taken
# at its middle level.
test edram-retention-1 {retention of a 0 at ff, 125 C and 1.08 V equals C dV / I from the operating point} -body {
    set edram_retention::records [retention::parse [edram_retention::bench]]
    set figures [retention::figures $edram_retention::records]
    set measured [dict get $figures retention_zero_us]

    set right {}
    set wrong {}
    foreach read [dict get $edram_retention::records reads] {
        if {[dict get $read node] ne "zero"} {
            continue
        }
        if {[dict get $read bit] < $edram_retention::supply / 2} {
            lappend right [list [dict get $read at] [dict get $read level]]
        } else {
            lappend wrong [list [dict get $read at] [dict get $read level]]
        }
    }
    set last  [lindex [lsort -real -index 0 $right] end 1]
    set first [lindex [lsort -real -index 0 $wrong] 0 1]
    set trip  [expr {($last + $first) / 2}]
    set start [lindex [dict get $edram_retention::records written] 1]
    set park  [dict get $edram_retention::records park]

    set steps 8
    set levels {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend levels [expr {$start + ($step + 0.5) * ($trip - $start) / $steps}]
    }
    lassign [edram_retention::node zero_leak $levels $park] currents capacitance
    set hand 0.0
    foreach current $currents {
        set hand [expr {$hand + $capacitance * ($trip - $start) / $steps / $current}]
    }
    set hand [expr {1e6 * $hand}]
    list [expr {$measured > 0 && $measured < 1000}] [expr {$measured / $hand > 0.67 && $measured / $hand < 1.5}] \
        [format %.1f $measured] [format %.1f $hand] [format %.2f [expr {1e15 * $capacitance}]] \
        [format %.3f $start] [format %.3f $trip]
} -match glob -result {1 1 *}

# ------------------------------------------------------------------------------
# Disturb of a 0
# ------------------------------------------------------------------------------

# A write of a 1 to another row holds WBL at VDD for the write enable's
# 20 ns, and the node's leakage toward WBL rises by the difference of the
# currents with WBL at VDD and at the park. Coupling does not enter,
# because both columns are sampled with their bitlines at the same park.
test edram-retention-2 {disturb of a 0 at ff, 125 C and 1.08 V equals the extra leakage over the write window} -body {
    if {[llength $edram_retention::records] == 0} {
        set edram_retention::records [retention::parse [edram_retention::bench]]
    }
    set measured [dict get [retention::figures $edram_retention::records] disturb_zero_mv]
    set level [lindex [dict get $edram_retention::records written] 1]
    set park  [dict get $edram_retention::records park]
    lassign [edram_retention::node zero_at_park [list $level] $park] parked capacitance
    lassign [edram_retention::node zero_at_vdd [list $level] $edram_retention::supply] driven
    set hand [expr {1000.0 * ([lindex $driven 0] - [lindex $parked 0]) * 20e-9 / $capacitance}]
    list [expr {$measured > 0}] [expr {$measured / $hand > 0.67 && $measured / $hand < 1.5}] \
        [format %.4f $measured] [format %.4f $hand]
} -match glob -result {1 1 *}
