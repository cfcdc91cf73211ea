# ==============================================================================
# missing_key.params.tcl  Device line without its bulk terminal
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2  l 0.13 nf 2  d Y  g A  s VSS
