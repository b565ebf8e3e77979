# ==============================================================================
# crossings_limits.toml  Small limits file for the crossing tables
# ==============================================================================
kind = "models"
kit  = "sky130"

[[spec]]
name   = "gain"
figure = "amp_dc.gain_min_db"
min    = 66
unit   = "dB"
at     = {temp = [-40, 27, 125]}

[[spec]]
name    = "gain_stretch"
figure  = "amp_dc.gain_min_db"
min     = 75
unit    = "dB"
stretch = true

[[spec]]
name    = "gain_plain"
figure  = "amp_dc.gain_plain_min_db"
unit    = "dB"
stretch = true

[[spec]]
name   = "residue"
figure = "stage.residue_err_mv"
max    = 3
unit   = "mV"

[[spec]]
name    = "power"
figure  = "stage.power_mw"
max     = 5
unit    = "mW"
corners = ["tt"]
reason  = "stated at typical"

[[spec]]
name    = "threshold"
figure  = "comparators.threshold_err_mv"
max     = 45
unit    = "mV"
corners = ["tt", "ss_cold", "ff_hot"]
samples = 8

[[spec]]
name   = "sine"
figure = "sine.residue_err_mv"
max    = 3
unit   = "mV"
at     = {cycles = [7, 15]}
