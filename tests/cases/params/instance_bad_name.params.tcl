# ==============================================================================
# instance_bad_name.params.tcl  Instance whose name is not a SPICE name
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance X.1  inv  VDD=VDD VSS=VSS A=IN Y=OUT
