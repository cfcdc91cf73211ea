# ==============================================================================
# passives.limits.toml  Kit and corners of the passive leaf cells' test block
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
res     = "bcs"
cap     = "bcs"

# ------------------------------------------------------------------------------
# Binding rows
# ------------------------------------------------------------------------------

# The block has no bench; its one row bounds the drawn area, so that the
# passive cells' spacings cannot grow unnoticed.
[[spec]]
name   = "area"
figure = "passives.area_um2"
max    = 400
unit   = "um2"
about  = "Area of the block, guard ring included"
