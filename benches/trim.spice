Vouris trim: settling of 4 nA steps and the sampling-loop gain at one trim code
.include design/vouris.spice
.param code=4 delta=0 ihold=0
.include benches/fixture.spice
.include benches/trim_schedule.spice

* DEVICE WITH LOOP BREAKS
* The class-AB gates are joined to the hold plates through a small inductor, which the loop-gain runs
* make large while a large capacitor ties the gates to the probe source. The input also takes an
* alternating current for the summing-node capacitance.
.subckt vouris_probed vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0 probe_p probe_n
xcore vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0 x_p x_n xg_p xg_n cm1 cm1 cm2 cm2 cm2h vouris_open
lbreak_p x_p xg_p 1p
lbreak_n x_n xg_n 1p
cbreak_p xg_p probe_p 1e-30
cbreak_n xg_n probe_n 1e-30
.ends vouris_probed
xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 probe_p probe_n vouris_probed
vprobe_p probe_p 0 dc 0 ac 0
vprobe_n probe_n 0 dc 0 ac 0
iac_p 0 in_p dc 0 ac 0
iac_n 0 in_n dc 0 ac 0

.option method=gear
.control
set num_threads=1

* SETTLING
* The print step of 0.2 us is also the largest step that ngspice takes, and it must stay. At 0.5 us
* the plates' overshoot read 0.4 points high and the held value after a 10 us track moved by 0.2 %
* of the step. Most of the run time goes to the clock edges, so the schedule keeps its tracks few.
save v(clk) i(vm_p) i(vm_n) @iin_p[current] @iin_n[current] v(xdut.x_p) v(xdut.x_n)
tran 0.2u $&settle_stop uic
let held = i(vm_p)-i(vm_n)
let input = @iin_p[current]+@iin_n[current]
let plates = v(xdut.x_p)-v(xdut.x_n)
wrdata settle.dat v(clk) held input
wrdata plates.dat v(clk) plates input

* LOOP GAIN
alter @l.xdut.lbreak_p[inductance] = 1e12
alter @l.xdut.lbreak_n[inductance] = 1e12
alter @c.xdut.cbreak_p[capacitance] = 1
alter @c.xdut.cbreak_n[capacitance] = 1
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
save all
ac dec 20 10 10meg
let loop_idle = -(v(xdut.x_p)-v(xdut.x_n))/(v(xdut.xg_p)-v(xdut.xg_n))
wrdata loop_idle.dat loop_idle
alterparam ihold=4n
reset
alter @l.xdut.lbreak_p[inductance] = 1e12
alter @l.xdut.lbreak_n[inductance] = 1e12
alter @c.xdut.cbreak_p[capacitance] = 1
alter @c.xdut.cbreak_n[capacitance] = 1
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac dec 20 10 10meg
let loop_held = -(v(xdut.x_p)-v(xdut.x_n))/(v(xdut.xg_p)-v(xdut.xg_n))
wrdata loop_held.dat loop_held

* SUMMING-NODE CAPACITANCE
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iac_p[acmag] = 0.5
alter @iac_n[acmag] = 0.5
alter @iac_n[acphase] = 180
ac lin 5 200k 1meg
let admittance = 1/(v(in_p)-v(in_n))
let plate_ratio = (v(xdut.x_p)-v(xdut.x_n))/(v(in_p)-v(in_n))
wrdata csum.dat admittance plate_ratio
.endc
.end
