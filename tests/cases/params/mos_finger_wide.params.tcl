# ==============================================================================
# mos_finger_wide.params.tcl  Finger width just over the kit's maximum
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2      l 0.13 nf 2   d Y  g A  s VSS b VSS
device  MP    pmos  w 10.001 l 0.13 nf 1   d Y  g A  s VDD b VDD
