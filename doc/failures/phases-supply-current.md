# Phase generator draws more than 2 nA

The generator draws 2.48 nA at tt (1.6 V, clock running) against a budget of 2 nA. The first two rows below come from removing loads from the testbench, the resistor row from their parasitic capacitance, and the logic row is what remains.

| part | current |
|---|---|
| wire load estimate, 10 outputs of 5 fF | 0.80 nA |
| switch gates | 0.15 nA |
| three delay resistors, 16 fF of parasitic capacitance each | about 0.78 nA |
| logic, clock nets and shoot-through | about 0.72 nA |
| leakage | 0.03 nA |

The loads alone take almost half of the budget. A gap of 10 ns at fast_hot needs a time constant near 40 ns, because the next driver trips before the delay node reaches vdd/2, and an xhigh_po resistor large enough for that adds about 16 fF to its node. Three such nodes are the fewest that cover the six gaps.

Fix: not fixed. The options, in order of effect:

- Lower the minimum gap at fast_hot. An earlier sizing with smaller resistors drew 2.37 nA with a fast_hot gap of 10.3 ns, which leaves no margin at 10 ns.
- Give the block a bias current from the channel's reference through a new port, so that current-starved delay stages can work on nodes of a few fF.
- Accept about 2.5 nA for this block within the 200 nA channel budget.
