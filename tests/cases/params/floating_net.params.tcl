# ==============================================================================
# floating_net.params.tcl  Inner net with one device terminal on it
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A  s N1  b VSS
device  MP    pmos  w 2    l 0.5  nf 2  d Y  g A  s VDD b VDD
