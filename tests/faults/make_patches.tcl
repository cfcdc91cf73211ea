#!/usr/bin/env tclsh
# ==============================================================================
# make_patches.tcl  Writes the OTA's planted-fault patches
# ==============================================================================

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set params designs/ota/ota.params.tcl

# ------------------------------------------------------------------------------
# Faults: name, failing row, description, line edit
# ------------------------------------------------------------------------------

proc quarter_pair {line} {
    if {[regexp {^device\s+M[12]\s} $line] && [regexp { w ([0-9.]+) } $line -> width]} {
        regsub { w [0-9.]+ } $line " w [format %g [expr {$width / 4.0}]] " line
    }
    return $line
}

proc half_length {line} {
    if {[regexp {^device\s} $line] && [regexp { l ([0-9.]+) } $line -> length]} {
        regsub { l [0-9.]+ } $line " l [format %g [expr {$length / 2.0}]] " line
    }
    return $line
}

set faults {
    pair_quarter_width spec:gbw  "the input pair M1 and M2 drawn at a quarter of their width" quarter_pair
    half_length        spec:gain "every transistor of the OTA drawn at half its length"        half_length
}

# ------------------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------------------

set handle [open [file join $root $params] r]
set original [split [read $handle] \n]
close $handle

set work [file join $root build faults]
file mkdir [file join $work a designs ota] [file join $work b designs ota]
file copy -force [file join $root $params] [file join $work a $params]

foreach {name row description edit} $faults {
    set handle [open [file join $work b $params] w]
    puts -nonewline $handle [join [lmap line $original {$edit $line}] \n]
    close $handle

    catch {exec diff -u --label a/$params --label b/$params \
        [file join $work a $params] [file join $work b $params]} difference
    regsub {\nchild process exited abnormally$} $difference "" difference
    if {![string match "--- a/*" $difference]} {
        error "diff gave no patch for $name: $difference"
    }
    set handle [open [file join $root tests faults $name.patch] w]
    puts $handle "Deliberate test bug: $description."
    puts $handle "Sign-off must fail $row on this copy. Written by tests/faults/make_patches.tcl."
    puts $handle ""
    puts $handle $difference
    close $handle
}
