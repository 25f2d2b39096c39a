Vouris model: block runs of vouris_gm1, vouris_gm2 and S2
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
* through the clock edge as it does behind gm1.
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
xgm2 vdd 0 x_p x_n x_p x_n sum_p sum_n vbf vbn vcm vrefg cm2o cm2i vouris_gm2
hs_p n2_p 0 vs_p 1
hs_n n2_n 0 vs_n 1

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
xgm1 vdd 0 i1_p i1_n o_p o_n vbn vbp vcp vrefg cm1 cm1 vouris_gm1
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
set sum_ref = $&v(vcm)
alter vgcm dc = $gate_ref
alter vscm dc = $sum_ref
alter vicm dc = $sum_ref
alter vocm dc = $gate_ref

* CLASS-AB TRANSFER
dc vdiff -0.4 0.4 10m
let ipush = i(vs_p) - i(vs_n)
wrdata gm2_transfer.dat ipush

* CLASS-AB OUTPUT CONDUCTANCE
* At the plate voltage of about 4 nA and at zero.
foreach plate 0 0.12
  alter vdiff dc = $plate
  dc vsdiff -0.02 0.02 2m
  let ipush = i(vs_p) - i(vs_n)
  wrdata gm2_output_{$plate}.dat ipush
end
alter vdiff dc = 0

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
* Plate and hold capacitance from the plate drive against the plate voltage, which S2 leaves below
* the drive at slow_cold, and gm1's output capacitance from its output drive.
alter vdiff ac = 1
alter vodiff ac = 0
ac lin 5 200k 1meg
let iplate = i(vag_p) - i(vag_n)
let isum = i(vs_p) - i(vs_n)
let vplate = v(x_p) - v(x_n)
wrdata plate_ac.dat iplate isum vplate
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
