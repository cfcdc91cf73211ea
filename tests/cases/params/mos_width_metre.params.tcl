# ==============================================================================
# mos_width_metre.params.tcl  Total width of one metre
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 1e6    l 0.13 nf 2   d Y  g A  s VSS b VSS
device  MP    pmos  w 2      l 0.13 nf 2   d Y  g A  s VDD b VDD
