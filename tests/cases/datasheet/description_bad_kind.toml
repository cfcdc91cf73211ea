# ==============================================================================
# description_bad_kind.toml  Test words with a plot of no known kind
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
name  = "wave"
kind  = "scope"
title = "Output"
data  = "wave.dat"
