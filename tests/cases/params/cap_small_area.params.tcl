# ==============================================================================
# cap_small_area.params.tcl  Capacitor at the least sides, under the least area
# ==============================================================================

block hold
ports VSS IN OUT CLK

device  MS    nmos  w 1    l 0.13 nf 1  d IN  g CLK s OUT b VSS
device  CH    cap   w 1.14 l 1.14 p OUT n VSS
