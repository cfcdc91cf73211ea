# ==============================================================================
# nonfinite_nan.params.tcl  Length that is not a number
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A  s VSS b VSS
device  MP    pmos  w 2    l nan  nf 2  d Y  g A  s VDD b VDD
