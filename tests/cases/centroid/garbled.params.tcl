# ==============================================================================
# garbled.params.tcl  Params file with a garbled line
# ==============================================================================

block pair
ports VSS INP INN F1 F2 X Y TAIL

#       name  kind
device  M1    nmos  w 4    l 0.5 nf 4  d F1  g INP  s TAIL b VSS
devise  M2    nmos  w 4    l 0.5 nf 4  d F2  g INN  s TAIL b VSS
device  MC    nmos  w 4    l 0.5 nf 4  d Y   g X    s TAIL b VSS
