# ==============================================================================
# units_same.params.tcl  Units of two sides with the same end nets
# ==============================================================================

block units
ports VSS A B C

#       name  kind
device  RA_1  res   w 0.5  l 10   p A   n NA   b VSS
device  RA_2  res   w 0.5  l 10   p NA  n B    b VSS
device  RU_1  res   w 0.5  l 10   p NA  n A    b VSS
device  RU_2  res   w 0.5  l 10   p NU  n B    b VSS
