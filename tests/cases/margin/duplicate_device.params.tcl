# ==============================================================================
# duplicate_device.params.tcl  The same device twice, in two cases
# ==============================================================================

block twin
ports VDD VSS INP OUT

device  MA    nmos  w 4      l 1    nf 2   d OUT   g INP   s VSS  b VSS
device  ma    nmos  w 4      l 1    nf 2   d OUT   g INP   s VSS  b VSS
