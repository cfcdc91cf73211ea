# ==============================================================================
# instance.params.tcl  Matched pair beside a placed block
# ==============================================================================

block pair
ports VSS INP INN F1 F2 X Y TAIL

#        name  kind
device   M1    nmos  w 4    l 0.5 nf 4  d F1  g INP  s TAIL b VSS
device   M2    nmos  w 4    l 0.5 nf 4  d F2  g INN  s TAIL b VSS
device   MC    nmos  w 4    l 0.5 nf 4  d Y   g X    s TAIL b VSS
instance XB    buf   VDD=F1 VSS=VSS A=X Y=Y
