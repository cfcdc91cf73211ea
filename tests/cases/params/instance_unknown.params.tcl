# ==============================================================================
# instance_unknown.params.tcl  Instance of a block that has no params file
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  nosuch  VDD=VDD VSS=VSS A=IN Y=OUT
