# ==============================================================================
# res_unknown_key.params.tcl  Resistor with a finger count, which only MOS take
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.5  l 10   nf 1 p VDD n MID b VSS
device  R2    res   w 0.5  l 10   p MID n VSS b VSS
