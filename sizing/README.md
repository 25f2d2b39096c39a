# Sizing tables

We size the sampling loop from two tables. The gm/ID table comes from ngspice sweeps of the kit devices, and the hold sweep is a closed-form model of the loop that takes its slope factor from the gm/ID table. Every CSV starts with a comment line naming the script that made it.

## gm/ID table

`gmid.csv` holds nfet_01v8 and pfet_01v8 at W = 1 um, L = 0.5, 1, 2, 4 and 8 um and |Vds| = 0.3 and 0.8 V, at tt (27 C), ss (0 C) and ff (70 C). Junction areas follow the project rule. Each curve is a DC sweep of Vgs from -0.3 to 1.8 V in 1 mV steps (signs reversed for the pfet), interpolated onto 26 currents from 10 pA to 1 uA per um (five a decade).

| column | unit | meaning |
| --- | --- | --- |
| device | | nfet_01v8 or pfet_01v8 |
| corner | | tt, ss or ff |
| L | um | drawn length |
| vds | V | drain-source voltage, magnitude |
| vgs | V | gate-source voltage, magnitude |
| id_per_w | A/um | channel current per drawn width |
| gm_id | 1/V | gm/ID |
| ic | | inversion level ID/IS |
| gds_id | 1/V | gds/ID |
| cgg_per_w | F/um | gate capacitance per drawn width, overlaps included |

Notes on the columns:

- The current is the model's channel current, so the junction gmin does not show up at the 10 pA end.
- BSIM4 reports an intrinsic cgg, so the constant overlap terms (cgso, cgdo, cgbo) are added.
- The specific current IS is estimated once per device, corner and length from the |Vds| = 0.8 V sweep, as IS = 2 n beta UT^2. The slope factor n comes from the peak of gm/ID in weak inversion, and beta/(2n) from the steepest slope of sqrt(ID) against Vgs. The same IS is used for both drain voltages. The script prints n and IS for each curve.
- The pfet model has a flat stretch of gm/ID (about 17 1/V) in moderate inversion, so pfet IC values near 1 are rough.

To remake it (about 15 s with two ngspice runs in parallel):

```
python3 sizing/gmid.py [--workdir DIR] [--jobs 1]
```

`--workdir` keeps the decks, raw sweeps and ngspice logs. Without it they go to a temporary folder.

## Hold sweep

`hold_sweep.csv` crosses the hold capacitor CH (0.05 to 0.3 pF) with the class-AB quiescent current I0 (0.125 to 1 nA) at tt. The loop is taken as a half circuit:

- The class-AB stage has gm2(I) = (2 kappa/UT) sqrt(I^2 + 4 I0^2), with I the current held on one side (2 nA for a 4 nA differential input).
- The summing node carries Cs = 0.45 pF and the plate Cx = 50 fF, so A = Cs Cx + CH (Cs + Cx).
- The predecessor cell, holding 4 nA, loads the summing node with g = -gm2(2 nA) CH/(CH + Cx).
- The characteristic polynomial is s^2 A + s (CH (gm1 - gm2) + g (CH + Cx)) + gm1 gm2.

kappa is the mean of gm/ID times UT over the three lowest currents of nfet_01v8, tt, L = 4 um, |Vds| = 0.8 V (0.680 from the current table).

| column | unit | meaning |
| --- | --- | --- |
| ch_pf, i0_na | pF, nA | the sweep point |
| gm2_idle_ns | nS | gm2 at I = 0, equal to 4 kappa I0/UT |
| coupling_idle_pa_mv, coupling_held_pa_mv | pA/mV | gm2 CH/(CH + Cx) at I = 0 and at I = 2 nA |
| gm1_ns | nS | gm1 that gives zeta = 0.6 at I = 2 nA with the predecessor load, solved by bisection |
| zeta | | damping at that gm1 (a check) |
| settle_us | us | ln(200/sqrt(1 - zeta^2))/sigma, the 0.5% settling time at that gm1 |
| unity_khz | kHz | gm2(0)/(2 pi CH) |
| noise_frozen_est_pa | pA rms | gm2(0) sqrt(2kT/CH), kT/C on both plates |
| noise_hold_est_pa | pA rms | sqrt(2 q 6 I0 Bn) with Bn = (pi/2) gm2(0)/(2 pi CH) |
| noise_total_est_pa | pA rms | the two parts added in power |
| ok_coupling, ok_gm1, ok_settle, ok_noise, ok_all | 1/0 | marks, see below |

The noise columns are estimates. The hold part counts shot noise of the six class-AB devices that carry signal current and ignores everything else, so `.noise` on the real cell will be needed to confirm it.

A row is marked when idle coupling is at most 25 pA/mV, gm1 at most 900 nS, settling at most 30 us and total noise at most 12 pA. `ok_all` is set when all four hold.

To remake it (well under a second):

```
python3 sizing/hold_sweep.py [--gmid sizing/gmid.csv]
```

The script prints kappa, the point at CH = 0.15 pF and I0 = 0.25 nA, and every row that meets all four marks. A missing or unreadable gm/ID table stops it with an error. `tests/test_sizing.py` checks the formulas against hand-worked values.

## Gate-delay table

`gate_delay.csv` holds the rise and fall delays of the stages of vouris_phases (input inverter, clock inverter, output driver, partner inverter and the resistor delay path) at tt, slow_cold and fast_hot. `python3 sizing/gate_delay.py` remakes it in about 25 s.

## Chosen point

The channel uses CH = 0.2 pF and I0 = 0.25 nA. In the hold sweep that point meets all four marks: about 21 pA/mV of coupling at idle, 857 nS of gm1 for a damping of 0.6 at 4 nA with the predecessor's load, 10.6 us of settling and a 6.7 pA noise estimate. The schematic runs with about 1.1 uS in gm1, because its summing node and plates carry more capacitance than the sweep assumes.
