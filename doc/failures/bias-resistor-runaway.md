# The bias resistor ran away in long whole-channel transients

In the trim testbench at tt (4.7 ms of the device and its next cell), the device's bias went dead after about 2 ms: vbn and vbp rose above the 1.6 V supply and every node of the channel fell to zero. The start-up testbench's 10 ms ramp showed the same at every corner, with the beta-multiplier resistor reading hundreds of megavolts, although the bias alone had started cleanly. The xhigh_po model's body resistance falls with the voltage across it, so once an integration step throws the node far enough the resistor's current runs away.

Fix: every simulation runs at reltol 1e-4 (set once in the signoff configuration), and the 10 ms ramp has a 2 us step limit. Both runs then behave, at the cost of about three times the run time of the trim testbench.
