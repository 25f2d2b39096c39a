# Vouris datasheet

Vouris is one channel of a fully differential current-mode sample-and-hold on the sky130A PDK, made for the analog front end of an implantable neural-recording chip. It samples a differential input current of up to 4 nA peak at 10 kS/s, holds it for the next cell, and reaches a THD of -34 dB or better at 4 nA while it draws less than 200 nA. The specification's rows and the project's own rows are listed under Figures.

The channel is a closed sampling loop of two stages. A folded-cascode stage (gm1) senses the summing nodes and drives the hold plates, and a weak-inversion class-AB transconductor (gm2) feeds its output current back onto the summing nodes. The hold capacitors sit between the plates and the summing nodes, so they are Miller-connected around gm2. The design follows High-Precision, Class-AB Current-Mode Subthreshold CMOS Sample and Hold Circuit (Sawigun and Serdijn, IEEE Transactions on Circuits and Systems I, 2011), Sections II-C and IV.

## Block diagram

```
             S1 (track)                                    S2 (track, opens first)
 in_p ──┬──────────────── sum_p ──► gm1 (inverting) ── g_p ───────┬── x_p ──► gm2 (class-AB) ──┐
        │ S1d (hold): in_p, in_n to VCM_SUM              S4 (hold): g_p to g_n   └── CH ──┤├── sum_p ◄──┘
 sum_p ── S3 (hold) ──► out_p                         (n side alike; CMFB1 on g, CMFB2 on sum, sampled by S2)
 clk ──► vouris_phases ──► S1 S1d S2 S3 S4       vouris_bias: beta multiplier, start-up, 3-bit trim of IB2,
 trim2..0 ──────────────────────────────────────► cascode and VCM_SUM references
```

| Block | Contents |
|---|---|
| vouris_gm1 | folded-cascode first stage with CMFB1 |
| vouris_gm2 | class-AB stage of two flipped voltage followers, CMFB2, the hold capacitors (cap_mim_m3_1), drawn in layout |
| vouris_switch, vouris_switch_lvt | the sampling switches, S1 and S3 in low-threshold devices |
| vouris_phases | non-overlapping switch phases from clk |
| vouris_bias | beta-multiplier reference with start-up, the trimmed class-AB bias IB2, cascode and VCM_SUM references |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.8 V, one domain |
| clk | input | 10 kHz, high for the 50 us track phase, vdd levels |
| in_p, in_n | input | differential input current into the summing nodes in track, tied to VCM_SUM in hold |
| out_p, out_n | output | held differential current, drawn from the next cell's summing nodes in hold |
| trim2, trim1, trim0 | input | static code of the class-AB bias, IB2 = 2, 4, 5, 7, 8, 10, 11 and 13 eighths of nominal for codes 0 to 7, code 4 untrimmed |

Currents are differential (i_d = i_p - i_n), and a 4 nA input is 4 nA peak of i_d.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.4 to 1.8 V, 1.6 V typical |
| Temperature | 0 to 70 C, 27 C typical |
| Sample rate | 10 kS/s (clk at 10 kHz) |
| Track phase | 50 us, clk high |
| Input | up to 4 nA peak differential, from a source of 1 Gohm and 0.2 pF at each pin in the testbenches |
| Load | the summing nodes of the next Vouris cell |
| Trim code | trim2..trim0 static at vdd or vss, 0 to 7 |

Rows are judged at three corners, except those that name the typical corner alone.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.6 V | 27 C | nominal |
| slow_cold | ss | 1.4 V | 0 C | high |
| fast_hot | ff | 1.8 V | 70 C | low |

## Operation

While clk is high the cell tracks. S1 joins the input pins to the summing nodes, and the loop drives the plates until the class-AB output current equals the input current. When clk falls, vouris_phases opens S2 first, which freezes the class-AB gates on the hold capacitors. It then closes S4, opens S1, and closes S1d and S3, with gaps of 13 to 65 ns between events (the phase_gap rows). The summing nodes are steered to out_p and out_n, and the cell delivers the held current into the next cell, which tracks it, while S1d ties the input pins to VCM_SUM. On the rising edge the same events run in reverse order.

The cell inverts, like any second-generation current memory. A cell fed +4 nA in track sinks 4 nA from the next cell in hold. Because the plates float in hold and follow the summing nodes, the class-AB stage must reject its input common mode, which the stage of two flipped voltage followers does (the gm2_common_mode row).

The trim pins set the class-AB bias IB2 in eighths of nominal, from 2/8 at code 0 to 13/8 at code 7 (2, 4, 5, 7, 8, 10, 11 and 13), and a higher code makes the loop settle faster. The steps are not uniform, because code 4 stays at the nominal bias while the top of the range reaches what slow_cold needs. The code is chosen once per part by the trim procedure (see Trim). The trim and model testbenches run at the code that the procedure picks at their corner, the quiescent current row at code 7, where the cell draws most, and the other testbenches at code 4.

