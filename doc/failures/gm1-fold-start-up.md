# The local folding diode slowed the start-up

With the folding sources on a local diode (26 units of W=2 L=20), the startup testbench read 150 us at tt, slow_cold and fast_hot, against 7 us and 23 us before at tt and slow_cold. The folding gates follow vdd up the ramp through their gate capacitance, and the 10 nA of the two feed units took about 150 us to pull them down. Until then the fold is off and f sits at the tail node, and each clock edge kicked vbn through the tail by up to 7 % of the reference.

Fix: a diode-connected nfet from the diode node to each folding node drains the gates into the tail while the fold is off and turns off once f rises above them (0.25 V or more at every corner in operation). A first version at L=1 tripped the bias resistor's numerical runaway on the 10 ms ramp at tt, and L=2 did not. The startup testbench now reads 31 us at tt, 56 us at slow_cold and 0 at fast_hot (7, 24 and 0 us without the rework).
