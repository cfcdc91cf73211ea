# ==============================================================================
# mos_bounds_inside.params.tcl  MOS devices at every bound of the kit
# ==============================================================================

block edges
ports VDD VSS A Y

device  MN1   nmos  w 0.15   l 0.13  nf 1    d Y  g A  s VSS b VSS
device  MN2   nmos  w 10     l 10    nf 1    d Y  g A  s VSS b VSS
device  MN3   nmos  w 1000   l 0.13  nf 100  d Y  g A  s VSS b VSS
device  MN4   nmos  w 15     l 0.13  nf 100  d Y  g A  s VSS b VSS
device  MP1   pmos  w 0.15   l 0.13  nf 1    d Y  g A  s VDD b VDD
device  MP2   pmos  w 10     l 10    nf 1    d Y  g A  s VDD b VDD
device  MP3   pmos  w 1000   l 10    nf 100  d Y  g A  s VDD b VDD
device  MP4   pmos  w 1e3    l 1e1   nf 100  d Y  g A  s VDD b VDD
