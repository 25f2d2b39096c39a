# The flipped followers are short of headroom at ff, 70 C and 1.4 V

The headroom table (doc/headroom.md) reads the followers XMF3 at 132 to 133 mV and the feedback devices XMFF at 129 mV at fast_hot_low (ff, 1.4 V, 70 C), against 4 UT + 50 mV = 168 mV. Every other device of the signal path meets the rule at both conditions, apart from the current bounds XML, which sit in triode until they limit.

The two devices share one voltage. XMFF's source sits on l, a few millivolts above vss, and its gate on d, so d - l is XMFF's Vgs. XMFF's Vds is a - l and XMF3's is d - a, and the two add up to that Vgs, about 262 mV at fast_hot_low. The gate reference (XMRA) only moves a between them. Meeting 168 mV on both needs at least 336 mV of Vgs on XMFF, which a standard nfet at a few nanoamps reaches only several times longer, and the length of XMFF loads the follower loop's slow node (note on the drawn follower node).

We tried a thick-oxide XMFF (nfet_g5v0d10v5, W=0.42 um), whose threshold gives the Vgs, with XMRA narrowed to move a up and the cascode gate of gm1 raised to give back the room that this takes from gm1's cascodes at slow_cold. On a copy of the extracted netlist (function and thd testbenches at slow_cold, the function testbench at fast_hot_low, 2026-12-23):

| XMFF | XMRA W (um) | XMF3 Vds, fast_hot_low (mV) | XMFF Vds, fast_hot_low (mV) | THD, slow_cold (dB) | Falling step, slow_cold, code 4 |
|---|---|---|---|---|---|
| nfet_01v8, L=2 (drawn) | 10 | 132 | 129 | -35.1 | 50 us |
| g5v0d10v5, L=1 | 3.8 | 170 | 174 | | |
| g5v0d10v5, L=1.5 | 3.5 | 200 | 178 | -34.0 | no settling in 50 us |
| g5v0d10v5, L=1.5, XMRA and gm1 cascode gate unchanged | 10 | | | -33.9 | no settling in 50 us |

A blank cell was not run. The thick-oxide device alone cost the THD row its margin and stopped the falling step from settling at the untrimmed code. Its subthreshold slope is shallower, so the follower loop holds a less firmly at small currents. The change was not kept, and the headroom of the two devices stands in signoff/pending.
