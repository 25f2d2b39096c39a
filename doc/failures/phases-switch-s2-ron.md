# Long switch misses the on-resistance limit at slow_cold

vouris_switch with length=0.5, as first planned for S2, has an on-resistance of 12.5 MOhm at 0.85 V at slow_cold and 1.4 V, against a limit of 1 MOhm. At that node the nfet has 0.55 V of gate drive and is off, and the pfet of L=0.5 has a higher threshold than the one of L=0.15. A wider pfet does not help, because the threshold rises with width across the kit's bins (W=0.42 to 7 all gave 12 to 16 MOhm).

| length | 0.5 V | 0.85 V |
|---|---|---|
| 0.15 | 99 kOhm | 594 kOhm |
| 0.5 | 46 kOhm | 12.5 MOhm |

Leakage does not favour the long switch either. At fast_hot the held node sees about 0.8 pA for both lengths, set by junction leakage, and with 0.5 V across and the nfet at zero gate drive the long switch leaks more (1.8 pA against 1.2 pA).

Fix: the cell keeps the parameter as specified. Either of these meets the limit, and the channel already uses the first (see the failure note on the charge of the long S2):

- S2 at the default length of 0.15.
- sky130_fd_pr__pfet_01v8_lvt in the long switch, which gives 126 kOhm at 0.85 V with the same leakage at fast_hot.
