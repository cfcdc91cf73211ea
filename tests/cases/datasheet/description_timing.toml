# ==============================================================================
# description_timing.toml  Test words of a block with a timing table
# ==============================================================================

title                = "Timed test block"
description          = ["A block with a clocked input."]
timing_text          = ["The timing within a 20 ns cycle is given in the following table."]
timing_note          = ["EN must stay high until CK falls."]
characteristics_note = ["The rows hold with no load."]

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
name      = "CK"
direction = "input"
use       = "Clock"

[[port]]
name      = "Y"
direction = "output"
use       = "Output"

[[timing]]
signal  = "A[2:0]"
cycle   = "every"
state   = "valid"
from_ns = 0
to_ns   = 20

[[timing]]
signal  = "CK"
cycle   = "every"
state   = "high"
from_ns = 5
to_ns   = 5.1
