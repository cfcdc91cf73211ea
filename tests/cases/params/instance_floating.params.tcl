# ==============================================================================
# instance_floating.params.tcl  Inner net reaching one port of one instance
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv  VDD=VDD VSS=VSS A=IN  Y=OUT
instance XI2  inv  VDD=VDD VSS=VSS A=OUT Y=NC
