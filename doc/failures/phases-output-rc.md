# Phase generator gaps collapsed at fast_hot with RC on the outputs

The second version put the delay resistor in series with the switch outputs, so that the switch gates and the wire load formed the timing capacitance, and drove the partner output (s2b from s2, for example) and the next event's gate from the slow ramp. A CMOS receiver trips at its own threshold, which at fast_hot is far from vdd/2: the pfet of a falling ramp turns on near 1.25 V and the nfet of a rising ramp near 0.6 V. The partner and the next event therefore fired before the ramp reached vdd/2.

| corner | smallest gap |
|---|---|
| tt | 13.8 ns |
| slow_cold | 16.4 ns |
| fast_hot | 4.5 ns |

Doubling the resistors only moved the fast_hot gap to 6.9 ns.

Fix: every output is driven by a fast stage, so every event is defined by fast edges. The RC sits on three inner delay nodes, each used once on the hold edge and once on the track edge, and a gap is the time a delay node takes to reach the threshold of the next driver. The smallest gap at fast_hot is now 13.2 ns.
