[[spec]]
name = "conversion_gain"
figure = "rx.gain_db"
min = 30
unit = "dB"

[[spec]]
name = "image_rejection"
figure = "rx.irr_db"
min = 28
unit = "dB"

[[spec]]
name = "image_rejection_mismatch"
figure = "rx.irr_db"
min = 28
unit = "dB"
samples = 3
