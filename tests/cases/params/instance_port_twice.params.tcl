# ==============================================================================
# instance_port_twice.params.tcl  Instance mapping one port of its block twice
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv  VDD=VDD VSS=VSS A=IN A=OUT Y=OUT
