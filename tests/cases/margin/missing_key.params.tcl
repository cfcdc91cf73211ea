# ==============================================================================
# missing_key.params.tcl  A MOS without its gate
# ==============================================================================

block twin
ports VDD VSS INP OUT

device  MA    nmos  w 4      l 1    nf 2   d OUT   s VSS   b VSS
