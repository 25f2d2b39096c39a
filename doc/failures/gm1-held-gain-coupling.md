# Held gain beyond 2 % in the samples with the largest offset

In the offset testbench at tt (30 mismatch samples, circuit of 24a97cf), sample 30 read a held gain error of 2.02 % and sample 29 1.99 %, against 0.07 % for sample 19. Both are also among the samples with the largest offset (104 pA and 110 pA).

A rerun of sample 30 with the next cell's pins offset by 2 mV for the whole run gave the coupling at each held value: 31.6 pA/mV at zero, 85.5 pA/mV at +4 nA and 106.1 pA/mV at -4 nA. The held gain error then splits into three parts:

- The difference of the two couplings times the sample's own offset voltage (3.4 mV between the two cells' summing nodes) gives 0.89 %. Sample 19 has a 0.24 mV offset and 3.5 pA/mV between its couplings, which gives nothing.
- The summing nodes move with the held current, the device's in track and the next cell's in hold, by 0.40 mV for 4 nA in sample 30 against 0.15 mV in sample 19 and 0.28 mV without mismatch. Times the coupling at 4 nA this gives 0.96 %. S3 and the next cell's S1 add only 2 kOhm. The rest is gm1's limited DC gain (about 650 without mismatch), which the output conductance at g sets, mostly that of the CMFB1 sinks XMQ. Both cells of sample 30 carried 10 to 12 nA in the cascodes against 5 to 8 nA in sample 19, because the fold's excess over the tail varies with the bias mismatch.
- The track loop's own error is 0.15 %.

Fix: the lower offset of the reworked gm1 shrinks the first part in proportion (offset voltage 1.72 mV rms over the 30 samples before, 1.16 mV after), and its local fold mirror narrows the spread of the output branch current that moves the second part. The second part is not lowered, because gm1's DC gain stays near 600 (Held offset budget, "Held gain"). On the circuit of 498f2dc one sample still read 2.19 % after the rework, 1.42 % of it outside the coupling, and that part is not traced yet.
