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
| trim2, trim1, trim0 | input | static code of the class-AB bias, IB2 = (4 + code)/8 of nominal, code 4 untrimmed |

Currents are differential: i_d = i_p - i_n, and a 4 nA input is 4 nA peak of i_d.

## Results

The table lists every row of the specification and the project's own rows, as the Vouris datasheet does under Figures. tools/datasheet.py writes both tables from the values.csv that signoff leaves, and the line above the table names the run. The figures are at trim code 4, except the quiescent current at code 7.

<!-- figure table: begin, written by tools/datasheet.py -->
<!-- figure table: end -->

Other figures, from the clean-clone CI run of 2026-12-23 unless a run is named:

- The loaded margin with 7 nA held before the tracking cell (beyond full scale) is 37 degrees at tt, 25 at slow_cold and 47 at fast_hot. It is printed and gates nothing.
- At tt: droop 15.8 pA over the hold, next cell's overshoot 5.7 %, closed-loop overshoot 0.9 %, summing-node capacitance 512 fF, crossover 17.7 kHz idle and 51.7 kHz at 4 nA. The quiescent current at code 7 is 132 nA at slow_cold and 252 nA at fast_hot (1.8 V, 70 C).
- The slow_cold misses of function and overload_recovery come from a systematic held offset of 21 pA at zero input at that corner, which the extracted cell's unbalanced couplings between the CMFB2 control and the two plates cause (0.1 pA at tt). The schematic reads 1.4 % for function at slow_cold.
- The crossing runs (`make crossings`, 2026-12-23, doc/results/crossings.csv, extracted vouris_gm2) meet every row that their testbenches print at ff 70 C 1.4 V with passives low, ss 0 C 1.4 V with passives low and ff 70 C 1.8 V with passives high: function 0.69 to 1.35 %, loaded margin 54.7 to 62.8 degrees, start-up 9 to 53 us, CMFB margins above 91 degrees and phase gaps from 17.4 to 38.4 ns.
- vouris_gm2 is clean in Magic and KLayout DRC and matches in netgen LVS (signoff/vouris_gm2.toml), and both planted faults (start-up gate on vss, a hold-capacitor via left out) are caught.

The changes since the first cut, their reasons and the reviews that covered them are in doc/design_review.rst and doc/failures. In short: a new bias start-up, a lower VCM_SUM, low-threshold S1 and S3 (vouris_switch_lvt), CMFB2 centred by construction, CH at 0.3 pF, gm1 at 100 nA of tail with its folding sources on a local diode and low-threshold cascodes, a current bound in the class-AB stage, and one xhigh_po body for the bias resistor, which lets every testbench but start-up run at the default tolerance.

## Use

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, pytest and gdstk (the make targets install these with pip), GNU make, and `signoff`, the sign-off command installed on these machines. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means every failure is on the pending list, and `SIGNOFF FAIL` means one is not.

```
make sim [CODE=4]    # the whole channel at tt on the step pattern 0, +4, -4, +2, -1 nA
make layout          # draws vouris_gm2 into build/gds/vouris_gm2.gds
make test            # layout, pytest, then signoff run on signoff/vouris_gm2.toml and signoff/vouris.toml (what CI runs)
```

`make sim` prints each sampled input with its held value at the start and the end of the hold, and writes build/sim_function.png. A code outside 0 to 7, a missing ngspice or kit, and a testbench log with no figure each stop it with an error.

Longer runs are make targets whose results are committed:

- `make sweep-trim CORNER=tt` runs the trim testbench at every code and writes doc/results/sweep_trim_tt.csv.
- `make sizing` remakes the gm/ID table and the hold sweep in sizing/.
- `make crossings` runs the shortest testbench of each block at the crossings of the specification's ranges (ff at 70 C and 1.4 V with passives low, ss at 0 C and 1.4 V with passives low, ff at 70 C and 1.8 V with passives high) and writes doc/results/crossings.csv.
- `make offset-budget` writes the held-offset budget by device group (doc/offset_budget.md).

CI (`.ci/run`) installs the Python packages, runs `make test`, and prints signoff/pending. The last `.ci/run` on a clean clone with an empty HOME (2026-12-23, 8 cores shared with another simulation job) took 17 min 43 s of wall time and 78 min of CPU, passed 123 pytest cases, ended in SIGNOFF PASS for vouris_gm2 and SIGNOFF OPEN for vouris, and exited 0. `make test` alone took 1061 s.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | one subcircuit per block, and the top (vouris.spice) |
| benches/ | ngspice testbenches, the shared fixture, and measure.py, which computes their figures |
| signoff/ | the configuration, the locked rows and the pending list |
| sizing/ | gm/ID, gate-delay and hold-sweep tables with their generators |
| layout/ | the gdstk script that draws vouris_gm2, and its plot |
| tests/ | pytest cases, their input files (tests/cases, with their generator) and the planted faults |
| doc/ | the design review, block notes, design failures and recorded sweeps |
| tools/ | the plot of `make sim`, the trim sweep and the crossing runs |
