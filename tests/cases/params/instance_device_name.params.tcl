# ==============================================================================
# instance_device_name.params.tcl  Instance taking the name of a device before it
# ==============================================================================

block chain
ports VDD VSS IN OUT

device   MN   nmos  w 1  l 0.13 nf 1  d MID g IN  s VSS b VSS
device   MP   pmos  w 2  l 0.13 nf 1  d MID g IN  s VDD b VDD
instance mn   inv   VDD=VDD VSS=VSS A=MID Y=OUT
