# ----------------------------------------------------------------------------
# limits.toml    rows for the crossing table test
# ----------------------------------------------------------------------------

[[spec]]
name   = "pm_track"
figure = "loop.pm_track_deg"
min    = 55
unit   = "deg"

[[spec]]
name   = "pm_hold"
figure = "loop.pm_hold_deg"
min    = 55
unit   = "deg"

[[spec]]
name   = "buffer_static_hd2"
figure = "window.hd2_dbc"
max    = -70
unit   = "dBc"

[[spec]]
name   = "track_bw"
figure = "trackbw.bw_mhz"
min    = 250
unit   = "MHz"

[[spec]]
name   = "settling"
figure = "settle.error_pct"
max    = 0.1
unit   = "%"

[[spec]]
name   = "sfdr"
figure = "sfdr.sfdr_db"
min    = 60
unit   = "dB"

[[spec]]
name   = "snr"
figure = "noise.snr_est_db"
min    = 57
unit   = "dB"
