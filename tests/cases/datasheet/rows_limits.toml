# limit rows for the datasheet table test

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name   = "sfdr"
figure = "sfdr.sfdr_db"
min    = 60
unit   = "dB"

[[spec]]
name    = "settling_mismatch"
figure  = "settle.error_pct"
max     = 0.1
unit    = "%"
samples = 3

[[spec]]
name    = "power"
figure  = "power.power_mw"
max     = 1.3
unit    = "mW"
corners = ["tt"]

[[spec]]
name   = "model_sfdr"
figure = "model.sfdr_error_db"
max    = 3
unit   = "dB"
