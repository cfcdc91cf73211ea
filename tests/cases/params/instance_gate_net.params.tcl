# ==============================================================================
# instance_gate_net.params.tcl  Inner net reaching only the inputs of two instances
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv  VDD=VDD VSS=VSS A=IN  Y=OUT
instance XI2  inv  VDD=VDD VSS=VSS A=NG  Y=OUT
instance XI3  inv  VDD=VDD VSS=VSS A=NG  Y=OUT
