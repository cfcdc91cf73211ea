# ==============================================================================
# instance_cycle.params.tcl  Block placing a block that places itself through another
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XA   loop_a  VDD=VDD VSS=VSS A=IN Y=OUT
