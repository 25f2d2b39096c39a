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
- Class-AB stage: i_2 = T(w), the push current of the block run's DC transfer at the plate voltage w, interpolated between its points by a monotonic cubic (Fritsch and Carlson) and carried on with its end slopes beyond them

The transfer is swept from rail to rail and used as it is. We still fit a law to it and print its parameters, because they describe the stage in a few numbers:

ideal = I0 (exp(u) - exp(-u)) with u = w / V_u, and i_2 = ideal / (1 + |ideal/I_lim|^k)^(1/k) with I_lim = I_B (1 + c |w|)

The bound I_lim creeps with the plate voltage by c per volt, and k sets how sharp the knee is. With k = 2 and c = 0 this is the law that the model used before the transfer, ideal / sqrt(1 + (ideal/I_B)^2). The fit weighs the current over the whole sweep, relative to the local current plus 0.2 nA, and the slope at equal current, in log, at 60 currents from 2 to 95 % of the current at the end of the sweep. The slope at a given held current is what sets the loop gain there.

With RZ = 0 the plate and the top plate are one node. Linearised, the loop has the characteristic polynomial

(1 + s tau) (s^3 RZ Cx B + s^2 A + s CH gm1) + s gm2 (gm1 RZ (CH + Cxc) - CH) + gm1 gm2

with A = Cs (Cx + CH + Cxc) + CH (Cx + Cxc) and B = Cs (CH + Cxc) + CH Cxc. Without RZ the s term is CH (gm1 - gm2) and turns negative once gm2 exceeds gm1. With gm1 RZ above 1 (3.8 at tt) it stays positive for any gm2.

In hold:

