# ==============================================================================
# cap_wide.params.tcl  Capacitor width just over the kit's maximum
# ==============================================================================

block hold
ports VSS IN OUT CLK

device  MS    nmos  w 1    l 0.13 nf 1  d IN  g CLK s OUT b VSS
device  CH    cap   w 1000.001 l 1.14 p OUT n VSS
