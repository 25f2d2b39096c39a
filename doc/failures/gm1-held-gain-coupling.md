# Held gain beyond 2 % in the samples with the largest offset

In the offset testbench at tt (30 mismatch samples, circuit of 24a97cf), sample 30 read a held gain error of 2.02 % and sample 29 1.99 %, against 0.07 % for sample 19. Both are also among the samples with the largest offset (104 pA and 110 pA).

A rerun of sample 30 with the next cell's pins offset by 2 mV for the whole run gave the coupling at each held value: 31.6 pA/mV at zero, 85.5 pA/mV at +4 nA and 106.1 pA/mV at -4 nA. The held gain error then splits into three parts:

- The difference of the two couplings times the sample's own offset voltage (3.4 mV between the two cells' summing nodes) gives 0.89 %. Sample 19 has a 0.24 mV offset and 3.5 pA/mV between its couplings, which gives nothing.
- The summing nodes move with the held current, the device's in track and the next cell's in hold, by 0.40 mV for 4 nA in sample 30 against 0.15 mV in sample 19 and 0.28 mV without mismatch. Times the coupling at 4 nA this gives 0.96 %. S3 and the next cell's S1 add only 2 kOhm. The rest is gm1's limited DC gain (about 650 without mismatch), which the output conductance at g sets, mostly that of the CMFB1 sinks XMQ. Both cells of sample 30 carried 10 to 12 nA in the cascodes against 5 to 8 nA in sample 19, because the fold's excess over the tail varies with the bias mismatch.
- The track loop's own error is 0.15 %.

Fix: the lower offset of the reworked gm1 shrinks the first part in proportion (offset voltage 1.72 mV rms over the 30 samples before, 1.16 mV after), and its local fold mirror narrows the spread of the output branch current that moves the second part. The second part is not lowered, because gm1's DC gain stays near 600 (Held offset budget, "Held gain"). On the circuit of 498f2dc one sample still read 2.19 % after the rework, 1.42 % of it outside the coupling, and that part is not traced yet.

The part outside the coupling is the summing nodes' move between track and hold. On the draws of the circuit with the wider CMFB1 window (signoff sim offset, tt, 2026-12-24), sample 6 read 2.23 % with a healthy operating point, and the same deck without any mismatch read 0.76 %. In that run the held cell tracked +4 nA with its summing nodes 0.12 mV apart and held it with the next cell's 0.17 mV the other way; the held cell's output conductance at 4 nA, about 100 pA/mV, turns the 0.29 mV into 29 pA, 0.73 %. Both figures are gm1's DC gain of about 600, which the conductance of the CMFB1 and fixed sinks under g set (two thirds and a quarter of it, from the operating point). An ideal S2 moved the error only to 0.67 %, so the switch charge is not the cause.

Fix: a low-threshold cascode (W=4, L=0.5) under each g, with vrefg on its gate, carries the sinks. On copies of sample 6 the error fell to 0.15 % and without mismatch to 0.23 %. The cascode's source node adds a pole near 3 MHz that cost the CMFB1 hold loop about ten degrees (53.7 at fast_hot, 42.8 in one mismatch sample), and the hold-only CMFB1 capacitors went from 10 fF to 15 fF, which gave 64.9 degrees at fast_hot and 54.9 over its ten samples (cmfb testbench on copies). A 1 pF capacitor on vrefg changed nothing in hold, so the cascode's gate coupling is not the cause.

On the whole circuit (signoff sim of every testbench, 2026-12-24, vouris_gm2 extracted, the other blocks schematic) held_gain reads 1.19 % at tt, and 1.77 % and 0.92 % over 30 samples at slow_cold and fast_hot. The hold after the 40 nA track read 0.80, 26.8 and 1.22 % at tt, slow_cold and fast_hot against 1.02, 31.0 and 0.71 % before, so the fast corner now misses hold_ringing (signoff/pending); overload_recovery reads 2, 1 and 0 periods against 2, 3 and 1.
