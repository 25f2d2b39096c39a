# A shorter gm1 tail saved no supply current

To pay for the wider trim range, one of gm1's twenty tail units was taken out. The quiescent current at tt and code 7 read 179.8 nA against 177.9 nA before the trim change, not the 5 nA less that was expected. In the folded cascode the supply current is that of the folding sources, which a local diode fixes at 60 nA a side; the tail only divides it between the input pair and the output branch, and the CMFB1 sinks took the difference.

Fix: the tail keeps its twenty units. The common-mode reference runs from one 5 nA unit with its diodes at half width, which keeps VCM_SUM and saves 5 nA (174.4 nA at tt, code 7, on the schematic). Halving the folding diode, which would also have saved 5 nA, was tried in the same run as the first trim law and was not isolated, so it was not kept.
