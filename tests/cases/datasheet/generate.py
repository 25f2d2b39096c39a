#!/usr/bin/env python3
"""Writes the configurations, values and expected table of tests/test_datasheet.py into tests/cases/datasheet."""

import pathlib

CASES = pathlib.Path(__file__).resolve().parent
HEADER = "row,where,value,unit,netlist"

LIMITS = """\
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
"""

CONFIG = """\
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
"""

GM2_CONFIG = """\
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
"""

# A row judged by a statistic, and a [limits] table, which the table cannot print as signoff judges them.
STATISTIC = LIMITS.replace('samples = 4\n', 'samples = 4\nstatistic = "mean"\n', 1)
TIGHTENED = LIMITS + """
[limits]
offset = 80
"""

PENDING = """\
vouris:spec:function               slow_cold: 2.65 %
vouris:spec:held_gain              tt: 2.09 % in a later run
vouris:spec:dynamic_range          slow_cold: 43.3 dB
trim-procedure                     not built
"""

# KNOWN VALUES
# Sample values are unequal and out of order, so a worst taken by position or by the first sample shows.
OFFSET_SAMPLES = [57.35, 90.13, 4.72, 36.61]
GAIN_SAMPLES = [1.502, 0.87, 1.513, 0.007]

KNOWN = [
    "function,tt,0.970057,%,schematic",
    "function,slow_cold,2.65219,%,schematic",
    "function,fast_hot,0.764548,%,schematic",
    *(f"offset,tt sample {index},{value},pA,schematic" for index, value in enumerate(OFFSET_SAMPLES, start=1)),
    "quiescent_current,tt,177.894,nA,schematic",
    "loaded_phase_margin,tt,58.7697,deg,schematic",
    "loaded_phase_margin,slow_cold,52.8778,deg,schematic",
    "loaded_phase_margin,fast_hot,63.2994,deg,schematic",
    *(f"held_gain,tt sample {index},{value},%,schematic" for index, value in enumerate(GAIN_SAMPLES, start=1)),
]

MODEL = [
    "dynamic_range,tt,58.6189,dB,schematic",
    "dynamic_range,slow_cold,43.2836,dB,schematic",
    "dynamic_range,fast_hot,57.5744,dB,schematic",
    "dynamic_range_stretch,tt,58.6189,dB,schematic",
    "dynamic_range_stretch,slow_cold,43.2836,dB,schematic",
    "dynamic_range_stretch,fast_hot,57.5744,dB,schematic",
]

GM2 = [
    "gm2_common_mode,tt,1.30663,%,layout",
    "gm2_common_mode,slow_cold,1.31523,%,layout",
    "gm2_common_mode,fast_hot,1.24593,%,layout",
]

SOURCE = "transistors, vouris_gm2 extracted, other blocks schematic"
KNOWN_TABLE = f"""\
<!-- figure table: begin, written by tools/datasheet.py -->

Figures from the known run of 2026-12-23.

| Row | What it is | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| function | Held value against sampled input | at most 2 % | 0.97 | 2.65 | 0.765 | {SOURCE} | missed at slow_cold, pending |
| offset | Held offset, worst of the mismatch samples | at most 100 pA | 90.1 |  |  | {SOURCE} | met |
| quiescent_current | Quiescent current | at most 200 nA | 177.9 |  |  | {SOURCE} | met |
| dynamic_range | Dynamic range (model) | at least 48 dB | 58.6 | 43.3 | 57.6 | model | missed at slow_cold, pending |
| dynamic_range_stretch | Stretch dynamic range (model) | at least 54 dB | 58.6 | 43.3 | 57.6 | model | stretch, missed at slow_cold |
| loaded_phase_margin (own) | Loaded phase margin, lowest of three | at least 45 deg | 58.8 | 52.9 | 63.3 | {SOURCE} | met |
| held_gain (own) | Held gain error, worst of the mismatch samples | at most 2 % | 1.51 |  |  | {SOURCE} | met, listed in pending |
| gm2_common_mode (vouris_gm2) | Common-mode step at 4 nA | at most 2 % | 1.31 | 1.32 | 1.25 | transistors, vouris_gm2 extracted | met |

signoff labels every row of vouris "schematic", because its configuration is of kind models. vouris_gm2 is simulated from the extraction all the same, as the netlists folder of the run shows, and the other blocks are schematics.

A row with mismatch samples gives the worst of them, and a blank figure is a corner that the row does not name or that was not measured. "Pending" marks a row that stands in signoff/pending.

<!-- figure table: end -->
"""

