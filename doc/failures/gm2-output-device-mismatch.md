# Held gain beyond 2 % from the class-AB output devices' mismatch

With XMFF at L=2 and the drawn cell re-extracted, the offset testbench at tt read a held gain error of 2.088 % in sample 21 of 30 (worst offset 94.4 pA, `signoff sim signoff/vouris.toml offset --corner tt --samples 30`, 2026-12-23). The next worst sample read 1.62 %. The re-extraction renumbers the devices, so each sample's draws fall on other devices than in the run before, and the 30 samples are effectively a new set.

In sample 21 the device held -4.114 nA for +4 nA and +4.053 nA for -4 nA. Its held output carried a common-mode current of -0.61 nA at the start of the +4 nA hold and -0.46 nA at its end, against +0.02 to +0.11 nA without mismatch. The tracking next cell's CMFB2 absorbs that current, and its held control moved by 17 mV over the hold (1.6 mV without mismatch), so the joined summing nodes rose by 23 mV during the hold and the held current moved with them. At 4 nA most of the current of one side flows in one output device, and the ratio between XMOA and its copy XMOB, which share gate and source, sets how much of it returns through the push mirror. Their areas are 1 um² (W=0.5, L=2).

We changed one group at a time in a copy of sample 21's netlist:

| Change | Sample 21 (%) | Without mismatch (%) |
|---|---|---|
| none | 2.088 | 0.866 |
| CMFB2 hold capacitor 25 fF instead of 50 fF | 2.080 | 0.873 |
| CMFB2 tails twice the current | 2.183 | 0.987 |
| push mirrors four times the area | 1.979 | 0.923 |
| output devices four times the area (two units of W=0.5, L=4) | 1.772 | 0.822 |
| both | 1.612 | 0.899 |

The output devices at four times the area read 1.77 % worst of the same 30 seeds, 87.9 pA worst offset, -36.3 dB THD and 52.8 degrees of loaded margin at slow_cold (on the netlist copy), and were drawn. They failed the class-AB stage's own common-mode row, 2.07 % at slow_cold against 1.3 % before, on the schematic too, because the output devices at L=4 no longer match the L=2 followers whose Vgs they copy. With the followers and the gate reference also at L=4 (eight follower units, to keep I0 = IF/4) the common-mode error fell to 1.1 %, but the function testbench at slow_cold read 15.9 % on the schematic. Both changes were taken back. held_gain stands in signoff/pending.

A third attempt kept every class-AB device at L=2 and doubled the count instead: two output units per output device and eight follower units a side, with four gate-reference units, so that I0 = IF/4 and the common-mode row (1.26 to 1.40 %) held. It was drawn, clean in DRC and LVS, and read 1.27 % for function at slow_cold on the schematic. Over 30 mismatch samples on the schematic (`signoff sim signoff/vouris.toml offset --corner tt --samples 30 --schematic`, 2026-12-23) it read a worst held gain error of 2.57 % against 1.83 % for the committed circuit on the schematic, so the area of the output devices is not what the L=4 devices gained. Their longer channel also lowers the output conductance through which the common-mode drift in hold turns into a differential error, which points at the output conductance of the pull and push devices rather than at their matching. The change was taken back.
