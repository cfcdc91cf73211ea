# ==============================================================================
# unknown_kind.params.tcl  Device kind that the kit does not have
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nokit_nmos  w 2  l 0.13 nf 2  d Y  g A  s VSS b VSS
