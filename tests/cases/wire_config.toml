# ===========================================================================
# wire_config.toml   small configuration for the wire-load study tests
# ===========================================================================
kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt_0p70v_25c"
process = "tt"
vdd     = 0.70
temp    = 25

[[corner]]
name    = "ss_0p665v_125c"
process = "ss"
vdd     = 0.665
temp    = 125

[[corner]]
name    = "ff_0p735v_m40c"
process = "ff"
vdd     = 0.735
temp    = -40

[[bench]]
name    = "dco"
command = "python3 benches/dco.py"
cell    = ["dco"]

[[bench]]
name    = "spine"
command = "python3 benches/spine.py"
cell    = ["spine_line"]

[[bench]]
name       = "logic"
command    = "python3 benches/logic.py"
no_corners = "the RTL bench has no process corner"

[[spec]]
name   = "f_low"
figure = "dco.f_low_ghz"
max    = 5.0
unit   = "GHz"

[[spec]]
name   = "f_high"
figure = "dco.f_high_ghz"
min    = 6.5
unit   = "GHz"

[[spec]]
name   = "duty"
figure = "spine.duty_pct"
min    = 47
max    = 53
unit   = "%"

[[spec]]
name   = "ja"
figure = "spine.ja_peak"
max    = 1.15
unit   = "ps/ps"

[[spec]]
name    = "ja_stretch"
figure  = "spine.ja_peak"
max     = 1.0
unit    = "ps/ps"
stretch = true

[[spec]]
name    = "power"
figure  = "spine.power_mw"
max     = 36
unit    = "mW"
corners = ["tt_0p70v_25c"]

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt_0p70v_25c"]

[[spec]]
name   = "min_pulse"
figure = "gate.min_pulse_pct"
min    = 40
unit   = "%"
