# ==============================================================================
# cap_width_tiny.params.tcl  Capacitor width that underflows to zero
# ==============================================================================

block hold
ports VSS IN OUT CLK

device  MS    nmos  w 1    l 0.13 nf 1  d IN  g CLK s OUT b VSS
device  CH    cap   w 1e-400 l 10 p OUT n VSS
