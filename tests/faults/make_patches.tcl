#!/usr/bin/env tclsh
# ==============================================================================
# make_patches.tcl  Writes the planted-fault patches of the params files
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# ------------------------------------------------------------------------------
# Line edits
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

# Cc is a cap_cmim plate, so half its length is half its capacitance.
proc half_cc {line} {
    if {[regexp {^device\s+CC\s+cap\s} $line] && [regexp { l ([0-9.]+) } $line -> length]} {
        regsub { l [0-9.]+ } $line " l [format %g [expr {$length / 2.0}]] " line
    }
    return $line
}

# Twice the length is twice the plate, so twice the capacitance.
proc double_cc {line} {
    if {[regexp {^device\s+CC\s+cap\s} $line] && [regexp { l ([0-9.]+) } $line -> length]} {
        regsub { l [0-9.]+ } $line " l [format %g [expr {$length * 2.0}]] " line
    }
    return $line
}

# ------------------------------------------------------------------------------
# Faults: name, failing row, params file, description, line edit
# ------------------------------------------------------------------------------

set faults {
    pair_quarter_width spec:gbw          designs/ota/ota.params.tcl
        "the input pair M1 and M2 drawn at a quarter of their width" quarter_pair
    half_length        spec:gain         designs/ota/ota.params.tcl
        "every transistor of the OTA drawn at half its length" half_length
    half_cc            spec:phase_margin designs/opamp/opamp.params.tcl
        "the Miller capacitor Cc of the two-stage amplifier drawn at half its length, so half its value" half_cc
    double_cc          spec:gbw_floor    designs/opamp/opamp.params.tcl
        "the Miller capacitor Cc of the two-stage amplifier drawn at twice its length, so twice its value" double_cc
}

# ------------------------------------------------------------------------------
# Patches
# ------------------------------------------------------------------------------

set work [file join $root build faults]
foreach {name row params description edit} $faults {
    set handle [open [file join $root $params] r]
    set original [split [read $handle] \n]
    close $handle

    file mkdir [file dirname [file join $work a $params]] [file dirname [file join $work b $params]]
    file copy -force [file join $root $params] [file join $work a $params]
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
