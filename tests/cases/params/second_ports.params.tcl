# ==============================================================================
# second_ports.params.tcl  Second ports line after the first
# ==============================================================================

block pair
ports VDD VSS A Y
ports VDD VSS A

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A  s VSS b VSS
device  MP    pmos  w 2    l 0.5  nf 2  d Y  g A  s VDD b VDD
