# ==============================================================================
# ota.tcl  Floor plan of the folded-cascode OTA layout
# ==============================================================================

namespace eval ota {
    # Rows from the bottom, NMOS below the well. Pairs interleave ABBA, which
    # needs an even finger count a side; a split pair takes two rows, the
    # upper one BAAB, when each side has a multiple of four fingers. The rest
    # group takes every device of the row's kind named nowhere else, so a new
    # bias device needs no edit here; the cascode bias diodes MB7 and MB8
    # stand there, because beside the long mirror they would widen the block.
    variable rows {
        {nmos {rest}}
        {nmos {pair M1 M2 dummies split}}
        {nmos {pair M7 M8}}
        {nmos {single M6}}
        {pmos {pair M3 M4} {rest}}
        {pmos {pair M10 M11}}
    }
}

source [file join [file dirname [info script]] .. .. .. layout tiler.tcl]

tiler::run [info script] designs/ota/ota.params.tcl $ota::rows
