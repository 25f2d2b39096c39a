Vouris overload: one track at 40 nA, ten times full scale, then the step pattern
.include design/vouris.spice
.param code=4 delta=0 ifs=4n overload=40n
.include benches/fixture.spice

* CLOCKS
vclk clk_src 0 pulse(0 {vdd} 50u 20n 20n 50u 100u)
vclkl clkl_src 0 pulse({vdd} 0 50u 20n 20n 50u 100u)

* INPUT
* Three idle periods, one track at 40 nA, then +4, -4, +2, -1, 0, +4 and -4 nA, each set during the
* hold before its track.
.param i1={ifs/2} i2={-ifs/2} i3={ifs/4} i4={-ifs/8} i0={overload/2}
iin_p vsrc in_p pwl(0 0 305u 0 306u {i0} 405u {i0} 406u {i1} 505u {i1} 506u {i2} 605u {i2} 606u {i3} 705u {i3} 706u {i4}
+ 805u {i4} 806u 0 905u 0 906u {i1} 1005u {i1} 1006u {i2})
iin_n in_n vsrc pwl(0 0 305u 0 306u {i0} 405u {i0} 406u {i1} 505u {i1} 506u {i2} 605u {i2} 606u {i3} 705u {i3} 706u {i4}
+ 805u {i4} 806u 0 905u 0 906u {i1} 1005u {i1} 1006u {i2})

xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris

.option method=gear
.control
set num_threads=1
save v(clk) i(vm_p) i(vm_n) @iin_p[current] @iin_n[current]
tran 0.2u 1155u uic
let held = i(vm_p)-i(vm_n)
let input = @iin_p[current]+@iin_n[current]
wrdata overload.dat v(clk) held input
.endc
.end
