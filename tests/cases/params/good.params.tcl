# ==============================================================================
# good.params.tcl  Two-device block for the netlist writer's tests
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A  s VSS b VSS
device  MP    pmos  w 12.345 l 0.5 nf 2  d Y  g A  s VDD b VDD
