# Current-path switches nearly off at slow_cold

Once the channel started at slow_cold, the function testbench read 14.6 % at 4 nA. With VCM_SUM at 0.9 V and a 1.4 V supply, the standard nfet of each transmission gate had 0.5 V of gate drive and the pfet little more, so the four gates of S3 and the four of the next cell's S1 added about 1.5 MOhm on each side. The held current through them moved the summing nodes by several millivolts, which the coupling in hold turned into held current.

Fix, in two parts:

- VCM_SUM was lowered by about 0.11 V, with a low-threshold nfet as the upper diode of its stack (0.80 V at slow_cold, 0.70 V at tt, 0.57 V at fast_hot). The input pair still keeps 0.28 V across its tail at slow_cold.
- S1 and S3 use a new cell, vouris_switch_lvt (low-threshold nfet W=1 L=0.15 and pfet W=0.42 L=0.35). The error fell to 4.3 %, the rest being ringing (see the note on the loaded margin). Using the low-threshold gate for S2 as well raised the gain error at tt from 1.25 % to 1.83 %, because its larger channel charge lands on the plates, so S2, S4 and S1d keep the standard cell.
