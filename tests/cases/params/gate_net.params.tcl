# ==============================================================================
# gate_net.params.tcl  Inner net that reaches only gates
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g NG s VSS b VSS
device  MP    pmos  w 2    l 0.5  nf 2  d Y  g NG s VDD b VDD
device  MA    nmos  w 2    l 0.13 nf 2  d A  g A  s VSS b VSS
