# ===========================================================================
# limits.toml   a few spec rows in the layout of the limits file
# ===========================================================================

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt_0p70v_25c"
process = "tt"
vdd     = 0.70
temp    = 25
params  = {rscale = 1.0, cscale = 1.0}

[[corner]]
name    = "ss_0p665v_125c"
process = "ss"
vdd     = 0.665
temp    = 125
params  = {rscale = 1.2, cscale = 1.2}

[[corner]]
name    = "ff_0p735v_m40c"
process = "ff"
vdd     = 0.735
temp    = -40
params  = {rscale = 0.8, cscale = 0.8}

[[spec]]
name   = "low_end"
figure = "dco.f_low_ghz"
max    = 5.0
unit   = "GHz"
about  = "lowest frequency of the lowest band"

[[spec]]
name    = "low_end_stretch"
figure  = "dco.f_low_ghz"
max     = 4.0
unit    = "GHz"
stretch = true

[[spec]]
name   = "high_end"
figure = "dco.f_high_ghz"
min    = 6.0
unit   = "GHz"
about  = "highest frequency of the highest band"

[[spec]]
name   = "jitter"
figure = "model.rj_rms_ps"
max    = 5.0
unit   = "ps"
about  = "estimate: random jitter at 6.0 GHz"

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 10
unit    = "mW"
corners = ["tt_0p70v_25c"]
reason  = "the specification bounds power at the typical corner"

[[spec]]
name   = "pulse"
figure = "gate.min_pulse_pct"
min    = 40
unit   = "%"
about  = "narrowest far-end pulse"

[[spec]]
name    = "slack"
figure  = "flow.setup_slack_slow_ns"
min     = 0
corners = ["tt_0p70v_25c"]

[[spec]]
name    = "violations"
figure  = "flow.route_violations"
max     = 0
corners = ["tt_0p70v_25c"]
