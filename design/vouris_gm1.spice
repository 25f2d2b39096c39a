* Folded-cascode first stage and CMFB1
.subckt vouris_gm1 vdd vss sum_p sum_n g_p g_n vbn vbp vcp vrefg cm1o cm1i s4 s4b

* INPUT PAIR
XMI_p f_p sum_p t vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 50 nA near weak inversion for about 1.4 uS, which damps the loop with a holding cell before it, 64 um2 for offset
XMI_n f_n sum_n t vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The tail is repeated unit devices of the bias block's own size, because sky130 width bins make
* a single wide device mirror several times off ratio.
XMT1 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 units, 100 nA
XMT2 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT8 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT9 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT10 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT11 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT12 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT13 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT14 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT15 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT16 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT17 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT18 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT19 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT20 t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLDED CASCODE
* The folding sources mirror a local diode fed from vbn, so the fold tracks the tail within this cell.
* Mirrored from vbp, a few millivolts between the bias block's own mirrors could leave the fold below
* the tail, and the cell railed g low and latched with its neighbour. The feed is seven strings of four
* tail units in series: about the current of two units with fourteen times their area, because the
* output branch is the small difference of the fold and the tail, and two single feed units moved it
* by 2 nA rms, which left g railed in some draws (failure note on the gm1 output window).
XMSR_a1 fd_a1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit; a string of four carries about 0.3 of a unit, 9.9 nA in all at tt
XMSR_a2 fd_a2 vbn fd_a1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_a3 fd_a3 vbn fd_a2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_a4 vfold vbn fd_a3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_b1 fd_b1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_b2 fd_b2 vbn fd_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_b3 fd_b3 vbn fd_b2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_b4 vfold vbn fd_b3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_c1 fd_c1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_c2 fd_c2 vbn fd_c1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_c3 fd_c3 vbn fd_c2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_c4 vfold vbn fd_c3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_d1 fd_d1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_d2 fd_d2 vbn fd_d1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_d3 fd_d3 vbn fd_d2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_d4 vfold vbn fd_d3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_e1 fd_e1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_e2 fd_e2 vbn fd_e1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_e3 fd_e3 vbn fd_e2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_e4 vfold vbn fd_e3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_f1 fd_f1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_f2 fd_f2 vbn fd_f1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_f3 fd_f3 vbn fd_f2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_f4 vfold vbn fd_f3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_g1 fd_g1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_g2 fd_g2 vbn fd_g1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_g3 fd_g3 vbn fd_g2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR_g4 vfold vbn fd_g3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD1 vfold vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two folding units
XMSD2 vfold vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The folding gates follow vdd up the supply ramp, and 10 nA alone took 150 us to pull them down.
* While the fold is off f sits near t, and these diodes drain vfold into the tail until the fold
* lifts f above vfold, which turns them off.
XMSK_p vfold vfold f_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off in operation, f stays 0.25 V or more above vfold
XMSK_n vfold vfold f_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS_p1 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 12 units, 60 nA; 40 um2 each, because the fold was the largest share of the held offset
XMS_p2 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p3 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p4 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p5 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p6 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p7 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p8 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p9 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p10 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p11 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_p12 f_p vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n1 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n2 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n3 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n4 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n5 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n6 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n7 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n8 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n9 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n10 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n11 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS_n12 f_n vfold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC_p g_p vcp f_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low threshold, so the long folding sources keep 0.45 V at slow_cold and stay saturated
XMC_n g_n vcp f_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The sinks sit under a cascode whose gate is the CMFB1 reference, because their output conductance
* set gm1's DC gain near 600: the summing nodes of the held cell and of the next cell then moved by
* about 0.3 mV between track and hold at 4 nA, a held gain error of about 0.8 % without mismatch.
XMCK_p g_p vrefg gk_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold and wide, so the sinks keep about 0.2 V at fast_hot with g at vrefg
XMCK_n g_n vrefg gk_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK_p1 gk_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two units, a fixed 3.5 nA of the 11.3 nA output branch at tt; L=15 sets the branch midway in the CMFB1 sinks' range at slow_cold
XMK_p2 gk_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK_n1 gk_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK_n2 gk_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ_p1 gk_p cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; CMFB1 share, about 8 nA in eight diode units; L=4 halves the threshold spread of L=1, which was a fifth of the held offset
XMQ_p2 gk_p cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_p3 gk_p cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_p4 gk_p cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_p5 gk_p cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_p6 gk_p cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_p7 gk_p cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_p8 gk_p cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_n1 gk_n cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_n2 gk_n cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_n3 gk_n cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_n4 gk_n cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_n5 gk_n cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_n6 gk_n cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_n7 gk_n cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQ_n8 gk_n cm1i vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CMFB1
* Low-threshold pfet pairs, because g sits near 0.65 V and a standard pfet leaves the tails no room at 1.4 V.
* The 2 nA diode and the sixteen sink gates put a pole near 50 kHz on cm1o. In hold, with the hold
* capacitor off g, the crossover rises above it (about 230 kHz at tt), so XCF carries g's common mode
* straight onto cm1o in hold. XSF leaves XCF floating in track, because capacitance on g in track
* worsens the hold that follows an overload track.
XMUT_p u_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 nA tail
XMUT_n u_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUS_p vss g_p u_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUR_p cm1o vrefg u_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUS_n vss g_n u_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUR_n cm1o vrefg u_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUD1 cm1o cm1o vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2 nA in two units, the length of the sinks it mirrors into
XMUD2 cm1o cm1o vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCF_p g_p cf_p sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; 15 fF, about 65 degrees in hold; 10 fF left 43 over mismatch once the sinks were cascoded
XCF_n g_n cf_n sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 ; bottom plates on cf, off the signal path
XSF_p cf_p cm1o s4 s4b vdd vss vouris_switch
XSF_n cf_n cm1o s4 s4b vdd vss vouris_switch

* WIRE LOAD ESTIMATES
Cw_g_p g_p vss 2f
Cw_g_n g_n vss 2f
Cw_f_p f_p vss 2f
Cw_f_n f_n vss 2f
Cw_cm1o cm1o vss 2f
.ends vouris_gm1
