<!-- figure table: begin, written by tools/datasheet.py -->

Figures from the known run of 2026-12-23.

| Row | What it is | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| function | Held value against sampled input | at most 2 % | 0.97 | 2.65 | 0.765 | transistors, vouris_gm2 extracted, other blocks schematic | missed at slow_cold, pending |
| offset | Held offset, worst of the mismatch samples | at most 100 pA | 90.1 |  |  | transistors, vouris_gm2 extracted, other blocks schematic | met |
| quiescent_current | Quiescent current | at most 200 nA | 177.9 |  |  | transistors, vouris_gm2 extracted, other blocks schematic | met |
| dynamic_range | Dynamic range (model) | at least 48 dB | 58.6 | 43.3 | 57.6 | model | missed at slow_cold, pending |
| dynamic_range_stretch | Stretch dynamic range (model) | at least 54 dB | 58.6 | 43.3 | 57.6 | model | stretch, missed at slow_cold |
| loaded_phase_margin (own) | Loaded phase margin, lowest of three | at least 45 deg | 58.8 | 52.9 | 63.3 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| held_gain (own) | Held gain error, worst of the mismatch samples | at most 2 % | 1.51 |  |  | transistors, vouris_gm2 extracted, other blocks schematic | met, listed in pending |
| gm2_common_mode (vouris_gm2) | Common-mode step at 4 nA | at most 2 % | 1.31 | 1.32 | 1.25 | transistors, vouris_gm2 extracted | met |

signoff labels every row of vouris "schematic", because its configuration is of kind models. vouris_gm2 is simulated from the extraction all the same, as the netlists folder of the run shows, and the other blocks are schematics.

A row with mismatch samples gives the worst of them, and a blank figure is a corner that the row does not name or that was not measured. "Pending" marks a row that stands in signoff/pending.

<!-- figure table: end -->
