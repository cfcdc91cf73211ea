# ==============================================================================
# doubled_key.params.tcl  Key given twice on one device line
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A  s VSS b VSS w 4
device  MP    pmos  w 2    l 0.5  nf 2  d Y  g A  s VDD b VDD
