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
device  M10   pmos  w 90     l 6    nf 12  d F1    g VBP   s VDD  b VDD
device  M11   pmos  w 90     l 6    nf 12  d F2    g VBP   s VDD  b VDD
device  M3    pmos  w 32     l 1    nf 8   d X     g VCP   s F1   b VDD
device  M4    pmos  w 32     l 1    nf 8   d O1    g VCP   s F2   b VDD
device  M6    nmos  w 24     l 2    nf 6   d O1    g VCN   s N2   b VSS
device  M7    nmos  w 4      l 8    nf 2   d X     g X     s VSS  b VSS
device  M8    nmos  w 4      l 8    nf 2   d N2    g X     s VSS  b VSS
device  M9    nmos  w 6      l 2    nf 3   d TAIL  g IBIAS s VSS  b VSS

# ------------------------------------------------------------------------------
# Output stage and compensation
# ------------------------------------------------------------------------------

device  M12   pmos  w 15     l 0.5  nf 3   d OUT   g O1    s VDD  b VDD
device  M13   nmos  w 22     l 2    nf 11  d OUT   g IBIAS s VSS  b VSS
device  RZ    res   w 0.5    l 31.2 p O1    n CZ    b VSS
device  CC    cap   w 39.7   l 39.7 p CZ    n OUT

# ------------------------------------------------------------------------------
# Bias network
# ------------------------------------------------------------------------------

device  MB1   nmos  w 2      l 2    nf 1   d IBIAS g IBIAS s VSS  b VSS
device  MB2   nmos  w 2      l 2    nf 1   d VBP   g IBIAS s VSS  b VSS
device  MB3   pmos  w 30     l 6    nf 4   d VBP   g VBP   s VDD  b VDD
device  MB4   nmos  w 2      l 4    nf 1   d VCP   g IBIAS s VSS  b VSS
device  MB5   pmos  w 0.3    l 1.15 nf 1   d VCP   g VCP   s VDD  b VDD
device  MB6   pmos  w 30     l 6    nf 4   d VCN   g VBP   s VDD  b VDD
device  MB7   nmos  w 24     l 2    nf 6   d VCN   g VCN   s NB   b VSS
device  MB8   nmos  w 4      l 8    nf 2   d NB    g NB    s VSS  b VSS
