# ==============================================================================
# passives.toml  Sign-off configuration of the passive leaf cells' test block
# ==============================================================================

include = "tests/cases/passives/passives.limits.toml"

# ------------------------------------------------------------------------------
# Layout and schematic
# ------------------------------------------------------------------------------

[[cell]]
name      = "passives"
layout    = "build/gds/passives.gds"
schematic = "build/netlist/passives.spice"
ports     = "A B VSS"
