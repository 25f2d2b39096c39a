# Bias start-up: diode chain between vbp and vbn

The first start-up was a chain of two diode-connected nfets (W=0.42 L=20) from vbp to vbn. It failed in two ways.

- It was too weak. At tt, 0 C and 1.4 V the core settled 1.7 ms after a 100 us ramp. In the off state the core diodes carry the chain current themselves, so the chain sees only about 0.3 V at ss, 0 C, 1.4 V, while it sees 0.63 V with the core running at ff, 70 C, 1.8 V. No chain can conduct enough in the first case and stay off in the second.
- Its middle node floats while both devices are off, and every ss run with a ramp from zero stopped at the first time point with "timestep too small".

We replaced it with one nfet (XSU) that draws current out of vbp with its gate at vcp and its source at vcm. In the off state vcp is high and vcm is at vss. Once the core runs, vcp is below vcm at every corner, so the device is cut off without any static current, and the zero state is left at any ramp rate.
