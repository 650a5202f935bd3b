# ==========================================================================
# limits.toml            two corners of the plot tool's test run
# ==========================================================================

kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40

[[spec]]
name   = "pm_differential"
figure = "loop.pm_dm_deg"
min    = 60
unit   = "deg"
at     = {temp = [-40, 85]}

[[spec]]
name   = "noise"
figure = "noise.vn_uv"
max    = 250
unit   = "uV rms"
at     = {temp = 85}

[[spec]]
name    = "tail_trim"
figure  = "trim.tail_error_pct"
max     = 8
unit    = "%"
samples = 2
corners = ["tt", "ss_cold"]
