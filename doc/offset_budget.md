# Held offset budget

The held offset of Vouris comes from gm1. In track, each cell's loop holds its summing nodes at gm1's input-referred offset and sets the class-AB gates to whatever current that takes, so the rest of the cell's mismatch is nulled, as High-Precision, Class-AB Current-Mode Subthreshold CMOS Sample and Hold Circuit (Sawigun and Serdijn) notes for the static offset in Section III-D. In hold the device's summing nodes meet the next cell's, which that cell's loop holds at its own gm1 offset, while the device's plates stay frozen. The held current then moves by the coupling, gm2 CH/(CH+Cx), times the difference of the two offsets (Vouris architecture, Budgets, "Hold coupling and offset"; Design review of the Vouris plan, R3 and R9):

    offset ≈ coupling × (Vos1,next − Vos1,device)

The offset testbench prints the coupling as offset.coupling_pa_per_mv, about 31 pA/mV at tt without mismatch. Two cells take part, so a device group's share is the square root of two times its share in one cell.

## Method

We shift the threshold of every transistor of the device and of the next cell and read the held current at zero input, in the offset testbench's own circuit and timing (benches/offset_budget.spice, the held current at 549.5 us). tools/offset_budget.py does the following:

- It reads the cells from signoff/vouris.toml and walks the top netlist. Parallel copies of one device (same block, nets, model and size) form one unit set and are shifted together, because they have the same sensitivity. The phase generator is left out, because both halves share each of its signals.
- It runs one ngspice session for each core it is given (-j), on the kit's tt models without mismatch. Each session first runs the testbench with the next cell's pins offset by 2 mV, for the coupling, then the nominal hold, then one run for each unit set with delvto raised by 2 mV through alter. The sessions must agree on the nominal held current, or the run stops.
- It takes each device's threshold sigma from the kit's own delvto expression, with the mismatch draw set to one and to zero (sw_mm_vth0 in models_global.spice and the geometry factors in models_fet.spice). The continuous sky130A models put all transistor mismatch in delvto. Their capacitor and resistor mismatch is not shifted, but it is in the testbench's samples.
- A unit set of N copies with a total sensitivity S per mV and a unit sigma σ contributes |S| σ / √N. Groups and the total add in power.

The whole budget is one make target, which first runs the offset testbench's 30 mismatch samples for the comparison:

    make offset-budget

that is `signoff sim signoff/vouris.toml offset --corner tt --out build/offset_budget/samples -j 3`, then `python3 tools/offset_budget.py --out build/offset_budget/runs -j 3 --samples build/offset_budget/samples`. It takes about an hour on three cores. Every figure below is from the schematic at tt, 1.6 V, 27 C, code 4, except where a corner is named, and from runs of 2026-12-22 and 2026-12-23.

## Budget of the circuit of 24a97cf

