# ==============================================================================
# all.tcl  Runner of the Tcl test files
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::root [file dirname [file dirname $here]]

# Scratch folders under build/, so that a run leaves nothing in the tree
file mkdir [file join $::root build tests tcltmp]
configure -verbose {error} -tmpdir [file join $::root build tests tcltmp]
# A file that calls cleanupTests resets the counts, which would hide the
# failures of the files sourced before it, so a fall of the total fails the run.
set counted 0
# The test files are those of this folder, or of the folder given as the one
# argument (the runner's own tests use that).
set folder $here
if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[llength $argv] > 1} {
    puts "usage: tclsh all.tcl ?FOLDER?"
    exit 2
}
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts "no test files in $folder"
    exit 1
}
foreach file $files {
    source $file
    if {$::tcltest::numTests(Total) < $counted} {
        puts "[file tail $file] reset the test counts (it calls cleanupTests); totals would hide failures"
        exit 1
    }
    set counted $::tcltest::numTests(Total)
}

# Totals in the plain form that CI reads
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set total  $::tcltest::numTests(Total)
cleanupTests
puts "$passed passed, $failed failed"
if {$failed > 0 || $total == 0} {
    exit 1
}
exit 0
