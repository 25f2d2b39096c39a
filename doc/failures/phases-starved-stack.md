# Phase generator slowed by a starving stack on the rail side

The first phase generator slowed each gate with a long nfet stack (two devices of W=0.42 L=20, gate at vdd) between its pull-down and vss. At rest the stack channel is fully inverted, so its drain carries tens of fF. When the logic nfet turned on, the 8 fF output shared its charge with that channel and fell from 1.6 V to 0.43 V within 1 ns (tt, step input), so the gate delay stayed near 0.35 ns however long the stack was. A W=0.42 device needs about 40 um of length to hold the current near 1 uA, and its channel then stores more charge than the load. On the output side the same channel would be charged from the supply on every cycle.

Fix: the delays come from sky130_fd_pr__res_xhigh_po_0p35 resistors of about 3.8 MOhm on three inner nodes, each adding about 16 fF of parasitic capacitance instead of a channel.
