# ==============================================================================
# capload.params.tcl  Child block whose input port reaches a plate alone
# ==============================================================================

block capload
ports A VSS

device  CA    cap   w 10   l 10   p A  n VSS
