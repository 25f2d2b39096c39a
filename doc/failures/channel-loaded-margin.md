# The loop of a cell that tracks after a holding cell rang at slow_cold

With the channel working at slow_cold, the held current of the device rang near 100 kHz for the whole hold, and the next cell's plates overshot by 20 %. A holding cell loads the summing node of the cell after it with a negative conductance (design review R1). The loaded testbench (benches/loaded.spice), which probes the tracking cell's class-AB gates while the cell before it holds, read a phase margin of 37 degrees at slow_cold and 41 degrees at tt with 4 nA held, and 80 degrees with nothing held. At 4 nA the crossover is set by the class-AB gm at that current, near 80 kHz at every corner, and the poles of gm1 and of the followers take the margin. The trim code moved it by 2 degrees.

Fix: CH went from 0.2 to 0.3 pF (units of 5.95 um instead of 4.85 um, the count unchanged) and gm1 from 80 to 100 nA of tail current (folding sources 60 nA a side). The crossover at 4 nA moved to 56 kHz, and the loaded margin at 4 nA reads 55 degrees at slow_cold, 62 at tt and 67 at fast_hot. Either change alone gave about 50 and 43 degrees at slow_cold. The quiescent current at tt, code 7, rose from 141 to 160 nA.
