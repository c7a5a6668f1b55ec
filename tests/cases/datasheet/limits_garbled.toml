[[corner]]
name    = "tt_0p70v_25c"
process = "tt"

[[spec]]
name   = "low_end"
figure = "dco.f_low_ghz"
max    = 5.0 GHz
