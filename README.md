# Vouris

Vouris is one channel of a fully differential current-mode sample-and-hold for the analog front end of an implantable neural-recording chip, designed at transistor level on the sky130A PDK. It samples a nanoamp differential input current at 10 kS/s, holds it for the next stage, and draws about 178 nA at 1.6 V from a 1.4 to 1.8 V supply.

The channel is a two-stage closed sampling loop. A folded-cascode stage (gm1) senses the summing nodes and drives the hold plates, and a weak-inversion class-AB transconductor (gm2) closes the loop onto the summing nodes themselves. The hold capacitors (cap_mim_m3_1) sit between the plates and the summing nodes, so they are Miller-connected around gm2, and in track the loop forces the class-AB output current to equal the input. When the plate switches open, the class-AB gates are frozen and the summing nodes are steered to the output pins, where the cell delivers the held current into the next cell. The design follows High-Precision, Class-AB Current-Mode Subthreshold CMOS Sample and Hold Circuit (Sawigun and Serdijn, IEEE Transactions on Circuits and Systems I, 2011), Sections II-C and IV.

The class-AB stage is built from two flipped voltage followers, each of which holds a source node at its gate voltage minus a fixed Vgs. Output devices gated by the opposite input and sourced from these nodes give I0 (exp(u) - exp(-u)) per side with I0 squared fixed, so the stage follows the paper's class-AB law and rejects its input common mode. That rejection matters here, because in hold the plates float and follow the summing nodes.

```
             S1 (track)                                    S2 (track, opens first)
 in_p ──┬──────────────── sum_p ──► gm1 (inverting) ── g_p ───────┬── x_p ──► gm2 (class-AB) ──┐
        │ S1d (hold): in_p, in_n to VCM_SUM              S4 (hold): g_p to g_n   └── CH ──┤├── sum_p ◄──┘
 sum_p ── S3 (hold) ──► out_p                         (n side alike; CMFB1 on g, CMFB2 on sum, sampled by S2)
 clk ──► vouris_phases ──► S1 S1d S2 S3 S4       vouris_bias: beta multiplier, start-up, 3-bit trim of IB2,
 trim2..0 ──────────────────────────────────────► cascode and VCM_SUM references
```

The cell inverts, as every second-generation current memory does: a cell fed +4 nA in track sinks 4 nA from the next cell in hold.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.8 V, one domain |
| clk | input | 10 kHz, high for the 50 us track phase, vdd levels |
| in_p, in_n | input | differential input current into the summing nodes in track; tied to VCM_SUM in hold |
| out_p, out_n | output | held differential current, drawn from the next cell's summing nodes in hold |
| trim2, trim1, trim0 | input | static code of the class-AB bias, IB2 = 2, 4, 5, 7, 8, 10, 11 and 13 eighths of nominal for codes 0 to 7, code 4 untrimmed |

Currents are differential: i_d = i_p - i_n, and a 4 nA input is 4 nA peak of i_d.

## Results

The table lists every row of the specification and the project's own rows, as the Vouris datasheet does under Figures. tools/datasheet.py writes both tables from the values.csv that signoff leaves, and the line above the table names the run. The trim and model testbenches run at the code that the trim procedure picks at their corner, the quiescent current row at code 7, and the other testbenches at code 4, where the THD at slow_cold depends on the phase of the 1 kHz input to the clock and misses -34 dB at some phases, while the row is met at the code that the trim procedure picks.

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

Other figures, each with its run:

- The hand-over revision (design review W1) put a 3 Mohm xhigh_po resistor in series with each hold capacitor, lowered the class-AB current bound to 10.6, 13.2 and 17.5 nA (slow_cold, tt, fast_hot) and widened the top of the trim range. The lowest loaded margin from 0 up to the bound reads 52.1 degrees at slow_cold and 48.4 at fast_hot (signoff sim loaded, vouris_gm2 extracted, 2026-12-23), against -19 degrees at 16 nA on the circuit before. The hold after a 40 nA track still moves (hold_ringing, pending), and the step pattern after a 40 nA track needed 3 periods at slow_cold, 1 since the sink cascodes (overload_recovery). A junction diode from vss to each plate resistor's top plate keeps the kit's xhigh_po body off its negative branch, which had run the thd testbench away at slow_cold and code 7 (failure note on the plate resistor runaway).
- CMFB1 has 65.1, 65.2 and 64.7 degrees in hold at tt, slow_cold and fast_hot (signoff sim cmfb, 2026-12-24, transistors with vouris_gm2 extracted and the other blocks schematic, from a voltage and a current injection at its break, combined). In hold a 10 fF capacitor from each g is switched onto CMFB1's control node, past the pole that the 2 nA diode makes there with the sink gates. Read by the voltage injection alone, the loop had passed at 100 degrees with 19 to 21 in fact (failure note on the CMFB1 hold margin).
- The trim procedure picks code 5 at tt, 7 at slow_cold and 3 at fast_hot, from readings of 4.45, 8.14 and 1.89 % at code 4, by a rule refitted to the recorded sweeps (doc/trim.md).
- Transistor THD against amplitude at the trimmed codes (`make thd-curve`, doc/results/thd_amplitude.csv, 2026-12-23, circuit with the plate-resistor diodes, extracted): -42.5, -40.0, -24.7, -16.7 and -8.3 dB at 4, 8, 12, 16 and 24 nA at tt; -40.9, -38.7, -17.6, -8.9 and -7.6 dB at slow_cold; -42.2, -39.8, -39.3 and -21.6 dB at 4 to 16 nA at fast_hot, where the 24 nA run stopped with a time step too small in the next cell's phase generator (recorded in the table, and the target fails).
- The model (model/, doc/model.md) takes the class-AB stage from its own rail-to-rail block transfer and carries the plate resistors and the next cell's loop. At its own -34 dB input the transistors read 2.10, 3.01 and 12.74 dB from -34 dB at tt, slow_cold and fast_hot (thd_limit_confirm, pending with three attempts), because the flipped follower recovers slowly once the held current passes the class-AB corner.
- The headroom table (`make headroom`, doc/headroom.md, 2026-12-23) is of this circuit: at fast_hot_low the followers XMF3 keep 116 mV and XMFF 122 mV against 168 mV (pending). The crossing runs (`make crossings`, doc/results/crossings.csv) were not rerun on this revision and describe the circuit before it.
- vouris_gm2 is clean in Magic and KLayout DRC and matches in netgen LVS (signoff/vouris_gm2.toml).

