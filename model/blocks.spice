Vouris model: block runs of vouris_gm1, vouris_gm2, the plate resistor and S2
.include @HEADER@
.include @NETLIST@

* SUPPLY
* The trim code that the production procedure chose at this corner.
vdd vdd 0 dc {vdd}
vtrim2 trim2 0 dc @TRIM2@
vtrim1 trim1 0 dc @TRIM1@
vtrim0 trim0 0 dc @TRIM0@

* BIAS AND PHASES
* The bias voltages are those of the bias block's own operating point at this corner. Its
* xhigh_po body made every point of a DC sweep fall back to gmin stepping, and the sweeps took
* minutes with the block in place.
vbn vbn 0 dc @VBN@
vbp vbp 0 dc @VBP@
vcp vcp 0 dc @VCP@
vbf vbf 0 dc @VBF@
vcm vcm 0 dc @VCM@
* The clock is high (track) for the operating point and falls at 10 us in the charge-step runs.
vclk clk 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.02u 0)
xphases clk s1 s1b s1d s1db s2 s2b s3 s3b s4 s4b vdd 0 vouris_phases

* CLASS-AB STAGE BEHIND S2
* The plates are driven through S2 from the g nodes, which hang on 1 ohm for the DC and AC runs.
* For the charge step they hang on 100 Mohm with gm1's own output capacitance, so that g floats
* through the clock edge as it does behind gm1. The plate resistors join the plates (x, the class-AB
* gates) to the capacitors' top plates (xc) as in the top.
vgcm gcm 0 dc 0.6
vdiff diff 0 dc 0 ac 0
eg_p gd_p gcm diff 0 0.5
eg_n gd_n gcm diff 0 -0.5
vag_p gd_p gr_p dc 0
vag_n gd_n gr_n dc 0
rg_p gr_p g_p 1 noisy=0
rg_n gr_n g_n 1 noisy=0
cg_p g_p 0 5f
cg_n g_n 0 5f
xs2_p g_p x_p s2 s2b vdd 0 vouris_switch
xs2_n g_n x_n s2 s2b vdd 0 vouris_switch
xs4 g_p g_n s4 s4b vdd 0 vouris_switch
vscm scm 0 dc 0.8
vsdiff sdiff 0 dc 0
es_p sd_p scm sdiff 0 0.5
es_n sd_n scm sdiff 0 -0.5
vs_p sum_p sd_p dc 0
vs_n sum_n sd_n dc 0
vcm2 cm2o cm2i dc 0
xrz_p x_p xc_p 0 @RZDEVICE@
xrz_n x_n xc_n 0 @RZDEVICE@
xgm2 vdd 0 x_p x_n xc_p xc_n sum_p sum_n vbf vbn vcm vrefg cm2o cm2i vouris_gm2
hs_p n2_p 0 vs_p 1
hs_n n2_n 0 vs_n 1

* CLASS-AB STAGE ALONE
* Gates driven by the same difference as the plates above, capacitor plates held at the gate
* reference and summing nodes at VCM_SUM, so the ammeters read gm2's own output current. The second
* copy runs at the next cell's trim code, with its own IB2 and its own gate reference.
el_p gl_p gcm diff 0 0.5
el_n gl_n gcm diff 0 -0.5
vl_p suml_p sd_p dc 0
vl_n suml_n sd_n dc 0
vcm2l cm2lo cm2li dc 0
xgm2l vdd 0 gl_p gl_n gcm gcm suml_p suml_n vbf vbn vcm vrefgl cm2lo cm2li vouris_gm2
vbfn vbfn 0 dc @VBFNEXT@
vgcmn gcmn 0 dc 0.6
en_p gn_p gcmn diff 0 0.5
en_n gn_n gcmn diff 0 -0.5
vn_p sumn_p sd_p dc 0
vn_n sumn_n sd_n dc 0
vcm2n cm2no cm2ni dc 0
xgm2n vdd 0 gn_p gn_n gcmn gcmn sumn_p sumn_n vbfn vbn vcm vrefgn cm2no cm2ni vouris_gm2

* PLATE RESISTOR ALONE
* The kit device with the length of the top's XRZ_p, its far end at the gate reference and a forced
* current of 1 nA, which drops 3 mV across it.
irz 0 rza dc 1n
xrz rza rzb 0 @RZDEVICE@
vrzb rzb 0 dc 0.6

* FIRST STAGE
* The summing nodes are driven at VCM_SUM and the outputs held at the gate reference, so the
* ammeters read gm1's differential output current.
vicm icm 0 dc 0.8
vidiff idiff 0 dc 0 ac 0
ei_p i1_p icm idiff 0 0.5
ei_n i1_n icm idiff 0 -0.5
vocm ocm 0 dc 0.6
vodiff odiff 0 dc 0 ac 0
eo_p od_p ocm odiff 0 0.5
eo_n od_n ocm odiff 0 -0.5
vo_p o_p od_p dc 0
vo_n o_n od_n dc 0
xgm1 vdd 0 i1_p i1_n o_p o_n vbn vbp vcp vrefg cm1 cm1 0 vdd vouris_gm1
ho_p n1_p 0 vo_p 1
ho_n n1_n 0 vo_n 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "corner = @CORNER@"

* OPERATING POINT
op
echo "vrefg_v = $&v(vrefg)"
echo "vcm_v = $&v(vcm)"
set gate_ref = $&v(vrefg)
set next_ref = $&v(vrefgn)
set sum_ref = $&v(vcm)
alter vgcm dc = $gate_ref
alter vgcmn dc = $next_ref
alter vrzb dc = $gate_ref
alter vscm dc = $sum_ref
alter vicm dc = $sum_ref
alter vocm dc = $gate_ref

