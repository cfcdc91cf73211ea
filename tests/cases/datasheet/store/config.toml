# ==============================================================================
# config.toml  Store configuration with a stand-in netlist, for the tests
# ==============================================================================

include = "signoff/edram.limits.toml"

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# No layout is drawn yet, so the rows hold the built netlist.
[[cell]]
name      = "edram"
layout    = ""
schematic = "tests/cases/datasheet/store/edram.spice"
ports     = "VDD VSS A[2] A[1] A[0] WE RE PRE_N D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] QA[7] QA[6] QA[5] QA[4] QA[3] QA[2] QA[1] QA[0] QB[7] QB[6] QB[5] QB[4] QB[3] QB[2] QB[1] QB[0]"

# Column 0 of the store with its levels, timing and row drivers, written
# from the same leaf circuits for the retention bench
[[cell]]
name      = "edram_column"
layout    = ""
schematic = "build/netlist/edram_column.spice"
ports     = "VDD VSS SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0] WE RE PRE_N D Q"

# ------------------------------------------------------------------------------
# Generated netlist and bench
# ------------------------------------------------------------------------------

[[rebuilt]]
committed = "views/netlist/edram.spice"
built     = "build/netlist/edram.spice"

[[rebuilt]]
committed = "views/netlist/edram_column.spice"
built     = "build/netlist/edram_column.spice"

[[rebuilt]]
committed = "views/models/edram.spice"
built     = "build/models/edram.spice"

# The committed decks are make_pattern.tcl's and make_retention.tcl's output.
[[rebuilt]]
committed = "designs/edram/benches/pattern.sp"
built     = "build/edram/pattern.sp"

[[rebuilt]]
committed = "designs/edram/benches/retention.sp"
built     = "build/edram/retention.sp"

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# The deck echoes one record for each read, latch sample and park sample;
# the script turns them into the figures.
[[bench]]
name = "pattern"
deck = "designs/edram/benches/pattern.sp"
post = "tclsh designs/edram/benches/pattern_figures.tcl"

# One column of the store's own leaf circuits: reads of row 0 preset to the
# levels that a written 1 and 0 reach in the hold, and one opposite write
# for each against a reference column.
[[bench]]
name = "retention"
deck = "designs/edram/benches/retention.sp"
post = "tclsh designs/edram/benches/retention_figures.tcl"
cell = "edram_column"

# ------------------------------------------------------------------------------
# Rows of the project's own
# ------------------------------------------------------------------------------

# The plan's hold level of the write bitlines, judged on the pattern's park
# samples: the idle level, and the offset one cycle after a full-word write.
[[spec]]
name   = "park_level"
figure = "pattern.park_idle_v"
min    = 0.85
max    = 0.95
unit   = "V"
about  = "Idle level of the write-bitline park"
at     = {vdd = [1.08, 1.2, 1.32]}

[[spec]]
name   = "park_recovery"
figure = "pattern.park_settled_mv"
max    = 50
unit   = "mV"
about  = "Park offset from its idle level 50 ns after a write of 0x00 or 0xFF"
at     = {vdd = [1.08, 1.2, 1.32]}
