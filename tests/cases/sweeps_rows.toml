include = "tests/cases/sweeps_rows.limits.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "s11"
figure = "lna.s11_db"
max = -8
unit = "dB"

[[spec]]
name = "iq_error"
figure = "ppf.iq_error_deg"
min = -1.2
max = 1.2
unit = "deg"

[[spec]]
name = "conversion_gain_samples"
figure = "rx.gain_db"
stretch = true
samples = 3
unit = "dB"
