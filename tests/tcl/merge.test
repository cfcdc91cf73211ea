# ==============================================================================
# merge.test  Tests of the finger merge of extracted netlists
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root omegm main.tcl]

set merge_cases [file join $::root tests cases merge]
set merge_work  [makeDirectory merge_work]

proc merge_case {name} {
    global merge_cases
    set path [file join $merge_cases $name.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [omegm::merge::text $text $path]
}

# The merged instance lines of a case, as dicts of the instance reader
proc merged_devices {name} {
    set devices {}
    foreach line [split [lindex [merge_case $name] 0] \n] {
        set device [omegm::merge::instance $line test]
        if {[dict size $device] > 0} {
            lappend devices $device
        }
    }
    return $devices
}

# Diffusion area of all fingers in um2 on each end's net
proc areas_by_net {device} {
    set params [dict get $device params]
    set result {}
    foreach terminal {d s} key {ad as} {
        dict set result [dict get $device $terminal] \
            [format %.4f [expr {[omegm::merge::number [dict get $params $key] test] * 1e12 * [dict get $params m]}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

test merge-counts {four parallel fingers merge, other length, gate and finger width stay apart} -body {
    lrange [merge_case fingers] 1 2
} -result {7 4}

test merge-sums {sizes, multiplier and mean areas of the merged device against a hand sum} -body {
    set device [lindex [merged_devices fingers] 0]
    set params [dict get $device params]
    set result [list [dict get $device name] [dict get $device d] [dict get $device s] \
        [format %.4g [dict get $device width]] [dict get $device fingers] m=[dict get $params m]]
    foreach key {ad as pd ps} {
        lappend result $key=[format %.4g [omegm::merge::number [dict get $params $key] test]]
    }
    lappend result [dict get $params pre_layout]
    set result
} -result {X0 D S 1e-06 1 m=4 ad=2.5e-13 as=2.5e-13 pd=2.125e-06 ps=2.25e-06 0}

test merge-apart {the devices that differ keep their own lines} -body {
    set names {}
    foreach device [lrange [merged_devices fingers] 1 end] {
        lappend names [dict get $device name]
    }
    set names
} -result {X4 X5 X6}

test merge-others {capacitors and resistors are kept as read} -body {
    set text [lindex [merge_case fingers] 0]
    list [regexp -line {^C0 D VSS 1.5f$} $text] [regexp -line {^R0 G VSS 1e15$} $text]
} -result {1 1}

test merge-flipped-first {a flipped first finger: areas follow the nets} -body {
    areas_by_net [lindex [merged_devices flipped_first] 0]
} -result {S 0.4000 D 0.6000}

test merge-flipped-second {the same fingers in the other order give the same areas by net} -body {
    areas_by_net [lindex [merged_devices flipped_second] 0]
} -result {D 0.6000 S 0.4000}

test merge-weighted {a device with m=2 counts twice in the areas and the count} -body {
    set device [lindex [merged_devices multiplier] 0]
    list [dict get $device params m] [areas_by_net $device]
} -result {3 {D 0.8000 S 0.7000}}

# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

foreach {name pattern} {
    garbled_net   {a net after a parameter}
    garbled_width {'1uu' is not a number}
    no_length     {lacks l}
    garbled_count {m '2.5' is not a device count}
    no_ends       {subcircuit without .ends}
    three_nets    {without four nets}
    no_mos        {no MOS instance}
    huge          {not a finite number}
} {
    test merge-refuses-$name "a bad netlist ($name) is refused" -body {
        list [catch {merge_case $name} message] [string match "*$pattern*" $message]
    } -result {1 1}
}

test merge-command-missing {a missing netlist fails and writes nothing} -body {
    set output [file join $merge_work missing.spice]
    set status [catch {exec tclsh [file join $::root bin omegm] merge [file join $merge_cases nothing.spice] -o $output} message]
    list $status [file exists $output] [string match "*not found*" $message]
} -result {1 0 1}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

# The fingers case before and after the merge, at one bias point: drain
# current from the operating point and the drain's capacitance from the
# imaginary part of its admittance at 100 MHz.
proc fingers_figures {netlist folder} {
    set lines [list "* merge check" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".include $netlist" \
        "X1 d g 0 0 0 fingers" \
        "Vd d 0 dc 0.6 ac 1" \
        "Vg g 0 dc 0.7" \
        ".control" \
        "op" \
        "let drain_ua = -i(vd) * 1e6" \
        "print drain_ua" \
        "ac lin 1 1e8 1e8" \
        "let drain_ff = imag(-i(vd)) / (2 * pi * 1e8) * 1e15" \
        "print drain_ff" \
        ".endc" \
        ".end"]
    set log [omegm::spice::run $folder fingers $lines]
    return [list [omegm::spice::value $log drain_ua] [omegm::spice::value $log drain_ff]]
}

test merge-simulates-same {the merged fingers draw the same current and load the drain alike} -body {
    set merged [file join $merge_work fingers_merged.spice]
    exec tclsh [file join $::root bin omegm] merge [file join $merge_cases fingers.spice] -o $merged
    lassign [fingers_figures [file join $merge_cases fingers.spice] [file join $merge_work apart]] current_apart cap_apart
    lassign [fingers_figures $merged [file join $merge_work merged]] current_merged cap_merged
    list [expr {$current_apart > 10}] [expr {$cap_apart > 1}] \
        [expr {abs($current_merged / $current_apart - 1) < 1e-4}] \
        [expr {abs($cap_merged / $cap_apart - 1) < 1e-4}]
} -result {1 1 1 1}
