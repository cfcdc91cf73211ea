# ==============================================================================
# main.tcl  Command dispatch of omegm
# ==============================================================================

namespace eval omegm {
    variable home [file dirname [file normalize [info script]]]
}

source [file join $omegm::home params.tcl]
source [file join $omegm::home netlist.tcl]
source [file join $omegm::home gmid.tcl]
source [file join $omegm::home stack.tcl]
source [file join $omegm::home size_ota.tcl]
source [file join $omegm::home size_opamp.tcl]
source [file join $omegm::home symbol.tcl]
source [file join $omegm::home datasheet.tcl]
source [file join $omegm::home plot.tcl]
source [file join $omegm::home spice.tcl]
source [file join $omegm::home margin.tcl]
source [file join $omegm::home model.tcl]
source [file join $omegm::home merge.tcl]

# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

proc omegm::usage {} {
    return "usage: omegm netlist PARAMS \[-o FILE\] \[-blocks DIR\]\n       omegm gmid \[-corner C ...\] \[-device D ...\] \[-o DIR\] \[-jobs N\] \[-width UM\]\n       omegm size TARGETS \[-o PARAMS\] \[-p PREDICTED\] \[-tables DIR\]\n       omegm symbol PARAMS \[-o FILE\] \[-outputs PORTS\]\n       omegm datasheet NAME \[-report DIR\] \[-o FILE\] \[-picture PNG\] \[-params FILE\] \[-gds FILE\] \[-config TOML\] \[-description TOML\]\n       omegm margin PARAMS -circuit DECK \[-exempt NAME ...\] \[-netlist FILE\] \[-header FILE\] \[-work DIR\]\n       omegm model NAME -osdi FILE -o FILE \[-work DIR\]\n       omegm model decay -amplifier CARD -o FILE \[-work DIR\]\n       omegm merge NETLIST -o FILE"
}

proc omegm::main {argv} {
    set command [lindex $argv 0]
    set rest    [lrange $argv 1 end]
    if {[catch {
        switch -- $command {
            netlist { omegm::netlist_command $rest }
            gmid    { omegm::gmid_command $rest }
            size    { omegm::size_command $rest }
            symbol  { omegm::symbol_command $rest }
            datasheet { omegm::datasheet_command $rest }
            margin  { omegm::margin_command $rest }
            model   { omegm::model_command $rest }
            merge   { omegm::merge_command $rest }
            default { error [omegm::usage] }
        }
    } message]} {
        puts stderr "omegm: $message"
        return 1
    }
    return 0
}
