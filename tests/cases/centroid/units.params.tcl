# ==============================================================================
# units.params.tcl  Resistor units of the centroid cases
# ==============================================================================

block units
ports VSS A B C

#       name  kind
device  RA_1  res   w 0.5  l 10   p A   n NA   b VSS
device  RA_2  res   w 0.5  l 10   p NA  n B    b VSS
device  RU_1  res   w 0.5  l 10   p C   n NU   b VSS
device  RU_2  res   w 0.5  l 10   p NU  n B    b VSS
device  M1    nmos  w 1    l 0.5  nf 1 d A g C  s VSS  b VSS
device  CX    cap   w 10   l 10   p A   n VSS
