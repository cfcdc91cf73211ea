# ==============================================================================
# res_doubled_key.params.tcl  Resistor length given twice
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.5  l 10   p VDD n MID b VSS l 20
device  R2    res   w 0.5  l 10   p MID n VSS b VSS
