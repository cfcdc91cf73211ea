# ==============================================================================
# ota.params.tcl  Folded-cascode OTA sizes, written by omegm size
# ==============================================================================

# Generated from targets.tcl by omegm size; do not edit.

block ota
ports VDD VSS INP INN OUT IBIAS

# ------------------------------------------------------------------------------
# Signal path
# ------------------------------------------------------------------------------

device  M1    nmos  w 16     l 2    nf 8   d F1    g INP   s TAIL b VSS
device  M2    nmos  w 16     l 2    nf 8   d F2    g INN   s TAIL b VSS
device  M10   pmos  w 72     l 4    nf 12  d F1    g VBP   s VDD  b VDD
device  M11   pmos  w 72     l 4    nf 12  d F2    g VBP   s VDD  b VDD
device  M3    pmos  w 16     l 2    nf 4   d X     g VCP   s F1   b VDD
device  M4    pmos  w 16     l 2    nf 4   d OUT   g VCP   s F2   b VDD
device  M6    nmos  w 8      l 2    nf 2   d OUT   g VCN   s N2   b VSS
device  M7    nmos  w 12     l 6    nf 6   d X     g X     s VSS  b VSS
device  M8    nmos  w 12     l 6    nf 6   d N2    g X     s VSS  b VSS

# ------------------------------------------------------------------------------
# Bias network
# ------------------------------------------------------------------------------

device  M9    nmos  w 8      l 2    nf 4   d TAIL  g IBIAS s VSS  b VSS
device  MB1   nmos  w 2      l 2    nf 1   d IBIAS g IBIAS s VSS  b VSS
device  MB2   nmos  w 2      l 2    nf 1   d VBP   g IBIAS s VSS  b VSS
device  MB3   pmos  w 24     l 4    nf 4   d VBP   g VBP   s VDD  b VDD
device  MB4   nmos  w 2      l 2    nf 1   d VCP   g IBIAS s VSS  b VSS
device  MB5   pmos  w 1      l 2.74 nf 1   d VCP   g VCP   s VDD  b VDD
device  MB6   pmos  w 24     l 4    nf 4   d VCN   g VBP   s VDD  b VDD
device  MB7   nmos  w 8      l 2    nf 2   d VCN   g VCN   s NB   b VSS
device  MB8   nmos  w 12     l 6    nf 6   d NB    g NB    s VSS  b VSS
