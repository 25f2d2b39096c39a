kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog macro"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.6
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.4
temp = 0

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.8
temp = 70

[[spec]]
name = "function"
figure = "function.error_pct"
max = 2
unit = "%"
about = "Held value against sampled input"

[[spec]]
name = "offset"
figure = "offset.offset_pa"
max = 100
unit = "pA"
about = "Held offset, worst of the mismatch samples"
samples = 4

[[spec]]
name = "quiescent_current"
figure = "supply.iq_na"
max = 200
unit = "nA"
about = "Quiescent current"
corners = ["tt"]
reason = "typical corner only"

[[spec]]
name = "dynamic_range"
figure = "model.dr_db"
min = 48
unit = "dB"
about = "Dynamic range (model)"

[[spec]]
name = "dynamic_range_stretch"
figure = "model.dr_db"
min = 54
unit = "dB"
about = "Stretch dynamic range (model)"
stretch = true

[limits]
offset = 80
