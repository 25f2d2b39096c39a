# The next cell's folded cascode starved and the two cells latched

In the offset testbench at tt (30 mismatch samples, circuit of 24a97cf), sample 15 held -526 pA with no input and then +445 nA and -545 nA for the +4 nA and -4 nA samples, with a coupling of 180 pA/mV. In the next cell the folding nodes sat at the tail node and g at 0 V from the first hold on, so that cell never regulated its summing nodes.

The tail took its current from vbn and the folding sources from vbp, two different mirrors of the bias block. In that sample the next cell's vbn diode (XMN1) had a threshold 6.9 mV high and XMP2 sat 6.2 mV from XMP1, so a tail unit carried about 1.3 times a folding unit. With the inputs at VCM_SUM the tail drew 174 nA against two folds of 75 nA, the cascodes turned off and g railed low. The fold's 20 % excess over the tail covered only about two sigma of that ratio (about 9 %).

Fix: the folding sources mirror a local pfet diode that two tail units feed, in the same cell, so only local mismatch moves the fold's ratio to the tail (about 5 % sigma instead of about 9 %). The output branch current must still stay inside the range of the sinks under g, which one sample of the reworked circuit left (see the note on the CMFB1 sinks' range).
