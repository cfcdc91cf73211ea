# ==============================================================================
# garbled_keyword.params.tcl  A line that opens with no keyword
# ==============================================================================

block twin
ports VDD VSS INP OUT

device  MA    nmos  w 4      l 1    nf 2   d OUT   g INP   s VSS  b VSS
transistor MB nmos  w 4      l 1    nf 2   d OUT   g INP   s VSS  b VSS
