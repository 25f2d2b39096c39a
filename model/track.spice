Vouris model: the channel in track, its summing-node capacitance and sampled noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/vouris.spice

* SUPPLY, TRIM AND CLOCK
* The chosen trim code, and the clock held high, so the channel tracks.
vdd vdd 0 dc {vdd}
vtrim2 trim2 0 dc @TRIM2@
vtrim1 trim1 0 dc @TRIM1@
vtrim0 trim0 0 dc @TRIM0@
vclk clk 0 dc {vdd}

* SOURCE NETWORK
* As in the testbench fixture. The input source is floating, so the differential input is twice
* its value. The output pins are open in track and sit at the source return.
vsrc vsrc 0 dc 0.70
rs_p in_p vsrc 1g
rs_n in_n vsrc 1g
cs_p in_p 0 0.2p
cs_n in_n 0 0.2p
iin in_n in_p dc 0 ac 0
vo_p out_p vsrc dc 0
vo_n out_n vsrc dc 0

* CHANNEL
* The open channel with its plates joined to the class-AB gates, as in the top, so the plates are
* nodes of this deck.
xcore vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 x_p x_n x_p x_n cm1 cm1 cm2 cm2 cm2h vouris_open
.nodeset v(xcore.vbn)=0.45 v(xcore.vbp)={vdd-0.85} v(xcore.xbias.res_top)=0.07

* FROZEN PLATE ERROR
* What S2 freezes: the voltage to which the plate and the top plate settle through RZ once S2 is open,
* (Cx v_x + (CH + Cxc) v_xc)/(Cx + CH + Cxc), less the share CH/(Cx + CH + Cxc) of the summing node,
* which the next cell replaces in hold.
bfrozen frozen 0 v = @PLATE@*(v(x_p) - v(x_n)) + @TOP@*(v(xcore.xc_p) - v(xcore.xc_n))
+ - @SHARE@*(v(xcore.sum_p) - v(xcore.sum_n))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "corner = @CORNER@"

* OPERATING POINT
op
let vbn_op = v(xcore.vbn)
if vbn_op < 0.2
  echo "model track: the bias block did not start (vbn = $&vbn_op V)"
  quit 1
end
let body_drop = v(xcore.xbias.xr1.x0.t1) - v(xcore.xbias.xr1.x0.t2)
let head_drop = v(xcore.xbias.res_top) - v(xcore.xbias.xr1.x0.t1)
let body_ratio = body_drop/head_drop
echo "poly_body_to_head = $&body_ratio"

* SUMMING-NODE CAPACITANCE
* The hold capacitors see the top plates, so their voltage sets the current that CH carries.
alter @iin[acmag] = 1
ac lin 5 200k 1meg
let admittance = 2/(v(in_p)-v(in_n))
let plate_ratio = (v(xcore.xc_p)-v(xcore.xc_n))/(v(in_p)-v(in_n))
wrdata csum.dat admittance plate_ratio

* SAMPLED NOISE
* Integrated contributions are printed by device.
noise v(frozen) iin dec 10 10 100meg 1
print all
setplot previous
wrdata frozen_noise.dat onoise_spectrum
.endc
.end
