.subckt vouris_switch_lvt a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, so the gate still conducts at VCM_SUM with 1.4 V at slow_cold
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shortest low-threshold pfet, gate area matched to the nfet
.ends vouris_switch_lvt
