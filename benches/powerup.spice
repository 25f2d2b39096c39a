Vouris power-up with signal: the 4 nA, 1 kHz sine present from the start of the supply ramp
.include design/vouris.spice
.param code=4 delta=0 amplitude=4n frequency=1k
.include benches/fixture.spice

* CLOCKS
vclk clk_src 0 pulse(0 {vdd} 50u 20n 20n 50u 100u)
vclkl clkl_src 0 pulse({vdd} 0 50u 20n 20n 50u 100u)

* INPUT
* The sine runs from time zero, through the supply ramp and the start of the bias. The samples of
* the second millisecond are compared with those of the third.
bphase phase 0 v={2*pi*frequency}*time
biin_p vsrc in_p i={amplitude/2}*sin(v(phase))
biin_n in_n vsrc i={amplitude/2}*sin(v(phase))

xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris

.option method=gear
.control
set num_threads=1
save v(clk) i(vm_p) i(vm_n) v(phase)
tran 0.2u 3.06m uic
let held = i(vm_p)-i(vm_n)
wrdata powerup.dat v(clk) held v(phase)
.endc
.end
