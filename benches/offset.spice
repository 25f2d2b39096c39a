Vouris offset: held current with no input, held gain at +4 and -4 nA, and the output conductance in hold
.include design/vouris.spice
.param code=4 delta=0 ifs=4n
.include benches/fixture.spice

* CLOCKS
vclk clk_src 0 pulse(0 {vdd} 50u 20n 20n 50u 100u)
vclkl clkl_src 0 pulse({vdd} 0 50u 20n 20n 50u 100u)

* INPUT
* Zero for five periods, then +4 nA and -4 nA, each set in the hold before its track.
iin_p vsrc in_p pwl(0 0 505u 0 506u {ifs/2} 605u {ifs/2} 606u {-ifs/2})
iin_n in_n vsrc pwl(0 0 505u 0 506u {ifs/2} 605u {ifs/2} 606u {-ifs/2})

xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris

.option method=gear
.control
set num_threads=1
save i(vm_p) i(vm_n)
tran 0.2u 750u uic
meas tran zero_p find i(vm_p) at=549.5u
meas tran zero_n find i(vm_n) at=549.5u
meas tran plus_p find i(vm_p) at=649.5u
meas tran plus_n find i(vm_n) at=649.5u
meas tran minus_p find i(vm_p) at=749.5u
meas tran minus_n find i(vm_n) at=749.5u
let held_zero = zero_p-zero_n
let gain = ((plus_p-plus_n)-(minus_p-minus_n))/(-2*4e-9)
set held_zero = "$&held_zero"
set held_gain = "$&gain"

* Offset the next cell's pins by 2 mV and hold again; the same mismatch sample is kept.
alterparam delta=2m
reset
tran 0.2u 550u uic
meas tran shifted_p find i(vm_p) at=549.5u
meas tran shifted_n find i(vm_n) at=549.5u
let held_shifted = shifted_p-shifted_n

let offset = abs($held_zero)*1e12
let coupling = abs(held_shifted-$held_zero)*1e12/2
let gain_error = abs($held_gain - 1)*100
echo "offset_pa = $&offset"
echo "coupling_pa_per_mv = $&coupling"
echo "gain_error_pct = $&gain_error"
.endc
.end
