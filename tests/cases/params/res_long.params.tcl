# ==============================================================================
# res_long.params.tcl  Resistor length just over the kit's maximum
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.5  l 1000.001 p VDD n MID b VSS
device  R2    res   w 0.5  l 10   p MID n VSS b VSS
