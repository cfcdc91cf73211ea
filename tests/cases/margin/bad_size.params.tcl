# ==============================================================================
# bad_size.params.tcl  A width that is no number
# ==============================================================================

block twin
ports VDD VSS INP OUT

device  MA    nmos  w 4u     l 1    nf 2   d OUT   g INP   s VSS  b VSS
