# ==============================================================================
# device_instance_name.params.tcl  Device taking the name of an instance before it
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv   VDD=VDD VSS=VSS A=IN Y=MID
device   XI1  nmos  w 1  l 0.13 nf 1  d OUT g MID s VSS b VSS
device   MP   pmos  w 2  l 0.13 nf 1  d OUT g MID s VDD b VDD
