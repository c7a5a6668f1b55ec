# ===========================================================================
# config.toml   a project configuration with one row of its own
# ===========================================================================
include = "limits.toml"

[[spec]]
name    = "drift_wide"
figure  = "logic.drift_misses"
max     = 0
corners = ["tt_0p70v_25c"]
reason  = "the logic bench has no process corner"
about   = "drift cases that lose lock"
