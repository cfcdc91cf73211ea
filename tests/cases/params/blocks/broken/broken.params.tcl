# ==============================================================================
# broken.params.tcl  Child block with a floating inner net
# ==============================================================================

block broken
ports VDD VSS A Y

device  MN    nmos  w 1    l 0.13 nf 1  d Y  g A  s N1  b VSS
device  MP    pmos  w 2    l 0.13 nf 1  d Y  g A  s VDD b VDD
