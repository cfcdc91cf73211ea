# ==============================================================================
# edram_cell.tcl  One gain cell inside the array's ties and ring
# ==============================================================================

source [file join [file dirname [info script]] store_array.tcl]

# Magic stays up after a script error, so the error ends it with a failing status.
if {[catch {store_array::build edram_cell 1 1} message]} {
    puts stderr "edram_cell.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
