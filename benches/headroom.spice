Vouris headroom: drain-source and saturation voltages of the signal path through the step pattern
.include design/vouris.spice
.param code=4 delta=0 ifs=4n
.include benches/fixture.spice

* CLOCKS
* The device tracks while clk is high, from 50 us in each 100 us period.
vclk clk_src 0 pulse(0 {vdd} 50u 20n 20n 50u 100u)
vclkl clkl_src 0 pulse({vdd} 0 50u 20n 20n 50u 100u)

* INPUT
* Three idle periods for start-up, then 0, +4 and -4 nA, each set during the hold before its track.
.param i1={ifs/2} i2={-ifs/2}
iin_p vsrc in_p pwl(0 0 405u 0 406u {i1} 505u {i1} 506u {i2})
iin_n in_n vsrc pwl(0 0 405u 0 406u {i1} 505u {i1} 506u {i2})

xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris

* CORNER TEMPERATURE
btemperature temperature 0 v=temper

.option method=gear
.control
set num_threads=1

* One unit stands for each group of parallel units, which share all four nets.

* VOURIS_GM1, SCHEMATIC
* input pair, tail and folding sources
save @m.xdut.xcore.xgm1.xmi_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm1.xmi_p.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm1.xmi_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm1.xmi_n.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm1.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm1.xms_p1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm1.xms_p1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xgm1.xms_n1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm1.xms_n1.msky130_fd_pr__pfet_01v8[vdsat]
* cascodes and output sinks
save @m.xdut.xcore.xgm1.xmc_p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xgm1.xmc_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xgm1.xmc_n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xgm1.xmc_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xgm1.xmck_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xgm1.xmck_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xgm1.xmck_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xgm1.xmck_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xgm1.xmk_p1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm1.xmk_p1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm1.xmk_n1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm1.xmk_n1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm1.xmq_p1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm1.xmq_p1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm1.xmq_n1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm1.xmq_n1.msky130_fd_pr__nfet_01v8[vdsat]

* VOURIS_GM2, EXTRACTED
* The extraction in Magic numbers the devices, so these names follow build/gds/vouris_gm2.gds as
* drawn by layout/vouris_gm2.py. tools/headroom.py checks each one against its schematic device in
* the run's netlist and stops if the layout has renumbered them.
* follower sources, followers and feedback (XMPF, XMF3, XMFF)
save @m.xdut.xcore.xgm2.x40.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm2.x40.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x42.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm2.x42.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x44.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x44.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x18.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x18.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x30.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x30.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x7.msky130_fd_pr__nfet_01v8[vdsat]
* current bounds (XML)
save @m.xdut.xcore.xgm2.x54.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x54.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x52.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x52.msky130_fd_pr__nfet_01v8[vdsat]
* output devices and their copies (XMOA, XMOB)
save @m.xdut.xcore.xgm2.x17.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x17.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x46.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x46.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x72.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x72.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x24.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x24.msky130_fd_pr__nfet_01v8[vdsat]
* push diodes and mirrors (XMPD, XMPM)
save @m.xdut.xcore.xgm2.x41.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm2.x41.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x35.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm2.x35.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x10.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm2.x10.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x76.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm2.x76.msky130_fd_pr__pfet_01v8[vdsat]
* CMFB2 tails, pair and load (XMCT, XMCS, XMCR, XMCD)
save @m.xdut.xcore.xgm2.x9.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x9.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x25.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x25.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x47.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x47.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x66.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x66.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x15.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x15.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm2.x5.msky130_fd_pr__pfet_01v8[vdsat]
* CMFB2 push and sink (XMCP, XMCN)
save @m.xdut.xcore.xgm2.x4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm2.x4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x71.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgm2.x71.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x67.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x67.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xgm2.x8.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xgm2.x8.msky130_fd_pr__nfet_01v8[vdsat]

* HELD CURRENT AND TEMPERATURE
save i(vm_p) i(vm_n) v(temperature)

* The record starts at 398 us, 1 us before the first instant of the table (399, 425, 499, 525, 599
* and 625 us), to keep it small.
tran 0.2u 626u 398u uic
set wr_singlescale
set wr_vecnames
wrdata headroom.dat all
let corner_temperature = v(temperature)[0]
echo "temperature_c = $&corner_temperature"
.endc
.end
