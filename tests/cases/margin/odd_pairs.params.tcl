# ==============================================================================
# odd_pairs.params.tcl  A device line with a key and no value
# ==============================================================================

block twin
ports VDD VSS INP OUT

device  MA    nmos  w 4      l 1    nf 2   d OUT   g INP   s VSS  b
