# ==============================================================================
# passives.params.tcl  Matched pair beside a resistor and a capacitor
# ==============================================================================

block pair
ports VSS INP INN F1 F2 X Y TAIL

#       name  kind
device  M1    nmos  w 4    l 0.5 nf 4  d F1  g INP  s TAIL b VSS
device  M2    nmos  w 4    l 0.5 nf 4  d F2  g INN  s TAIL b VSS
device  MC    nmos  w 4    l 0.5 nf 4  d Y   g X    s TAIL b VSS
device  RZ    res   w 0.5  l 31        p F1  n CZ   b VSS
device  CC    cap   w 20   l 20        p CZ  n F2
