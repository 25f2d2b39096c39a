# Held gain error from the resistance of S3 and the next cell's S1

With one minimum transmission gate for S3 and for S1, the function testbench read held values 2 to 3.5% above the input at 4 nA (tt). In hold, the held current flows through the device's S3 and the next cell's S1, about 185 kOhm in series for the differential pair at 0.8 V and 1.6 V. The device's summing nodes then sit 0.74 mV apart, while they were together in track, and CH carries that to the class-AB gates, which move the held current by the stage's coupling (about 84 pA/mV at 4 nA).

Fix: S1 and S3 are each four transmission gates in parallel, and the error fell to about 0.6% at tt. The same mechanism makes the switches' resistance at slow_cold, 1.4 V, the limit for the function row there. A lower VCM_SUM, which leaves the switches more gate drive, is the next step.
