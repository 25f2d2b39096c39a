.subckt vouris_phases clk s1 s1b s1d s1db s2 s2b s3 s3b s4 s4b vdd vss

* INPUT STAGE
XMINN hold clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.5 limits shoot-through on the slow clock edge
XMINP hold clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same
XMHBN holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives four gates
XMHBP holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 for leakage at 70 C

* S2 PAIR
* S2 opens on the hold edge and closes once delay3 falls.
XMS2N s2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, output edge of a few ns
XMS2PC s2up hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cuts the pull-up in hold
XMS2PT s2 delay3 s2up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 trips later on the falling ramp
XMS2BN s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS2BP s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 for leakage at 70 C

* S4 PAIR
* S4 closes once delay1 falls and opens once delay2 rises.
XMS4PC s4up holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; enables the pull-up in hold only
XMS4PT s4 delay1 s4up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 trips later on the falling ramp
XMS4NC s4dn holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; enables the pull-down in track only
XMS4NT s4 delay2 s4dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS4BN s4b s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS4BP s4b s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 for leakage at 70 C

* S1 PAIR
* S1 opens once delay2 falls and closes once delay1 rises.
XMS1BPC s1bup holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; enables the pull-up in hold only
XMS1BPT s1b delay2 s1bup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 trips later on the falling ramp
XMS1BNC s1bdn holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; enables the pull-down in track only
XMS1BNT s1b delay1 s1bdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS1N s1 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS1P s1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 for leakage at 70 C

* S1D AND S3 PAIRS
* Both open on the track edge and close once delay3 rises.
XMS1DBP s1db hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 for leakage at 70 C
XMS1DBNC s1dbdn hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cuts the pull-down in track
XMS1DBNT s1db delay3 s1dbdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS1DN s1d s1db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS1DP s1d s1db vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 for leakage at 70 C
XMS3BP s3b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 for leakage at 70 C
XMS3BNC s3bdn hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cuts the pull-down in track
XMS3BNT s3b delay3 s3bdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS3N s3 s3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS3P s3 s3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 for leakage at 70 C

* DELAY NODES
* Each gap is the time a delay node takes from its driver to the threshold of the next driver.
* The RC sits on an inner node and not on the outputs, because a receiver trips well before vdd/2
* of a slow ramp and would then fire the next event early. Each node serves one gap of each edge.
* ngspice drops the temperature coefficient of the xhigh_po model. The real resistors are about
* 10% lower at 70 C, which shortens the 13.2 ns gap at fast_hot to about 12 ns.
* delay1 falls after S2 opens and rises after S1d and S3 open.
XMD1PC drive1a hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cuts the pull-up in hold
XMD1PA drive1b s1d drive1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMD1PB drive1 s3 drive1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMD1NC drive1c hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cuts the pull-down in track
XMD1NT drive1 s2b drive1c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XRD1 drive1 delay1 vss sky130_fd_pr__res_xhigh_po_0p35 l=520 ; 3.8 MOhm, sets the 10 ns minimum gap at fast_hot
* delay2 falls after S4 closes and rises after S1 closes.
XMD2PC drive2a hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cuts the pull-up in hold
XMD2PT drive2 s1b drive2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMD2NC drive2c hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cuts the pull-down in track
XMD2NT drive2 s4 drive2c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XRD2 drive2 delay2 vss sky130_fd_pr__res_xhigh_po_0p35 l=520 ; 3.8 MOhm, as delay1
* delay3 rises after S1 opens and falls after S4 opens. Those two states never
* overlap, so this driver needs no clock.
XMD3P drive3 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.25 for leakage at 70 C
XMD3N drive3 s4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XRD3 drive3 delay3 vss sky130_fd_pr__res_xhigh_po_0p35 l=520 ; 3.8 MOhm, as delay1
.ends vouris_phases
