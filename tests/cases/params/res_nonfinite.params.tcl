# ==============================================================================
# res_nonfinite.params.tcl  Resistor width that is not a number
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w nan  l 10   p VDD n MID b VSS
device  R2    res   w 0.5  l 10   p MID n VSS b VSS
