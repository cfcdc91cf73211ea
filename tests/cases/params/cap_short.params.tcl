# ==============================================================================
# cap_short.params.tcl  Capacitor length just under the kit's minimum
# ==============================================================================

block hold
ports VSS IN OUT CLK

device  MS    nmos  w 1    l 0.13 nf 1  d IN  g CLK s OUT b VSS
device  CH    cap   w 10   l 1.139 p OUT n VSS
