.subckt vouris_switch a b on onb vdd vss length=0.15
XMN a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width for low charge injection
XMP a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to the nfet so the injected charges partly cancel
.ends vouris_switch
