# ==============================================================================
# mos_width_tiny.params.tcl  Width that underflows to zero
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 1e-400 l 0.13 nf 2   d Y  g A  s VSS b VSS
device  MP    pmos  w 2      l 0.13 nf 2   d Y  g A  s VDD b VDD
