# ==============================================================================
# inv.params.tcl  Two-device child block for the instance tests
# ==============================================================================

block inv
ports VDD VSS A Y

device  MN    nmos  w 1    l 0.13 nf 1  d Y  g A  s VSS b VSS
device  MP    pmos  w 2    l 0.13 nf 1  d Y  g A  s VDD b VDD
