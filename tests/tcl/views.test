# ==============================================================================
# views.test  Tests of the symbol, the LEF and the schematic testbench
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root omegm main.tcl]

namespace eval views {
    variable root      $::root
    variable omegm     [file join $::root bin omegm]
    variable params    [file join $::root designs ota ota.params.tcl]
    variable cases     [file join $::root tests cases]
    variable out       [makeDirectory views_out]
    variable pdk_root  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable kit       [file join $pdk_root ihp-sg13g2 libs.tech]
    variable tolerance 1e-3
    variable figures   {idd_ua out_v}
    variable runs      0
}

# ------------------------------------------------------------------------------
# Symbol writer
# ------------------------------------------------------------------------------

# Runs omegm symbol; returns exit status, whether a symbol is left, and the message.
proc views::symbol {source target args} {
    variable omegm
    set status [catch {exec tclsh $omegm symbol $source -o $target {*}$args} message]
    list $status [file exists $target] $message
}

proc views::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Pin name to its connection point, from the symbol's B 5 boxes
proc views::pins {path} {
    set pins {}
    foreach line [split [views::read_file $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}$} $line -> x1 y1 x2 y2 name direction]} {
            dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $direction]
        }
    }
    return $pins
}

proc views::format_line {path} {
    regexp -line {^format="(.*)"$} [views::read_file $path] -> line
    return $line
}

# Side of each pin as the body lies about the origin
proc views::side {pin} {
    lassign $pin x y
    if {$x < 0} { return left }
    if {$x > 0} { return right }
    if {$y < 0} { return top }
    return bottom
}

