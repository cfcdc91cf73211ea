# ==============================================================================
# res_narrow.params.tcl  Resistor width just under the kit's minimum
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.499 l 10  p VDD n MID b VSS
device  R2    res   w 0.5  l 10   p MID n VSS b VSS
