# ==============================================================================
# bad_device_name.params.tcl  Device name with a dot
# ==============================================================================

block pair
ports VDD VSS A Y

device  M.N   nmos  w 2    l 0.13 nf 2  d Y  g A  s VSS b VSS
device  MP    pmos  w 2    l 0.5  nf 2  d Y  g A  s VDD b VDD
