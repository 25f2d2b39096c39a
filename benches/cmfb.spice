Vouris CMFB loops: loop gain of CMFB1 and CMFB2 at trim codes 0 and 7, in track and in hold
.include design/vouris.spice
.param code=0 delta=0 trackdc=1
.include benches/fixture.spice

* CLOCKS
vclk clk_src 0 dc {vdd*trackdc}
vclkl clkl_src 0 dc {vdd*(1-trackdc)}

* INPUT
iin_p vsrc in_p 0
iin_n in_n vsrc 0

* DEVICE WITH LOOP BREAKS
* Each CMFB output drives its control net through a probe source, a voltage injection at the
* low-impedance diode side of the break.
.subckt vouris_probed vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0
xcore vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0 x_p x_n x_p x_n cm1o cm1i cm2o cm2s cm2h vouris_open
vinject1 cm1i cm1o dc 0 ac 0
vinject2 cm2s cm2o dc 0 ac 0
.ends vouris_probed
xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris_probed

* START-UP STATE
* The operating point is taken with both beta multipliers in their running state.
.nodeset v(xdut.xcore.vbn)=0.45 v(xdut.xcore.vbp)={vdd-0.85} v(xdut.xcore.xbias.res_top)=0.07
.nodeset v(xload.xcore.vbn)=0.45 v(xload.xcore.vbp)={vdd-0.85} v(xload.xcore.xbias.res_top)=0.07

.control
set num_threads=1
* Track is trackdc=1 and hold trackdc=0; files are named by phase and code.
foreach trackdc 1 0
  foreach code 0 7
    alterparam trackdc=$trackdc
    alterparam code=$code
    reset
    alter @v.xdut.vinject1[acmag] = 1
    alter @v.xdut.vinject2[acmag] = 0
    ac dec 20 10 100meg
    let loop = -v(xdut.cm1o)/v(xdut.cm1i)
    wrdata cmfb1_{$trackdc}_{$code}.dat loop
    alter @v.xdut.vinject1[acmag] = 0
    alter @v.xdut.vinject2[acmag] = 1
    ac dec 20 10 100meg
    let loop = -v(xdut.cm2o)/v(xdut.cm2s)
    wrdata cmfb2_{$trackdc}_{$code}.dat loop
  end
end
.endc
.end
