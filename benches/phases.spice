Vouris phase generator testbench
.include design/vouris_phases.spice
.include design/vouris_switch.spice
.include design/vouris_switch_lvt.spice

* SUPPLY AND CLOCK
vsup vdd 0 pwl(0 0 2u {vdd})
vclk clkin 0 pulse({vdd} 0 25u 20n 20n 49.98u 100u)
rclk clkin clk 1k

* DEVICE UNDER TEST
xphases clk s1 s1b s1d s1db s2 s2b s3 s3b s4 s4b vdd 0 vouris_phases

* SWITCH LOADS
* As in the channel: S1 and S3 are four low-threshold gates a side, S2 also drives the CMFB2 sample.
vcm cm 0 0.6
xs1_1 cm cm s1 s1b vdd 0 vouris_switch_lvt
xs1_2 cm cm s1 s1b vdd 0 vouris_switch_lvt
xs1_3 cm cm s1 s1b vdd 0 vouris_switch_lvt
xs1_4 cm cm s1 s1b vdd 0 vouris_switch_lvt
xs1_5 cm cm s1 s1b vdd 0 vouris_switch_lvt
xs1_6 cm cm s1 s1b vdd 0 vouris_switch_lvt
xs1_7 cm cm s1 s1b vdd 0 vouris_switch_lvt
xs1_8 cm cm s1 s1b vdd 0 vouris_switch_lvt
xs1d_1 cm cm s1d s1db vdd 0 vouris_switch
xs1d_2 cm cm s1d s1db vdd 0 vouris_switch
xs2_1 cm cm s2 s2b vdd 0 vouris_switch
xs2_2 cm cm s2 s2b vdd 0 vouris_switch
xs2_3 cm cm s2 s2b vdd 0 vouris_switch
xs3_1 cm cm s3 s3b vdd 0 vouris_switch_lvt
xs3_2 cm cm s3 s3b vdd 0 vouris_switch_lvt
xs3_3 cm cm s3 s3b vdd 0 vouris_switch_lvt
xs3_4 cm cm s3 s3b vdd 0 vouris_switch_lvt
xs3_5 cm cm s3 s3b vdd 0 vouris_switch_lvt
xs3_6 cm cm s3 s3b vdd 0 vouris_switch_lvt
xs3_7 cm cm s3 s3b vdd 0 vouris_switch_lvt
xs3_8 cm cm s3 s3b vdd 0 vouris_switch_lvt
xs4 cm cm s4 s4b vdd 0 vouris_switch

* WIRE LOAD ESTIMATES
cw1 s1 0 5f
cw1b s1b 0 5f
cw1d s1d 0 5f
cw1db s1db 0 5f
cw2 s2 0 5f
cw2b s2b 0 5f
cw3 s3 0 5f
cw3b s3b 0 5f
cw4 s4 0 5f
cw4b s4b 0 5f

.option reltol=1e-5 method=gear
.control
set num_threads=1
save vdd vsup#branch s1 s1b s1d s1db s2 s2b s3 s3b s4 s4b
tran 2n 200u 0 20n uic

let vh = v(vdd)[length(v(vdd)) - 1] / 2
let fails = 0

* CROSSINGS, CLOCK FALL AT 125 US
let t2f = -1
let t2br = -1
let t4bf = -1
let t4r = -1
let t1f = -1
let t1br = -1
let t1dbf = -1
let t1dr = -1
let t3bf = -1
let t3r = -1
meas tran t2f when v(s2)=$&vh fall=1 from=125u to=170u
meas tran t2br when v(s2b)=$&vh rise=1 from=125u to=170u
meas tran t4bf when v(s4b)=$&vh fall=1 from=125u to=170u
meas tran t4r when v(s4)=$&vh rise=1 from=125u to=170u
meas tran t1f when v(s1)=$&vh fall=1 from=125u to=170u
meas tran t1br when v(s1b)=$&vh rise=1 from=125u to=170u
meas tran t1dbf when v(s1db)=$&vh fall=1 from=125u to=170u
meas tran t1dr when v(s1d)=$&vh rise=1 from=125u to=170u
meas tran t3bf when v(s3b)=$&vh fall=1 from=125u to=170u
meas tran t3r when v(s3)=$&vh rise=1 from=125u to=170u

