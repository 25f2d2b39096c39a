# vouris_gm2 layout

The class-AB transconductor, CMFB2, the gate reference for CMFB1 and the hold capacitors of vouris_gm2 are drawn by layout/vouris_gm2.py as one flat gdstk cell, build/gds/vouris_gm2.gds. The script keeps the W, L and unit count of every device in its DEVICES table and the hold capacitors in CAPACITORS, so a size change is a one-line edit there. `make layout` writes the GDS, and `make test` judges it with `signoff run signoff/vouris_gm2.toml`. The plot in doc/vouris_gm2_layout.png is made from the GDS by layout/plot_layout.py.

![vouris_gm2](vouris_gm2_layout.png)

## Floorplan

The cell is two device rows with a met2 bus between them and the hold array in a gap of the top row.

- The bottom row holds the gate reference (XMRA, XMR3), the two half-cells of the class-AB stage around a common axis, and the CMFB2 sinks, pairs and tails (XMCN, XMCS, XMCR, XMCT).
- The top row holds XMRP, the follower sources and push mirrors centred on the same axis, the hold array and the CMFB2 push devices (XMCD, XMCP).
- Every run of groups of one kind has its own implant, tap strip and, for pfets, n-well, so wells and substrate are tied inside the block.
- Every port is a met2 track with a pin (69/16) and a label (69/5) at its left end.

The cell is 127.7 um by 75.1 um, 9,584 um² (the bounding box that signoff reports as vouris_gm2.area_um2), against 17,409 um² for the former row layout. The narrower current bounds (2.2 um instead of 4 um) and the shorter follower feedback devices (0.6 um instead of 2 um) of the hand-over revision took 2.8 um off its width.

## Class-AB core

Each half-cell holds its own flipped follower beside its own output devices, so d and a stay inside the half. Left to right, the p half is XML_p, a chain XMOA_p, XMF3_p, XMF3_p, then XMFF_p, then a chain XMF3_p, XMF3_p, XMOB_p, and a dummy on the axis side. The n half is its mirror image, devices included.

- A chain is one diffusion whose fingers share their source and drain contacts. d_p then has two diffusion contacts instead of four, both next to the gate of XMFF_p between the chains.
- The two XMF3 fingers of a chain are tied by a poly bar on the far side of the diffusion and carry one gate contact, which keeps three xg lines out of the bus.
- The contacts on d and the gate of XMFF are joined by met1 at the pad row, and one li line takes d to a 3.3 um track in the lowest bus slot. The drain line of XMPF comes down onto that track.
- a and l never enter the bus. Their contacts drop to met1 straps on the far side of the half-cell, at 1.3 um and 1.9 um from the row edge.
- Past its endcap every lying gate narrows to a 0.4 um neck up to its contact, which keeps the gate of XMFF from loading d with poly. XMFF is 0.6 um long, the shortest gate that the contact line beside it allows.
- XMPF_p, XMPM_n, XMPD_n, XMPD_p, XMPM_p and XMPF_n form one group centred on the axis, so each XMPF sits over its own follower and each mirror over the XMOB that drives it.

The differential output of a half depends on the sum of its XMOA and XMOB currents against its own follower. XMOA and XMOB sit at the two ends of the half, symmetric about the follower units, so a linear threshold gradient along the row cancels in that sum to first order.

We gave up common-centroid placement between the p and n halves to keep d and a short.

- The follower units of the two halves are no longer interleaved. Their thresholds do not enter the differential output, because each output device is referred to its own follower.
- XMPF_p and XMPF_n, which set the two follower currents against each other, are 17.2 um apart and mirrored about the axis instead of adjacent.
- Each push mirror has its diode beside its copy. The former ABBA group placed XMPD_p three units from XMPM_p.
- XMFF_p and XMFF_n are 26.8 um apart and XML_p and XML_n 52 um. Each carries the current of its own side only.

## Long devices

