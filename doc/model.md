# Behavioural model

The model is a discrete-time sampler of one channel and its next cell in numpy and scipy (model/sampler.py). Each track is integrated with solve_ivp on the loop of High-Precision, Class-AB Current-Mode Subthreshold CMOS Sample and Hold Circuit (Sawigun and Serdijn, IEEE Transactions on Circuits and Systems I, 2011), Sections II-C and IV, extended by the plate resistor RZ and the lag of the class-AB stage. Each hold is integrated as the held cell joined to the next cell's track loop, and the held value is the held cell's current into the next cell, as the thd testbench reads it. Every parameter is fitted at the corner from block runs that the model testbench (model/bench.py, the `model` bench of signoff/vouris.toml) makes in the same command. The same command runs the thd testbench's circuit twice: at 4 nA, and at the -34 dB input that the model finds.

We use the model for what the transistors cannot reach in CI: THD against amplitude over long records, and the held noise, which ngspice cannot simulate in a clocked circuit. The noise is an estimate from .noise runs wherever it is printed.

## Equations

Voltages and currents are differential (v = v_p - v_n, i = i_p - i_n), and a capacitance is that of one side.

A cell has three nodes: the summing node s, the plate x (the class-AB gates, S2 and gm1's output, Cx to ground) and the hold capacitor's top plate c (Cxc to ground, CH to s). RZ joins x and c. The class-AB stage is driven by a lagged copy w of the plate voltage.

In track, with the input i_in fed through the source network (R_src = 1 Gohm) as a sine that runs through the track, as in the thd testbench:

- Summing node: (Cs + CH) ds/dt - CH dc/dt = i_in - s/R_src + i_2(w) + g_2o s
- Top plate: (CH + Cxc) dc/dt - CH ds/dt = (x - c)/RZ
- Plate: Cx dx/dt = -I_1max tanh(gm1 s / I_1max) - x/R_1 - (x - c)/RZ, with a rail of 10 gm1 beyond the output swing
- Lag: tau(i_2) dw/dt = x - w
- Class-AB stage: i_2 = I0 (exp(u) - exp(-u)) with u = w / V_u, limited by the bound as i_2 / sqrt(1 + (i_2/I_B)^2)

With RZ = 0 the plate and the top plate are one node. Linearised, the loop has the characteristic polynomial

(1 + s tau) (s^3 RZ Cx B + s^2 A + s CH gm1) + s gm2 (gm1 RZ (CH + Cxc) - CH) + gm1 gm2

with A = Cs (Cx + CH + Cxc) + CH (Cx + Cxc) and B = Cs (CH + Cxc) + CH Cxc. Without RZ the s term is CH (gm1 - gm2) and turns negative once gm2 exceeds gm1. With gm1 RZ above 1 (3.8 at tt) it stays positive for any gm2.

In hold:

1. S2 opens, and the plate and the top plate step by dv_S2(x), a cubic in the plate voltage.
2. S1 leaves the source's 0.2 pF behind, and S3 joins the summing node to the next cell's, which held into the termination at zero. Every node keeps its charge through the join. The shared node carries both summing nodes without their sources, Cs,h = 2 (Cs - 0.2 pF), and both hold capacitors.
3. The held cell and the next cell are integrated together for the 50 us of the hold. The held cell's plate floats behind S2 (Cx dx/dt = -(x - c)/RZ), so x and c follow the shared node through CH and RZ and share their charge Cx x + (CH + Cxc) c - CH s, which stays constant. The next cell runs the track equations with gm1 sensing the shared node. Both class-AB currents flow into it: (Cs,h + 2 CH) ds/dt - CH dc/dt - CH dc'/dt = i_2(w) + i_2'(w') + (g_2o + g_2o') s, primes marking the next cell.
4. The held value is i_h = i_2(w) + g_2o s - (Cs - 0.2 pF) ds/dt - CH (ds/dt - dc/dt), the current that leaves the held cell for the next one, read 0.5 us before the end of the hold.
5. At the end of the hold the held cell's summing node rejoins its source at zero, again at constant charge. The next cell's S2 drops its step, its summing node goes to the termination, and its plate and top plate settle at (Cx x' + (CH + Cxc) c' - CH s)/(Cx + CH + Cxc) through its own hold, from which its next track starts.

The switches are taken as shorts (S1 and S3 together are about 2 kohm on 0.5 pF). The next cell runs at code 1, as in every whole-channel testbench. Its class-AB stage comes from a block run of its own at code 1 (I0, V_u, I_B, g_2o and the lag), and it shares every other parameter with the held cell, because gm1, the capacitors and RZ do not depend on the code.

The held noise estimate (pA rms, at zero input, with gm2 at its idle slope) adds three powers:

- Sampled: the frozen plate error e = (Cx v_x + (CH + Cxc) v_c - CH v_s)/(Cx + CH + Cxc), the voltage to which x and c settle once S2 is open less the share of the summing node that the next cell replaces. It comes from a .noise run of the closed track loop, 10 Hz to 100 MHz, less gm1's devices, and is kept as gamma kT/(Cx + Cxc + CH||Cs), so that a change of CH scales it.
- gm1 (design review R10): each cell's gm1 devices in the same run, counted twice for the difference of two cells. The single-pole form, 2 (CH/(CH + Cx + Cxc))^2 times gm1's input noise over gm1/(Cx + Cxc + CH||Cs), is printed beside it.
- Hold: gm2's output noise in hold with its gates held, through the next cell's closed track loop at code 1, with its lag.

The kit's xhigh_po bodies, the bias resistor's and RZ's, are behavioural resistors and make no noise in .noise, while their heads are plain resistors in series with them. The testbench fails if the heads of either make no noise, and adds each body's share to the sampled share as the heads' share scaled by the body's resistance over a head's.

## Parameters

| Parameter | Block run (deck in model/) | At tt |
|---|---|---|
| VBN, VBP, VCP, VBF, VCM | operating point of vouris_bias at the trimmed code, and its VBF at code 1 for the next cell (bias.spice) | |
| RZ, body over head | 1 nA forced through the kit device and length of the top's XRZ_p, read from the top's netlist, far end at the gate reference (blocks.spice) | 3.03 Mohm, 27100 |
| I0, V_u, I_B | DC sweep of the plate voltage of vouris_gm2, summing nodes at VCM (blocks.spice) | 0.71 nA, 35.3 mV, 12.3 nA |
| the same at code 1 | a second vouris_gm2 at code 1's IB2 and its own gate reference, same sweep | 0.31 nA, 12.3 nA |
| g_2o | DC sweep of the summing nodes at plate voltages 0 and 0.12 V (blocks.spice) | -0.34 nS |
| tau | AC drive of the gates of vouris_gm2 alone, capacitor plates held at the gate reference and summing nodes at VCM, at plate voltages of 0 to 75 mV. tan(lag) = w tau is fitted up to 300 kHz at each held current and interpolated in between (blocks.spice) | 0.55 us at 0 nA to 0.36 us at 5.1 nA, and 1.04 to 0.84 us at code 1 |
| gm1, I_1max (slew I_1max/(Cx + Cxc + CH\|\|Cs)) | DC sweep of gm1's input, outputs held at the gate reference (blocks.spice) | 1.27 uS, 32 nA (129 mV/us) |
| R_1, output swing | DC sweeps of gm1's output at zero and full input drive (blocks.spice) | 0.51 Gohm, 0.70 V |
| CH, Cx, Cxc | AC drive of the plates through S2 with RZ in place, 100 kHz to 1 MHz. CH is the summing-node current less gm2's own (the lag run at zero current) over the top-plate voltage. Cx and Cxc are fitted to the drive current where the top plate is above 0.4 of the plate, because RZ's spread capacitance shows above that (blocks.spice) | 300, 43 and 17 fF |
| dv_S2 | falling clock through vouris_phases at seven plate voltages, g floating on gm1's output capacitance, read once x and c have settled (blocks.spice) | 2.3 uV + 793 ppm of v_x |
| Cs | input admittance of the channel in track, with CH's voltage taken at the top plate (track.spice, read by the csum fit of benches/measure.py) | 523 fF |
| noise | .noise of the channel in track and of gm1 and gm2 alone (track.spice, blocks.spice) | |

DC sweeps run with the bias block replaced by its own operating point, because its xhigh_po body sent every sweep point into gmin stepping. The .noise runs use the default sparse solver. The lag run stops at 75 mV of plate voltage, because near the bound the stage's gain collapses and its phase no longer shows the lag.

## Figures

The model describes a trimmed part. The testbench first takes the production trim reading at code 4 and lets the trim procedure (trim/procedure.py) pick the code, as the trim testbench does, and every block run and both transistor THD records then use that code.

From `signoff sim signoff/vouris.toml model --corner tt,slow_cold,fast_hot -j 3 --out /tmp/model-helper/model` on 2026-12-23 (the circuit of commit c36a52f, unchanged since, with this model in the working tree), vouris_gm2 extracted and the other blocks as schematics. THD figures are model or transistor as labelled, and noise figures are estimates from .noise. dr_db is 20 log of the rms input at which the model's THD first reaches -34 dB over the held noise estimate. The model's THD is taken at 21 amplitudes from 1 to 45 nA peak, 20 sine periods each, and the bracket of the crossing is then halved five times in dB of amplitude. thd_limit_gap_db is the distance from -34 dB of the transistor THD at that input.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim reading at code 4 (%) and chosen code | 4.45, code 5 | 8.14, code 7 | 1.88, code 3 |
| dr_db (model, row at least 48 dB, stretch 54 dB) | 51.4 | 51.2 | 52.8 |
| thd_gap_db (row at most 3 dB) | 1.30 | 40.4 | 1.37 |
| thd_limit_gap_db (row thd_limit_confirm, at most 3 dB) | 3.76 | 6.35 | 3.68 |
| -34 dB input, model, peak (nA) | 12.79 | 10.47 | 16.50 |
| -34 dB input, model, rms (nA) | 9.04 | 7.41 | 11.67 |
| THD at the -34 dB input, transistor (dB) | -30.24 | -27.65 | -30.32 |
| THD at 4 nA, 1 kHz, model (dB) | -41.20 | -39.73 | -40.81 |
| THD at 4 nA, 1 kHz, transistor (dB) | -42.50 | +0.69 | -42.19 |
| largest held value of the 4 nA transistor record (nA) | 4.03 | 208 000 | 4.03 |
| THD at 4 nA, model with a held input (dB) | -69.9 | -73.2 | -65.4 |
| class-AB bound I_B, cell and next cell (nA) | 12.30, 12.35 | 10.12, 10.15 | 15.88, 15.87 |
| held noise estimate (pA rms) | 24.4 | 20.3 | 26.6 |
| sampled share, estimate (pA rms) | 11.4 | 9.8 | 12.2 |
| gm1 share, estimate (pA rms) | 20.3 | 16.8 | 21.6 |
| gm1 share, single-pole form, estimate (pA rms) | 11.7 | 12.0 | 10.5 |
| hold share, estimate (pA rms) | 7.5 | 5.8 | 9.5 |
| RZ body, estimate (pA rms) | 2.57 | 2.36 | 2.27 |
| bias resistor body, estimate (pA rms) | 0.14 | 0.13 | 0.15 |
| gm2 at zero current, cell and next cell (nS) | 40.2, 16.6 | 39.7, 12.9 | 34.3, 20.1 |
| lag of gm2 at 100 and 200 kHz over the held currents, cell (degrees) | 12 to 21, 24 to 34 | 14 to 22, 26 to 33 | 13 to 23, 25 to 37 |
| lag at zero current, cell and next cell (us) | 0.55, 1.04 | 0.53, 1.47 | 0.61, 0.90 |
| RZ (Mohm) | 3.03 | 3.48 | 2.58 |
| CH, Cx, Cxc (fF) | 300, 43, 17 | 344, 49, 14 | 259, 42, 15 |

Below the current bound, the model's THD comes from the track loop's lag behind the sine, which runs through the track as in the thd testbench. From 5 nA up to the bound it stays between -38 and -41 dB at every corner. At the bound it rises by more than 10 dB within 0.5 nA, and the -34 dB input lies about 4 % above the fitted bound at every corner.

The transistors are not as smooth there. At tt and code 5 the thd testbench read -37.1 dB at 11 nA, -24.7 dB at 12 nA and -31.3 dB at 12.5 nA (`signoff sim signoff/vouris.toml thd --corner tt --at code=5 --at amplitude=11n,12n,12.5n`, run folder /tmp/model-helper/thd_tt, transistors). At 12 nA the held value after the sample nearest the peak falls 1.5 nA short and recovers in the next hold, which the model does not show. The model's -34 dB input therefore lies where the transistors already read -27.6 to -30.3 dB, and thd_limit_confirm is missed at every corner. The transistors' own crossing at tt lies between 11 and 12 nA, which would give a dynamic range 0.6 to 1.3 dB lower than dr_db.

The 4 nA transistor record at slow_cold did not start. At code 7 the top plate of a hold capacitor leaves the operating point during the supply ramp, as the failure note "A plate resistor's top plate ran away at slow_cold" describes, and the record holds -208 uA. The thd testbench itself reads the same +0.69 dB at slow_cold and code 7, and -35.0 dB at code 4 (run folder /tmp/model-helper/thd_sc). In an earlier run of this testbench into the same folder, before the Cx and Cxc fit kept to its lower band, the fast_hot record at the -34 dB input ran away in the same way (-209 uA), and in the named run it did not, so the start is sensitive to small changes of the deck. The slow_cold record started in the planted fault's run below, where the model agreed within 1.8 dB. The largest held value of each transistor record is printed (transistor_held_peak_na, transistor_limit_held_peak_na), so that a record that ran away can be told from a distorted one.

With the input held through each track, as from a sampled source, the THD at 4 nA is 25 to 34 dB lower, so the lag, not the class-AB law, sets the THD below the bound.

## Hand-over

The held cell loads the next cell's summing node: its plate follows the shared node by CH/(CH + Cx + Cxc), and its class-AB current follows the plate. This is the negative conductance of design review R1, and without RZ and with a weak gm1 the next cell's loop rings. With the tt parameters at RZ = 0 and gm1 cut to 0.3 uS, the held current still swings by 2.4 nA over the last 10 us of a hold after 4 nA and by 2.7 nA after 8 nA. With the parameters as built the swing is below 1 pA. At RZ = 0 and the real gm1 the model's loop is still damped at 8 nA (0.5 pA of swing), while the transistors rang before RZ was added, so the model lacks a pole of the real loop beyond the fitted lag. tests/test_model.py holds both cases.

## Run time

One corner took 5.5 to 7 minutes of wall time on one core, with the three corners run at once (same run).

| Part | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| trim reading at code 4 | 35 | 33 | 31 |
| bias and block runs | 47 | 84 | 69 |
| channel in track (AC, .noise) | 1.5 | 2.3 | 1.8 |
| transistor THD record, 4 nA | 75 | 101 | 64 |
| model, 26 amplitudes of 20 periods | 104 | 120 | 99 |
| transistor THD record at the -34 dB input | 67 | 75 | 67 |

## Limits of the model

- The model is one differential half. Mismatch between the sides, and even harmonics with it, are not modelled.
- The class-AB law is fitted over the whole sweep, bound included, with a worst error of 9, 7 and 11 % of the local current at tt, slow_cold and fast_hot (12 to 13 % at code 1). Its bound is smooth, and the recovery after a hold near the bound is not modelled.
- The lag is first order and fitted up to 300 kHz. Other poles of gm1 and of the followers are left out, which is why the model needs RZ = 0 and a weak gm1 to ring.
- The switches are shorts, the next cell's CMFB2 is left out, and the next cell's own hold into the termination is taken as settled.
- RZ's body noise in hold, with the plate floating, is not in the hold share, because the gm2 noise run holds the gates and RZ's body is silent there.
- Noise is estimated at zero input, and flicker noise below 10 Hz is left out.

## Planted fault

tests/faults/bound_narrow.patch narrows the current bounds XML_p and XML_n of vouris_gm2 from 2.2 to 1.25 um in the netlist and in the drawing alike, so LVS still matches. The fitted bound falls to 49 to 53 % of its value. On a patched copy (`signoff sim signoff/vouris.toml model --corner tt,slow_cold,fast_hot -j 3 --out /tmp/model-helper/fault125`, 2026-12-23, extracted vouris_gm2 rebuilt from the patched drawing) the trim procedure picked codes 5, 7 and 3, every figure was printed at every corner, and the rows moved as below.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| fitted current bound (nA) | 6.29 | 4.95 | 8.47 |
| -34 dB input, model, peak (nA) | 6.43 | 4.93 | 8.75 |
| dr_db (model) | 44.9 | 43.9 | 47.1 |
| thd_gap_db | 3.31 | 18.1 | 0.32 |
| THD at 4 nA, model (dB) | -45.6 | -48.5 | -41.8 |
| THD at 4 nA, transistor (dB) | -42.3 | -30.4 | -42.1 |
| thd_limit_gap_db | 8.47 | 7.27 | 3.54 |

The entry names spec:dynamic_range, which fails at every corner. At slow_cold the bound lies within 1 nA of full scale, and the transistors clip the 4 nA sine while the model's smooth bound does not. At 1.5 um (run folder /tmp/model-helper/fault) the row failed at tt and slow_cold only (47.2 and 46.6 dB) and passed at fast_hot (49.1 dB).
