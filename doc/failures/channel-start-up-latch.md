# A held cell and its tracking successor can latch

With the 4 nA, 1 kHz sine applied from time zero, during the supply ramp, the THD testbench at tt read held values of -138 and +300 nA in alternate periods for the whole 4 ms. Both cells had their summing nodes near the rails (1.56 V and 0.11 V) and their hold plates beyond them. A cell that holds a large plate voltage pushes a large current into the next cell, and the next cell, tracking, cannot sink it before its own summing node moves. Through CH that movement drives the holding cell's plates further, and the class-AB law turns it into exponentially more current. Each cell then enters its own hold with railed plates and hands the state on. This is the large-signal form of the negative output conductance in hold (design review R1).

The testbench now starts the sine in the hold at 300 us, after the bias has started, as the function testbench already did. The latch itself is not fixed. The candidate fixes are a reset of the plates at the start of track (S2 closing before S4 opens, so that x_p and x_n are shorted through g) and a bound on the class-AB current. Both change the timing or the transfer of the cell and are left for the next design step. The case stays on the pending list.
