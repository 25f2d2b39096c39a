# Bias mirrors: W does not scale the current in weak inversion

The first core used one nfet of W=8 L=4 for the ratio K = 8, and the first vcp check used a pfet of W=5 L=4 as a 25 nA source. In the kit's models the weak-inversion current is far from proportional to W. At the tt bias point a pfet W=5 L=4 at vbp carries 6.5 nA against 4.9 nA for W=1, and an nfet W=4 L=4 at vbn carries 26.8 nA against 5.1 nA for W=1. The single W=8 device behaved as about 10.7 unit devices (tt, Vgs = 0.35 V), so the core current was off, and in the cascode check the W=4 nfet sink outran the W=5 source and left the cascode with no current.

Every ratio in the block is now built from repeated unit devices (K = 8, the trim branches, the vcm source). Consumers of vbn and vbp must do the same, with one W=1 L=4 instance per unit current.

The first vouris_gm1 fell into the same trap. Its tail was one nfet of W=12 and its folding sources one pfet of W=7 each, and its operating point put the folding nodes at 5 mV, with the cascodes off, because the W=7 sources gave 7.9 nA instead of 35 nA. The tail and sources are now 16 and 9 repeated unit devices.
