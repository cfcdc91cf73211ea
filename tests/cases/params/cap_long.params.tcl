# ==============================================================================
# cap_long.params.tcl  Capacitor length just over the kit's maximum
# ==============================================================================

block hold
ports VSS IN OUT CLK

device  MS    nmos  w 1    l 0.13 nf 1  d IN  g CLK s OUT b VSS
device  CH    cap   w 1.14 l 1000.001 p OUT n VSS
