# Behavioural model

The model is a discrete-time sampler of one channel in numpy and scipy (model/sampler.py). Each track is integrated with solve_ivp on the two-node loop of High-Precision, Class-AB Current-Mode Subthreshold CMOS Sample and Hold Circuit (Sawigun and Serdijn, IEEE Transactions on Circuits and Systems I, 2011), Sections II-C and IV, and each hold applies the S2 charge step and the coupling of the next cell's summing node. Every parameter is fitted at the corner from block runs that the model testbench (model/bench.py, the `model` bench of signoff/vouris.toml) makes in the same command, and the same command runs the thd testbench's circuit for the transistor figure.

We use the model for what the transistors cannot reach in CI: THD against amplitude over long records, and the held noise, which ngspice cannot simulate in a clocked circuit. The noise is an estimate from .noise runs wherever it is printed.

## Equations

Voltages and currents are differential (v = v_p - v_n, i = i_p - i_n), and a capacitance is that of one side.

In track, with the input i_in fed through the source network (R_src = 1 Gohm) as a sine that runs through the track, as in the thd testbench:

- Summing nodes: (Cs + CH) dv_s/dt - CH dv_x/dt = i_in - v_s/R_src + i_2(v_x) + g_2o v_s
- Plates: -CH dv_s/dt + (Cx + CH) dv_x/dt = -I_1max tanh(gm1 v_s / I_1max) - v_x/R_1, with a rail of 10 gm1 beyond the output swing
- Class-AB stage: i_2 = I0 (exp(u) - exp(-u)) with u = v_x / V_u, limited by the bound as i_2 / sqrt(1 + (i_2/I_B)^2)

Linearised, the loop has the denominator s^2 A + s CH (gm1 - gm2) + gm1 gm2 with A = Cs Cx + CH (Cs + Cx).

In hold:

1. S2 opens and the plates step by dv_S2(v_x), a cubic in the plate voltage.
2. The summing node joins the next cell, which tracks the held current i_h. It moves to v_h = p(i_h) + i_h R_S3, where p is the pin voltage of a tracking cell and R_S3 is taken equal to the S1 resistance that p less the summing-node voltage gives.
3. The plate follows by CH/(CH + Cx) of the move, and i_h = i_2(v_x,h) + g_2o(i_h) v_h is solved by iteration.

The next track starts from v_h, less the share of the source's 0.2 pF, which S1d has held at the common mode.

The held noise estimate (pA rms, at zero input, with gm2 at its idle slope) adds three powers:

- Sampled: the frozen plate error e = v_x - CH/(CH + Cx) v_s from a .noise run of the closed track loop, 10 Hz to 100 MHz, less gm1's devices. The input pins stand for the summing nodes there, because a netlist element cannot reach a node inside a subcircuit, and S1 joins the two with a pole of several megahertz. It is kept as gamma kT/(Cx + CH||Cs), so that a change of CH scales it.
- gm1 (design review R10): each cell's gm1 devices in the same run, counted twice for the difference of two cells. The single-pole form, 2 (CH/(CH + Cx))^2 times gm1's input noise over gm1/(Cx + CH||Cs), is printed beside it.
- Hold: gm2's output noise in hold with its gates held, through the next cell's closed track loop.

## Parameters

| Parameter | Block run (deck in model/) | At tt |
|---|---|---|
| VBN, VBP, VCP, VBF, VCM | operating point of vouris_bias (bias.spice) | |
| I0, V_u, I_B | DC sweep of the plate voltage of vouris_gm2, summing nodes at VCM (blocks.spice) | 0.61 nA, 38.1 mV, 25.2 nA |
| g_2o | DC sweep of the summing nodes at plate voltages 0 and 0.12 V (blocks.spice) | -0.31 nS |
| gm1, I_1max (slew I_1max/(Cx + CH\|\|Cs)) | DC sweep of gm1's input, outputs held at the gate reference (blocks.spice) | 1.25 uS, 33 nA (137 mV/us) |
| R_1, output swing | DC sweeps of gm1's output at zero and full input drive (blocks.spice) | 0.51 Gohm, 0.74 V |
| CH, Cx | AC drive of the plates through S2, against the plate voltage (blocks.spice) | 295 fF, 55 fF |
| dv_S2 | falling clock through vouris_phases at seven plate voltages, g floating on gm1's output capacitance (blocks.spice) | 2.9 uV + 815 ppm of v_x |
| Cs | input admittance of the channel in track (track.spice, read by the csum fit of benches/measure.py) | 508 fF |
| p, summing node, R_S1 | DC sweep of the input current of the channel in track (track.spice) | 0.93 kohm |
| noise | .noise of the channel in track and of gm1 and gm2 alone (track.spice, blocks.spice) | |

DC sweeps run with the bias block replaced by its own operating point, because its xhigh_po body sent every sweep point into gmin stepping. The .noise runs use the default sparse solver.

The kit's xhigh_po body is a behavioural resistor and makes no noise in .noise, while its two heads are plain resistors in series with it. The testbench fails if the heads make no noise, and adds the body's share as the heads' share scaled by the body's resistance over a head's. It is about 0.15 pA at tt.

