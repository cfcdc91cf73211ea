# ==============================================================================
# description.toml  Test words and plots of the OTA, one plot of each kind
# ==============================================================================

title = "Folded-cascode OTA"

description = [
    "`ota` is a single-ended folded-cascode OTA built from the IHP SG13G2 1.2 V devices.",
    "An NMOS input pair (M1 and M2) with an NMOS tail (M9) folds into PMOS current sources (M10 and M11)",
    "and PMOS cascodes (M3 and M4), and a low-voltage NMOS cascode mirror (M6 to M8) turns the two branches into one output.",
    "The block's own bias network (MB1 to MB8) mirrors the reference current into the tail, the folding sources",
    "and the two cascode bias voltages.",
]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

[[port]]
name      = "VDD"
direction = "supply"
use       = "Positive supply, 1.08 to 1.32 V"

[[port]]
name      = "VSS"
direction = "supply"
use       = "Ground"

[[port]]
name      = "INP"
direction = "input"
use       = "Non-inverting input, common mode 0.6 V"

[[port]]
name      = "INN"
direction = "input"
use       = "Inverting input, common mode 0.6 V"

[[port]]
name      = "OUT"
direction = "output"
use       = "Single-ended output"

[[port]]
name      = "IBIAS"
direction = "input"
use       = "2 uA reference current, sunk into the block"

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

[[plot]]
name      = "loop_gain"
kind      = "bode"
title     = "Loop gain of a single pole, 60 dB at 1 kHz"
bench     = "loop"
data      = "loop_gain.dat"
magnitude = "loop_db"
phase     = "loop_deg"

[[plot]]
name   = "steps"
kind   = "steps"
title  = "Step response of two made-up time constants"
bench  = "op"
data   = "step_*.dat"
vector = "v(out)"
label  = "OUT (V)"

[[plot]]
name  = "offset"
kind  = "histogram"
title = "Input offset"
row   = "offset"
data  = "offset.dat"
label = "Input offset (mV)"
