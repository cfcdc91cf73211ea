# ==============================================================================
# instance_broken.params.tcl  Instance of a block that its own check refuses
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  broken  VDD=VDD VSS=VSS A=IN Y=OUT
