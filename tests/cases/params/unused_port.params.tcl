# ==============================================================================
# unused_port.params.tcl  Port that no device connects to
# ==============================================================================

block pair
ports VDD VSS A Y EN

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A  s VSS b VSS
device  MP    pmos  w 2    l 0.5  nf 2  d Y  g A  s VDD b VDD