## Figures

<!-- figure table: begin, written by tools/datasheet.py -->

Figures from signoff sim of every testbench on the circuit with the sink cascodes, the feed strings and 15 fF CMFB1 capacitors, 2026-12-24.

| Row | What it is | Limit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| function_typical | Held value against sampled input, step pattern up to 4 nA, of 4 nA full scale, typical corner | at most 2 % | 0.474 |  |  | transistors, vouris_gm2 extracted, other blocks schematic | met |
| function | Held value against sampled input, step pattern up to 4 nA, of 4 nA full scale | at most 2 % | 0.474 | 1.52 | 0.264 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| thd | THD of the held output, 4 nA differential, 1 kHz input, 10 kS/s, extracted core | at most -34 dB | -39.7 | -35.1 | -44.2 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| settling | Settling of a 4 nA step to 0.5% from the start of track, after trim | at most 40 us | 35 | 40 | 35 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| phase_margin_idle | Sampling-loop phase margin in track, 0 nA held current, trimmed code | at least 45 deg | 86.1 | 87.3 | 85.1 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| phase_margin_held | Sampling-loop phase margin in track, 4 nA held current, trimmed code | at least 45 deg | 86.0 | 87.7 | 84.1 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| offset | Held differential offset, untrimmed, worst of the mismatch samples | at most 100 pA | 91.1 |  |  | transistors, vouris_gm2 extracted, other blocks schematic | met |
| quiescent_current | Quiescent supply current at 1.6 V, clock running, no input, highest trim code | at most 200 nA | 171.6 |  |  | transistors, vouris_gm2 extracted, other blocks schematic | met |
| dynamic_range | Dynamic range from the -34 dB THD input to the held noise estimated from .noise (model) | at least 48 dB | 50.7 | 50.5 | 52.3 | model | met |
| dynamic_range_stretch | Stretch dynamic range (model) | at least 54 dB | 50.7 | 50.5 | 52.3 | model | stretch, missed at tt, slow_cold, fast_hot |
| model_agreement | Model THD against transistor THD, 4 nA, 1 kHz, same corner | at most 3 dB | 0.223 | 0.5 | 0.172 | model | met |
| cmfb1_phase_margin | First-stage CMFB loop phase margin, worst trim code | at least 45 deg | 65.9 | 66.8 | 64.9 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| cmfb2_phase_margin | Class-AB stage CMFB loop phase margin, worst trim code | at least 45 deg | 88.1 | 91.1 | 86.7 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| startup | Time from the supply reaching its final value until the reference current is within 5% of the operating point forced by .nodeset, worse of a 100 us and a 10 ms ramp | at most 1000 us | 39.3 | 67.4 | 14.2 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| phase_gap_min (own) | Shortest gap between consecutive switch events of the phase generator | at least 10 ns | 23.8 | 43 | 13.4 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| phase_gap_max (own) | Longest gap between consecutive switch events of the phase generator | at most 200 ns | 36.1 | 65.8 | 20 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| held_gain (own) | Held gain error from the +4 nA and -4 nA samples, worst of the mismatch samples | at most 2 % | 1.19 |  |  | transistors, vouris_gm2 extracted, other blocks schematic | met |
| next_cell_function (own) | Held value of the next cell against the device's held value that it sampled, step pattern, of 4 nA full scale | at most 2 % | 0.449 | 0.542 | 0.609 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| cmfb1_margin_mismatch (own) | First-stage CMFB loop phase margin, worst of track and hold at codes 0 and 7, worst of the mismatch samples | at least 45 deg | 56.4 | 58.3 | 54.9 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| loaded_phase_margin (own) | Phase margin of a tracking cell's loop while the cell before it holds 0, +4 and -4 nA, lowest of the three | at least 45 deg | 80.0 | 79.0 | 79.9 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| loaded_margin_range (own) | Lowest phase margin of a tracking cell's loop while the cell before it holds 0 nA up to the current bound in 1 nA steps and at 97 % of the bound, both signs at 4 nA, 7 nA and the top level | at least 45 deg | 50.8 | 52.2 | 48.4 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| hold_ringing (own) | Peak-to-peak swing of the held current over the last 20 us of each hold, of the held value, worst of the holds after +8, -12, +16, -20 and +40 nA | at most 1 % | 0.797 | 26.8 | 1.22 | transistors, vouris_gm2 extracted, other blocks schematic | missed at slow_cold, fast_hot, pending |
| thd_limit_confirm (own) | Transistor THD at the model's -34 dB input, trimmed code, distance from -34 dB | at most 3 dB | 0.512 | 1.90 | 8.84 | model | missed at fast_hot, pending |
| overload_recovery (own) | Periods after one track at 40 nA until every held value of the step pattern is within 2 % of 4 nA | at most 2 periods | 2 | 1 | 0 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| powerup_with_signal (own) | With the 4 nA, 1 kHz sine present from the start of the supply ramp, worst change, of 4 nA, between each held sample of the second millisecond and the one a period later | at most 2 % | 0.0108 | 0.00614 | 0.00377 | transistors, vouris_gm2 extracted, other blocks schematic | met |
| gm2_common_mode (vouris_gm2) | Change of the differential output current at 4 nA for a 50 mV step of the gate common mode, worse of up and down | at most 2 % | 1.33 | 1.33 | 1.28 | transistors, vouris_gm2 extracted | met |

