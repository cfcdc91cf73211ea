# ==============================================================================
# no_sink.params.tcl  An output stage without a path to VSS
# ==============================================================================

block nosink
ports VDD VSS INP INN OUT IBIAS

device  M1    nmos  w 4      l 1    nf 2   d A     g INP   s VSS  b VSS
device  M2    nmos  w 4      l 1    nf 2   d B     g INN   s VSS  b VSS
device  M3    pmos  w 4      l 1    nf 2   d A     g A     s VDD  b VDD
device  M4    pmos  w 4      l 1    nf 2   d B     g A     s VDD  b VDD
device  M5    pmos  w 8      l 1    nf 2   d OUT   g B     s VDD  b VDD
device  MB    nmos  w 2      l 1    nf 1   d IBIAS g IBIAS s VSS  b VSS
device  C1    cap   w 10     l 10   p OUT   n VSS
