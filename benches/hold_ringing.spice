Vouris hold ringing: tracks at +8, -12, +16, -20 and +40 nA, up to the current bound and beyond, each held
.include design/vouris.spice
.param code=4 delta=0
.include benches/fixture.spice

* CLOCKS
vclk clk_src 0 pulse(0 {vdd} 50u 20n 20n 50u 100u)
vclkl clkl_src 0 pulse({vdd} 0 50u 20n 20n 50u 100u)

* INPUT
* Three idle periods, then +8, -12, +16, -20 and +40 nA and a closing 0 nA track, each set during the hold
* before its track. The run stops early in the closing track, once the 40 nA hold is complete.
.param i1=4n i2=-6n i3=8n i4=-10n i5=20n
iin_p vsrc in_p pwl(0 0 305u 0 306u {i1} 405u {i1} 406u {i2} 505u {i2} 506u {i3} 605u {i3} 606u {i4}
+ 705u {i4} 706u {i5} 805u {i5} 806u 0)
iin_n in_n vsrc pwl(0 0 305u 0 306u {i1} 405u {i1} 406u {i2} 505u {i2} 506u {i3} 605u {i3} 606u {i4}
+ 705u {i4} 706u {i5} 805u {i5} 806u 0)

xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris

.option method=gear
.control
set num_threads=1
save v(clk) i(vm_p) i(vm_n) @iin_p[current] @iin_n[current]
tran 0.2u 855u uic
let held = i(vm_p)-i(vm_n)
let input = @iin_p[current]+@iin_n[current]
wrdata hold_ringing.dat v(clk) held input
.endc
.end
