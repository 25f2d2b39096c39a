# CMFB2 could not hold the summing nodes at VCM_SUM

With CMFB2 pushing a nominal 0.25 nA into each summing node against a 0.25 nA sink, the summing nodes of a tracking cell sat at 0.71 V against a 0.8 V reference (tt). The CMFB2 amplifier was saturated. The class-AB push mirrors, at L=1, delivered 7% more than the pulls at 4 nA because of DIBL, and the front end's 1 GOhm returns added their share, so the common-mode error exceeded the 0.25 nA range. The summing nodes then moved by tens of millivolts between track and hold, and through the short-channel mirrors this moved the held current.

Fix: the mirrors went to L=2, and CMFB2 now works with 2.5 nA tails and a 1 nA push against a 1 nA sink, which gives about 0 to 2 nA of range. The tracking summing nodes sit within 25 mV of the reference at tt. The extra current costs about 4 nA and adds noise from the push and sink devices, which the noise estimate must carry.
