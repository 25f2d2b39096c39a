Vouris THD: 4 nA, 1 kHz sine through the channel and its next cell
.include design/vouris.spice
.param code=4 delta=0 amplitude=4n frequency=1k
.include benches/fixture.spice

* CLOCKS
vclk clk_src 0 pulse(0 {vdd} 50u 20n 20n 50u 100u)
vclkl clkl_src 0 pulse({vdd} 0 50u 20n 20n 50u 100u)

* INPUT
* Ten samples a period repeat the same ten phases, which would hide the fifth harmonic. After 1 ms
* of warm-up and ten samples, the sine is advanced by 18 degrees in a hold, so the two records
* interleave into 20 phases. The phase node carries the sine's argument for the post script. The
* sine runs from time zero, and at slow_cold every held value from 450 us on repeats one sine period
* later within 0.2 pA.
.param shift_at=2.01m
bphase phase 0 v={2*pi*frequency}*time+(time>{shift_at})*{pi/10}
biin_p vsrc in_p i={amplitude/2}*sin(v(phase))
biin_n in_n vsrc i={amplitude/2}*sin(v(phase))

xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris

.option method=gear
.control
set num_threads=1
save v(clk) i(vm_p) i(vm_n) v(phase)
* Without a maximum step ngspice never steps further than the print step, so the print step sets the
* run time. The held values are read at the end of a settled hold, where 2 us gives the figure of 0.2 us.
tran 2u 3.06m uic
let held = i(vm_p)-i(vm_n)
wrdata thd.dat v(clk) held v(phase)
.endc
.end
