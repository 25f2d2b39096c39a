# Bias block (vouris_bias)

The bias is a beta multiplier in weak inversion. Eight unit nfets (W=1 L=4) with 13.9 Mohm of res_xhigh_po_0p35 (one 1904 um body, with 50 fF on its top node) under their sources set the current against one unit diode, so the core carries about 68 mV / 13.9 Mohm = 4.9 nA in each branch at tt. The unit diodes of the core are the vbn and vbp outputs themselves, which saves two mirror branches. Every current ratio is built from repeated unit devices, because in this kit's models the weak-inversion current is far from proportional to W (see the failure note on width scaling).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.8 V |
| trim0, trim1, trim2 | input | static code, 4*trim2 + 2*trim1 + trim0, at vdd or vss levels |
| vbn | output | gate of an nfet W=1 L=4 (source at vss) carrying the unit current |
| vbp | output | gate of a pfet W=1 L=4 (source at vdd) carrying the unit current |
| vcp | output | gate of a pfet W=2 L=1 cascode at 5 nA over a vbp current source |
| vbf | output | gate of a pfet W=1 L=4 carrying (4 + code)/8 nA |
| vcm | output | summing-node common mode, a low-threshold nfet Vgs over a standard one, 0.25 pF MIM decoupling |

Every output drives gates only, except vcm, which also sees the switched input pins.

## Circuit

- The cascode gate comes from one pfet diode (W=0.5 L=20) fed with a unit current from vbn. It runs at about forty times the cascode's current density, so its Vsg exceeds the cascode's by about 0.15 V, which is the Vsd left to the current source. A stack of ten long pfets, used first, gave more margin but took milliseconds to settle at slow_cold.
- vcm is a stack of two nfet diodes (W=8 L=1, the upper one low-threshold) fed with 10 nA by two unit pfets. The current is set by the output resistance, not by the level. It sits at 0.80 V at slow_cold, 0.70 V at tt and 0.57 V at fast_hot, so the switches of the current path keep gate drive at 1.4 V.
- The trim mirror takes 1 nA from vbp through a long pfet stack into a diode of eight nfet units (W=0.5 L=2, small so that the node charges quickly). Four units always feed vbf, and the trim bits switch one, two and four more units through drain-side switches.
- The start-up device XSU (W=0.42 L=1) pulls current out of vbp while its gate, node su, is high. A 50 fF MIM capacitor from su to vdd holds su near vdd through the supply ramp, and a unit nfet on vbn discharges it once the core runs, so XSU is off in operation and no static current flows. The first start-up, with its gate on vcp and its source on vcm, started the core hundreds of microseconds after the ramp at slow_cold (see the failure note).

## Results

The table below was made by the block's first version, with the ten-pfet cascode stack, W=1 L=8 trim units, eight resistor segments, two standard vcm diodes and the first start-up. All of these have changed since, and the table has not been remade. The vcm levels above and the start-up times below are from the present block.

Operating points from a scratch characterisation deck (plain ngspice, corners built as signoff builds them). The test devices have their drains at 0.8 V from their source rail. The cascode check uses a W=1 L=4 x5 source at vbp with a W=2 L=1 cascode carrying one unit current. A single W=5 L=4 source gives the same Vsd to within 1 mV.

| Corner | Core nA | vbn nA | vbp nA | vbf nA, code 0 / 4 / 7 | Source Vsd V | vcm V | Supply nA, code 7 |
|---|---|---|---|---|---|---|---|
| tt, 1.6 V, 27 C | 4.92 | 5.14 | 4.87 | 0.511 / 1.014 / 1.390 | 0.256 | 0.815 | 24.6 |
| slow_cold, ss, 1.4 V, 0 C | 3.80 | 3.94 | 3.76 | 0.388 / 0.769 / 1.054 | 0.207 | 0.907 | 18.9 |
| fast_hot, ff, 1.8 V, 70 C | 6.79 | 7.09 | 6.67 | 0.701 / 1.386 / 1.898 | 0.305 | 0.688 | 33.6 |
| ss, 1.4 V, 70 C, passives high | 4.80 | 5.00 | 4.78 | 0.479 / 0.949 / 1.300 | 0.292 | 0.725 | 23.7 |
| ff, 1.8 V, 0 C, passives low | 5.41 | 5.66 | 5.31 | 0.573 / 1.138 / 1.560 | 0.244 | 0.863 | 27.1 |

- Every trim step is within 2% of one eighth of the code-4 current, at every corner listed.
- At tt the core current moves from 4.81 nA at 1.4 V to 5.04 nA at 1.8 V, and vbf at code 4 from 0.97 to 1.05 nA.
- A step of about 10 mV on vcm returns to within 1 mV in 4 to 7 us with the decoupling capacitor alone, and in 12 to 19.5 us with 0.5 pF of input pins attached. The slow corners are the longest.

## Start-up

benches/startup.spice reads the reference current as the voltage across the core resistor, v(xbias.res_top). It first finds the running point with .nodeset, then ramps the supply in 100 us and in 10 ms and prints the later of the two settling times as start_us.

| Corner | start_us (present block, 2026-12-23) |
|---|---|
| tt | 32.1 |
| slow_cold | 55.9 |
| fast_hot | 1.3 |

The figures are from the startup testbench in the whole channel, with vouris_gm2 extracted, in the clean-clone CI run of 2026-12-23. The planted fault (XSU's gate on vss) leaves the core off at tt.
