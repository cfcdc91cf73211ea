# ==============================================================================
# description_bus.toml  Test words of a block with a bus port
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
