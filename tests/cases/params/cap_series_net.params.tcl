# ==============================================================================
# cap_series_net.params.tcl  Inner net between two capacitors in series
# ==============================================================================

block hold
ports VSS IN OUT CLK

device  MS    nmos  w 1    l 0.13 nf 1  d IN  g CLK s OUT b VSS
device  C1    cap   w 10   l 10   p OUT n S
device  C2    cap   w 10   l 10   p S   n VSS
