# Long folding sources cost loaded margin at slow_cold

With the folding sources made W=1 L=20 on a local diode, the loaded testbench at slow_cold read 47.8 degrees at 4 nA held (crossover 65.8 kHz) against 55.3 degrees (55.5 kHz) before, although the operating point of gm1 was the same within 1 %. A 20 pF capacitor from the local diode node to vdd changed nothing, and L=4 units on the same diode gave back 55.3 degrees, so the loss was at the folding nodes themselves.

The folding sources had only 0.10 V across them at slow_cold, because f sits at vcp plus the cascode's source-gate voltage (1.30 V under a 1.4 V supply). At the edge of saturation the long channels' drain charge loads f.

Fix: the cascodes are low-threshold pfets, which puts f at 0.95 V and 0.45 V across the folding sources at slow_cold. The loaded margin at 4 nA is then 59.3 degrees at slow_cold, 64.3 at tt and 68.1 at fast_hot.
