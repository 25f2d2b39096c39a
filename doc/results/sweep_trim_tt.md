# Trim sweep at tt

The recorded sweep in sweep_trim_tt.csv was made on the schematic from before the slow_cold changes of the channel (CH 0.2 pF), with the earlier settling schedule of preset and test pairs at ten lengths from 10 to 300 us. Its overshoot at code 3 (3.2e-7 %) is that of the falling reference, which does not overshoot. The corrected measurement reads 3.52 % there, as the failure note Trim overshoot read on the wrong reference track describes.

We reran the same design at every code with the present schedule, in which each test starts from the opposite test before it, at 300 us and then from 50 us down to 20 us in 5 us steps. The table gives the recorded figure first and the rerun second.

| Code | settle_rising_us | settle_falling_us | settle_us | overshoot_pct |
|---|---|---|---|---|
| 0 | 20, 20 | 40, 40 | 40, 40 | 5.317, 5.315 |
| 1 | 20, 20 | 30, 30 | 30, 30 | 4.278, 4.283 |
| 2 | 15, 20 | 30, 30 | 30, 30 | 3.761, 3.766 |
| 3 | 10, 20 | 25, 25 | 25, 25 | 3.2e-7, 3.516 |
| 4 | 10, 20 | 20, 20 | 20, 20 | 3.436, 3.428 |
| 5 | 15, 20 | 20, 20 | 20, 20 | 3.471, 3.460 |
| 6 | 15, 20 | 15, 20 | 15, 20 | 3.597, 3.592 |
| 7 | 15, 20 | 15, 20 | 15, 20 | 3.793, 3.803 |

Every figure from 20 us up is the same, and a figure below 20 us now reads as 20 us, the shortest test. The phase margins and the summing-node capacitance are unchanged, because the loop-gain runs are the same. The sweep has not been rerun on the present design, so the CSV still stands for the earlier one.
