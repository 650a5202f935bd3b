# Rows of a made-up configuration for tests/tools/characteristics.test

kind = "models"

[[corner]]
name    = "tt"
process = "tt"

[[spec]]
name   = "dc_gain"
figure = "step.gain_db"
min    = 5.7
max    = 6.3
unit   = "dB"
about  = "DC gain"

[[spec]]
name   = "noise"
figure = "noise.vn_uv"
max    = 250
unit   = "uV rms"
at     = {temp = 85}
about  = "Output noise"

[[spec]]
name    = "thd"
figure  = "model.thd_dbc"
max     = -60
unit    = "dBc"
stretch = true
about   = "THD on the model"

[[spec]]
name   = "clock_gap"
figure = "clkgen.gap_ns"
min    = 5
unit   = "ns"
about  = "Clock gap"
