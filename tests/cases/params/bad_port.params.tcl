# ==============================================================================
# bad_port.params.tcl  Port name with a hyphen
# ==============================================================================

block pair
ports VDD VSS A-1 Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A-1  s VSS b VSS
device  MP    pmos  w 2    l 0.5  nf 2  d Y  g A-1  s VDD b VDD
