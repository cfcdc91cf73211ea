# ==============================================================================
# loop_a.params.tcl  Places loop_b, which places this block again
# ==============================================================================

block loop_a
ports VDD VSS A Y

instance XB  loop_b  VDD=VDD VSS=VSS A=A Y=Y
