# ==============================================================================
# mos_width_huge.params.tcl  Width that converts to infinity
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 1e400  l 0.13 nf 2   d Y  g A  s VSS b VSS
device  MP    pmos  w 2      l 0.13 nf 2   d Y  g A  s VDD b VDD
