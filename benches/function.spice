Vouris function: step pattern through the channel and its next cell
.include design/vouris.spice
.param code=4 delta=0 ifs=4n
.include benches/fixture.spice

* CLOCKS
* The device tracks while clk is high, from 50 us in each 100 us period.
vclk clk_src 0 pulse(0 {vdd} 50u 20n 20n 50u 100u)
vclkl clkl_src 0 pulse({vdd} 0 50u 20n 20n 50u 100u)

* INPUT
* Three idle periods for start-up, then 0, +4, -4, +2 and -1 nA, each set during the hold before its track.
.param i1={ifs/2} i2={-ifs/2} i3={ifs/4} i4={-ifs/8}
iin_p vsrc in_p pwl(0 0 405u 0 406u {i1} 505u {i1} 506u {i2} 605u {i2} 606u {i3} 705u {i3} 706u {i4})
iin_n in_n vsrc pwl(0 0 405u 0 406u {i1} 505u {i1} 506u {i2} 605u {i2} 606u {i3} 705u {i3} 706u {i4})

xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris

.option method=gear
.control
set num_threads=1
save v(clk) i(vm_p) i(vm_n) @iin_p[current] @iin_n[current] v(xload.x_p) v(xload.x_n) i(vt_p) i(vt_n)
tran 0.2u 855u uic
let held = i(vm_p)-i(vm_n)
let input = @iin_p[current]+@iin_n[current]
let loadx = v(xload.x_p)-v(xload.x_n)
let nextheld = i(vt_p)-i(vt_n)
wrdata function.dat v(clk) held input loadx
wrdata next.dat v(clk) held nextheld
.endc
.end
