# ==============================================================================
# edram_heads.tcl  Store array with its precharge and park devices
# ==============================================================================

source [file join [file dirname [info script]] store_array.tcl]

# Magic stays up after a script error, so the error ends it with a failing status.
if {[catch {store_array::build edram_heads 8 8 1} message]} {
    puts stderr "edram_heads.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
