# The held cell and the next cell oscillated above about 2.5 times full scale

The loaded testbench on a copy, with held levels from 0 to 40 nA in 2 nA steps at slow_cold, read 80 degrees with nothing held, 56 at 4 nA, 21 at 8 nA, -6 at 12 nA and -19 at 16 nA (vouris_gm2 extracted, the landed circuit of 3aee7a9). The margin recovered only at the current bound, then near 22 nA. The crossover follows the class-AB gm, which rises with the held current (12 kHz idle, 53 kHz at 4 nA, 135 kHz at 12 nA), while the loop's second pole, CH (gm1 - gm2')/A with the held cell's gm2' and the two summing nodes in A, falls. A block run of vouris_gm2 alone showed 11 to 16 degrees of lag at 100 kHz and 22 to 30 degrees at 200 kHz at every held current, from the follower loop. Shorting S2 of the tracking cell moved the margin by 2 degrees, so the switch was not the cause. Four times the follower current, from a wider source device, lowered the idle gm2 fourfold, because width scales poorly in weak inversion here, and it was not kept.

Fix: a 3 Mohm xhigh_po resistor in series with each hold capacitor, in the top cell between the plate node and the capacitor's top plate, which adds a left-half-plane zero near the high-current crossover. The bound devices went from 4 to 2.2 um (bound 10.6, 13.2 and 17.5 nA at slow_cold, tt and fast_hot), and the follower feedback devices from L = 2 to 0.6 um. On the schematic at slow_cold the lowest loaded margin from 0 to the bound rose from -19 to 62 degrees. With vouris_gm2 extracted the lowest margins were 52 degrees at slow_cold (8 nA) and 48 degrees at fast_hot (13 nA) in runs on a copy. With 2.5 Mohm fast_hot read 44.6 degrees at 13 nA, and a bound at 1.9 um put the transistor -34 dB input near 7.7 nA at slow_cold, too close to the dynamic-range row.
