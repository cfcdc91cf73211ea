# ==============================================================================
# shorted_device.params.tcl  Device with drain, gate and source on one net
# ==============================================================================

block pair
ports VDD VSS A Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y  g A  s VSS b VSS
device  MP    pmos  w 2    l 0.5  nf 2  d Y  g A  s VDD b VDD
device  MD    nmos  w 2    l 0.13 nf 2  d VSS g VSS s VSS b VSS
