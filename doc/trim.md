# Production trim

The class-AB bias IB2 of vouris_gm2 is set by the static pins trim2..0 to 2, 4, 5, 7, 8, 10, 11 and 13 eighths of nominal for codes 0 to 7, and code 4 is untrimmed. A falling step ends in the idle loop, whose crossover scales with IB2, so the code sets how fast a falling step settles. A rising step ends at 4 nA, where the stage's signal current sets the crossover, and it settles within 25 us at every code and corner. The trim therefore reads a falling step, as the second review of the Design review (S2) asks.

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

code = 4 + ceil((reading - 3.357 %) / 1.117 %), clipped to 0..7

| Constant | Value | Meaning |
|---|---|---|
| TARGET_PCT | 3.357 % | reading at code 4 that needs exactly code 4, less a guard of 0.3 of a code |
| PER_CODE_PCT | 1.117 % | change of the reading at code 4 for each code needed |

The constants come from the recorded code sweeps of 2026-12-23 on the circuit with the plate resistors and the widened trim range (`make sweep-trim` at tt, slow_cold and fast_hot, doc/results/sweep_trim_CORNER.csv, vouris_gm2 extracted, the other blocks as schematics). Each sweep ran the reading and the settling and loop runs at every code. The steps of the bias between codes are not uniform, and the rule takes the sweeps as they are. `python3 trim/fit.py` on the three tables derives the constants in three steps:

1. Over all 24 runs, the largest reading that settled within 35 us is 2.938 % (tt, code 5) and the smallest that did not is 4.454 % (tt, code 4). Their geometric mean, 3.617 %, is taken as the reading that settles in 35 us.
2. At each corner, the code at which the reading crosses 3.617 % is interpolated on the logarithm of the readings of the two codes beside it. This needed code is 2.49 at fast_hot, 4.50 at tt and 8.06 at slow_cold, beyond the top code.
3. A straight line through the three corners' readings at code 4 and their needed codes gives 4 + (reading - 3.692 %) / 1.117 %. The guard moves the line by 0.3 of a code, so that a reading near a corner's is rounded up.

No code settles within 35 us at slow_cold, where code 7 settles in 40 us by the 5 us steps of the test lengths, inside the specification's 40 us but not inside the aim. The phase margins do not limit the choice. Over every code at every corner the idle margin lies between 85.1 and 87.2 degrees and the held margin between 69.3 and 87.6 degrees, against the specification's 45.

## Recorded sweeps

The settling figure is the slower of the rising and the falling step, in the 5 us steps of the settling run's test lengths. A figure of 300 us means that no test from 50 us down settled, and the reference length is given.

| Code | tt reading (%) | tt settling (us) | slow_cold reading (%) | slow_cold settling (us) | fast_hot reading (%) | fast_hot settling (us) |
|---|---|---|---|---|---|---|
| 0 | 11.129 | 300 | 12.256 | 300 | 9.951 | 300 |
| 1 | 8.903 | 300 | 11.343 | 300 | 6.440 | 50 |
| 2 | 7.670 | 300 | 10.576 | 300 | 4.902 | 45 |
| 3 | 5.404 | 45 | 8.946 | 300 | 2.635 | 35 |
| 4 | 4.454 | 40 | 8.137 | 300 | 1.885 | 30 |
| 5 | 2.938 | 35 | 6.594 | 50 | 0.944 | 25 |
| 6 | 2.366 | 30 | 5.892 | 45 | 0.665 | 25 |
| 7 | 1.519 | 30 | 4.647 | 40 | 0.334 | 20 |

## Trimmed figures

The rule picks code 5 at tt, 7 at slow_cold and 3 at fast_hot from the readings at code 4 of the sweeps. The figures at those codes are those of the sweeps (vouris_gm2 extracted, the other blocks as schematics); the CI run of the README's table repeats them through the trim testbench.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| reading at code 4 (%) | 4.454 | 8.137 | 1.885 |
| code | 5 | 7 | 3 |
| settle_us | 35 | 40 | 35 |
| pm_idle_deg | 86.2 | 87.2 | 85.1 |
| pm_held_deg | 86.0 | 87.6 | 84.1 |
| csum_ff | 463 | 427 | 469 |

The summing-node capacitance fell from 512 to 463 fF at tt when the plate resistors came in. The fit behind csum_ff takes the hold capacitor straight on the plate node, which no longer describes the circuit exactly, so the figure is printed for reference only.

## Testbench

- The trim testbench (bench trim) is the command `python3 trim/bench.py`, which signoff runs once per corner with the six blocks of the channel in its netlist. It runs two ngspice sessions in the run folder, the reading deck (trim/reading.spice) at code 4 and then, at the chosen code, the settling and loop runs of benches/trim.spice. It prints the code and the reading beside the figures of the settling and loop runs.
- A failed ngspice run, a missing output file or a refused record ends it with a non-zero exit.
- The sweep runs the same two decks at fixed codes, as the benches trim_code and trim_reading of tools/sweep_trim.toml, which includes the project's configuration.
- `python3 trim/procedure.py RECORD` is the production step alone. It prints the reading and the code, or an error with exit 1.

## Limits

- The rule is fitted to three corners. Between them it is a straight line in the reading.
- slow_cold needs more than code 7 to reach the aim and settles in 40 us at code 7, by the 5 us steps of the test lengths, so a device slower than slow_cold has no code left and can miss the specification's 40 us.
- The guard costs current where a lower code would just do. A reading of 0.02 % gets code 2, where the line alone gives code 1.
- No mismatch sample has been trimmed yet.
