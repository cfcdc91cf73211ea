# ==============================================================================
# edram_array.tcl  Floor plan of the store's 8x8 gain-cell array
# ==============================================================================

source [file join [file dirname [info script]] store_array.tcl]

# Magic stays up after a script error, so the error ends it with a failing status.
if {[catch {store_array::build edram_array 8 8} message]} {
    puts stderr "edram_array.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
