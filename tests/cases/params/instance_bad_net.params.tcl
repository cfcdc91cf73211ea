# ==============================================================================
# instance_bad_net.params.tcl  Instance mapping a port to an illegal net name
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv  VDD=VDD VSS=VSS A=IN-1 Y=OUT
