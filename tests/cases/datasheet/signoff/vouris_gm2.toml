kind = "analog"
kit = "sky130"

[library]
cells = ["vouris_gm2"]
layout = "build/gds/{cell}.gds"
schematic = "design/{cell}.spice"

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
name = "gm2_common_mode"
figure = "gm2_transfer.cm_error_pct"
max = 2
unit = "%"
about = "Common-mode step at 4 nA"
