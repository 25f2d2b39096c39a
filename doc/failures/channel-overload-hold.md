# The hold after a 40 nA track moved for 35 us

The hold-ringing testbench tracks +8, -12, +16, -20 and +40 nA, each followed by a hold. On the circuit with the plate resistors the first four holds swing by 0.23 to 0.54 % of the held value over their last 20 us at slow_cold, but the hold after +40 nA swings by 30 % (3.1 nA) at slow_cold and 2.2 % at fast_hot. The circuit of 3aee7a9 read 137 % in the -12 nA hold and 34 % in the 40 nA hold of the same testbench, so the oscillation is gone and the overload hold remains.

During the overload track the class-AB stage is at its bound and the rest of the input charges the summing nodes, which end near 1.05 and 0.05 V at slow_cold. When the hold begins, S3 joins them to the next cell's summing nodes at 0.8 V. Their charge flows into the next cell as about 30 nA for 15 us, the plates of the held cell follow the summing nodes by CH/(CH + Cx) to beyond the rails, and the next cell's loop recovers from beyond its own bound for about 35 us. At fast_hot a plate pushed past vdd or below ground leaks through its switch junctions, and the held value drifts by 366 pA over the window.

The same overload costs the step pattern after it one period. With the plate resistors, overload_recovery reads 3 periods at slow_cold (2 at tt, 1 at fast_hot), against 2 before them. The first track after the overload starts with the plates at the rails, because gm1 is saturated for the whole overload track, and the plates only come back at about 8 mV/us. The third held value after it (+2 nA after -4 nA) is then 2.25 % off 30 us into its hold, while the next cell at code 1 still settles through the held cell's hold coupling.

Not fixed. Each attempt ran on a copy with vouris_gm2 extracted:

- Two anti-parallel diode-connected nfets between the summing nodes (W=1, L=4 and L=1) kept them within about 0.4 V of each other. The hold swing fell to 2.1 % at slow_cold and 1.5 % at fast_hot, and overload_recovery stayed at 3 periods.
- The same clamp with low-threshold nfets (W=2, L=0.5) read 2.05 % and 1.96 %, still 3 periods. Wider ones (W=5 and 10, L=0.35) read 2.10 and 2.09 % for the third held value, also 3 periods. It was reviewed and not built (design review K7 and K8).
- A second clamp between gm1's outputs g_p and g_n kept the plates off the rails, and overload_recovery read 1 period at slow_cold. At fast_hot the outputs' common mode ran up to about 1.5 V in the overload track, because gm1 can source about 47 nA from one output and sink only about 12.5 nA into the other. The cell then held 2.75 nA after the 40 nA track, and the loaded testbench found a bound of 3.3 nA.
- A 100 or 200 fF plate capacitor to ground beside each hold capacitor left 3 periods and lowered the lowest loaded margin to 40 and 31 degrees at slow_cold.
- Plate resistors of 2.5 Mohm left 3 periods and 44.3 degrees at fast_hot.

Both rows stand in signoff/pending.
