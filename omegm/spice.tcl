# ==============================================================================
# spice.tcl  ngspice runs of the project's own benches
# ==============================================================================

namespace eval omegm::spice {}

proc omegm::spice::read_file {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The circuit lines of a bench deck: after its title, before its control
# section, without .end. A deck without an instance before its control
# section fails.
proc omegm::spice::circuit {path} {
    set lines {}
    foreach line [lrange [split [read_file $path] \n] 1 end] {
        if {[string tolower [lindex [regexp -all -inline {\S+} $line] 0]] in {.control .end}} {
            if {![regexp -nocase -line {^\s*x\S*\s} [join $lines \n]]} {
                break
            }
            return $lines
        }
        lappend lines $line
    }
    error "circuit deck $path has no instance before its control section"
}

# Runs a deck in its folder, with the kit's start-up file beside it and a
# compiled model's line added where one is given; returns the log. ngspice
# reads the start-up file from the folder it starts in.
proc omegm::spice::run {folder name lines {osdi ""}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file mkdir $folder
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        error "kit file $spiceinit not found"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    if {$osdi ne ""} {
        if {![file isfile $osdi]} {
            error "compiled model $osdi not found"
        }
        set channel [open [file join $folder .spiceinit] a]
        puts $channel "osdi '$osdi'"
        close $channel
    }
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    set log [read_file [file join $folder $name.log]]
    if {$failed} {
        error "ngspice failed on [file join $folder $name.sp]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [regexp -nocase {\m(aborted|interrupted due to error)\M} $line]} {
            error "ngspice in $folder: $line"
        }
    }
    return $log
}

# One printed value, exactly once and finite.
proc omegm::spice::value {log name} {
    set pattern "^\\s*[string map {. \\. \[ \\\[ \] \\\] ( \\( ) \\)} $name]\\s*=\\s*(\\S+)\\s*\$"
    set hits [regexp -all -inline -line -nocase $pattern $log]
    if {[llength $hits] != 2} {
        error "the log holds [expr {[llength $hits] / 2}] values of $name, not one"
    }
    set value [lindex $hits 1]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "the log gives $name as '$value', not a number"
    }
    return $value
}
