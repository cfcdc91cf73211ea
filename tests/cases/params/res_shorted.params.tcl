# ==============================================================================
# res_shorted.params.tcl  Resistor with both terminals on one net
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.5  l 10   p VDD n MID b VSS
device  R2    res   w 0.5  l 10   p MID n VSS b VSS
device  R3    res   w 0.5  l 10   p MID n MID b VSS
