# ==============================================================================
# misnamed.params.tcl  Params file whose block line names another block
# ==============================================================================

block inv_2
ports VDD VSS A Y

device  MN    nmos  w 1    l 0.13 nf 1  d Y  g A  s VSS b VSS
device  MP    pmos  w 2    l 0.13 nf 1  d Y  g A  s VDD b VDD
