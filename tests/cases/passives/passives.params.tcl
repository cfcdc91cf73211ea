# ==============================================================================
# passives.params.tcl  Test block of the rppd and cap_cmim leaf cells
# ==============================================================================

block passives
ports A B VSS

device  R1    res   w 0.5    l 10    p A    n B    b VSS
device  C1    cap   w 10     l 10    p B    n VSS
