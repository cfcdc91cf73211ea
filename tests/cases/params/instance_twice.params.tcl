# ==============================================================================
# instance_twice.params.tcl  Two instances of one name
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv  VDD=VDD VSS=VSS A=IN  Y=MID
instance XI1  inv  VDD=VDD VSS=VSS A=MID Y=OUT
