# A plate resistor's top plate ran away at slow_cold

The thd testbench at slow_cold and code 7 read +0.7 dB, with 92 uA through the output ammeters. A run with the plate nodes saved showed the top plate of the p-side hold capacitor (xc_p, between the plate resistor and the capacitor) leave 0.03 V about 5 us into the supply ramp and reach -8 kV at 6 us and -640 kV at 290 us. The kit's xhigh_po body scales its resistance by 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with bp2 negative, so the model turns negative at a large voltage across the body, and a node that only capacitors and that body hold can find that branch. The same testbench at code 4 and the other testbenches we ran at the three corners did not leave the normal operating point.

Not fixed in this revision. The kit's res_high_po is a linear resistor, and 3 Mohm of it (3150 um at 0.35 um) ran the same testbench at -41.1 dB, but its end capacitances, six times those of the xhigh_po body for the same resistance, lowered the lowest loaded margin to 44.1 degrees at slow_cold and 44.9 at fast_hot (exploration on a copy), below the 45 degree row. The model testbench's transistor record at slow_cold runs the thd testbench's circuit at code 7 and is affected.