1. S2 opens, and the plate and the top plate step by dv_S2(x), a cubic in the plate voltage.
2. S1 leaves the source's 0.2 pF behind, and S3 joins the summing node to the next cell's, which held into the termination at zero. Every node keeps its charge through the join. The shared node carries both summing nodes without their sources, Cs,h = 2 (Cs - 0.2 pF), and both hold capacitors.
3. The held cell and the next cell are integrated together for the 50 us of the hold. The held cell's plate floats behind S2 (Cx dx/dt = -(x - c)/RZ), so x and c follow the shared node through CH and RZ and share their charge Cx x + (CH + Cxc) c - CH s, which stays constant. The next cell runs the track equations with gm1 sensing the shared node. Both class-AB currents flow into it: (Cs,h + 2 CH) ds/dt - CH dc/dt - CH dc'/dt = i_2(w) + i_2'(w') + (g_2o + g_2o') s, primes marking the next cell.
4. The held value is i_h = i_2(w) + g_2o s - (Cs - 0.2 pF) ds/dt - CH (ds/dt - dc/dt), the current that leaves the held cell for the next one, read 0.5 us before the end of the hold.
5. At the end of the hold the held cell's summing node rejoins its source at zero, again at constant charge. The next cell's S2 drops its step, its summing node goes to the termination, and its plate and top plate settle at (Cx x' + (CH + Cxc) c' - CH s)/(Cx + CH + Cxc) through its own hold, from which its next track starts.

The switches are taken as shorts (S1 and S3 together are about 2 kohm on 0.5 pF). The next cell runs at code 1, as in every whole-channel testbench. Its class-AB stage comes from a block run of its own at code 1 (the transfer, g_2o and the lag), and it shares every other parameter with the held cell, because gm1, the capacitors and RZ do not depend on the code.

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
| transfer T | DC sweep of the plate voltage of vouris_gm2 in 5 mV steps, from where one plate reaches vss to where the other reaches vdd, plates around the gate reference and summing nodes at VCM (blocks.spice) | 525 points to 1.31 V, 13.09 nA at the end |
| I0, V_u, I_B, k, c (printed only) | the law above fitted to the transfer | 0.69 nA, 35.5 mV, 11.85 nA, 2.55, 11.7 %/V |
| the same at code 1 | a second vouris_gm2 at code 1's IB2 and its own gate reference, swept to its own rails | 12.91 nA at 1.165 V; 0.37 nA, 42.0 mV, 11.60 nA, 8.0, 14.9 %/V |
| g_2o | DC sweep of the summing nodes at plate voltages 0 and 0.12 V (blocks.spice) | -0.34 nS |
| tau | AC drive of the gates of vouris_gm2 alone, capacitor plates held at the gate reference and summing nodes at VCM, at plate voltages of 0 to 75 mV. tan(lag) = w tau is fitted up to 300 kHz at each held current and interpolated in between (blocks.spice) | 0.55 us at 0 nA to 0.36 us at 5.1 nA, and 1.04 to 0.84 us at code 1 |
| gm1, I_1max (slew I_1max/(Cx + Cxc + CH\|\|Cs)) | DC sweep of gm1's input, outputs held at the gate reference (blocks.spice) | 1.27 uS, 32 nA (129 mV/us) |
| R_1, output swing | DC sweeps of gm1's output at zero and full input drive (blocks.spice) | 0.51 Gohm, 0.70 V |
| CH, Cx, Cxc | AC drive of the plates through S2 with RZ in place, 100 kHz to 1 MHz. CH is the summing-node current less gm2's own (the lag run at zero current) over the top-plate voltage. Cx and Cxc are fitted to the drive current where the top plate is above 0.4 of the plate, because RZ's spread capacitance shows above that (blocks.spice) | 300, 43 and 17 fF |
| dv_S2 | falling clock through vouris_phases at seven plate voltages, g floating on gm1's output capacitance, read once x and c have settled (blocks.spice) | 2.3 uV + 793 ppm of v_x |
| Cs | input admittance of the channel in track, with CH's voltage taken at the top plate (track.spice, read by the csum fit of benches/measure.py) | 523 fF |
| noise | .noise of the channel in track and of gm1 and gm2 alone (track.spice, blocks.spice) | |

DC sweeps run with the bias block replaced by its own operating point, because its xhigh_po body sent every sweep point into gmin stepping. The transfer's end is worked out in the deck from the operating point (2 min(V_refg, vdd - V_refg), rounded down to 5 mV) and printed as classab_span. The .noise runs use the default sparse solver. The lag run stops at 75 mV of plate voltage, because near the bound the stage's gain collapses and its phase no longer shows the lag.

## Figures

The model describes a trimmed part. The testbench first takes the production trim reading at code 4 and lets the trim procedure (trim/procedure.py) pick the code, as the trim testbench does, and every block run and both transistor THD records then use that code.

From `signoff sim signoff/vouris.toml model --corner tt,slow_cold,fast_hot -j 3 --out /tmp/knee-helper/attempt3` on 2026-12-23 (the circuit of commit 041d281, with this model in the working tree), vouris_gm2 extracted and the other blocks as schematics. THD figures are model or transistor as labelled, and noise figures are estimates from .noise. dr_db is 20 log of the rms input at which the model's THD first reaches -34 dB over the held noise estimate. The model's THD is taken at 21 amplitudes from 1 to 45 nA peak, 20 sine periods each, and the bracket of the crossing is then halved five times in dB of amplitude. thd_limit_gap_db is the distance from -34 dB of the transistor THD at that input.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim reading at code 4 (%) and chosen code | 4.45, code 5 | 8.14, code 7 | 1.88, code 3 |
| dr_db (model, row dynamic_range at least 48 dB, stretch 54 dB) | 50.7 | 50.4 | 52.2 |
| thd_gap_db (row model_agreement, at most 3 dB) | 0.20 | 0.45 | 0.11 |
| thd_limit_gap_db (row thd_limit_confirm, at most 3 dB) | 2.10 | 3.01 | 12.74 |
| -34 dB input, model, peak (nA) | 12.35 | 9.93 | 16.12 |
| -34 dB input, model, rms (nA) | 8.74 | 7.02 | 11.40 |
| THD at the -34 dB input, transistor (dB) | -31.90 | -30.99 | -21.26 |
| largest held value of that transistor record (nA) | 12.08 | 9.74 | 15.76 |
| THD at 4 nA, 1 kHz, model (dB) | -42.31 | -40.46 | -42.08 |
| THD at 4 nA, 1 kHz, transistor (dB) | -42.50 | -40.91 | -42.19 |
| largest held value of the 4 nA transistor record (nA) | 4.03 | 4.05 | 4.03 |
| THD at 4 nA, model with a held input (dB) | -68.5 | -71.2 | -65.6 |
| class-AB transfer at the end of its sweep, cell and next cell (nA) | 13.09, 12.91 | 10.83, 10.81 | 16.52, 16.36 |
| end of the sweep, cell and next cell (V) | 1.31, 1.165 | 1.25, 1.375 | 0.955, 0.855 |
| fitted law, cell: I_B (nA), k, c (%/V) | 11.85, 2.55, 11.7 | 9.83, 1.84, 10.4 | 14.56, 4.97, 26.0 |
| fitted law, next cell: I_B (nA), k, c (%/V) | 11.60, 8.04, 14.9 | 9.62, 7.26, 11.3 | 14.26, 8.53, 30.3 |
| fit's worst error in the knee band, cell: current, slope at equal current (%) | 5.6, 521 | 6.4, 279 | 3.7, 758 |
| the same, next cell (%) | 2.3, 885 | 2.6, 438 | 2.6, 473 |
| held noise estimate (pA rms) | 25.6 | 21.2 | 28.0 |
| sampled share, estimate (pA rms) | 12.0 | 10.2 | 12.9 |
| gm1 share, estimate (pA rms) | 21.3 | 17.5 | 22.8 |
| gm1 share, single-pole form, estimate (pA rms) | 12.3 | 12.6 | 11.1 |
| hold share, estimate (pA rms) | 7.7 | 6.0 | 9.8 |
| RZ body, estimate (pA rms) | 2.70 | 2.46 | 2.40 |
| bias resistor body, estimate (pA rms) | 0.15 | 0.13 | 0.15 |
| gm2 at zero current, cell and next cell (nS) | 42.2, 17.8 | 41.5, 13.9 | 36.3, 21.4 |
| lag of gm2 at 100 and 200 kHz over the held currents, cell (degrees) | 12 to 21, 24 to 34 | 14 to 22, 26 to 33 | 13 to 23, 25 to 37 |
| lag at zero current, cell and next cell (us) | 0.55, 1.04 | 0.53, 1.47 | 0.61, 0.90 |
| RZ (Mohm) | 3.03 | 3.48 | 2.58 |
| CH, Cx, Cxc (fF) | 300, 43, 17 | 344, 49, 14 | 259, 42, 15 |

The knee band is the rising half of the transfer between 50 and 95 % of its current at the end of the sweep. The fit's slope error there is large because the transfer's corner is sharper than any smooth law of the form above.

### The knee

The transfer follows the exponential up to a sharp corner and then creeps. At tt the push current reaches 10.7 nA at 0.11 V of plate, where its slope falls from about 200 nS to below 30 nS within 10 mV, and it then creeps by another 2.4 nA up to the rails. The next cell's corner lies at 11.5 nA, at 0.15 V. The corner is at 8.7 nA at slow_cold and at 14.2 nA at fast_hot.

Below the corner, the model's THD comes from the track loop's lag behind the sine, which runs through the track as in the thd testbench. From 5 nA up to the corner it stays between -38.4 and -41.2 dB at every corner. Past the corner it rises steeply, and the -34 dB input lies 1.7 nA (tt), 1.2 nA (slow_cold) and 1.9 nA (fast_hot) above it. With the input held through each track, as from a sampled source, the THD at 4 nA is 24 to 31 dB lower, so the lag, not the class-AB stage, sets the THD below the corner.

At the -34 dB input the model and the transistor records agree within 0.1 nA at 18 of the 20 phases at every corner. The other two are the samples after the ones nearest the peak (126 and 306 degrees), where the transistors hold 10.67 and 10.59 nA against the model's 10.36 nA at tt, 8.68 and 8.66 nA against 8.41 nA at slow_cold, and 10.04 and 9.81 nA against 13.25 nA at fast_hot. These two samples alone set the transistor THD at that input.

They show the stage recovering from its corner. Once the held current passes the corner, the flipped follower of the pushing side loses its loop, and its drain node d (vouris_gm2) runs up to vdd. It comes back only at the end of the next track, slewed by the follower's nanoamp bias. We saw this in the thd testbench's circuit at tt, code 5 and 12 nA, with the follower nodes saved (run folder /tmp/knee-helper/diag12, transistors, the circuit before the junction diodes of commit 041d281, -24.7 dB as in the run named below). d_p sat at 1.59 V through the hold of the 90 degree sample and was still at 1.55 V 30 us into the next track. That track ended with the plate at -0.095 V, and through the hold that followed, the held current fell from 10.3 to 8.2 nA while d_p settled, so the held value came out 1.5 nA short of the 9.7 nA input. A DC transfer has no such state, whether a law or a table.

The transistors therefore reach -34 dB below the model's input, and their THD is not monotonic there. At tt and code 5 the thd testbench read -37.1 dB at 11 nA, -24.7 dB at 12 nA and -31.3 dB at 12.5 nA (`signoff sim signoff/vouris.toml thd --corner tt --at code=5 --at amplitude=11n,12n,12.5n`, run folder /tmp/model-helper/thd_tt, transistors, circuit before the junction diodes). At fast_hot and code 3 it read -38.96, -38.09 and -35.64 dB at 14, 15 and 15.5 nA (`signoff sim signoff/vouris.toml thd --corner fast_hot --at code=3 --at amplitude=14n,15n,15.5n -j 3`, run folder /tmp/knee-helper/thd_fh, transistors, 2026-12-23), -21.26 dB at 16.12 nA in the run above and -30.3 dB at 16.5 nA in the run of attempt 1 (Class-AB knee, recorded attempts). The transistors' own crossing lies between 11 and 12 nA at tt and between 15.5 and 16.1 nA at fast_hot, which would give a dynamic range up to 1 dB lower than dr_db.

The 4 nA transistor record at slow_cold now starts. In the run of attempt 1 its top plate ran away during the supply ramp at code 7 (failure note "A plate resistor's top plate ran away at slow_cold"), and the junction diodes of commit 041d281 hold it. The largest held value of each transistor record is still printed (transistor_held_peak_na, transistor_limit_held_peak_na), so that a record that ran away can be told from a distorted one.

## Hand-over

The held cell loads the next cell's summing node: its plate follows the shared node by CH/(CH + Cx + Cxc), and its class-AB current follows the plate. This is the negative conductance of design review R1, and without RZ and with a weak gm1 the next cell's loop rings. With the tt parameters at RZ = 0 and gm1 cut to 0.3 uS, the held current still swings by 2.4 nA over the last 10 us of a hold after 4 nA and by 2.7 nA after 8 nA. With the parameters as built the swing is below 1 pA. At RZ = 0 and the real gm1 the model's loop is still damped at 8 nA (0.5 pA of swing), while the transistors rang before RZ was added, so the model lacks a pole of the real loop beyond the fitted lag. tests/test_model.py holds both cases.

## Run time

One corner took 6 to 9.5 minutes of wall time on one core, with the three corners run at once (same run, 9 min 18 s in all). The rail-to-rail transfer sweep made the block runs 1.6 to 3 times as long as with the sweep to 0.4 V.

| Part | tt (s) | slow_cold (s) | fast_hot (s) |
|---|---|---|---|
| trim reading at code 4 | 34 | 35 | 34 |
| bias and block runs | 106 | 244 | 109 |
| channel in track (AC, .noise) | 1.5 | 2.3 | 1.7 |
| transistor THD record, 4 nA | 57 | 65 | 53 |
| model, 26 amplitudes of 20 periods | 119 | 138 | 107 |
| transistor THD record at the -34 dB input | 60 | 70 | 56 |

## Limits of the model

- The model is one differential half. Mismatch between the sides, and even harmonics with it, are not modelled.
- The class-AB stage is a static transfer. The follower's recovery from the corner (The knee) is not modelled, and it alone sets the transistor THD at the model's -34 dB input. thd_limit_confirm is met at tt (2.10 dB) and missed at slow_cold (3.01 dB) and fast_hot (12.74 dB).
- The lag is first order and fitted up to 300 kHz. Other poles of gm1 and of the followers are left out, which is why the model needs RZ = 0 and a weak gm1 to ring.
- The switches are shorts, the next cell's CMFB2 is left out, and the next cell's own hold into the termination is taken as settled.
- RZ's body noise in hold, with the plate floating, is not in the hold share, because the gm2 noise run holds the gates and RZ's body is silent there.
- Noise is estimated at zero input, and flicker noise below 10 Hz is left out.

### Class-AB knee, recorded attempts

thd_limit_confirm has three recorded attempts at bringing the model's -34 dB input onto the transistors, each a model testbench run at the three corners (`signoff sim signoff/vouris.toml model --corner tt,slow_cold,fast_hot -j 3 --out` with the run folder below, 2026-12-23).

1. The law with k = 2 and no creep, fitted to a sweep of ±0.4 V by the current alone (run folder /tmp/model-helper/model, circuit of commit c36a52f). Its knee keeps the slope almost up to the bound.
2. The law with k and c fitted to the rail-to-rail sweep, the slope at equal current weighted as under Equations (run folder /tmp/knee-helper/attempt2, circuit of commit 041d281). The cell's knee came out at k = 1.8 to 5.0 and the next cell's at 7.3 to 8.5, with a creep of 10 to 30 % per volt. The slope error in the knee band stayed at 280 to 890 %, because no law of this form turns as sharply as the transfer does.
3. The transfer itself as the class-AB stage (run folder /tmp/knee-helper/attempt3, circuit of commit 041d281), with the law of attempt 2 kept for the printed parameters.

| Figure (tt, slow_cold, fast_hot) | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|
| thd_limit_gap_db (at most 3 dB) | 3.76, 6.35, 3.68 | 2.68, 4.92, 13.10 | 2.10, 3.01, 12.74 |
| -34 dB input, model, peak (nA) | 12.79, 10.47, 16.50 | 12.61, 10.34, 16.11 | 12.35, 9.93, 16.12 |
| THD at that input, transistor (dB) | -30.24, -27.65, -30.32 | -31.32, -29.08, -20.90 | -31.90, -30.99, -21.26 |
| thd_gap_db (at most 3 dB) | 1.30, 40.4, 1.37 | 1.96, 2.17, 0.85 | 0.20, 0.45, 0.11 |
| THD at 4 nA, model (dB) | -41.20, -39.73, -40.81 | -40.54, -38.75, -41.34 | -42.31, -40.46, -42.08 |
| dr_db (at least 48 dB) | 51.4, 51.2, 52.8 | 51.5, 51.6, 52.4 | 50.7, 50.4, 52.2 |

The slow_cold thd_gap_db of attempt 1 is the record that ran away, and the fast_hot figures of attempts 2 and 3 fall on the transistors' notch near 16 nA (The knee).

We keep attempt 3. It is closer to the transistors at every corner, by 0.6, 1.9 and 0.4 dB in thd_limit_gap_db against attempt 2 and by 1.8, 1.7 and 0.7 dB in thd_gap_db, and its records agree with the transistor records sample by sample except for the two samples after the peak. Its dr_db is 0.8 and 1.2 dB lower than attempt 2's at tt and slow_cold, because the transfer's slope at zero (42.2 nS at tt, against 39.0 nS from the law) raises the noise estimate and its crossing lies lower. Against attempt 1, the fast_hot figure got worse: attempt 1's input of 16.50 nA landed past the notch by chance, while the transistors' own crossing lies below 16.1 nA.

## Planted fault

tests/faults/bound_narrow.patch narrows the current bounds XML_p and XML_n of vouris_gm2 from 2.2 to 1.25 um in the netlist and in the drawing alike, so LVS still matches. The transfer at the rails falls to 49 to 54 % of its value. On a patched copy of the working tree (`signoff sim signoff/vouris.toml model --corner tt,slow_cold,fast_hot -j 3 --out /tmp/knee-helper/fault`, 2026-12-23, extracted vouris_gm2 rebuilt from the patched drawing, the model of attempt 3) the trim procedure picked codes 5, 7 and 3, every figure was printed at every corner, and the rows moved as below.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| class-AB transfer at the end of its sweep (nA) | 6.76 | 5.33 | 8.93 |
| fitted law, I_B (nA) | 6.26 | 4.94 | 8.09 |
| -34 dB input, model, peak (nA) | 5.43 | 3.95 | 8.04 |
| dr_db (model) | 43.6 | 42.5 | 46.2 |
| thd_gap_db | 0.11 | 2.21 | 0.16 |
| THD at 4 nA, model (dB) | -42.4 | -32.6 | -41.9 |
| THD at 4 nA, transistor (dB) | -42.3 | -30.4 | -42.1 |
| thd_limit_gap_db | 3.71 | 3.11 | 2.88 |

The entry names spec:dynamic_range, which fails at every corner. At slow_cold the transfer's corner lies below full scale, and the model clips the 4 nA sine as the transistors do, where the first model's smooth bound did not (thd_gap_db 18.1 dB in run folder /tmp/model-helper/fault125). At 1.5 um, with the first model (run folder /tmp/model-helper/fault), the row failed at tt and slow_cold only (47.2 and 46.6 dB) and passed at fast_hot (49.1 dB). That width was not rerun with the transfer.
