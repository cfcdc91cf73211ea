# ==============================================================================
# limits_open_array.toml  A limits table whose last array is never closed
# ==============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.2
temp    = 27
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "gain"
figure = "loop.gain_db"
min    = 60
out_of_reach = [
    "doc/attempts/one.md",
    "doc/attempts/two.md",
