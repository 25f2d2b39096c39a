# A plate resistor's top plate ran away at slow_cold

The thd testbench at slow_cold and code 7 read +0.7 dB, with 92 uA through the output ammeters. A run with the plate nodes saved showed the top plate of the p-side hold capacitor (xc_p, between the plate resistor and the capacitor) at 0.04 V at 4.8 us into the supply ramp and at -3.4 kV one time step later, at 5.0 us. It then ran on to -6.5 MV by the end of the run. The kit's xhigh_po body scales its resistance by 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with bp2 negative, so the model turns negative some kilovolts across the body, where it carries a nearly constant current. The top plate had nothing but capacitors and that body on it, so a single Newton step could land it on that branch. The same runaway held 43 uA in one offset sample at slow_cold on another draw of the mismatch samples (`signoff sim signoff/vouris.toml offset --corner slow_cold --seed 3`, sample 30010), and a held gain error of 20 % in another (`--seed 2`, sample 20014).

Fix: a small n+ to p-well junction (sky130_fd_pr__diode_pw2nd_05v5, 0.45 um square) from vss to each top plate. It is reverse-biased by the plate in operation, and it leaves no solution with the plate far outside the supplies. The thd testbench at slow_cold and code 7 then reads -40.9 dB, the lowest loaded margin stays at 52.1 degrees at slow_cold and 48.3 at fast_hot, and the two offset samples above read 13.9 and 11.7 pA with held gain errors of 0.23 and 0.58 % (runs on a copy, vouris_gm2 extracted). The diode has no mismatch parameters in the kit, so the committed mismatch samples are drawn as before.

Two other fixes were tried on copies. The kit's res_high_po is free of the negative branch, and 3150 um of it ran the thd testbench at -41.1 dB, but its end capacitances lowered the lowest loaded margin to 44.1 degrees at slow_cold and 44.9 at fast_hot. Two anti-parallel diode-connected nfets across each plate resistor also fixed the testbench (-40.9 dB), but their mismatch parameters shift every later device's draw, and the new draws exposed a held offset of 954 pA at fast_hot in one sample from the CMFB1 output window (failure note on the gm1 output window).
