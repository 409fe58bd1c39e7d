include = "tests/cases/datasheet.limits.toml"
name = "sheet"

[library]
cells = ["lna", "ppf"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "ppf"
layout = "build/gds/ppf.gds"

[[spec]]
name = "gain_fast_cold"
figure = "rx.gain_db"
min = 30
unit = "dB"
corners = ["fast_hot"]
at = { frf = [2.40e9], temp = [-40] }
about = "Conversion gain, fast and cold"
