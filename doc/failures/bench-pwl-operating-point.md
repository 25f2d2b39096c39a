# Loop-gain runs found the channel unpowered

The first trim and CMFB runs computed their AC operating point with the supply, clock and input taken at their PWL value at time zero, so the channel was unpowered and the loop gain read zero. Sources that start a transient from a ramp now carry a `dc` value for the operating point, and the trim schedule opens in track with the held current of the loop-gain run as its first input point.
