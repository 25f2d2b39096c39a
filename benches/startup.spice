Vouris start-up: the whole channel from 100 us and 10 ms supply ramps, clock running
.include design/vouris.spice

.param ramp=100u preset=1
Vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50u 20n 20n 50u 100u)
rclk clk_src clk 1k
xdut vdd 0 clk in_p in_n out_p out_n 0 0 0 vouris

* SOURCE AND TERMINATION
* No input current. The source network returns to a fixed 0.70 V, the summing-node reference at tt,
* and in hold the output pins meet a bench source at the device's own reference.
vsrc vsrc 0 dc 0.70
bref ref 0 v=v(xdut.xcore.vcm)
rs_p in_p vsrc 1g
rs_n in_n vsrc 1g
cs_p in_p 0 0.2p
cs_n in_n 0 0.2p
vt_p out_p ref 0
vt_n out_n ref 0

* CORE NODES
* The reference current is read as the voltage across the beta-multiplier resistor.
* ngspice also takes .nodeset values as initial conditions under uic, so preset=0 clears them for the ramps.
.nodeset v(xdut.xcore.vbn)={0.45*preset} v(xdut.xcore.vbp)={(vdd-0.85)*preset} v(xdut.xcore.xbias.res_top)={0.07*preset}
.save v(xdut.xcore.xbias.res_top)

* The xhigh_po body of the bias can still run away numerically on the 10 ms ramp at the default
* tolerance, so this testbench alone keeps reltol at 1e-4.
.option method=gear reltol=1e-4
.control
set num_threads=1
set reference = v(xdut.xcore.xbias.res_top)

* OPERATING POINT
op
let vres = $reference
set vop = $&vres
let sane = (vres gt 0.02) and (vres lt 0.2)
set op_sane = $&sane
echo "reference resistor at the operating point: $vop V"

* 100 US RAMP
alterparam preset=0
reset
tran 0.5u 2.1m 0 2u uic
let vres = $reference
let outside = abs(vres/$vop - 1) gt 0.05
let late = vecmax(outside*time) - 100u
let last = length(time) - 1
let ratio = vres[last]/$vop
let whole = time[last] gt 2.099m
set late_fast = $&late
set ratio_fast = $&ratio
set whole_fast = $&whole

* 10 MS RAMP
* With a 20 us step the xhigh_po resistor ran away numerically in the whole channel (hundreds of
* megavolts), so the step is limited to 2 us.
alterparam ramp=10m
reset
tran 2u 12m 0 2u uic
let vres = $reference
let outside = abs(vres/$vop - 1) gt 0.05
let late = vecmax(outside*time) - 10m
let last = length(time) - 1
let ratio = vres[last]/$vop
let whole = time[last] gt 11.99m
set late_slow = $&late
set ratio_slow = $&ratio
set whole_slow = $&whole

* RESULT
let start = 1e6
if $op_sane eq 0
  echo "no start_us: the operating point is not the running state ($vop V across the resistor)"
else
  if ($whole_fast eq 0) or ($whole_slow eq 0)
    echo "no start_us: a transient stopped early"
  else
    if (abs($ratio_fast - 1) gt 0.3) or (abs($ratio_slow - 1) gt 0.3)
      echo "no start_us: the reference ends at $ratio_fast (100 us ramp) and $ratio_slow (10 ms ramp) of its operating point"
    else
      let start = $late_fast
      if $late_slow gt $late_fast
        let start = $late_slow
      end
      if start lt 0
        let start = 0
      end
      let start = 1e6*start
    end
  end
end
echo "start_us = $&start"
.endc

.end