The changes since the first cut, their reasons and the reviews that covered them are in doc/design_review.rst and doc/failures. In short: a new bias start-up, a lower VCM_SUM, low-threshold S1 and S3 (vouris_switch_lvt), CMFB2 centred by construction, CH at 0.3 pF, gm1 at 100 nA of tail with its folding sources on a local diode and low-threshold cascodes, a current bound in the class-AB stage, a shorter feedback device in the flipped followers, a hold-phase capacitor from g onto CMFB1's control, and one xhigh_po body for the bias resistor, which lets every testbench but start-up run at the default tolerance. The production trim procedure (trim/, doc/trim.md) and the behavioural model (model/, doc/model.md) are described in their notes, and the datasheet is doc/datasheet.md.

## Use

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, pytest and gdstk (the make targets install these with pip), GNU make, and `signoff`, the sign-off command installed on these machines. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means every failure is on the pending list, and `SIGNOFF FAIL` means one is not.

```
make sim [CODE=4]    # draws the layout, then the whole channel at tt on the step pattern 0, +4, -4, +2, -1 nA
make layout          # draws vouris_gm2 into build/gds/vouris_gm2.gds
make test            # layout, pytest, then signoff run on signoff/vouris_gm2.toml and signoff/vouris.toml (what CI runs)
```

`make sim` prints each sampled input with its held value at the start and the end of the hold, and writes build/sim_function.png. A code outside 0 to 7, a missing ngspice or kit, and a testbench log with no figure each stop it with an error.

Longer runs are make targets whose results are committed:

- `make sweep-trim CORNER=tt` runs the trim reading, settling and loop runs at every code through tools/sweep_trim.toml and writes doc/results/sweep_trim_tt.csv (likewise slow_cold and fast_hot).
- `make sizing` remakes the gm/ID table and the hold sweep in sizing/.
- `make crossings` runs the shortest testbench of each block at the crossings of the specification's ranges (ff at 70 C and 1.4 V with passives low, ss at 0 C and 1.4 V with passives low, ff at 70 C and 1.8 V with passives high) and writes doc/results/crossings.csv.
- `make offset-budget` writes the held-offset budget by device group (doc/offset_budget.md).
- `make headroom` writes the headroom of every signal-path device at slow_cold and at ff, 70 C and 1.4 V (doc/headroom.md, doc/results/headroom.csv).
- `make thd-curve` runs the thd testbench at 4, 8, 12, 16 and 24 nA at each corner, at the code that the trim procedure picks there, and writes doc/results/thd_amplitude.csv.
- `make datasheet-plots` runs the function, model and fixed-code trim testbenches into build/datasheet and draws the curves of the datasheet (doc/plots), with the transistor THD curve of doc/results/thd_amplitude.csv.

CI (`.ci/run`) installs the Python packages, runs `make sim` and then `make test`, and prints signoff/pending. The last `.ci/run` on a clean clone beside the project with an empty HOME (2026-12-24, 8 cores, commit 728014b) took 46 min 22 s of wall time, over the 30-minute aim: the vouris rows took 1767 s and its two faults 895 s, and two cmfb and hold_ringing runs of the design work shared the cores for its first minutes. It passed 351 pytest cases and the lock comparison, ended in SIGNOFF PASS for vouris_gm2 and SIGNOFF OPEN for vouris (hold_ringing and thd_limit_confirm, listed in signoff/pending), and printed the pending list; `make sim` took 77 s and `make test` 2702 s. Its exit status was not captured.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | one subcircuit per block, and the top (vouris.spice) |
| benches/ | ngspice testbenches, the shared fixture, and measure.py, which computes their figures |
| signoff/ | the configuration, the locked rows and the pending list |
| sizing/ | gm/ID, gate-delay and hold-sweep tables with their generators |
| layout/ | the gdstk script that draws vouris_gm2, and its plot |
| trim/ | the production trim procedure and its testbench |
| model/ | the behavioural model and its testbench |
| tests/ | pytest cases, their input files (tests/cases, with their generator) and the planted faults |
| doc/ | the datasheet, the design review, block notes, design failures and recorded sweeps |
| tools/ | the plot of `make sim`, the trim sweep, the crossing runs, the headroom table, the offset budget and the datasheet's table and curves |
