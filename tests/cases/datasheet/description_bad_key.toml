# ==============================================================================
# description_bad_key.toml  Test words with a plot key misspelt
# ==============================================================================

title       = "Bus test block"
description = ["A block with a three-bit bus."]

[[port]]
name      = "VDD"
direction = "supply"
use       = "Supply"

[[port]]
name      = "VSS"
direction = "supply"
use       = "Ground"

[[port]]
name      = "A[2:0]"
direction = "input"
use       = "Three-bit word"

[[port]]
name      = "Y"
direction = "output"
use       = "Output"

[[plot]]
name   = "wave"
kind   = "steps"
title  = "Output"
bench  = "tran"
data   = "wave.dat"
vectr  = "v(y)"
vector = "v(y)"
label  = "Y (V)"