XMCN, XMCP, XMCD, XMCT and XMRP have L of 8 um to 20 um and a source on a rail. They are drawn standing, with the gate across the diffusion along the row, the drain at the near end and the source at the far end tied straight into the tap strip. The gate contact sits on a poly strip beside the diffusion. Lying down, these groups made the rows over 200 um long and the summing nodes as long with them. Their groups keep the former ABBA orders and dummies.

## Bus

Lines from the bottom row rise on li and lines from the top row and the array come down on met4. By the capacitance tables of the kit's Magic technology file, a li line crossing a met2 track adds about 31 aF and a met4 line about 48 aF, against 74 aF for met1 and 88 aF for met3. Neighbouring pads of one net in a row are joined at the pad row and share one line. Nets that do not overlap in x share a slot end to end.

| Slot | Nets |
|---|---|
| 0 | ar, d_p, d_n, tc_p |
| 1 | vrefg, tc_n (empty over the core) |
| 2 | vss |
| 3 | xg_p, x_p |
| 4 | vdd |
| 5 | xg_n, x_n, cm2o |
| 6 | vbn |
| 7 | sum_p |
| 8 | vss |
| 9 | sum_n |
| 10 | vbf, cm2i |
| 11 | dm_n, dm_p, vcm |

The script refuses a slot order in which a p-half net and an n-half net among d, a, l, xg, x and sum run in neighbouring slots, or in which d or a runs beside x, xg or sum. The vss and vdd tracks run the whole bus and are tied at both ends.

## Hold array

The eight CH units (cap_mim_m3_1, 5.95 um) and XCM2 (5 um) form a 3 by 3 core inside a ring of 16 dummy units of the CH size.

| | left | centre | right |
|---|---|---|---|
| top | CH_p | CH_n | CH_p |
| middle | CH_n | XCM2 | CH_n |
| bottom | CH_p | CH_n | CH_p |

- The p units take the corners and the n units the edges, so both halves have their centroid on XCM2 in the centre.
- The dummies share one met3 frame on vss as their bottom plate, and each dummy's top plate drops onto that frame through via3 outside its capm, so both plates are on vss.
- The pitch is 8.55 um. Magic's capm.11 allows 7.9 um, which left 0.6 fF between x_p and x_n.
- Each unit leaves through the channel on one side. Its top plate goes down on met4 from three via3 at that edge, and a summing-node bottom plate goes down on met2 along the channel centre from a via2 below its capm. x_p and sum_p use the two outer channels, x_n and sum_n the two inner ones, and no lane runs under or over a unit of the other half.
- XCM2 shares an inner channel with x_n for cm2i, and its vdd bottom plate takes a lane under its own column.
- The frame is slotted under the channels, so the lanes leaving the array do not run over it. A strip along its outer edge holds it together.

High-Precision, Class-AB Current-Mode Subthreshold CMOS Sample and Hold Circuit (Sawigun and Serdijn), Section VI, asks for dummies and common-centroid placement and notes that the parasitic capacitance they add at x and at the summing nodes is absorbed by the Miller capacitors. The extracted figures below are what the channel has to absorb.

## Results

All figures below are from runs on 2026-12-22, with the extracted vouris_gm2 unless the column says schematic. `signoff run signoff/vouris_gm2.toml -j 2` ended in SIGNOFF PASS (report in build/signoff/vouris_gm2).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, netgen | 47 devices and 14 ports match |
| Extraction, capacitance only | 261.2 fF of wiring (vouris_gm2.wiring_fF), 413.1 fF before |
| gm2_common_mode, at most 2 % | tt 1.31 %, slow_cold 1.32 %, fast_hot 1.25 % |
| Planted fault layout_ch_via_missing | caught by LVS |

Wiring capacitance of the sensitive nets, summed over every extracted coupling of the net in build/extracted/vouris_gm2.spice after `signoff extract signoff/vouris_gm2.toml`. The former layout is the row layout of the same cell, extracted the same way.

