# ==============================================================================
# cap_good.params.tcl  Sample switch with an RC output for the writer's tests
# ==============================================================================

block sample
ports VSS IN OUT CLK

device  MS    nmos  w 1    l 0.13 nf 1  d IN  g CLK s X   b VSS
device  RS    res   w 0.5  l 2    p X   n OUT b VSS
device  CH    cap   w 10   l 10   p OUT n VSS
device  CX    cap   w 7.5  l 12.25 p X  n VSS