signoff labels every row of vouris "schematic", because its configuration is of kind models. vouris_gm2 is simulated from the extraction all the same, as the netlists folder of the run shows, and the other blocks are schematics.

A row with mismatch samples gives the worst of them, and a blank figure is a corner that the row does not name or that was not measured. "Pending" marks a row that stands in signoff/pending.

<!-- figure table: end -->

The table is written by tools/datasheet.py from the values.csv that `signoff run` or `signoff sim` leaves in its spec folder, together with the limits of signoff/vouris.toml and signoff/vouris_gm2.toml and the pending list. It rewrites this table and the one in the README. After a CI run both are regenerated with

```
python3 tools/datasheet.py --run "the CI run of DATE" \
    --values signoff/vouris.toml build/signoff/vouris/spec/values.csv \
    --values signoff/vouris_gm2.toml build/signoff/vouris_gm2/spec/values.csv
```

A later `--values` file replaces every row that it carries, so the rows of one testbench can be taken from a later run. The script refuses a values file that it cannot read in full, a row that the configuration does not know, and a row with no figure that is not pending, and then writes nothing.

The model rows (dynamic_range, dynamic_range_stretch and model_agreement) come from the behavioural model. Its THD is simulated, and its held noise is an estimate from .noise runs, because ngspice does not simulate the noise of a clocked circuit. The dynamic range is therefore an estimate too.

## Trim

A falling step ends in the idle loop, whose crossover scales with the class-AB bias, so the code sets how fast a falling step settles and a slow part needs a higher code. At code 4 a falling 4 nA step settles in 50 us at slow_cold, against 35 us at tt and 25 us at fast_hot. The trim procedure takes one reading per part at code 4, which is the part of a falling 4 nA step that the held value still lacks after a short track, and that reading picks the code. A larger reading gives a higher code, and the lowest code expected to settle in time is taken, because the quiescent current rises with the code. At the three corners the readings of 2.6 %, 5.6 % and 0.9 % pick codes 4, 7 and 2 (tt, slow_cold, fast_hot), and the trim testbench judges the settling and phase-margin rows at the picked code.

## Curves

Each curve below is made by `make datasheet-plots`, which runs the testbenches named in its caption into build/datasheet and draws the plots with tools/plot_datasheet.py. The plots shown are from the run of 2026-12-23, 04:55 UTC, on the circuit of the table's CI run. "Extracted" means vouris_gm2 simulated from its extracted layout with the other blocks as schematics.

### Held against input

![Held current against input at tt](plots/function_tt.png)

The step pattern 0, +4, -4, +2 and -1 nA through the channel and its next cell at tt, code 4, with the held current inverted so that it lies on the input. The lower panel gives the error of each held value at the start and the end of its hold in percent of 4 nA, and the row's figure is the largest of them, 0.83 % (2026-12-23). Run `signoff sim signoff/vouris.toml function --corner tt --out build/datasheet/function` (extracted).

### THD against amplitude

![THD against input amplitude at the three corners](plots/thd_amplitude.png)

THD of the held output for a 1 kHz sine at 10 kS/s, at the code that the trim procedure picks at each corner. The lines are the model, recomputed by tools/plot_datasheet.py from the block runs of the model testbench at each corner, and they agree with the curve that the testbench printed within 0.05 dB. The squares are the transistor figure at 4 nA from the thd testbench's circuit in the same runs, at the same code (extracted). Run `signoff sim signoff/vouris.toml model --corner tt,slow_cold,fast_hot -j 3 --out build/datasheet/model` (model, and extracted for the squares), 2026-12-23, with the transistor curve of `make thd-curve` (doc/results/thd_amplitude.csv). Below the current bound the distortion comes from the track loop's lag behind the sine, which is longest around zero current, where gm2 is smallest. The steep rise near 10, 12 and 16 nA at slow_cold, tt and fast_hot is the current bound of the class-AB stage, and it sets the -34 dB input of the dynamic range at every corner. The transistors rise earlier and in notches, because the flipped follower recovers slowly once the held current passes the class-AB corner (doc/model.md).

