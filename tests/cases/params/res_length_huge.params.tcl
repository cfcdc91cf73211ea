# ==============================================================================
# res_length_huge.params.tcl  Resistor length that converts to infinity
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.5  l 1e400 p VDD n MID b VSS
device  R2    res   w 0.5  l 10   p MID n VSS b VSS
