# ==============================================================================
# passives_check.params.tcl  One rppd and one cap_cmim for the simulation check
# ==============================================================================

block rc_check
ports P N B Q

device  R1    res   w 0.5  l 10   p P   n N   b B
device  C1    cap   w 10   l 10   p Q   n B