### Settling against trim code

![Settling against trim code at the three corners](plots/settling_trim.png)

Settling of a 4 nA step to 0.5 %, the slower of the rising and the falling step, at each trim code. Read from the recorded trim sweeps of 2026-12-23 (`make sweep-trim CORNER=...`, doc/results/sweep_trim_tt.csv, sweep_trim_slow_cold.csv and sweep_trim_fast_hot.csv), extracted. The test tracks run from 20 to 50 us in steps of 5 us after a 300 us reference, and a code at which none of them settled (300 us in the sweep) is drawn at the top edge. Wherever the rising and the falling step differ, the falling step is the slower. The codes that the trim procedure picks settle in 35 us at all three corners.

### Loop gain

![Loop gain at 0 and 4 nA held current, tt](plots/loop_gain_tt.png)

Gain of the sampling loop in track, broken at the class-AB gates, with 0 nA and 4 nA held, at tt and code 4. Run `signoff sim tools/sweep_trim.toml trim_code --corner tt --at code=4 --out build/datasheet/trim`, the trim testbench's deck at a fixed code (extracted). The phase margins are 86.1 degrees at 18.0 kHz idle and 85.4 degrees at 53.2 kHz with 4 nA held (2026-12-23).

### Held noise

![Held noise estimate by share at the three corners](plots/held_noise.png)

Held noise at zero input by share, an estimate from .noise runs of the model testbench at the picked codes (the same runs as the THD curve, model). The sampled share is the frozen plate error of the closed track loop, the gm1 share counts the first stages of the cell and of the next cell, and the hold share is gm2's noise in hold read through the next cell's loop. The shares add in power, to 25.6 pA rms at tt, 21.2 pA at slow_cold and 28.0 pA at fast_hot. Flicker noise below 10 Hz is left out.

### Layout of vouris_gm2

![vouris_gm2 layout](vouris_gm2_layout.png)

vouris_gm2 as drawn by layout/vouris_gm2.py, 127.7 um by 75.1 um, with the class-AB core and CMFB2 in two device rows and the hold array in a ring of dummies (plot by layout/plot_layout.py). It is clean in Magic and KLayout DRC and matches its schematic in netgen LVS (`signoff run signoff/vouris_gm2.toml`).

## Known limits

These stand in the pending list, with the best figures we have.

- The hold after a 40 nA track moves by 27 % of the held value over its last 20 us at slow_cold and by 1.22 % at fast_hot (hold_ringing, 1 %), while the holds up to and at the current bound stay within 0.54 %. The overload charges the summing nodes, whose charge goes into the next cell when the hold begins (failure note on the overload hold). The step pattern after it recovers within 2 periods at every corner (overload_recovery).
- At the model's own -34 dB input the transistors read 0.5, 1.9 and 8.8 dB from -34 dB at tt, slow_cold and fast_hot (thd_limit_confirm, 3 dB), because the flipped follower recovers slowly once the held current passes the class-AB corner (doc/model.md).
- At slow_cold, outside the CI samples, 3 of 30 samples of seed 2 read held gain errors of 3.3 to 21 % on the circuit before the sink cascodes and the feed strings, with the plates near 0.25 to 0.45 V; that draw was not rerun. The 30 samples of seed 1 read 1.77 % at most at slow_cold (signoff sim offset, 2026-12-24, transistors with vouris_gm2 extracted and the other blocks schematic) (signoff/pending, held_gain_slow_cold).
- Headroom is short at ff, 1.4 V and 70 C, a crossing of the specification's ranges outside the three corners. The flipped followers XMF3 keep 116 mV and their feedback devices XMFF 122 mV, against 4 UT + 50 mV = 168 mV (make headroom, 2026-12-23). The two drain-source voltages add up to about the Vgs of XMFF. Moving XMFF to L = 2 um, for the function row at slow_cold, took 24 mV from XMF3, and a thick-oxide XMFF met the rule but cost the thd row its margin at slow_cold.

The offset row is met at 91.1 pA, worst of 30 samples at tt (the table's run, transistors), without much margin: the same run read 69.7 pA at slow_cold and 109.6 pA at fast_hot, corners that the row does not name, and the worst of 30 read 102.9 pA on the draws of an earlier circuit.

Figures and curves that name runs before the hand-over revision describe the circuit before it.

At code 4 the THD at slow_cold depends on the phase of the 1 kHz input to the clock and misses -34 dB at some phases, while the row is met at the code that the trim procedure picks there (7), where the model testbench's transistor record reads -40.9 dB (signoff sim on the circuit of f1b3c8d, 2026-12-24).
