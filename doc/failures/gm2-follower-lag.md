# Class-AB stage: the flipped followers lagged and cost 25 degrees of margin

The first vouris_gm2 had a 20 fF MIM capacitor on each follower's internal node (d) to compensate the flipped-voltage-follower loop. With the channel in track at tt and 4 nA held current, the sampling loop measured at the class-AB gates had 32 degrees of phase margin against about 57 predicted from gm1, gm2 and the capacitances. An AC run showed the follower sources (a) lagging the gates by 24 degrees at 100 kHz. Replacing the followers by ideal level shifters in a scratch copy raised the margin by 16 degrees, which located the loss.

Fix: the capacitors were removed, the follower and output devices went from L=4 to L=2, and the feedback device from L=8 to L=4. The follower loop is still stable, because the source node pole stays several times above its crossover, and the sampling loop came to 58 degrees at 4 nA (tt, ideal bias sources). A larger CH (0.2 pF) and gm1 (1.1 uS) gave the rest.
