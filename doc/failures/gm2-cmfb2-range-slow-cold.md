# CMFB2 ran out of range at slow_cold

At slow_cold the tracking cell's summing nodes sat 40 mV under VCM_SUM with the CMFB2 amplifier saturated. Its push (a W=1 L=10 pfet mirrored from a W=1 L=4 diode) reached only 1.15 nA at full tail current, against a fixed 1.17 nA sink (W=1 L=20 nfet on vbn). The centre of the range depended on the ratio of two pfets of different length and on the ratio of two nfets, which move apart across process.

Fix: the diode is two copies of the push device, so the push is a quarter of the two tail currents at balance at every corner, and the only remaining ratio is between two long nfets on vbn (tail and sink). The tracking summing nodes now sit within 2 mV of VCM_SUM at slow_cold, and the CMFB2 margin there is 96 degrees.
