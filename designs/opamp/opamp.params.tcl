# ==============================================================================
# opamp.params.tcl  Two-stage amplifier sizes, written by omegm size
# ==============================================================================

# Generated from targets.tcl by omegm size; do not edit.

block opamp
ports VDD VSS INP INN OUT IBIAS

# ------------------------------------------------------------------------------
# First stage
# ------------------------------------------------------------------------------

device  M1    nmos  w 120    l 3    nf 16  d F1    g INN   s TAIL b VSS
device  M2    nmos  w 120    l 3    nf 16  d F2    g INP   s TAIL b VSS
device  M10   pmos  w 60     l 6    nf 6   d F1    g VBP   s VDD  b VDD
device  M11   pmos  w 60     l 6    nf 6   d F2    g VBP   s VDD  b VDD
device  M3    pmos  w 16     l 2    nf 4   d X     g VCP   s F1   b VDD
device  M4    pmos  w 16     l 2    nf 4   d O1    g VCP   s F2   b VDD
device  M5    nmos  w 24     l 2    nf 6   d X     g VCN   s N1   b VSS
device  M6    nmos  w 24     l 2    nf 6   d O1    g VCN   s N2   b VSS
device  M7    nmos  w 0.6    l 8    nf 2   d N1    g X     s VSS  b VSS
device  M8    nmos  w 0.6    l 8    nf 2   d N2    g X     s VSS  b VSS
device  M9    nmos  w 6      l 2    nf 3   d TAIL  g IBIAS s VSS  b VSS

# ------------------------------------------------------------------------------
# Output stage and compensation
# ------------------------------------------------------------------------------

device  M12   pmos  w 25     l 0.5  nf 5   d OUT   g O1    s VDD  b VDD
device  M13   nmos  w 22     l 2    nf 11  d OUT   g IBIAS s VSS  b VSS
device  RZ    res   w 0.5    l 31   p O1    n CZ    b VSS
device  CC    cap   w 39.8   l 39.8 p CZ    n OUT

# ------------------------------------------------------------------------------
# Bias network
# ------------------------------------------------------------------------------

device  MB1   nmos  w 2      l 2    nf 1   d IBIAS g IBIAS s VSS  b VSS
device  MB2   nmos  w 2      l 2    nf 1   d VBP   g IBIAS s VSS  b VSS
device  MB3   pmos  w 20     l 6    nf 2   d VBP   g VBP   s VDD  b VDD
device  MB4   nmos  w 1      l 2    nf 1   d VCP   g IBIAS s VSS  b VSS
device  MB5   pmos  w 0.3    l 1.81 nf 1   d VCP   g VCP   s VDD  b VDD
device  MB6   pmos  w 20     l 6    nf 2   d VCN   g VBP   s VDD  b VDD
device  MB7   nmos  w 24     l 2    nf 6   d VCN   g VCN   s NB   b VSS
device  MB8   nmos  w 0.3    l 6.81 nf 1   d NB    g VCN   s VSS  b VSS
