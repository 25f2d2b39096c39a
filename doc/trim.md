# Production trim

The class-AB bias IB2 of vouris_gm2 is set by the static pins trim2..0 to (4 + code)/8 of nominal, and code 4 is untrimmed. A falling step ends in the idle loop, whose crossover scales with IB2, so the code sets how fast a falling step settles. A rising step ends at 4 nA, where the stage's signal current sets the crossover, and it settles within 20 us at every code and corner. The trim therefore reads a falling step, as the second review of the Design review (S2) asks.

The production test takes one reading at code 4, turns it into a code by a fixed rule and writes that code. We aim at 35 us, 5 us inside the specification's 40 us, and take the lowest code expected to reach it, because the quiescent current rises with the code. The trim testbench runs the same procedure at every corner, so the settling and phase-margin rows are judged at the code that the procedure chose.

## Reading

The reading is taken at code 4 with the fixture of the other channel testbenches (next cell, source network, own supplies). After a 400 us opening track and two 50 us warm-up tracks at 0 nA, the record holds four tracks, each followed by a 50 us hold:

| Track | Input | Length |
|---|---|---|
| preset | 4 nA | 50 us |
| reference | 0 nA | 300 us |
| preset | 4 nA | 50 us |
| test | 0 nA | 20 us |

The held current is read 0.5 us before the end of each hold. The reading is the part of the falling step that the held value still lacks after the test track, in percent:

reading = 100 (held after test - held after reference) / (held after second preset - held after reference)

It is positive while the step is still on its way and does not depend on the sign of the input. The procedure refuses a record, and the testbench fails, when:

- a preset is not 4 nA within 5 %, or the two presets differ in sign
- the held value after a preset is not the inverted input within 10 % of full scale, which catches a held current of the wrong sign or of twice or half its size
- the test track is not 20 us within 0.5 us, or the reference is shorter than 200 us
- the held value after the reference is more than 200 pA from zero
- the reading lies outside -10 to 50 %

## Rule

code = 4 + ceil((reading - 3.08 %) / 0.81 %), clipped to 0..7

| Constant | Value | Meaning |
|---|---|---|
| TARGET_PCT | 3.08 % | reading at code 4 that needs exactly code 4, less a guard of 0.3 of a code |
| PER_CODE_PCT | 0.81 % | change of the reading at code 4 for each code needed |

The constants come from the recorded code sweeps of 2026-12-23 (`make sweep-trim` at tt, slow_cold and fast_hot, doc/results/sweep_trim_CORNER.csv, vouris_gm2 extracted, the other blocks as schematics). Each sweep ran the reading and the settling and loop runs at every code. `python3 trim/fit.py` on the three tables derives the constants in three steps:

1. Over all 24 runs, the largest reading that settled within 35 us is 3.321 % (slow_cold, code 7) and the smallest that did not is 3.522 % (fast_hot, code 1). Their geometric mean, 3.42 %, is taken as the reading that settles in 35 us.
2. At each corner, the code at which the reading crosses 3.42 % is interpolated on the logarithm of the readings of the two codes beside it. This needed code is 1.07 at fast_hot, 3.10 at tt and 6.84 at slow_cold.
3. A straight line through the three corners' readings at code 4 and their needed codes gives 4 + (reading - 3.319 %) / 0.812 %, within 0.06 of a code at each corner. The guard moves the line by 0.3 of a code, about twice the spread of the fit and of the threshold, so that a reading near a corner's is rounded up.

The phase margins do not limit the choice. Over every code at every corner the idle margin lies between 76.6 and 83.6 degrees and the held margin between 57.9 and 69.9 degrees, against the specification's 45. The held margin rises with the code and the idle margin falls.

## Recorded sweeps

The settling figure is the slower of the rising and the falling step, in the 5 us steps of the settling run's test lengths. A figure of 300 us means that no test from 50 us down settled, and the reference length is given.

| Code | tt reading (%) | tt settling (us) | slow_cold reading (%) | slow_cold settling (us) | fast_hot reading (%) | fast_hot settling (us) |
|---|---|---|---|---|---|---|
| 0 | 7.098 | 300 | 9.166 | 300 | 5.017 | 45 |
| 1 | 5.797 | 50 | 8.315 | 300 | 3.522 | 40 |
| 2 | 4.591 | 45 | 7.406 | 300 | 2.348 | 35 |
| 3 | 3.523 | 40 | 6.489 | 300 | 1.497 | 30 |
| 4 | 2.636 | 35 | 5.611 | 50 | 0.914 | 25 |
| 5 | 1.914 | 30 | 4.775 | 45 | 0.538 | 25 |
| 6 | 1.356 | 30 | 4.012 | 40 | 0.306 | 20 |
| 7 | 0.934 | 25 | 3.321 | 35 | 0.172 | 20 |

## Trimmed figures

The trim testbench at each corner (`signoff sim signoff/vouris.toml trim --corner CORNER`, 2026-12-23, vouris_gm2 extracted, the other blocks as schematics) chose the lowest code that settles within 35 us at every corner. Signoff labels these rows "on the schematic" because the configuration is of kind models, and its netlists folder shows the extracted vouris_gm2.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| reading at code 4 (%) | 2.636 | 5.611 | 0.914 |
| code | 4 | 7 | 2 |
| settle_us | 35 | 35 | 35 |
| pm_idle_deg | 79.8 | 79.7 | 80.1 |
| pm_held_deg | 67.4 | 65.5 | 69.4 |
| overshoot_pct | 0.51 | 0.55 | 0.32 |
| csum_ff | 512 | 493 | 515 |

Each corner took 2.0 to 2.3 min on one core. The figures are those of the sweeps at the same codes.

## Testbench

- The trim testbench (bench trim) is the command `python3 trim/bench.py`, which signoff runs once per corner with the six blocks of the channel in its netlist. It runs two ngspice sessions in the run folder, the reading deck (trim/reading.spice) at code 4 and then, at the chosen code, the settling and loop runs of benches/trim.spice. It prints the code and the reading beside the figures of the settling and loop runs.
- A failed ngspice run, a missing output file or a refused record ends it with a non-zero exit.
- The sweep runs the same two decks at fixed codes, as the benches trim_code and trim_reading of tools/sweep_trim.toml, which includes the project's configuration.
- `python3 trim/procedure.py RECORD` is the production step alone. It prints the reading and the code, or an error with exit 1.

## Limits

- The rule is fitted to three corners. Between them it is a straight line in the reading, which the corners follow within 0.06 of a code.
- slow_cold needs code 7 and settles in exactly 35 us there, so a device slower than slow_cold has no code left and will settle later than the aim.
- The guard costs current where a lower code would just do. A reading of 0.02 % gets code 1, where the line alone gives code 0.
- No mismatch sample has been trimmed yet.
