* Vouris current-mode sample-and-hold channel

* OPEN CHANNEL
* The channel with its two loops brought out: the class-AB gates (xg) apart from the hold plates (x),
* and the CMFB2 amplifier output apart from its sampling switch. Loop-gain testbenches probe these pins,
* and set the held CMFB2 control (cm2h) of a holding cell.
.subckt vouris_open vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0 x_p x_n xg_p xg_n cm1o cm1i cm2o cm2s cm2h
xbias vdd vss trim0 trim1 trim2 vbn vbp vcp vbf vcm vouris_bias
xphases clk s1 s1b s1d s1db s2 s2b s3 s3b s4 s4b vdd vss vouris_phases
xgm1 vdd vss sum_p sum_n g_p g_n vbn vbp vcp vrefg cm1o cm1i s4 s4b vouris_gm1
xgm2 vdd vss xg_p xg_n xc_p xc_n sum_p sum_n vbf vbn vcm vrefg cm2o cm2h vouris_gm2

* PLATE RESISTORS
* In series with each hold capacitor, between the plate node and the capacitor's top plate. They place a
* left-half-plane zero near 1/(CH (RZ - 1/gm1)), which keeps the next cell's loop damped while the cell
* before it holds up to the current bound. No direct current flows in them, so the held value is that of
* the plates once S2 has opened and x and the top plate have shared their charge (RZ Cx, about 0.2 us).
XRZ_p x_p xc_p vss sky130_fd_pr__res_xhigh_po_0p35 l=411 ; 3 Mohm; 2.5 Mohm left 44.6 degrees at 13 nA held at fast_hot, extracted
XRZ_n x_n xc_n vss sky130_fd_pr__res_xhigh_po_0p35 l=411

* PLATE RESISTOR CLAMP
* The kit's xhigh_po body turns negative some kilovolts across it, and a Newton step can park the top
* plate on that branch, which nothing else ties to a junction. A small junction from vss to each top plate
* bounds it to the normal solution. In operation it is reverse-biased by the plate voltage.
XDZ_p vss xc_p sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XDZ_n vss xc_n sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8

* SAMPLING SWITCHES
* S1 and S3 are four low-threshold gates each, because a held cell's current flows through its own S3
* and the next cell's S1, and their resistance moves its summing node and so its held current. S2, S4
* and S1d keep the standard gate, whose smaller channel charge sets the hold step on the plates.
xs1_p1 in_p sum_p s1 s1b vdd vss vouris_switch_lvt
xs1_p2 in_p sum_p s1 s1b vdd vss vouris_switch_lvt
xs1_p3 in_p sum_p s1 s1b vdd vss vouris_switch_lvt
xs1_p4 in_p sum_p s1 s1b vdd vss vouris_switch_lvt
xs1_n1 in_n sum_n s1 s1b vdd vss vouris_switch_lvt
xs1_n2 in_n sum_n s1 s1b vdd vss vouris_switch_lvt
xs1_n3 in_n sum_n s1 s1b vdd vss vouris_switch_lvt
xs1_n4 in_n sum_n s1 s1b vdd vss vouris_switch_lvt
xs1d_p in_p vcm s1d s1db vdd vss vouris_switch
xs1d_n in_n vcm s1d s1db vdd vss vouris_switch
xs2_p g_p x_p s2 s2b vdd vss vouris_switch
xs2_n g_n x_n s2 s2b vdd vss vouris_switch
xs2_c cm2s cm2h s2 s2b vdd vss vouris_switch
xs3_p1 sum_p out_p s3 s3b vdd vss vouris_switch_lvt
xs3_p2 sum_p out_p s3 s3b vdd vss vouris_switch_lvt
xs3_p3 sum_p out_p s3 s3b vdd vss vouris_switch_lvt
xs3_p4 sum_p out_p s3 s3b vdd vss vouris_switch_lvt
xs3_n1 sum_n out_n s3 s3b vdd vss vouris_switch_lvt
xs3_n2 sum_n out_n s3 s3b vdd vss vouris_switch_lvt
xs3_n3 sum_n out_n s3 s3b vdd vss vouris_switch_lvt
xs3_n4 sum_n out_n s3 s3b vdd vss vouris_switch_lvt
xs4 g_p g_n s4 s4b vdd vss vouris_switch

* WIRE LOAD ESTIMATES
Cw_sum_p sum_p vss 5f
Cw_sum_n sum_n vss 5f
Cw_in_p in_p vss 3f
Cw_in_n in_n vss 3f
Cw_out_p out_p vss 3f
Cw_out_n out_n vss 3f
Cw_x_p x_p vss 2f
Cw_x_n x_n vss 2f
.ends vouris_open

* CHANNEL
.subckt vouris vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0
xcore vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0 x_p x_n x_p x_n cm1 cm1 cm2 cm2 cm2h vouris_open
.ends vouris
