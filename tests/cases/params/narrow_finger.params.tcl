# ==============================================================================
# narrow_finger.params.tcl  Finger width just under the kit's minimum
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 0.298 l 0.13 nf 2  d Y  g A  s VSS b VSS
