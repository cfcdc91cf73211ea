# ==============================================================================
# instance_extra_port.params.tcl  Instance mapping a port that its block lacks
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv  VDD=VDD VSS=VSS A=IN Y=OUT B=IN
