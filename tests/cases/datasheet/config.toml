# ==============================================================================
# config.toml  Test configuration on the locked OTA table
# ==============================================================================

include = "signoff/ota.limits.toml"

[vars]
stage = "test"

[[cell]]
name      = "ota"
layout    = "build/gds/ota.gds"
schematic = "build/netlist/ota.spice"
ports     = "VDD VSS INP INN OUT IBIAS"

[[bench]]
name = "loop"
deck = "designs/ota/benches/loop.sp"
