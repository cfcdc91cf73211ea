# ==============================================================================
# mos_fingers_many.params.tcl  Finger count just over the kit's maximum
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2      l 0.13 nf 2   d Y  g A  s VSS b VSS
device  MP    pmos  w 101    l 0.13 nf 101 d Y  g A  s VDD b VDD
