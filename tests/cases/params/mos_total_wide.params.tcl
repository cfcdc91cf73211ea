# ==============================================================================
# mos_total_wide.params.tcl  Total width just over a hundred fingers of 10 um
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 1000.01 l 0.13 nf 100 d Y  g A  s VSS b VSS
device  MP    pmos  w 2      l 0.13 nf 2   d Y  g A  s VDD b VDD
