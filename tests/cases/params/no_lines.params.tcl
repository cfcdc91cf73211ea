# ==============================================================================
# no_lines.params.tcl  Block with neither device nor instance lines
# ==============================================================================

block chain
ports VDD VSS IN OUT
