# Long-channel S2 injected a signal-dependent charge

S2 was first drawn with L=0.5 um, as the plan asked, to limit its leakage at 70 C. Its channel charge depends on the plate voltage, which differs by about 110 mV between the two sides at 4 nA, so opening S2 left a differential step of 0.6 mV on the plates and a gain error near 1.5% at tt.

Fix: S2 uses the default length of the switch cell. The reason for the long channel no longer holds, because S4 shorts g_p to g_n in hold, so the open S2 sees only half the differential plate voltage (about 55 mV at 4 nA), and its gate sits more than 0.5 V below both terminals. The droop that leakage would cause is read by the function testbench at every corner.
