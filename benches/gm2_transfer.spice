Vouris gm2 transfer: class-AB output current against the gate voltages, and its common-mode rejection
.include design/vouris_bias.spice

* SUPPLY AND TRIM
* Trim code 4, the untrimmed class-AB bias.
vdd vdd 0 dc {vdd}
vtrim2 trim2 0 dc {vdd}
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

* BIAS
xbias vdd 0 trim0 trim1 trim2 vbn vbp vcp vbf vcm vouris_bias
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.85} v(xbias.res_top)=0.07

* GATE DRIVE
* The class-AB gates and the hold plates are one net each, as in the channel. vgcm sets the common
* mode and vdiff the differential voltage, split evenly between the two sides.
vgcm gcm 0 dc 0.6
vdiff diff 0 dc 0
eg_p x_p gcm diff 0 0.5
eg_n x_n gcm diff 0 -0.5

* SUMMING NODES
* Held at VCM_SUM from the operating point, so the ammeters read the block's output current.
* CMFB2's output is fed straight back to its hold plate, as the sampling switch does in track.
vs_p sum_p 0 dc 0.8
vs_n sum_n 0 dc 0.8
vcm2 cm2o cm2i dc 0

xdut vdd 0 x_p x_n x_p x_n sum_p sum_n vbf vbn vcm vrefg cm2o cm2i vouris_gm2

.control
set num_threads=1
save all

* OPERATING POINT
* The gate common mode starts at the CMFB1 reference, where the channel holds it in track. Values
* are carried as variables, because every analysis starts a new plot.
op
let vbn_op = v(vbn)
if vbn_op < 0.2
  echo "gm2_transfer: the bias block did not start (vbn = $&vbn_op V)"
  quit 1
end
echo "vrefg_v = $&v(vrefg)"
echo "vcm_v = $&v(vcm)"
set gate_ref = $&v(vrefg)
set sum_ref = $&v(vcm)
alter vgcm dc = $gate_ref
alter vs_p dc = $sum_ref
alter vs_n dc = $sum_ref

* TRANSFER AT THE REFERENCE COMMON MODE
* The differential output is the current pushed into sum_p less that into sum_n.
dc vdiff -0.3 0.3 2m
let iout = i(vs_p) - i(vs_n)
let vd_ref = 99
meas dc vd_ref when iout=4n cross=1
if vd_ref = 99
  echo "gm2_transfer: the output never reaches 4 nA"
  quit 1
end
let vd_ref_mv = vd_ref*1e3
echo "vd_4na_mv = $&vd_ref_mv"
set vd_ref = $&vd_ref
alter vdiff dc = $vd_ref
op
let iout_ref = i(vs_p) - i(vs_n)
let iout_ref_na = iout_ref*1e9
echo "iout_ref_na = $&iout_ref_na"
set iout_ref = $&iout_ref

* COMMON-MODE STEPS
* The gate common mode moves either way at the same differential voltage, and the worse change
* of the output counts. The 50 mV steps make the row and the 100 mV steps are printed beside them.
foreach gate 0.05 -0.05 0.1 -0.1
  let gate = $gate_ref + $gate
  alter vgcm dc = $&gate
  op
  let error = 100*abs(i(vs_p) - i(vs_n) - $iout_ref)/abs($iout_ref)
  set error_{$gate} = $&error
end
let error_50 = $error_0.05
if $error_-0.05 > $error_0.05
  let error_50 = $error_-0.05
end
let error_100 = $error_0.1
if $error_-0.1 > $error_0.1
  let error_100 = $error_-0.1
end
echo "cm_error_pct = $&error_50"
echo "cm_error_100mv_pct = $&error_100"
.endc
.end
