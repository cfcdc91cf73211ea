# ==============================================================================
# res_missing_key.params.tcl  Resistor without its body terminal
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.5  l 10   p VDD n MID
device  R2    res   w 0.5  l 10   p MID n VSS b VSS
