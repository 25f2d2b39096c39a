# vcm: recovery too slow with 5 nA

The first vcm reference ran its two nfet diodes at 5 nA with 0.52 pF of decoupling. The output resistance of such a stack is about 3 UT/I, or 15 Mohm. A 10 mV step returned to within 1 mV in 19 to 20 us with the capacitor alone and in 38 to 40 us with 0.5 pF of input pins attached, which the hold phase does.

We doubled the current to 10 nA with a second unit pfet, widened the diodes to W=8 L=1 to keep vcm near 0.8 V, and reduced the capacitor to 0.25 pF. The recovery with the pins attached is now 12 to 19.5 us over the corners. The supply current at tt, code 7, rose from 20 nA to 24.6 nA.

A measurement trap showed up on the way. The operating point found with .nodeset differs from the settled transient by a fraction of a millivolt, so the recovery must be measured against the value just before each disturbance, after the block has settled.
