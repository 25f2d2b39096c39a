include = "signoff/vouris_rows.toml"

[library]
cells = ["vouris_gm1", "vouris_bias"]
schematic = "design/{cell}.spice"
bench = "function"
reason = "an analog macro"

[[cell]]
name = "vouris_gm2"
layout = "build/gds/vouris_gm2.gds"

[[spec]]
name = "loaded_phase_margin"
figure = "loaded.pm_loaded_deg"
min = 45
unit = "deg"
about = "Loaded phase margin, lowest of three"

[[spec]]
name = "held_gain"
figure = "offset.gain_error_pct"
max = 2
unit = "%"
about = "Held gain error, worst of the mismatch samples"
samples = 4
corners = ["tt"]
reason = "typical corner only"
