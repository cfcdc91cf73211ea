# ==============================================================================
# instance_good.params.tcl  Parent placing a nested block, a block and a device
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XB   buf  VDD=VDD VSS=VSS A=IN  Y=MID
instance XI   inv  Y=OUT A=MID VSS=VSS VDD=VDD
device   CL   cap  w 10  l 10  p OUT n VSS