PAGE = """\
# Page

Text above the table.

<!-- figure table: begin, written by tools/datasheet.py -->
old table
<!-- figure table: end -->

Text below the table.
"""


def write(name, text):
    path = CASES / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def values(name, lines):
    write(f"values/{name}", "\n".join([HEADER, *lines]) + "\n")


def replaced(lines, old, new):
    return [new if line == old else line for line in lines]


def main():
    write("signoff/vouris_rows.toml", LIMITS)
    write("signoff/vouris.toml", CONFIG)
    write("signoff/vouris_gm2.toml", GM2_CONFIG)
    write("signoff/pending", PENDING)
    write("signoff/statistic.toml", STATISTIC)
    write("signoff/tightened.toml", TIGHTENED)
    write("page.md", PAGE)
    write("page_no_markers.md", "# Page\n\nNo table here.\n")
    write("known_table.md", KNOWN_TABLE)

    values("known.csv", KNOWN)
    values("model.csv", MODEL)
    values("gm2.csv", GM2)

    # WORST OF THE SAMPLES
    # The same samples rising and falling: the worst is the largest for a maximum, the smallest for a minimum.
    rest = [line for line in KNOWN if not line.startswith("offset,")]
    for order, samples in (("rising", sorted(OFFSET_SAMPLES)), ("falling", sorted(OFFSET_SAMPLES, reverse=True))):
        values(f"offset_{order}.csv", rest + [f"offset,tt sample {index},{value},pA,schematic"
                                              for index, value in enumerate(samples, start=1)])
    margins = [58.77, 46.2, 61.0, 52.88]
    for order, samples in (("rising", sorted(margins)), ("falling", sorted(margins, reverse=True))):
        lines = [line for line in KNOWN if not line.startswith("loaded_phase_margin,tt,")]
        values(f"margin_{order}.csv", lines + [f"loaded_phase_margin,tt vdd={1.4 + 0.1 * index:.1f},{value},deg,schematic"
                                               for index, value in enumerate(samples)])

    # LATER RUNS
    values("later_function.csv", ["function,tt,0.91,%,schematic", "function,slow_cold,1.67,%,schematic",
                                  "function,fast_hot,0.8,%,schematic"])
    values("later_loaded_tt.csv", ["loaded_phase_margin,tt,60.1,deg,schematic"])

    # A signoff sim run at three corners also prints a row that names the typical corner only.
    values("typical_row_at_three.csv", KNOWN + ["quiescent_current,slow_cold,150.2,nA,schematic",
                                                "quiescent_current,fast_hot,250.3,nA,schematic"])

    # GARBLED AND INCOMPLETE
    write("values/empty.csv", "")
    values("header_only.csv", [])
    write("values/no_header.csv", "\n".join(KNOWN) + "\n")
    values("short_line.csv", KNOWN[:-1] + ["held_gain,tt sample 4,0.007,%"])
    values("not_a_number.csv", replaced(KNOWN, "function,tt,0.970057,%,schematic", "function,tt,0.97x,%,schematic"))
    values("nan.csv", replaced(KNOWN, "function,tt,0.970057,%,schematic", "function,tt,nan,%,schematic"))
    values("unknown_row.csv", KNOWN + ["settling,tt,35,us,schematic"])
    values("unknown_corner.csv", replaced(KNOWN, "function,tt,0.970057,%,schematic", "function,typical,0.970057,%,schematic"))
    values("bad_place.csv", replaced(KNOWN, "offset,tt sample 1,57.35,pA,schematic", "offset,tt sample one,57.35,pA,schematic"))
    values("wrong_unit.csv", replaced(KNOWN, "quiescent_current,tt,177.894,nA,schematic", "quiescent_current,tt,177.894,uA,schematic"))
    values("wrong_netlist.csv", replaced(KNOWN, "function,tt,0.970057,%,schematic", "function,tt,0.970057,%,rc"))
    values("duplicate.csv", KNOWN + ["function,tt,0.97,%,schematic"])
    # loaded_phase_margin stands in no pending entry, so a corner without its figure fails.
    values("missing_corner.csv", [line for line in KNOWN if not line.startswith("loaded_phase_margin,slow_cold")])
    values("missing_row.csv", [line for line in KNOWN if not line.startswith("quiescent_current")])
    # function stands in the pending list, so its missing corner is printed as not measured.
    values("pending_missing_corner.csv", [line for line in KNOWN if not line.startswith("function,fast_hot")])
    print(f"generate: wrote the datasheet cases into {CASES}")


if __name__ == "__main__":
    main()
