# ==============================================================================
# inside_bounds.params.tcl  Block just inside every bound of the reader
# ==============================================================================

block pair_2
ports VDD VSS IN_A Q[0]

device  MN    nmos  w 0.15 l 0.13 nf 1  d MID_1 g IN_A  s VSS b VSS
device  MP    pmos  w 0.3  l 0.13 nf 2  d MID_1 g MID_1 s VDD b VDD
device  MO    nmos  w 1e0  l 0.13 nf 1  d Q[0]  g MID_1 s VSS b VSS
device  MX    nmos  w 1    l 0.13 nf 4  d Q[0]  g MID_1 s VSS b VSS
