# ==============================================================================
# passives_only.params.tcl  Passive devices and no MOS
# ==============================================================================

block twin
ports VDD VSS OUT

device  R1    res   w 0.5    l 20   p OUT   n VDD   b VSS
device  C1    cap   w 10     l 10   p OUT   n VSS
