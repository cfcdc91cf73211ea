# ==============================================================================
# res_body_net.params.tcl  Inner net that reaches a resistor's body and a gate
# ==============================================================================

block amp
ports VDD VSS Y

device  MN    nmos  w 2    l 0.13 nf 2  d Y   g NB  s VSS b VSS
device  R1    res   w 0.5  l 10   p VDD n Y   b NB
