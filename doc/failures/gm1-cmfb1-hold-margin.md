# CMFB1 rang in the hold phase

In hold, S2 takes the hold capacitor off g, and the CMFB1 crossover rises from about 40 kHz to 130 to 350 kHz. The loop's second pole sits on cm1o, where the CMFB1 diode (about 1.7 nA in two W=0.5, L=4 units, 42 nS) drives its own gates and the sixteen sink gates (about 130 fF). That pole is near 50 kHz at tt, so the hold margin was 19.1, 19.2 and 21.1 degrees at tt, slow_cold and fast_hot (worst of codes 0 and 7), and 17.9 to 36.2 degrees over eight mismatch samples at each corner. A 2 mV step in series with cm1o at code 7 made g's common mode ring with successive excursions of +0.68, -0.42 and +0.25 of its final move, at a period of 4.2 us at tt.

The cmfb testbench had passed this loop at 100 to 106 degrees. It broke the loop with a voltage source and read the voltage ratio alone, which holds only when the driving side of the break has a low impedance against the side it drives. At cm1o both sides are high-impedance, and the source drove the sink gates directly, so the pole of cm1o was missing from the reading. The testbench now combines a voltage and a current injection at the same break, which a known-answer loop loaded on both sides checks (54.8 degrees, where the voltage ratio alone reads 87.7). In hold it also ties the floating plates and the held CMFB2 control to their tracked values in the operating point.

Fix: a cap_mim_m3_1 of 10 fF from each g to its own node, which a minimum transmission gate on the S4 phase joins to cm1o in hold. The common mode of g then reaches cm1o through the capacitors above the zero that they make with the sense pair, and the pole of cm1o no longer adds its lag at the crossover. In track the gates are open and the capacitors float, so g carries about 1 fF more and the track loop is as before.

With the fix the cmfb testbench reads 65.1, 65.2 and 64.7 degrees in hold and 72.9 to 78.1 in track (signoff sim of every testbench on the circuit with the switched capacitors, 2026-12-24, vouris_gm2 extracted and the other blocks schematic, as in every figure of this note). The 2 mV step in hold now overshoots by 9 to 11 % and stays within 1 % of its final move after 4.9, 8.9 and 3.1 us at tt, slow_cold and fast_hot, against 19.3, 34.0 and 11.1 us before (transients on copies of the cmfb testbench, code 7). In an overload track g_n falls far enough to pull its floating node below vss, where the open switch conducts, so the capacitor is not fully floating then; hold_ringing still reads 1.02, 30.98 and 0.71 % against 1.06, 30.19 and 2.25 % before.

The new instances carry mismatch, so every later device in the mismatch runs is drawn afresh. On the new draws the offset reads 91.3 pA, and sample 14 reads a held gain error of 2.63 %, a draw at the low edge of the CMFB1 window that reads 8.74 % on the same draws with the capacitors shrunk to nothing (signoff/pending, held_gain and cmfb1_window).

Attempts, from the cmfb testbench on copies at the three corners (eight mismatch samples each) and the hold_ringing testbench at slow_cold, whose hold after a 40 nA track read 30.2 % before:

| Capacitor from each g | Hold margin, nominal | Hold margin, samples | Hold after 40 nA at slow_cold | Lowest loaded margin at fast_hot |
|---|---|---|---|---|
| none | 19.1 to 21.1 deg | 17.9 to 36.2 deg | 30.2 % | 48.3 deg |
| 5 fF to cm1o | 47.9 to 49.9 deg | 41.0 to 67.2 deg | 32.0 % | not run |
| 10 fF to cm1o | 65.3 to 65.8 deg | 57.5 to 83.5 deg | 35.2 % | 47.3 deg |
| 20 fF to cm1o | 77.5 to 78.8 deg | 72.9 to 89.6 deg | 46.6 % | 46.2 deg |
| 10 fF to vss, in track only | | | 40.2 % | |
| 10 fF to vss, in hold only | | | 30.1 % | |
| 10 fF to cm1o, in hold only | 64.7 to 65.2 deg | | 31.0 % | |

The capacitors always connected were tried first (10 fF), and they took the hold after a 40 nA track at slow_cold from 30.2 % to 35.2 %. The last three rows show why: capacitance on g in track changes the overload hold, and in hold it does not. Resizing alone could not mend the loop: with a fixed mirror ratio the crossover and the pole of cm1o both scale with the CMFB1 current, and a lower ratio narrows the window of the CMFB1 sinks (failure note on the gm1 output window). Doubling the CMFB1 tails and the diode width moved g's level, held 24.1 degrees at slow_cold, and left the loop saturated in eight of the twenty-four mismatch samples.