## Figures

The model describes a trimmed part. The testbench first takes the production trim reading at code 4 and lets the trim procedure (trim/procedure.py) pick the code, as the trim testbench does, and every block run and the transistor THD record then use that code.

From `signoff sim signoff/vouris.toml model --corner tt,slow_cold,fast_hot -j 3 --out /tmp/runs/model_trim` on 2026-12-23, vouris_gm2 extracted and the other blocks as schematics. THD figures are model or transistor as labelled, and noise figures are estimates from .noise. dr_db is 20 log of the rms input at which the model's THD first reaches -34 dB (19 amplitudes from 1 to 45 nA peak, 20 sine periods each) over the held noise estimate.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim reading at code 4 (%) and chosen code | 2.64, code 4 | 5.61, code 7 | 0.91, code 2 |
| dr_db (model, row at least 48 dB, stretch 54 dB) | 58.6 | 58.2 | 59.7 |
| thd_gap_db (row at most 3 dB) | 1.45 | 1.69 | 1.37 |
| THD at 4 nA, 1 kHz, model (dB) | -37.96 | -36.95 | -38.67 |
| THD at 4 nA, 1 kHz, transistor (dB) | -39.41 | -38.64 | -40.03 |
| THD at 4 nA, 1 kHz, model with a held input (dB) | -61.9 | -56.8 | -61.6 |
| -34 dB input, model, peak (nA) | 24.9 | 21.7 | 32.3 |
| -34 dB input, model, rms (nA) | 17.6 | 15.4 | 22.8 |
| held noise estimate (pA rms) | 20.7 | 18.9 | 23.7 |
| sampled share, estimate (pA rms) | 10.0 | 9.9 | 11.2 |
| gm1 share, estimate (pA rms) | 15.3 | 13.3 | 17.6 |
| gm1 share, single-pole form, estimate (pA rms) | 9.6 | 10.6 | 9.2 |
| hold share, estimate (pA rms) | 9.8 | 9.2 | 11.2 |
| gm2 at zero current (nS) | 32.2 | 33.7 | 29.6 |

Below the current bound, the model's THD comes from the track loop's lag behind the sine, which runs through the track as in the thd testbench. The lag is about CH/gm2, and gm2 follows the class-AB law, so it is longest around zero current and the error is not a pure phase shift. With the input held through each track, as from a sampled source, the THD at 4 nA is 20 dB lower. At every corner the -34 dB input is set by the current bound of the class-AB stage, where the model's THD jumps.

At the untrimmed code 4, slow_cold read 43.3 dB (an earlier run of this testbench, before it took the trim code): gm2 idled at 25 nS there, the lag made the model's THD reach -34 dB at 3.0 nA peak, and the transistor THD at 4 nA was -35.1 dB. Code 7, which the trim procedure picks at slow_cold for settling, raises gm2 at zero current by a third and moves the -34 dB input past the current bound.

## Run time

One corner took about 3.6 minutes of wall time on one core, with the three corners run at once (same run).

| Part | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| trim reading at code 4 | 37 | 38 | 39 |
| bias and block runs | 26 | 32 | 23 |
| channel in track (DC, AC, .noise) | 16 | 31 | 22 |
| transistor THD record | 69 | 76 | 73 |
| model, 19 amplitudes of 20 periods | 19 | 22 | 18 |

## Limits of the model

- The model is one differential half. Mismatch between the sides, and even harmonics with it, are not modelled.
- The next cell reads the held current exactly. Its own loop, loaded by the held cell's negative conductance, is not integrated.
- The class-AB law is fitted over the whole sweep, bound included, with a worst error of about 14 % of the local current.
- Noise is estimated at zero input, and flicker noise below 10 Hz is left out.

## Planted fault

tests/faults/layout_bound_narrow.patch draws the current bounds ML_p and ML_n of vouris_gm2 1.25 um wide instead of 4 um, and the fault entry rebuilds the layout. The class-AB stage then clips at 5 to 9 nA. On a patched copy (`signoff sim signoff/vouris.toml model --corner tt,slow_cold,fast_hot -j 3`, 2026-12-23, run folder /tmp/runs/fault_w1.25) the trim procedure still picked codes 4, 7 and 2, and the rows moved as below.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| fitted current bound (nA) | 6.3 | 4.9 | 8.5 |
| dr_db (model) | 46.6 | 41.4 | 48.1 |
| thd_gap_db | 0.87 | 7.38 | 0.56 |
| THD at 4 nA, model (dB) | -40.0 | -21.4 | -39.3 |
| THD at 4 nA, transistor (dB) | -39.1 | -28.8 | -39.8 |

The entry names spec:dynamic_range, which fails at tt and slow_cold. At 1 um the bound fell below 4 nA at slow_cold, where the trim procedure then refused the part and the testbench gave no figure, and signoff does not count a run without a figure as a catch. The gap at slow_cold shows a weakness of the model as well: its smooth bound does not clip as sharply as the transistors do.
