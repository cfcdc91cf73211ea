# ==============================================================================
# limits_unclosed.toml  Limits whose list of attempts is never closed
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "swing"
figure = "swing.swing_vpp"
min    = 0.7
out_of_reach = [
    "doc/attempts/first.md",
    "doc/attempts/second.md",