| Net | Former layout | This layout |
|---|---|---|
| d_p | 18.2 fF | 3.6 fF |
| d_n | 21.2 fF | 3.6 fF |
| a_p | 21.9 fF | 2.4 fF |
| a_n | 22.0 fF | 2.4 fF |
| x_p | 14.2 fF | 15.0 fF |
| x_n | 12.2 fF | 12.4 fF |
| xg_p | 19.7 fF | 12.3 fF |
| xg_n | 19.3 fF | 12.9 fF |
| sum_p | 49.8 fF | 40.8 fF |
| sum_n | 48.5 fF | 35.5 fF |
| Largest coupling between a p and an n net among d, a, xg and x | 5.7 fF (a_p to d_n) | 0.33 fF (x_p to x_n) |

Most of the xg wiring is to vss and vdd. In the loaded testbench xg is driven by the probe, so only its couplings to d, a, dm and sum act on the loop, and these are 0.31 fF or less each. sum_p is longer than sum_n because its XMOA sits at the far end of the p half from the array.

Loop margin of a tracking cell while the cell before it holds 4 nA, from `signoff sim signoff/vouris.toml loaded --corner CORNER -j 1`. The table gives the +4 nA and -4 nA margins of loaded_1.dat and loaded_2.dat, and the testbench's own figure pm_loaded_deg is the lower of the two (58.77 deg at tt, 52.88 deg at slow_cold). The function figures are from `signoff sim signoff/vouris.toml function --corner tt -j 1`. The schematic columns add `--schematic`, and the former layout was simulated from its own GDS. All runs of the table used the same design files.

| Figure | Schematic | Former layout | This layout |
|---|---|---|---|
| Loaded margin at 4 nA, tt | 63.8 and 63.8 deg (schem_tt) | 48.4 and 48.9 deg (before_loaded_tt) | 59.0 and 58.8 deg (loaded_tt) |
| Loaded margin at 4 nA, slow_cold | 58.6 and 58.6 deg (schem_slow_cold) | 41.4 and 41.4 deg (before_loaded_slow_cold) | 52.9 and 53.0 deg (loaded_slow_cold) |
| Loaded margin at 7 nA, tt | 44.2 and 44.2 deg | 25.8 and 25.5 deg | 37.2 and 37.3 deg |
| Function error_pct, tt | 0.96 % (schem_function_tt) | 4.04 % (before_function_tt) | 0.97 % (function_tt) |
| Function load_overshoot_pct, tt | 1.9 % | 22.3 % | 5.7 % |

At tt the extracted cell is 4.8 deg and 5.0 deg below the schematic. Deleting the capacitors on d_p and d_n (7.3 fF) from the netlist of loaded_tt and rerunning its deck raises the margin by 2.5 deg, and deleting every extracted capacitor gives 64.1 deg. That is above the schematic because the shared chain contacts give the follower drains less junction area than the schematic's separate units.

## gm2_common_mode row

benches/gm2_transfer.spice feeds the block from vouris_bias at trim code 4 and drives the tied class-AB gates and plates from testbench sources. The summing nodes are held at VCM_SUM from the operating point through ammeters, and cm2o is fed back to cm2i as the sampling switch does in track. The testbench finds the differential gate voltage that gives 4 nA of differential output, at a gate common mode equal to vrefg, and then steps the common mode up and down at that differential voltage. The row takes the worse of the two 50 mV steps.

The same testbench prints the 100 mV steps as cm_error_100mv_pct. They give 2.56 % to 2.65 % at the three corners, on the schematic as well as the extracted cell, so a 2 % limit at 100 mV is not met by the circuit as designed. In this testbench the drain-source voltage of the output devices changes by the full step, while the follower units that set their current keep theirs, so the drain dependence of the output current at L = 2 um is the probable cause.

## Planted fault

tests/faults/layout_ch_via_missing.patch leaves out the top-plate via3 of the lower-left CH_p unit. Its top plate then floats, and LVS reports an extra cap_mim_m3_1 on sum_p with an unconnected top plate.
