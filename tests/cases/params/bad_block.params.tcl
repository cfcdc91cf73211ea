# ==============================================================================
# bad_block.params.tcl  Block name that is no legal subcircuit name
# ==============================================================================

block 2pair
ports VDD VSS A Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A  s VSS b VSS
device  MP    pmos  w 2    l 0.5  nf 2  d Y  g A  s VDD b VDD
