Vouris trim reading: a falling 4 nA step after a short track, against one after a long track
.include design/vouris.spice
.param code=4 delta=0 ihold=0
.include benches/fixture.spice
.include trim/reading_schedule.spice

xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris

.option method=gear
.control
set num_threads=1

* The print step of 0.2 us is also the largest step, as in the settling run of the trim testbench.
save v(clk) i(vm_p) i(vm_n) @iin_p[current] @iin_n[current]
tran 0.2u $&reading_stop uic
let held = i(vm_p)-i(vm_n)
let input = @iin_p[current]+@iin_n[current]
wrdata reading.dat v(clk) held input
.endc
.end
