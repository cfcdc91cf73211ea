# ==============================================================================
# case_clash.params.tcl  Two nets that differ in case alone
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A  s VSS b VSS
device  MP    pmos  w 2    l 0.5  nf 2  d y  g A  s VDD b VDD
