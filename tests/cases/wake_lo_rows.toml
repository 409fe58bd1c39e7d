[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "wake_bias"
figure = "wake.bias_error_pct"
max = 1
unit = "%"

[[spec]]
name = "wake_if"
figure = "wake.if_error_mv"
max = 10
unit = "mV"

[[spec]]
name = "wake_if_mismatch"
figure = "wake.if_error_mv"
max = 10
unit = "mV"
samples = 2

[[spec]]
name = "wake_bias_samples"
figure = "wake.bias_error_pct"
stretch = true
samples = 2
unit = "%"
