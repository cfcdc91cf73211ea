# ==============================================================================
# twin_alike.params.tcl  Two devices on the same nets and sizes
# ==============================================================================

block twin
ports VDD VSS INP OUT BIAS

device  MA    nmos  w 2      l 1    nf 1   d NA    g INP   s VSS  b VSS
device  MA2   nmos  w 2      l 1    nf 1   d NA    g INP   s VSS  b VSS
device  MB    nmos  w 4      l 1    nf 2   d NB    g INP   s VSS  b VSS
device  MP    pmos  w 8      l 1    nf 2   d OUT   g BIAS  s VDD  b VDD
device  MD    nmos  w 2      l 1    nf 1   d BIAS  g BIAS  s VSS  b VSS
device  MC    nmos  w 2      l 1    nf 1   d OUT   g NA    s NB   b VSS
device  R1    res   w 0.5    l 20   p NA    n VDD   b VSS
device  C1    cap   w 10     l 10   p OUT   n VSS
