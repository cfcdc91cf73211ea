# ==============================================================================
# instance_missing_port.params.tcl  Instance leaving a port of its block unmapped
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv  VDD=VDD A=IN Y=OUT
