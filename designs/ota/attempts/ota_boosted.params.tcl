# ==============================================================================
# ota_boosted.params.tcl  OTA of the second swing attempt, gain-boosted cascodes
# ==============================================================================

# The signal path and reference mirrors are the sizing of omegm size at the
# time of the attempt. Each cascode's bias is replaced by a booster: a source
# follower that shifts the cascode's source node into a common-source stage
# driving the cascode's gate. The booster sizes come from a schematic sweep.

block ota
ports VDD VSS INP INN OUT IBIAS

# ------------------------------------------------------------------------------
# Signal path
# ------------------------------------------------------------------------------

device  M1    nmos  w 16     l 2    nf 8   d F1    g INP   s TAIL b VSS
device  M2    nmos  w 16     l 2    nf 8   d F2    g INN   s TAIL b VSS
device  M10   pmos  w 24     l 4    nf 6   d F1    g VBP   s VDD  b VDD
device  M11   pmos  w 24     l 4    nf 6   d F2    g VBP   s VDD  b VDD
device  M3    pmos  w 16     l 2    nf 4   d X     g G3    s F1   b VDD
device  M4    pmos  w 16     l 2    nf 4   d OUT   g G4    s F2   b VDD
device  M5    nmos  w 8      l 2    nf 2   d X     g G5    s N1   b VSS
device  M6    nmos  w 8      l 2    nf 2   d OUT   g G6    s N2   b VSS
device  M7    nmos  w 12     l 4    nf 6   d N1    g X     s VSS  b VSS
device  M8    nmos  w 12     l 4    nf 6   d N2    g X     s VSS  b VSS

# ------------------------------------------------------------------------------
# Bias network
# ------------------------------------------------------------------------------

device  M9    nmos  w 8      l 2    nf 4   d TAIL  g IBIAS s VSS  b VSS
device  MB1   nmos  w 2      l 2    nf 1   d IBIAS g IBIAS s VSS  b VSS
device  MB2   nmos  w 2      l 2    nf 1   d VBP   g IBIAS s VSS  b VSS
device  MB3   pmos  w 8      l 4    nf 2   d VBP   g VBP   s VDD  b VDD

# ------------------------------------------------------------------------------
# Boosters of the NMOS cascodes M5 and M6
# ------------------------------------------------------------------------------

device  MS5   pmos  w 4      l 1    nf 1   d VSS   g N1    s S5   b VDD
device  MI5   pmos  w 4      l 4    nf 1   d S5    g VBP   s VDD  b VDD
device  MX5   nmos  w 0.4    l 8    nf 1   d G5    g S5    s VSS  b VSS
device  MY5   pmos  w 4      l 4    nf 1   d G5    g VBP   s VDD  b VDD
device  MS6   pmos  w 4      l 1    nf 1   d VSS   g N2    s S6   b VDD
device  MI6   pmos  w 4      l 4    nf 1   d S6    g VBP   s VDD  b VDD
device  MX6   nmos  w 0.4    l 8    nf 1   d G6    g S6    s VSS  b VSS
device  MY6   pmos  w 4      l 4    nf 1   d G6    g VBP   s VDD  b VDD

# ------------------------------------------------------------------------------
# Boosters of the PMOS cascodes M3 and M4
# ------------------------------------------------------------------------------

device  MS3   nmos  w 2      l 1    nf 1   d VDD   g F1    s S3   b VSS
device  MI3   nmos  w 2      l 2    nf 1   d S3    g IBIAS s VSS  b VSS
device  MZ3   pmos  w 4      l 2    nf 1   d G3    g S3    s VDD  b VDD
device  MW3   nmos  w 2      l 2    nf 1   d G3    g IBIAS s VSS  b VSS
device  MS4   nmos  w 2      l 1    nf 1   d VDD   g F2    s S4   b VSS
device  MI4   nmos  w 2      l 2    nf 1   d S4    g IBIAS s VSS  b VSS
device  MZ4   pmos  w 4      l 2    nf 1   d G4    g S4    s VDD  b VDD
device  MW4   nmos  w 2      l 2    nf 1   d G4    g IBIAS s VSS  b VSS
