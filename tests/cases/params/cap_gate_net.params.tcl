# ==============================================================================
# cap_gate_net.params.tcl  Inner net that reaches only a capacitor plate and a gate
# ==============================================================================

block hold
ports VSS IN OUT CLK

device  MS    nmos  w 1    l 0.13 nf 1  d IN  g CLK s OUT b VSS
device  CH    cap   w 10   l 10   p OUT n VSS
device  MB    nmos  w 1    l 0.13 nf 1  d OUT g NG  s VSS b VSS
device  CG    cap   w 10   l 10   p NG  n VSS
