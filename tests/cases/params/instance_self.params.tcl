# ==============================================================================
# instance_self.params.tcl  Block placing itself
# ==============================================================================

block inv
ports VDD VSS A Y

instance XI1  inv  VDD=VDD VSS=VSS A=A Y=Y
