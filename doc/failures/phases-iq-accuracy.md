# Phase generator supply current read high at the default tolerance

With ngspice's default reltol of 1e-3 the phases testbench read 2.82 nA at tt for a sizing that reads 2.48 nA at reltol=1e-5, and the figure did not follow the load: going from 5 to 10 fF on each of the ten outputs added 0.50 nA instead of the 0.80 nA that C V f gives. The integrated supply charge carried an error of about 0.3 nA.

Fix: the testbench sets `.option reltol=1e-5 method=gear`. The figure then agrees within 0.01 nA with runs at reltol=1e-6 and at a 5 ns step limit, the extra 5 fF per output adds 0.80 nA, and a run still takes about 5 s.