* PLATE RESISTOR
op
let rz_value = (v(rza) - v(rzb))/1n
let rz_ratio = (v(xrz.x0.t1) - v(xrz.x0.t2))/(v(rza) - v(xrz.x0.t1))
echo "plate_resistor = $&rz_value $&rz_ratio"

* CLASS-AB TRANSFER
* Each copy from rail to rail: its sweep ends where one of its plates reaches vss or vdd, rounded down
* to the 5 mV step so that it is symmetric. The knee lies well inside, and the bound creeps on beyond it.
let span = 2*v(vrefg)
if 2*(v(vdd) - v(vrefg)) lt span
  let span = 2*(v(vdd) - v(vrefg))
end
let span = 0.005*floor(span/0.005)
let next_span = 2*v(vrefgn)
if 2*(v(vdd) - v(vrefgn)) lt next_span
  let next_span = 2*(v(vdd) - v(vrefgn))
end
let next_span = 0.005*floor(next_span/0.005)
echo "classab_span = $&span $&next_span"
set span = $&span
set next_span = $&next_span
dc vdiff -$span $span 5m
let ipush = i(vs_p) - i(vs_n)
wrdata gm2_transfer.dat ipush
dc vdiff -$next_span $next_span 5m
let ipush = i(vn_p) - i(vn_n)
wrdata gm2_next_transfer.dat ipush

* CLASS-AB OUTPUT CONDUCTANCE
* At the plate voltage of about 4 nA and at zero.
foreach plate 0 0.12
  alter vdiff dc = $plate
  dc vsdiff -0.02 0.02 2m
  let ipush = i(vs_p) - i(vs_n)
  wrdata gm2_output_{$plate}.dat ipush
  let ipush = i(vn_p) - i(vn_n)
  wrdata gm2_next_output_{$plate}.dat ipush
end
alter vdiff dc = 0

* CLASS-AB LAG
* AC drive of the gates of both copies at four held currents below the bound, which the operating
* point prints. Near the bound the stage's gain collapses and its phase no longer shows the lag.
alter vdiff ac = 1
foreach plate 0 0.025 0.05 0.075
  alter vdiff dc = $plate
  op
  let held = i(vl_p) - i(vl_n)
  let held_next = i(vn_p) - i(vn_n)
  echo "lag_current = $plate $&held $&held_next"
  ac dec 10 10k 1meg
  let ilag = i(vl_p) - i(vl_n)
  let ilag_next = i(vn_p) - i(vn_n)
  wrdata gm2_lag_{$plate}.dat ilag ilag_next
end
alter vdiff dc = 0
alter vdiff ac = 0

* FIRST STAGE TRANSFER AND OUTPUT
dc vidiff -0.2 0.2 2m
let iout = i(vo_p) - i(vo_n)
wrdata gm1_transfer.dat iout
dc vodiff -1 1 20m
let iout = i(vo_p) - i(vo_n)
wrdata gm1_output.dat iout
alter vidiff dc = 0.1
dc vodiff -1 1 20m
let iout = i(vo_p) - i(vo_n)
wrdata gm1_output_driven.dat iout
alter vidiff dc = 0

* CAPACITANCES
* Plate, top-plate and hold capacitance from the plate drive against the plate and top-plate voltages,
* which S2 and the plate resistors leave below the drive, and gm1's output capacitance from its output
* drive.
alter vdiff ac = 1
alter vodiff ac = 0
ac dec 10 100k 1meg
let iplate = i(vag_p) - i(vag_n)
let isum = i(vs_p) - i(vs_n)
let vplate = v(x_p) - v(x_n)
let vtop = v(xc_p) - v(xc_n)
wrdata plate_ac.dat iplate isum vplate vtop
alter vdiff ac = 0
alter vodiff ac = 1
ac lin 5 200k 1meg
let iout = i(vo_p) - i(vo_n)
wrdata gm1_output_ac.dat iout
let cg_value = -imag(iout[4])/(2*pi*real(frequency[4]))
echo "gm1_output_cap = $&cg_value"
set cg = $&cg_value
alter vodiff ac = 0

* NOISE
* The class-AB output current in hold with its gates held, and gm1 referred to its input.
noise v(n2_p, n2_n) vdiff dec 10 10 10meg
setplot previous
wrdata gm2_noise.dat onoise_spectrum
noise v(n1_p, n1_n) vidiff dec 10 10 10meg
setplot previous
wrdata gm1_noise.dat inoise_spectrum

* CHARGE STEP OF S2
* Each plate voltage is tracked for 10 us and held from the falling clock edge. A failed measure
* keeps its old value, so each is set to 99 first and the reader refuses it.
alter rg_p = 100meg
alter rg_n = 100meg
alter cg_p = $cg
alter cg_n = $cg
foreach plate -0.3 -0.2 -0.1 0 0.1 0.2 0.3
  alter vdiff dc = $plate
  tran 20n 14u
  let plate_before = 99
  let plate_after = 99
  let push_before = 99
  let push_after = 99
  let plates = v(x_p) - v(x_n)
  let ipush = i(vs_p) - i(vs_n)
  meas tran plate_before find plates at=9.5u
  meas tran plate_after find plates at=13.5u
  meas tran push_before find ipush at=9.5u
  meas tran push_after find ipush at=13.5u
  echo "charge_step = $plate $&plate_before $&plate_after $&push_before $&push_after"
end
.endc
.end
