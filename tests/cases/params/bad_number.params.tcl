# ==============================================================================
# bad_number.params.tcl  Width that is not a number
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2u  l 0.13 nf 2  d Y  g A  s VSS b VSS
