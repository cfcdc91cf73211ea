# ==============================================================================
# config_missing_include.toml  Test configuration whose table is missing
# ==============================================================================

include = "signoff/nokit.limits.toml"