Run of 2026-12-22 on the circuit of 24a97cf (`python3 tools/offset_budget.py -j 2 --samples` with that run's 30 samples), schematic. Nominal held current 0.00 pA, coupling 31.4 pA/mV.

| Group | Sigma held (pA) | Input-referred (mV) | Share of variance |
|---|---|---|---|
| gm1 folding sources | 41.6 | 1.33 | 58 % |
| gm1 input pair and tail | 25.7 | 0.82 | 22 % |
| gm1 cascodes and output sinks | 24.4 | 0.78 | 20 % |
| switches | 2.4 | 0.08 | 0 % |
| CMFB2 | 0.9 | 0.03 | 0 % |
| gm2 class-AB stage | 0.4 | 0.01 | 0 % |
| CMFB1 | 0.0 | 0.00 | 0 % |
| bias | 0.0 | 0.00 | 0 % |
| root-sum-square | 54.7 | 1.74 | |

The largest unit sets, each in the device and again in the next cell:

| Devices | Units | Size (um) | Sigma Vt (mV) | Sensitivity, all units (pA/mV) | Sigma held, per cell (pA) |
|---|---|---|---|---|---|
| folding sources XMS_p, XMS_n (pfet_01v8) | 12 a side | 1/4 | 2.93 | 24.2 | 20.5 |
| input pair XMI_p, XMI_n (nfet_01v8) | 1 a side | 16/4 | 0.41 | 30.5 | 12.6 |
| CMFB1 sinks XMQ_p, XMQ_n (nfet_01v8) | 8 a side | 0.5/1 | 8.10 | 4.1 | 11.7 |
| fixed sinks XMK_p, XMK_n (nfet_01v8) | 1 a side | 1/10 | 1.29 | 1.7 | 2.2 |
| S2 nfets (nfet_01v8) | 1 a side | 0.42/0.15 | 55.5 | 0.03 | 1.7 |
| cascodes XMC_p, XMC_n (pfet_01v8) | 1 a side | 2/1 | 4.14 | 0.4 | 1.6 |

Everything outside gm1's differential path is below 1 pA, as the mechanism above predicts. The tail, CMFB1 and the bias move both halves alike and give nothing, and the class-AB stage, CMFB2 and most switches are nulled by the track loop. S2's charge lands on the plates after the loop has opened, but it is small at zero input.

The folding sources outweigh the input pair, although they are only current sources. Each side's 12 units carry 60 nA against the input device's 48 nA, which gives them 0.8 of its transconductance, and their 48 um² of gate per side is less than the input device's 64 um², with the pfet's larger matching constant (5.9 mV um against 3.4).

### Against the 30 mismatch samples

The same run's 30 samples (`signoff sim signoff/vouris.toml offset --corner tt`) read:

| Figure | Value |
|---|---|
| worst | 526 pA (sample 15, latched) |
| worst of the other 29 | 124 pA, 4 of 30 above 100 pA |
| rms of the other 29 | 57.5 pA |
| coupling | 20.9 to 42 pA/mV (rms 32.9), 180 pA/mV in sample 15 |
| offset voltage between the cells (offset over coupling), rms of 29 | 1.72 mV |

Scaled by the samples' rms coupling, the budget predicts 54.7 × 32.9 / 31.4 = 57.3 pA rms, against the 57.5 pA measured, and 1.74 mV against 1.72 mV between the summing nodes. The budget therefore holds the whole of the unlatched spread. Sample 15 is a different failure, the starvation of the next cell's folded cascode, which the last section describes.

## Rework of gm1

We changed the folding sources, which carried 58 % of the variance, and the CMFB1 sinks, with what the folding sources then needed:

- The folding sources are W=2 L=20 (40 um² each instead of 4 um²), so their share falls by about the square root of ten.
- They mirror a local pfet diode of two such units, fed by two tail units on vbn, instead of vbp. The fold then follows the tail within the cell. Mirrored from vbp, it depended on the bias block's own mirrors, and that dependence starved the fold in sample 15.
- The cascodes are low-threshold pfets. With standard cascodes the long folding sources had 0.10 V across them at slow_cold and cost 7.5 degrees of loaded margin.
- Two diode-connected nfets from the local diode node to the folding nodes pull the folding gates down after the supply ramp, and are off in operation.
- The CMFB1 sinks and their diode are L=4 instead of L=1, and the fixed sink under each g is two units instead of one, so the CMFB1 sinks stay near their balance.

The design failures met on the way are written up in the notes on the folded cascode's starvation, the folding sources' headroom, the start-up and the CMFB1 sinks' range.

The rest of the channel is unchanged, and the rework was checked against the testbenches that it can move, on the circuit of 498f2dc:

| Figure | Limit | Before, tt / slow_cold / fast_hot | After, tt / slow_cold / fast_hot |
|---|---|---|---|
| function.error_pct | at most 2 % | 0.89 / 1.78 / 0.60 | 0.98 / 1.42 / 0.79 |
| loaded margin, 0 and 4 nA held (deg) | at least 45 | 62.5 / 55.3 / 67.0 | 64.3 / 59.3 / 68.1 |
| loaded margin, 7 nA held (deg) | | 41.8 / 25.5 / 52.2 | 45.5 / 33.7 / 54.5 |
| supply.iq_na, code 7 | at most 200 nA | 160.1 | 178.0 |
| cmfb.pm_cmfb1_deg | at least 45 | 95.7 / 93.8 / 100.4 | 103.7 / 104.3 / 109.4 |
| cmfb.pm_cmfb2_deg | at least 45 | 93.5 / 96.6 / 91.9 | 93.6 / 97.0 / 92.2 |
| startup.start_us | at most 1000 us | 6.8 / 24.0 / 0 | 31.5 / 55.9 / 0 |

The loaded margins are from benches/measure.py's loaded figures. The CMFB margins before are those of 24a97cf, whose gm1 and gm2 are the same. Both CMFB margins in this table were read by voltage injection alone, which leaves out the pole of cm1o in hold (failure note on the CMFB1 hold margin). The quiescent current rises by 10 nA for the local diode and by 8 nA because the fold, no longer short of headroom, delivers its full current.

## Budget after the rework

Run of 2026-12-23 on the circuit of 498f2dc with the reworked gm1 (`python3 tools/offset_budget.py -j 2 --samples` with that circuit's 30 samples), schematic. Nominal held current 0.00 pA, coupling 31.5 pA/mV.

| Group | Sigma held (pA) | Input-referred (mV) | Share of variance |
|---|---|---|---|
| gm1 input pair and tail | 25.8 | 0.82 | 64 % |
| gm1 folding sources | 14.3 | 0.45 | 20 % |
| gm1 cascodes and output sinks | 12.9 | 0.41 | 16 % |
| switches | 2.2 | 0.07 | 0 % |
| CMFB2 | 0.9 | 0.03 | 0 % |
| gm2 class-AB stage | 0.5 | 0.01 | 0 % |
| CMFB1 | 0.0 | 0.00 | 0 % |
| bias | 0.0 | 0.00 | 0 % |
| root-sum-square | 32.3 | 1.02 | |

| Devices | Units | Size (um) | Sigma Vt (mV) | Sensitivity, all units (pA/mV) | Sigma held, per cell (pA) |
|---|---|---|---|---|---|
| input pair XMI_p, XMI_n (nfet_01v8) | 1 a side | 16/4 | 0.41 | 30.6 | 12.7 |
| folding sources XMS_p, XMS_n (pfet_01v8) | 12 a side | 2/20 | 0.93 | 26.3 | 7.0 |
| CMFB1 sinks XMQ_p, XMQ_n (nfet_01v8) | 8 a side | 0.5/4 | 3.57 | 4.4 | 5.6 |
| fixed sinks XMK_p, XMK_n (nfet_01v8) | 2 a side | 1/10 | 1.29 | 3.1 | 2.9 |
| S2 nfets (nfet_01v8) | 1 a side | 0.42/0.15 | 55.5 | 0.03 | 1.6 |
| cascodes XMC_p, XMC_n (pfet_01v8_lvt) | 1 a side | 2/1 | 7.70 | 0.11 | 0.9 |

The local diode, its feed units and the start-up diodes are common to both sides and give less than 0.001 pA. The folding sources' share fell from 41.6 pA to 14.3 pA and the sinks' from 24.4 pA to 12.9 pA, and the total from 54.7 pA to 32.3 pA. Over the 29 samples of this circuit whose gm1 ran normally, the rms coupling was 33.1 pA/mV, so the budget predicts 34.0 pA rms against the 33.1 pA measured, and 1.02 mV against 1.00 mV between the summing nodes.

At 32 pA sigma the worst of 30 samples lands near 70 pA, so the aim of 50 pA is not reached. The input pair is now almost two thirds of the variance.

## Held gain

The held gain row (offset.gain_error_pct, at most 2 % as the worst of 30 samples) missed on the circuit of 24a97cf in two ways.

Sample 15 latched. In the next cell the tail's units (vbn) carried about 1.3 times the folding units (vbp), because the bias block's vbn diode had a threshold 6.9 mV high and its pfet mirror pair sat 6.2 mV apart. The 100 nA tail then outran the two 60 nA folds, the folding nodes fell to the tail node, the cascodes turned off and g railed low. That cell never regulated its summing nodes, and the device's held current ran to hundreds of nanoamps. With the nominal fold only 20 % above the tail, the ratio's sigma of about 9 % left two sigma. The local fold mirror brings the sigma to about 5 %.

Sample 30 read 2.02 % and sample 29 1.99 %, both among the largest offsets. A rerun of sample 30 with the next cell's pins offset for the whole run gave the coupling at each held value, 31.6 pA/mV at zero, 85.5 pA/mV at +4 nA and 106.1 pA/mV at -4 nA, and the gain error splits into:

| Part | Sample 30 | Sample 19 |
|---|---|---|
| coupling at +4 nA less coupling at -4 nA, times the offset voltage between the cells | 0.89 % (20.6 pA/mV, 3.4 mV) | 0.01 % (3.5 pA/mV, 0.24 mV) |
| summing-node movement with the held current, times the coupling at 4 nA | 0.96 % (0.40 mV per 4 nA) | 0.37 % (0.15 mV per 4 nA) |
| the rest (track loop and hold step) | 0.15 % | -0.37 % |

The first part grows with the offset, so the rework lowers it in proportion. The second is gm1's limited DC gain, about 650 without mismatch and about 590 after the rework. The output conductance at g sets it, mostly that of the CMFB1 sinks. The sinks carry the fold's excess over the tail, which varies with the mismatch of the bias mirrors, so sample 30's cells had 10 to 12 nA in their cascodes against 5 to 8 nA in sample 19. S3 and the next cell's S1 add only 2 kOhm.

The rework adds devices, so a seed draws different thresholds before and after it, and the samples compare only as sets. After the rework, on the circuit of 24a97cf with its own 30 samples, the worst held gain error is 1.83 % and the worst offset 101 pA (2 of 30 above 100 pA, rms 43.8 pA, offset voltage 1.16 mV rms). On the circuit of 498f2dc, where the bias resistor is one body, the same seeds draw differently again. Before and after the rework:

| Figure, 30 samples | Before | After |
|---|---|---|
| samples with a railed gm1 | 2 (15 and 26, fold starved) | 1 (27, sinks out of range) |
| offset, worst | 180 pA | 289 pA |
| offset, worst of the others | 125 pA | 73 pA |
| offset above 100 pA | 5 | 1 |
| offset, rms of the others | 60.1 pA | 33.1 pA |
| offset voltage between the cells, rms of the others | 1.90 mV | 1.00 mV |
| held gain error above 2 % | 3 (15, 26 and 9 at 2.41 %) | 2 (27, and 14 at 2.19 %) |

In sample 26 before the rework the device's own tail ran 1.28 times its folding units, one side's cascode carried 0.13 nA and g sat at 35 mV, the same starvation as sample 15. Sample 27 after the rework fails the other way. Its feed units sat 4 mV low, the fold ran 16 % above its nominal ratio to the tail, and the output branch outran the sinks under g. The plates rose to 1.3 V, the coupling to 479 pA/mV, and the sample read 289 pA and 3.13 %. That is the CMFB1 range problem of the last section, not the budget. Sample 14 after the rework splits into 0.77 % from the summing-node movement (0.32 mV per 4 nA), nothing from its offset (0.66 mV, with equal couplings), and 1.42 % of the rest, against about 0.3 % without mismatch. We did not find what raises that rest. Its plates sat at 0.68 V in common mode against 0.65 V without mismatch. Between two trial versions of gm1 the function testbench's error at tt rose by 0.4 % for 60 mV more plate common mode, which we did not separate from the change in gm1's gain, so S2's hold step is a candidate but not shown.

## What remains

- The input pair is now the largest term. Doubling its area (W=16 L=8) cut the loaded margin at 4 nA to 49.2 degrees at slow_cold and raised the next cell's overshoot at tt to 5.3 %, so we left it at 64 um².
- The output branch current of gm1 must stay between the fixed sinks and the fixed sinks plus CMFB1's range, about 13 % of the fold either way at tt, and the fold's ratio to the tail still has a sigma of about 5 % and drifts by 8 % from slow_cold to fast_hot. A wider CMFB1 range raises that loop's gain with it, and the variants tried so far lost CMFB1's margin. This is the open item behind sample 27.
- The coupling scales every term of the budget and is set by gm2 and CH.

On the committed circuit, with the current bound and the extracted vouris_gm2 that came after 498f2dc, the clean-clone CI run of 2026-12-23 read 90.1 pA worst of 30 samples (sample 19) and 1.51 % worst held gain, with no sample latched. The budget has not been rerun on that circuit.
