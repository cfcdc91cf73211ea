# ==============================================================================
# mos_finger_narrow.params.tcl  Finger width just under the kit's minimum
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 0.1499 l 0.13 nf 1   d Y  g A  s VSS b VSS
device  MP    pmos  w 2      l 0.13 nf 2   d Y  g A  s VDD b VDD
