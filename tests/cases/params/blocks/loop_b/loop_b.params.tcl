# ==============================================================================
# loop_b.params.tcl  Places loop_a, which places this block again
# ==============================================================================

block loop_b
ports VDD VSS A Y

instance XA  loop_a  VDD=VDD VSS=VSS A=A Y=Y
