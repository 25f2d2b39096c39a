# The bias resistor's inner nodes ran away at the default tolerance

The runaway of the bias resistor (see the earlier note) was first held off with reltol 1e-4 on every run. With the default tolerance, the 10 ms supply ramp of the startup testbench still ended with the reference node at -0.89 V at slow_cold. A run that saved the resistor's inner nodes showed the cause: at about 0.7 V of supply, when the start-up device fires, the nodes between the eight xhigh_po segments jumped to megavolts within one step. Those nodes carry almost no capacitance, and the model's body resistance falls with the voltage across it. A 50 fF capacitor on the top node alone fixed tt but not slow_cold.

Fix: the resistor is one xhigh_po body of 1904 um instead of eight of 238 um, so it has no inner nodes, and the top node keeps the 50 fF capacitor. The startup testbench at the default tolerance reads 10 us at tt, 29 us at slow_cold and 0 at fast_hot, the same as at reltol 1e-4.
