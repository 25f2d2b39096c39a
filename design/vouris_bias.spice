.subckt vouris_bias vdd vss trim0 trim1 trim2 vbn vbp vcp vbf vcm

* BETA MULTIPLIER
* XMN1 and XMP1 are unit devices, so their gates serve as the vbn and vbp outputs.
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit nfet, long L for low DIBL
XMN2A vbp vbn res_top vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; K = 8 as unit copies, W scales poorly in weak inversion in this kit
XMN2B vbp vbn res_top vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2C vbp vbn res_top vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2D vbp vbn res_top vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2E vbp vbn res_top vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2F vbp vbn res_top vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2G vbp vbn res_top vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2H vbp vbn res_top vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit pfet
XMP2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1:1 mirror into XMN1
XCR res_top vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, a pole near 0.7 MHz, slows the resistor node in long transients
XR1 res_top vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1904 ; one 1904 um body at 0.35 um, 13.9 Mohm for 5 nA, with no inner nodes to run away

* START-UP
* XCSU holds su near vdd through the supply ramp, so XSU pulls current out of vbp until the core
* runs and XSN, a unit copy of the core current, discharges su. Nothing flows once su is low.
XSU vbp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; microamps at full gate drive, starts the core within tens of us
XSN su vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
XCSU su vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, about ten times the rest of su, still 7 pA of coupling on a 10 ms ramp

* CASCODE GATE
* One long diode at a current density forty times the cascode's gives the current source under the
* cascode about 0.15 V. A single device keeps the node small, so vcp settles within tens of
* microseconds of the supply ramp at slow_cold; a long stack took milliseconds.
XNC vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 5 nA from vbn
XPC vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; W=0.5, because W=0.42 at L=20 fails the model's parameter check at ss

* COMMON-MODE REFERENCE
XPM1 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit, 5 nA, which pays for the wider trim range at code 7
XNM2 vcm vcm vcm_mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low threshold, so vcm sits about 0.1 V under two Vgs and the switches keep gate drive at 1.4 V; half width at half current keeps vcm
XNM1 vcm_mid vcm_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, small enough to recover from a 10 mV step in 20 us

* TRIM
* One unit nfet (W=0.5 L=2) carries 0.125 nA. The base branch is two units and the trim bits add two, three
* and six, so codes 0 to 7 give 2, 4, 5, 7, 8, 10, 11 and 13 units. Code 4 stays at the nominal eight
* units. The steps are not uniform, because a binary code that keeps code 4 at eight units and code 1 at
* the old code 0's four can reach no more than 13 units at code 7, which slow_cold needs with the plate
* resistors.
XPT1 trim_tap1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W=1 stack of L = 30 um, 1 nA from vbp
XPT2 trim_tap2 vbp trim_tap1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT3 trim_tap3 vbp trim_tap2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT4 trim_tap4 vbp trim_tap3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT5 trim_tap5 vbp trim_tap4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT6 trim_tap6 vbp trim_tap5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT7 trim_tap7 vbp trim_tap6 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT8 trim_ref vbp trim_tap7 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short last piece sets 1.0 nA at code 4
XNR1 trim_ref trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; eight units, diode at 1 nA; small units so the diode node charges within 100 us at slow_cold
XNR2 trim_ref trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR3 trim_ref trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR4 trim_ref trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR5 trim_ref trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR6 trim_ref trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR7 trim_ref trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR8 trim_ref trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB1 vbf trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; base, two units
XNB2 vbf trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN0A bit0 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; bit 0, two units
XN0B bit0 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1A bit1 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; bit 1, three units
XN1B bit1 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1C bit1 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2A bit2 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; bit 2, six units
XN2B bit2 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2C bit2 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2D bit2 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2E bit2 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2F bit2 trim_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS0 vbf trim0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch on the drain side, off leakage far below a unit
XS1 vbf trim1 bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 vbf trim2 bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPF vbf vbf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit pfet diode, so vbf is the consumer's gate voltage

.ends vouris_bias
