# The drawn follower node cost the next cell its damping at slow_cold

With vouris_gm2 extracted, the function testbench at slow_cold read 2.65 % against 1.45 % on the schematic. The worst sample was -4 nA, read 30 us into the hold (4.106 nA, settling to 4.050 nA by the end). The next cell's plates overshot by 8.7 % and rang near 65 kHz, and the loaded margin at slow_cold was 52.9 degrees against 59 degrees with the schematic's devices alone. The same ringing held the last sample of the overload testbench at 2.8 %, so overload_recovery read 7 periods.

We removed the extracted capacitances one node group at a time from a copy of the run's netlist (function and loaded testbenches, slow_cold). The flipped followers' internal node d was the largest term.

| Extracted capacitance removed | function (%) | Loaded margin (deg) |
|---|---|---|
| none | 2.65 | 52.9 |
| every wire | 1.40 | 59.0 |
| d, dm, a and l | 1.59 | 56.8 |
| d alone | 1.69 | |
| dm alone | 2.33 | |
| x and xg | 2.26 | 54.0 |
| sum | | 54.4 |
| half of d's | 2.15 | 54.4 |

The layout already keeps d short (doc/layout.md), and halving its wiring was not enough, so the fix went to the device that loads d most. XMFF's gate is the follower loop's slow node. At L=4 its gate area was twice what it needs to be.

Fix: XMFF went from L=4 to L=2 (W stays 0.42 um). With the drawn cell extracted, slow_cold reads function 1.67 %, overload_recovery 2 periods, loaded margin 56.1 degrees and THD -35.1 dB (signoff sim of those testbenches at slow_cold, 2026-12-23). A copy of the previous extraction with the same change read function 0.91 % at tt and 0.79 % at fast_hot, and 63.6 and 69.7 degrees of held margin at slow_cold and fast_hot.

The change costs follower headroom. XMFF's Vgs is shared between its own Vds and that of the followers XMF3 (d - a), and the shorter device has about 24 mV less of it. The headroom table (doc/headroom.md) has XMF3 at 150 mV against 144 mV at slow_cold and both devices short of 168 mV at fast_hot_low.

This was the second attempt at the slow_cold function miss. The first, a bus that balanced the couplings of the CMFB2 control onto the plates, is in the note on the layout balance attempt.
