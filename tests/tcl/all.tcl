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
foreach file [lsort [glob -directory $here *.test]] {
    source $file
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
