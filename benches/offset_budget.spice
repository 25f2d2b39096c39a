Vouris offset budget: held current at zero input and the coupling in hold, for threshold-shift runs
.include design/vouris.spice
.param code=4 delta=0
.include benches/fixture.spice

* CLOCKS
vclk clk_src 0 pulse(0 {vdd} 50u 20n 20n 50u 100u)
vclkl clkl_src 0 pulse({vdd} 0 50u 20n 20n 50u 100u)

* INPUT
iin_p vsrc in_p 0
iin_n in_n vsrc 0

xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris

.option method=gear
.control
set num_threads=1
save i(vm_p) i(vm_n)

* COUPLING
* The 2 mV run goes first, because reset drops every threshold shift made later with alter.
alterparam delta=2m
reset
tran 0.2u 550u uic
meas tran shifted_p find i(vm_p) at=549.5u
meas tran shifted_n find i(vm_n) at=549.5u
let held_shifted = shifted_p-shifted_n
set held_shifted = "$&held_shifted"
destroy all
alterparam delta=0
reset

* NOMINAL HOLD
tran 0.2u 550u uic
meas tran zero_p find i(vm_p) at=549.5u
meas tran zero_n find i(vm_n) at=549.5u
let held = (zero_p-zero_n)*1e12
let coupling = abs($held_shifted*1e12-held)/2
echo "nominal held_pa = $&held"
echo "nominal coupling_pa_per_mv = $&coupling"
destroy all
.endc
.end
