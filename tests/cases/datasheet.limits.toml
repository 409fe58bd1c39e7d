kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "conversion_gain"
figure = "rx.gain_db"
min = 30
unit = "dB"
at = { frf = [2.40e9, 2.44e9, 2.48e9] }
about = "Conversion gain, 2.40 to 2.48 GHz"

[[spec]]
name = "image_rejection_mismatch"
figure = "rx.irr_db"
min = 28
unit = "dB"
samples = 3
corners = ["tt"]
about = "Image rejection under mismatch"

[[spec]]
name = "s11"
figure = "lna.s11_db"
max = -8
unit = "dB"
about = "S11"

[[spec]]
name = "active_power"
figure = "chain.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
about = "Active power"

[[spec]]
name = "model_agreement"
figure = "model.cg_error_db"
max = 1
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "sequencer_slack"
figure = "seq_flow.worst_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Sequencer worst slack"

[[spec]]
name = "lo2_leakage"
figure = "leak.lo2_rf_dbm"
max = -70
unit = "dBm"
stretch = true
about = "2LO leakage"
