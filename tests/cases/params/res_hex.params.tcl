# ==============================================================================
# res_hex.params.tcl  Resistor length written in hexadecimal
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.5  l 0x10 p VDD n MID b VSS
device  R2    res   w 0.5  l 10   p MID n VSS b VSS
