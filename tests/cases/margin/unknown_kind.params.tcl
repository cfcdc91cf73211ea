# ==============================================================================
# unknown_kind.params.tcl  A device of a kind the check does not know
# ==============================================================================

block twin
ports VDD VSS INP OUT

device  MA    nmos  w 4      l 1    nf 2   d OUT   g INP   s VSS  b VSS
device  Q1    npn   w 4      l 1    nf 2   d OUT   g INP   s VSS  b VSS
