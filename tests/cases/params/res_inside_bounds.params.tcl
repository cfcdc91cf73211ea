# ==============================================================================
# res_inside_bounds.params.tcl  Resistors at the kit's least and greatest sides
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.5  l 0.5  p VDD n MID b VSS
device  R2    res   w 1000 l 1000 p MID n VSS b VSS
