# The hold after a 40 nA track moved for 35 us

The hold-ringing testbench tracks +8, -12, +16, -20 and +40 nA, each followed by a hold. On the circuit with the plate resistors the first four holds swing by 0.23 to 0.54 % of the held value over their last 20 us at slow_cold, but the hold after +40 nA swings by 30 % (3.1 nA) at slow_cold and 2.2 % at fast_hot. The circuit of 3aee7a9 read 137 % in the -12 nA hold and 34 % in the 40 nA hold of the same testbench, so the oscillation is gone and the overload hold remains.

During the overload track the class-AB stage is at its bound and the rest of the input charges the summing nodes, which end near 1.05 and 0.05 V at slow_cold. When the hold begins, S3 joins them to the next cell's summing nodes at 0.8 V. Their charge flows into the next cell as about 30 nA for 15 us, the plates of the held cell follow the summing nodes by CH/(CH + Cx) to beyond the rails, and the next cell's loop recovers from beyond its own bound for about 35 us. At fast_hot a plate pushed past vdd or below ground leaks through its switch junctions, and the held value drifts by 366 pA over the window.

Not fixed. Two anti-parallel diode-connected nfets between the summing nodes (W=1, L=4 and L=1, exploration on a copy) kept the summing nodes within about 0.4 V of each other and lowered the swing to 2.1 % at slow_cold and 1.5 % at fast_hot, still above the row's 1 %, and were not kept, because their leakage at 70 C has not been weighed against the offset row. The row stands in signoff/pending.
