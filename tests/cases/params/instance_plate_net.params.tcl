# ==============================================================================
# instance_plate_net.params.tcl  Inner net reaching a placed plate and a placed gate
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv      VDD=VDD VSS=VSS A=IN Y=OUT
instance XI2  inv      VDD=VDD VSS=VSS A=NP Y=OUT
instance XC1  capload  A=NP VSS=VSS
