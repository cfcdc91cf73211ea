# ==============================================================================
# instance_inside.params.tcl  One block placed twice, maps out of order, nets with _
# ==============================================================================

block buffer
ports VDD VSS IN_1 OUT

instance XI1  inv  VDD=VDD VSS=VSS A=IN_1  Y=MID_1
instance XI2  inv  Y=OUT VSS=VSS A=MID_1 VDD=VDD
