* Weak-inversion class-AB transconductor, CMFB2 and hold capacitors
.subckt vouris_gm2 vdd vss xg_p xg_n x_p x_n sum_p sum_n vbf vbn vcm vrefg cm2o cm2i

* FLIPPED FOLLOWERS
* Each follower holds its source node a at xg - Vgs(IF), so an output device whose gate is the
* other input and whose source is a carries IF/4 * exp(kappa*(xg_other - xg)/UT). The two sides then
* give I0*(exp(u) - exp(-u)) with I0*I0 fixed, independent of the input common mode.
XMPF_p d_p vbf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IF = IB2 from the trim mirror
XMPF_n d_n vbf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3_p1 d_p xg_p a_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; follower, four units of the output device
XMF3_p2 d_p xg_p a_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF3_p3 d_p xg_p a_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF3_p4 d_p xg_p a_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF3_n1 d_n xg_n a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF3_n2 d_n xg_n a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF3_n3 d_n xg_n a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF3_n4 d_n xg_n a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFF_p a_p d_p l_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; short, because its gate loads d, the follower loop's slow node; 0.6 is the shortest gate that the layout's contact line allows
XMFF_n a_n d_n l_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CURRENT BOUND
* Each feedback device sinks the follower current and both output devices of its side through a
* source on vbn. Without the bound a cell that holds far beyond full scale loads the next cell with a
* negative conductance larger than gm1, and the two cells latch at hundreds of nanoamps. Below the bound
* the class-AB gm rises with the held current, and the loaded loop of the next cell must stay damped up
* to it, so the bound sits at about 2.5 times full scale at slow_cold.
XML_p l_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; held current bounded near 10.6, 13.2 and 17.5 nA at slow_cold, tt and fast_hot
XML_n l_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98

* OUTPUT DEVICES
XMOA_p sum_p xg_n a_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pull from sum_p, I0 = IF/4
XMOB_p dm_n xg_n a_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; copy, pushed into sum_n
XMOA_n sum_n xg_p a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOB_n dm_p xg_p a_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PUSH MIRRORS
XMPD_p dm_p dm_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; L=2 keeps the pole above 1 MHz at 2 nA and DIBL low
XMPM_p sum_p dm_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD_n dm_n dm_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPM_n sum_n dm_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD CAPACITORS
* Top plate on x keeps Cx small. Four units a side for the common-centroid array give 0.3 pF, which
* holds the crossover at 4 nA near 55 kHz, below the parasitic poles of gm1 and the followers.
XCH_p1 x_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCH_p2 x_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCH_p3 x_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCH_p4 x_p sum_p sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCH_n1 x_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCH_n2 x_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCH_n3 x_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
XCH_n4 x_n sum_n sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95

* CMFB2
* Senses the summing nodes against vcm and trims a small push current. cm2o is sampled onto cm2i
* by a switch in the top, so a holding cell leaves the common mode of a shared node to the tracking one.
XMCT_p tc_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail 2.5 nA, unit width keeps the ratio
XMCT_n tc_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCS_p vdd sum_p tc_p vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCR_p cm2o vcm tc_p vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCS_n vdd sum_n tc_n vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCR_n cm2o vcm tc_n vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD1 cm2o cm2o vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two copies of XMCP, so the push is half the diode current at every corner
XMCD2 cm2o cm2o vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP_p sum_p cm2i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of the two tails at balance, range 0 to 2.5 nA
XMCP_n sum_n cm2i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN_p sum_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fixed 1 nA sink, inside the 0 to 2.5 nA of the push
XMCN_n sum_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2 cm2i vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; holds the push current through the hold phase

* GATE REFERENCE FOR CMFB1
* Replica of the follower at its own current density on a wide diode, which sets a near 0.2 V.
XMRP vrefg vbf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IF/2
XMR3_1 vrefg vrefg ar vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; two follower units at half the current
XMR3_2 vrefg vrefg ar vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRA ar ar vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends vouris_gm2
