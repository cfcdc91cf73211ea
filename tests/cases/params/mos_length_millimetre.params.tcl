# ==============================================================================
# mos_length_millimetre.params.tcl  Length of one millimetre
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2      l 0.13 nf 2   d Y  g A  s VSS b VSS
device  MP    pmos  w 2      l 1000 nf 2   d Y  g A  s VDD b VDD
