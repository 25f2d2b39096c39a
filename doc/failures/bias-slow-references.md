# Cascode and trim references settled in milliseconds at slow_cold

At slow_cold the function testbench read held values of hundreds of nanoamps. Two references were still far from their operating points when the pattern began. The cascode gate came from a diode stack of twelve long pfets with about 1 pF of gate, which the supply ramp pulled up to 1.2 V and a 0.4 nA pull-down then discharged over milliseconds, with the cascodes of gm1 off meanwhile. The trim diode had sixteen units of W=1 L=8 (about 1 pF) charged by 0.74 nA, so the class-AB bias IB2 reached its value only after about 1 ms.

Fix: the cascode gate is one pfet diode (W=0.5 L=20) fed with a unit current, and the trim units are W=0.5 L=2. Both nodes now settle within about 100 us. The function row at slow_cold still fails, for the reasons listed in the pending file.
