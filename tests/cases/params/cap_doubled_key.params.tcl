# ==============================================================================
# cap_doubled_key.params.tcl  Capacitor top plate given twice
# ==============================================================================

block hold
ports VSS IN OUT CLK

device  MS    nmos  w 1    l 0.13 nf 1  d IN  g CLK s OUT b VSS
device  CH    cap   w 10   l 10   p OUT n VSS p VSS
