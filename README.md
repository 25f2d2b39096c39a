# Vouris

Vouris is one channel of a fully differential current-mode sample-and-hold for the analog front end of an implantable neural-recording chip, designed at transistor level on the sky130A PDK. It samples a nanoamp differential input current at 10 kS/s, holds it for the next stage, and draws about 140 nA from a 1.4 to 1.8 V supply.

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
| trim2, trim1, trim0 | input | static code of the class-AB bias, IB2 = (4 + code)/8 of nominal, code 4 untrimmed |

Currents are differential: i_d = i_p - i_n, and a 4 nA input is 4 nA peak of i_d.

## Results

The table lists every row of the specification and the project's own rows, as `signoff run signoff/vouris.toml` printed them on the schematic (no block is drawn yet). Figures are from the run of 2026-12-22 on this machine, at trim code 4 except where stated. "Pending" marks a row that stands in signoff/pending with its reason.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typical: held against sampled input, of 4 nA | at most 2 % | 1.37 % | | | met |
| function | at most 2 % | 1.37 % | 14343 % | 1.11 % | pending (slow_cold) |
| thd, 4 nA, 1 kHz (row asks for the extracted core) | at most -34 dB | -42.4 dB | +15.3 dB | -46.7 dB | pending (slow_cold, layout) |
| settling, 4 nA step, slower of rising and falling, code 4 | at most 40 us | 20 us | 300 us | 15 us | pending (slow_cold, no trim) |
| phase_margin_idle, code 4 | at least 45 deg | 77.0 | 78.7 | 75.5 | met |
| phase_margin_held, code 4 | at least 45 deg | 56.8 | 50.3 | 61.0 | met |
| offset, worst of 30 mismatch samples | at most 100 pA | 144 pA | | | pending |
| quiescent_current, code 7 | at most 200 nA | 141 nA | | | met |
| dynamic_range (model) | at least 48 dB | | | | pending, model not built |
| dynamic_range_stretch (model) | at least 54 dB | | | | stretch, model not built |
| model_agreement | at most 3 dB | | | | pending, model not built |
| cmfb1_phase_margin, codes 0 and 7, track and hold | at least 45 deg | 94.8 | no value | 95.2 | pending (slow_cold) |
| cmfb2_phase_margin, codes 0 and 7, track | at least 45 deg | 95.9 | no value | 93.8 | pending (slow_cold) |
| startup, worse of 100 us and 10 ms ramps | at most 1000 us | 78 us | 572 us | 11 us | met |
| held_gain (own), +4 and -4 nA, worst of 30 samples | at most 2 % | 26683 % | | | pending |
| phase_gap_min (own) | at least 10 ns | 23.8 ns | 43.1 ns | 13.3 ns | met |
| phase_gap_max (own) | at most 200 ns | 35.6 ns | 65.0 ns | 19.5 ns | met |

Other figures of the same run at tt: droop 4.7 pA over the hold, next cell's overshoot 12.2 %, closed-loop overshoot 3.4 %, summing-node capacitance 441 fF, coupling in hold 22 to 49 pA/mV over the 30 samples, crossover 27 kHz idle and 78 kHz at 4 nA. The planted start-up fault (start-up device's gate tied to vss) is caught.

Where the first cut differs from the plan's budgets:

- Quiescent current is about 140 nA at tt (plan: 100 nA). gm1 takes about 105 nA, because the loaded loop at 4 nA needs about 1.1 uS and its output branch was raised to 10 nA to survive mismatch.
- CH is 0.2 pF and the class-AB quiescent current I0 is 0.25 nA per device, chosen from the sweep in sizing/ (the plan's 0.15 pF gave too little damping at 4 nA with the predecessor's load).
- S2 uses the switch cell's default channel length, and S1 and S3 are four switch cells each (see doc/failures).
- The phase generator's gaps come from kit xhigh_po resistors on inner nodes rather than from gate delays alone, and it draws about 2.5 nA against a 2 nA budget.
- The slow_cold corner does not work yet: the list in signoff/pending gives the cases.

## Use

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, pytest and gdstk (the make targets install these with pip), GNU make, and `signoff`, the sign-off command installed on these machines. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means every failure is on the pending list, and `SIGNOFF FAIL` means one is not.

```
make sim [CODE=4]    # the whole channel at tt on the step pattern 0, +4, -4, +2, -1 nA
make test            # pytest, then signoff run on signoff/vouris.toml (what CI runs)
```

`make sim` prints each sampled input with its held value at the start and the end of the hold, and writes build/sim_function.png. A code outside 0 to 7, a missing ngspice or kit, and a testbench log with no figure each stop it with an error.

Longer runs are make targets whose results are committed:

- `make sweep-trim CORNER=tt` runs the trim testbench at every code and writes doc/results/sweep_trim_tt.csv.
- `make sizing` remakes the gm/ID table and the hold sweep in sizing/.

CI (`.ci/run`) installs the Python packages, runs `make test`, and prints signoff/pending. The whole `signoff run` took 11 min 44 s of wall time (76 min of CPU) on 8 cores on 2026-12-22, against the 30-minute aim. The last `.ci/run` on a clean clone with an empty HOME took 13 min 4 s on 8 cores (84 min of CPU) and ended in SIGNOFF OPEN, with 98 pytest cases passed.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | one subcircuit per block, and the top (vouris.spice) |
| benches/ | ngspice testbenches, the shared fixture, and measure.py, which computes their figures |
| signoff/ | the configuration, the locked rows and the pending list |
| sizing/ | gm/ID, gate-delay and hold-sweep tables with their generators |
| tests/ | pytest cases and the planted faults |
| doc/ | the design review, block notes, design failures and recorded sweeps |
| tools/ | the plot of `make sim` and the trim sweep |
