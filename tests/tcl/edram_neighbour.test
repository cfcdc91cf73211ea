# ==============================================================================
# edram_neighbour.test  Plate coupling and neighbour-write step of the store
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

namespace eval edram_neighbour {
    variable script [file join $::root designs edram benches neighbour_step.tcl]
    variable case   [file join $::root tests cases edram plates_2x2.spice]
    variable config [file join $::root signoff edram.toml]
    variable work   [file join $::root build tests edram_neighbour]
}
source $edram_neighbour::script

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc edram_neighbour::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Runs body with the reader's array set to rows by columns
proc edram_neighbour::sized {rows columns body} {
    set saved [list $neighbour_step::rows $neighbour_step::columns]
    set neighbour_step::rows    $rows
    set neighbour_step::columns $columns
    set status [catch {uplevel 1 $body} result]
    lassign $saved neighbour_step::rows neighbour_step::columns
    return -code $status $result
}

proc edram_neighbour::femto {values} {
    lmap value $values {format %.3f [expr {$value * 1e15}]}
}

# ------------------------------------------------------------------------------
# Extracted capacitances
# ------------------------------------------------------------------------------

# Row pairs 0.2 (two lines summed) then 0.3 fF, column pairs 0.5 then 0.2 fF,
# nodes 3.25, 2.4, 1.8 and 3.55 fF of wiring
test edram_neighbour-1.1 {least and greatest coupling of row and column neighbours, in both orders, and of the wiring} -body {
    set pairs [neighbour_step::capacitors [edram_neighbour::read_file $edram_neighbour::case]]
    edram_neighbour::sized 2 2 {
        set coupling [neighbour_step::coupling $pairs]
    }
    lmap kind {row column wiring} {edram_neighbour::femto [dict get $coupling $kind]}
} -result {{0.200 0.300} {0.200 0.500} {1.800 3.550}}

# Victim 0/0, steps 0.3, 0.7 and 0.5 V over it: (0.5 x 0.7 + 0.05 x 0.5) fF V
# over 3.25 + 5.148 + 0.7 fF is 41.22 mV; with its row neighbour moving
# along, 0.2 fF less, 42.14 mV.
test edram_neighbour-1.2 {the estimated step is the hand calculation's} -body {
    set pairs [neighbour_step::capacitors [edram_neighbour::read_file $edram_neighbour::case]]
    list [format %.2f [expr {[neighbour_step::estimate $pairs 0 0 {0.3 0.7 0.5}] * 1e3}]] \
         [format %.2f [expr {[neighbour_step::estimate $pairs 0 0 {0.3 0.7 0.5} xcell0_1_sn] * 1e3}]]
} -result {41.22 42.14}

test edram_neighbour-1.3 {a garbled capacitance fails} -body {
    neighbour_step::capacitors "C1 xcell0_0_sn VSS 1.2x-15\n"
} -returnCodes error -match glob -result {*garbled number '1.2x-15'*}

test edram_neighbour-1.4 {a capacitor line of other than four fields fails} -body {
    neighbour_step::capacitors "C1 xcell0_0_sn VSS 1e-15 m=2\n"
} -returnCodes error -match glob -result {*of 5 fields*}

test edram_neighbour-1.5 {a netlist without capacitors fails} -body {
    neighbour_step::capacitors "* nothing\n.subckt edram_array VDD VSS\n.ends\n"
} -returnCodes error -match glob -result {*no capacitor*}

test edram_neighbour-1.6 {a storage node with no capacitor fails the coupling} -body {
    set pairs [neighbour_step::capacitors [edram_neighbour::read_file $edram_neighbour::case]]
    edram_neighbour::sized 3 2 {
        neighbour_step::coupling $pairs
    }
} -returnCodes error -match glob -result {*no capacitor on xcell2_0_sn*}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

test edram_neighbour-2.1 {the deck ties the array's ports to the driven lines, VDD and ground} -body {
    set deck [neighbour_step::deck /nowhere/array.spice {VDD VSS WBL[0] WWL[3] WWL[4] WWL[5] RBL[0] RWL[3]}]
    regexp -inline -line {^xarray .*$} $deck
} -result {{xarray vdd 0 wbl0 wwl3 wwl4 vdd vdd vdd edram_array}}

test edram_neighbour-2.2 {only the bitlines under the moved victim's aggressors start with a 0} -body {
    set deck [neighbour_step::deck /nowhere/array.spice {VDD VSS}]
    lmap column {0 1 2 3 4 5 6 7} {
        regexp "\nvwbl$column wbl$column 0 PWL\\(0 0.9 2e-09 0.9 2.2e-09 (\[0-9.\]+) " $deck -> first
        set first
    }
} -result {0 0 0 1.2 1.2 1.2 1.2 1.2}

test edram_neighbour-2.3 {a netlist without the array's subcircuit fails} -body {
    neighbour_step::ports "* nothing\n"
} -returnCodes error -match glob -result {*no subcircuit edram_array*}

# ------------------------------------------------------------------------------
# Extracted array
# ------------------------------------------------------------------------------

# The array as make all draws it, extracted by signoff; the simulated step
# of the victim under a row written from 0 to 1, less that of a victim whose
# row stays at 1, against the estimate from the extracted capacitances.
test edram_neighbour-3.1 {the shielded array's neighbour step is small and within 20 % of the extraction's estimate} -body {
    set gds [file join $::root build gds edram_array.gds]
    if {![file exists $gds]} {
        error "no $gds: run make edram-array"
    }
    exec sh -c "cd [list $::root] && signoff extract [list $edram_neighbour::config] edram_array"
    set netlist [file join $::root build extracted edram_array.spice]
    set step [neighbour_step::step $netlist $edram_neighbour::work]
    set simulated [dict get $step simulated difference]
    set estimated [dict get $step estimated difference]
    list [expr {$simulated > 0 && $simulated < 5e-3}] [expr {abs($estimated - $simulated) < 0.2 * $simulated}]
} -result {1 1}