* CROSSINGS, CLOCK RISE AT 175 US
let t1dbr = -1
let t1df = -1
let t3br = -1
let t3f = -1
let t1r = -1
let t1bf = -1
let t4br = -1
let t4f = -1
let t2r = -1
let t2bf = -1
meas tran t1dbr when v(s1db)=$&vh rise=1 from=175u to=200u
meas tran t1df when v(s1d)=$&vh fall=1 from=175u to=200u
meas tran t3br when v(s3b)=$&vh rise=1 from=175u to=200u
meas tran t3f when v(s3)=$&vh fall=1 from=175u to=200u
meas tran t1r when v(s1)=$&vh rise=1 from=175u to=200u
meas tran t1bf when v(s1b)=$&vh fall=1 from=175u to=200u
meas tran t4br when v(s4b)=$&vh rise=1 from=175u to=200u
meas tran t4f when v(s4)=$&vh fall=1 from=175u to=200u
meas tran t2r when v(s2)=$&vh rise=1 from=175u to=200u
meas tran t2bf when v(s2b)=$&vh fall=1 from=175u to=200u

compose crossings values $&t2f $&t2br $&t4bf $&t4r $&t1f $&t1br $&t1dbf $&t1dr $&t3bf $&t3r $&t1dbr $&t1df $&t3br $&t3f $&t1r $&t1bf $&t4br $&t4f $&t2r $&t2bf
if vecmin(crossings) lt 0
  echo "phases: an output missed its crossing of vdd/2"
  let fails = 1
end

* EVENTS
* A switch is open once both gates have crossed vdd/2, and closed once either has.
let s2open = (t2f + t2br + abs(t2f - t2br)) / 2
let s4close = (t4bf + t4r - abs(t4bf - t4r)) / 2
let s1open = (t1f + t1br + abs(t1f - t1br)) / 2
let s1dclose = (t1dbf + t1dr - abs(t1dbf - t1dr)) / 2
let s3close = (t3bf + t3r - abs(t3bf - t3r)) / 2
let s1dopen = (t1dbr + t1df + abs(t1dbr - t1df)) / 2
let s3open = (t3br + t3f + abs(t3br - t3f)) / 2
let s1close = (t1r + t1bf - abs(t1r - t1bf)) / 2
let s4open = (t4br + t4f + abs(t4br - t4f)) / 2
let s2close = (t2r + t2bf - abs(t2r - t2bf)) / 2

* GAPS, HOLD EDGE THEN TRACK EDGE
let g1 = (s4close - s2open) * 1e9
let g2 = (s1open - s4close) * 1e9
let g3 = (s1dclose - s1open) * 1e9
let g4 = (s3close - s1open) * 1e9
let g5 = (s1close - s1dopen) * 1e9
let g6 = (s1close - s3open) * 1e9
let g7 = (s4open - s1close) * 1e9
let g8 = (s2close - s4open) * 1e9
compose gaps values $&g1 $&g2 $&g3 $&g4 $&g5 $&g6 $&g7 $&g8
compose conflicting values $&g1 $&g3 $&g4 $&g5 $&g6 $&g8
let gmin = vecmin(gaps)
let gmax = vecmax(gaps)

* CONFLICTING PAIRS
let c1 = (v(s1) gt vh) or (v(s1b) lt vh)
let c1d = (v(s1d) gt vh) or (v(s1db) lt vh)
let c2 = (v(s2) gt vh) or (v(s2b) lt vh)
let c3 = (v(s3) gt vh) or (v(s3b) lt vh)
let c4 = (v(s4) gt vh) or (v(s4b) lt vh)
let clash = ((c2 and c4) or (c1 and c1d) or (c1 and c3)) and (time gt 5u)
if (vecmax(clash) gt 0) or (vecmin(conflicting) le 0)
  echo "phases: a conflicting pair of switches was closed together"
  let fails = 1
end

* FINAL STATES
let held = (1 - c1) * (1 - c2) * c1d * c3 * c4
let tracked = c1 * c2 * (1 - c1d) * (1 - c3) * (1 - c4)
let inhold = -1
let intrack = -1
meas tran inhold find held at=170u
meas tran intrack find tracked at=199.9u
if (inhold lt 0.5) or (intrack lt 0.5)
  echo "phases: the switches are not in their hold or track state"
  let fails = 1
end

* SUPPLY CURRENT OVER ONE PERIOD
let isup = 1
meas tran isup avg vsup#branch from=100u to=200u
let iq = -isup * 1e9
if iq lt 0
  echo "phases: the supply current measure failed"
  let fails = 1
end

if fails gt 0
  let gmin = 0
  let gmax = 9999
end
echo "gaps in order, ns: $&g1 $&g2 $&g3 $&g4 $&g5 $&g6 $&g7 $&g8"
echo "gap_min_ns = $&gmin"
echo "gap_max_ns = $&gmax"
echo "iq_na = $&iq"
.endc
.end
