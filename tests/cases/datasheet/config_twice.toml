# ===========================================================================
# config_twice.toml   a project row that repeats a row of the limits
# ===========================================================================
include = "limits.toml"

[[spec]]
name    = "low_end"
figure  = "logic.drift_misses"
max     = 0
