Vouris supply: quiescent current of the device, clock running, no input, highest trim code
.include design/vouris.spice
.param code=7 delta=0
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
save i(vdd)
tran 0.2u 600u uic
meas tran supply_mean avg i(vdd) from=400u to=600u
if supply_mean > 0
  echo "supply: the device's supply source delivers no current"
  quit 1
end
let iq = -supply_mean*1e9
echo "iq_na = $&iq"
.endc
.end
