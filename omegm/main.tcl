# ==============================================================================
# main.tcl  Command dispatch of omegm
# ==============================================================================

namespace eval omegm {
    variable home [file dirname [file normalize [info script]]]
}

source [file join $omegm::home params.tcl]
source [file join $omegm::home netlist.tcl]

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

proc omegm::usage {} {
    return "usage: omegm netlist PARAMS \[-o FILE\]"
}

proc omegm::main {argv} {
    set command [lindex $argv 0]
    set rest    [lrange $argv 1 end]
    if {[catch {
        switch -- $command {
            netlist { omegm::netlist_command $rest }
            default { error [omegm::usage] }
        }
    } message]} {
        puts stderr "omegm: $message"
        return 1
    }
    return 0
}
