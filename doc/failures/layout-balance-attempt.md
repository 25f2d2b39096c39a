# Held offset at slow_cold from unbalanced couplings in the drawn core

With vouris_gm2 extracted, the function testbench at slow_cold read 2.65 % against 1.4 % on the schematic, and the channel held 21 pA with no input there (0.1 pA at tt). The extracted netlist couples the sampled CMFB2 control cm2i to x_n by 2.79 fF and to x_p by 0.02 fF, and to sum_n by 3.4 fF against 0.7 fF on sum_p. vbn couples to sum_p by 8.3 fF and to sum_n by 0.3 fF. A step of cm2i when its sampling switch opens therefore lands on one plate only.

A rework of the bus that mirrors the signal tracks about vbn, moves the CMFB2 hold capacitor out of the hold array and draws each pair of x, xg and sum tracks to the same length brought those couplings within 0.4 fF of each other and the zero-input hold to -6 pA at slow_cold. The function error at slow_cold rose to 2.85 % all the same, on the -4 nA sample (4.114 nA held at the start of the hold, against 4.058 nA on the schematic), so the sign-dependent part of the error is not the offset, and its cause was not found. That rework was not kept. The committed layout is the earlier one, and the slow_cold misses of function and overload_recovery stand on the pending list.