test views-symbol-ota "netlists ota by name with the ports in the params' order, inputs left, OUT right, VDD top, VSS bottom" -body {
    set target [file join $views::out ota.sym]
    lassign [views::symbol $views::params $target] status exists
    set pins  [views::pins $target]
    set sides [dict map {name pin} $pins {views::side $pin}]
    set left  {}
    dict for {name pin} $pins {
        if {[dict get $sides $name] eq "left"} {
            lappend left [list $name [lindex $pin 1]]
        }
    }
    set left [lsort -real -index 1 $left]
    list $status $exists [views::format_line $target] \
        [regexp -line {^K \{type=subcircuit$} [views::read_file $target]] \
        [lmap entry $left {lindex $entry 0}] \
        [dict get $sides OUT] [dict get $sides VDD] [dict get $sides VSS] \
        [lindex [dict get $pins OUT] 2] [lindex [dict get $pins INP] 2]
} -result {0 1 {@name @@VDD @@VSS @@INP @@INN @@OUT @@IBIAS ota} 1 {INP INN IBIAS} right top bottom out in}

test views-symbol-outputs "-outputs puts the named port on the right; without it a block with no OUT has inputs only" -body {
    set source [file join $views::cases params good.params.tcl]
    set named  [file join $views::out named.sym]
    set plain  [file join $views::out plain.sym]
    lassign [views::symbol $source $named -outputs Y] first
    lassign [views::symbol $source $plain] second
    list $first $second [views::format_line $named] \
        [views::side [dict get [views::pins $named] Y]] [views::side [dict get [views::pins $plain] Y]]
} -result {0 0 {@name @@VDD @@VSS @@A @@Y pair} right left}

# Instance lines draw nothing: the symbol shows the parent's own ports.
test views-symbol-instances "a block placing two amplifiers gets a symbol of its own ports alone" -body {
    set target [file join $views::out followers.sym]
    lassign [views::symbol [file join $views::cases params followers.params.tcl] $target] status exists
    set sides [dict map {name pin} [views::pins $target] {views::side $pin}]
    list $status $exists [views::format_line $target] [lsort [dict keys $sides]] \
        [dict get $sides VDD] [dict get $sides VSS]
} -result {0 1 {@name @@VDD @@VSS @@IN1 @@IN2 @@OUT1 @@OUT2 @@IB1 @@IB2 followers} {IB1 IB2 IN1 IN2 OUT1 OUT2 VDD VSS} top bottom}

# Each fails and removes an older symbol
foreach {name file options pattern} {
    missing      no_such_file.params.tcl  {}           {*cannot be read*}
    garbled      garbled.params.tcl       {}           {*garbled.params.tcl:8: garbled line*}
    unused-port  unused_port.params.tcl   {}           {*port 'EN' reaches no device*}
    bad-output   good.params.tcl          {-outputs Z} {*output 'Z' is not a port*}
} {
    test views-symbol-$name "fails on $file $options and leaves no symbol" -setup {
        set target [file join $views::out stale.sym]
        set handle [open $target w]
        puts $handle "stale"
        close $handle
    } -body {
        lassign [views::symbol [file join $views::cases params $file] $target {*}$options] status exists message
        list $status $exists [string match $pattern $message] [file exists $target.partial]
    } -result {1 0 1 0}
}

test views-symbol-usage "fails without a params file" -body {
    catch {exec tclsh $views::omegm symbol -o [file join $views::out none.sym]}
} -result 1

# ------------------------------------------------------------------------------
# LEF abstract
# ------------------------------------------------------------------------------

test views-lef-pins "the built LEF has a Metal3 pin for every port and obstructions" -body {
    set text  [views::read_file [file join $views::root build lef ota.lef]]
    set ports [dict get [omegm::params::read $views::params] ports]
    set pins  [regexp -all -inline -line {^  PIN (\S+)$} $text]
    set names [lmap {match name} $pins {set name}]
    set layers {}
    foreach {match name} $pins {
        regexp "  PIN $name\n(.*?)  END $name\n" $text -> body
        lappend layers {*}[regexp -all -inline {LAYER (\S+) ;} $body]
    }
    set layers [lsort -unique [lmap {match layer} $layers {set layer}]]
    list [regexp -line {^MACRO ota$} $text] [lsort $names] $layers [regexp {\n  OBS\n} $text]
} -result [list 1 [lsort {VDD VSS INP INN OUT IBIAS}] Metal3 1]

# ------------------------------------------------------------------------------
# Operating point of the testbench against the op bench
# ------------------------------------------------------------------------------

# Messages for every figure that is missing, not a number or off by more than
# the tolerance from the reference; an empty list means equal.
proc views::compare {reference candidate} {
    variable figures
    variable tolerance
    set messages {}
    foreach figure $figures {
        set values {}
        foreach {which run} [list bench $reference schematic $candidate] {
            if {![dict exists $run $figure] || ![string is double -strict [dict get $run $figure]]} {
                lappend messages "$figure: no value from the $which"
            } else {
                lappend values [dict get $run $figure]
            }
        }
        if {[llength $values] != 2} {
            continue
        }
        lassign $values expected value
        if {$expected == 0 || abs($value - $expected) > $tolerance * abs($expected)} {
            lappend messages [format "%s: bench %.6g, schematic %.6g" $figure $expected $value]
        }
    }
    return $messages
}

foreach {name candidate verdict} {
    inside-above {idd_ua 20.018 out_v 0.6}   0
    inside-below {idd_ua 19.982 out_v 0.6}   0
    past-above   {idd_ua 20.022 out_v 0.6}   1
    past-below   {idd_ua 19.978 out_v 0.6}   1
    out-above    {idd_ua 20.0 out_v 0.60066} 1
    out-below    {idd_ua 20.0 out_v 0.59934} 1
    missing      {idd_ua 20.0}               1
    garbled      {idd_ua 20.0 out_v 0.6.1}   1
} {
    test views-compare-$name "comparison of $candidate with 20 uA and 0.6 V" -body {
        set first  [llength [views::compare {idd_ua 20.0 out_v 0.6} $candidate]]
        set second [llength [views::compare $candidate {idd_ua 20.0 out_v 0.6}]]
        list [expr {$first > 0}] [expr {$second > 0}]
    } -result [list $verdict $verdict]
}

# Netlists the testbench with the symbols of LIBRARY, in a folder with a HOME
# of its own; returns the netlist's path.
proc views::netlist_bench {library folder} {
    variable root
    variable kit
    variable pdk_root
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set here [pwd]
    cd $folder
    set status [catch {
        exec env HOME=$home PWD=$folder PDK=ihp-sg13g2 PDK_ROOT=$pdk_root XSCHEM_USER_LIBRARY_PATH=$library \
            xschem -n -s -q -x --rcfile [file join $kit xschem xschemrc] --tcl {set undo_type memory} \
            -o $folder -N op_tb.spice [file join $root designs ota benches op_tb.sch] </dev/null 2>@1
    } message]
    cd $here
    if {$status} {
        error "xschem: $message"
    }
    return [file join $folder op_tb.spice]
}

# Runs DECK's circuit at tt and 1.2 V under one control block for both decks,
# in a run folder of its own; returns the figures.
proc views::simulate {deck} {
    variable root
    variable kit
    variable pdk_root
    set folder [makeDirectory views_run_[incr views::runs]]
    file copy -force [file join $kit ngspice .spiceinit] $folder

    set lines  [split [views::read_file $deck] \n]
    set body   {}
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [string trim $line] 0]]
        if {$word eq ".control"} { set inside 1 }
        if {!$inside && $word ne ".end"} { lappend body $line }
        if {$word eq ".endc"} { set inside 0 }
    }

    set handle [open [file join $folder run.sp] w]
    puts $handle [lindex $lines 0]
    puts $handle ".param vdd=1.2"
    puts $handle ".lib cornerMOSlv.lib mos_tt"
    puts $handle ".include [file join $root build netlist ota.spice]"
    puts $handle [join $body \n]
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "op"
    puts $handle "let idd_ua = -i(vsupply)*1e6"
    puts $handle "let out_v = v(out)"
    puts $handle "print idd_ua"
    puts $handle "print out_v"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 PDK_ROOT=$pdk_root ngspice -b run.sp 2>@1} output]
    cd $here
    set result [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# A bench that cannot run leaves no figures, so the tests below fail.
if {[catch {views::simulate [file join $views::root designs ota benches op.sp]} views::bench]} {
    set views::bench [dict create status $views::bench]
}

test views-tb-netlist "xschem netlists the testbench with the built symbol" -body {
    set folder  [makeDirectory views_xschem_built]
    set netlist [views::netlist_bench [file join $views::root build symbols] $folder]
    regexp -all -inline -line {^xdut .*$} [views::read_file $netlist]
} -result {{xdut VDD GND INP OUT OUT IBIAS ota}}

test views-tb-op "the testbench's operating point equals the op bench's within 0.1 %" -body {
    set folder    [makeDirectory views_xschem_op]
    set schematic [views::simulate [views::netlist_bench [file join $views::root build symbols] $folder]]
    puts [format "op at tt, 1.2 V: bench %s uA, %s V; schematic %s uA, %s V" \
        [dict get $views::bench idd_ua] [dict get $views::bench out_v] \
        [dict get $schematic idd_ua] [dict get $schematic out_v]]
    list [dict get $views::bench status] [dict get $schematic status] [views::compare $views::bench $schematic]
} -result {0 0 {}}

test views-tb-swapped "a symbol with INP and INN exchanged fails the comparison" -body {
    set folder  [makeDirectory views_xschem_swapped]
    set library [file join $folder symbols]
    file mkdir $library
    file copy [file join $views::root build symbols ota.sym] $library
    set here [pwd]
    cd $library
    set patched [catch {exec patch -p1 -s -F 0 --no-backup-if-mismatch \
        < [file join $views::cases views swapped_inputs.patch]}]
    cd $here
    set schematic [views::simulate [views::netlist_bench $library $folder]]
    set messages  [views::compare $views::bench $schematic]
    list $patched [dict get $schematic status] [lmap message $messages {string match "*: bench *, schematic *" $message}]
} -result {0 0 {1 1}}
