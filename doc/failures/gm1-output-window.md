# The CMFB1 sinks ran out of range in one sample

With the local fold mirror in place, the offset testbench at tt (30 samples, circuit of 498f2dc) held 289 pA with no input in sample 27 and read a held gain error of 3.13 % and a coupling of 479 pA/mV. In the device the plates and g sat at 1.27 to 1.38 V, next to the folding nodes, and the class-AB stage ran at many times its quiescent current.

The two feed units of the local diode had thresholds 4.0 mV and 4.5 mV low, and that sample's bias ran the tail at 126 nA. A folding unit carried 1.22 times a tail unit against 1.05 without mismatch, so each output branch carried 25.6 nA. The sinks under g can take at most about 25 nA (two fixed units and CMFB1's sinks with the whole CMFB1 tail on its diode), and CMFB1's tails come from vbp, so their range did not scale with the fold. g then rose until the cascodes left saturation.

Not fixed. The output branch current must stay between the fixed sinks and the fixed sinks plus CMFB1's range, a window of about 13 % of the fold either way at tt, while the fold's ratio to the tail has a sigma of about 5 % from the two feed units. The window is narrower still at the extreme corners, because the feed units' drain-induced barrier lowering raises the fold from 1.01 times the tail at slow_cold to 1.09 times at fast_hot. A wider CMFB1 range raises that loop's gain with it, and the attempts so far failed on its margin:

- CMFB1 tails on the local diode (5 nA each) with four L=10 sinks a side: negative margin.
- Twelve sinks a side and one fixed unit, at L=10 or at L=4 with cascoded feed units: below 45 degrees at one corner or more.
- Eight L=10 sinks and two fixed units kept 75 degrees but left the window as it was, and sample 27 then held 1384 pA.

The window still shows in the circuit with the plate resistors. A copy with four more mismatched devices (two diode-connected nfets across each plate resistor, which shift the kit's draws for every later device) held 954 pA at fast_hot and 264 pA at tt, both in sample 11. In that sample at fast_hot, g sat at 1.14 V against 0.52 V in sample 1, with CMFB1's control 21 mV above its value in sample 1. Four other sets of 30 draws of the committed circuit (`signoff sim signoff/vouris.toml offset --seed 2` and `--seed 3` at tt and fast_hot, 2026-12-23) stayed within 83 pA and a held gain error of 1.8 %. The failure is rare, but the committed samples did not cover it.

The low edge showed after the switched CMFB1 capacitors redrew the mismatch: sample 14 of the offset testbench at tt tracked with g at 0.10 V (output branches 5.5 and 5.7 nA against fixed sinks of 5.4 and 5.9 nA) and read a held gain error of 2.63 %, and sample 7 of the cmfb testbench at slow_cold railed g low in track.

The spread was traced on copies, with gm1 and its bias block alone, the summing nodes, g and vrefg held by sources at each corner's operating point, and 80 to 200 mismatch seeds a corner. The low margin is the output branch less the fixed sinks, with the CMFB1 sinks off; the high margin is the fixed sinks plus the CMFB1 sinks at their full range less the branch. Removing the mismatch of one device group at a time (a large `mult` on its devices, which scales the kit's mismatch term alone) showed that the two feed units of the fold's local diode gave 2.1 of the 2.45 nA rms of the low margin at tt. Every current of gm1 scales with the bias unit, so the rest is mostly that scale on the margin itself. The window also drifted with the corner: the low margin averaged 3.2 nA at slow_cold (1.6 sigma), 6.9 nA at tt and 12.9 nA at fast_hot, because the feed units' drain-induced barrier lowering raises the fold at the fast corner.

Fix: the feed is seven strings of four tail units in series, about the current of two units with fourteen times their area, and the fixed sinks are L=15 instead of L=10, which moves the branch to the middle of the window at slow_cold. On the same copies (200 seeds a corner), the low and high margins are 4.2 and 5.4 nA at slow_cold, 7.4 and 6.6 nA at tt, and 13.4 and 8.6 nA at fast_hot, each 3.8 sigma or more, and the smallest of the 600 seeds is 2.0 nA, against -2.3 nA before. Strings of two (four of them) or three (five or six) gave too much or too little current to centre the window with the fixed sinks. The stack carries a little more than its length predicts, so the string count was taken from the simulated current.
