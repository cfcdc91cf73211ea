# ==============================================================================
# garbled.params.tcl  Unbalanced brace on a device line
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w {2   l 0.13 nf 2  d Y  g A  s VSS b VSS
