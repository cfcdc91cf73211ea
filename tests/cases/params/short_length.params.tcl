# ==============================================================================
# short_length.params.tcl  Length just under the kit's minimum
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2    l 0.129 nf 2  d Y  g A  s VSS b VSS
