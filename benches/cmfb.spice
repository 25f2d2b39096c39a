Vouris CMFB loops: loop gain of CMFB1 in track and in hold and of CMFB2 in track, trim codes 0 and 7
.include design/vouris.spice
.param code=0 delta=0 trackdc=1 rset=1e16 vplate_p=0 vplate_n=0 vcmfb=0
.include benches/fixture.spice

* CLOCKS
vclk clk_src 0 dc {vdd*trackdc}
vclkl clkl_src 0 dc {vdd*(1-trackdc)}

* INPUT
iin_p vsrc in_p 0
iin_n in_n vsrc 0

* DEVICE WITH LOOP BREAKS
* Each CMFB output drives its control net through a zero-volt source, and a current source injects
* at the output side of that source. Both sides of each break are high-impedance (a nanoamp diode
* against a gate or hold capacitor), so a voltage injection alone misses the output pole; the
* measurement combines the voltage and the current run.
* In hold the plates and the held CMFB2 control float. Inductors tie them to their tracked values in
* the operating point and leave them floating in the AC run; rset opens the ties in track.
.subckt vouris_probed vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0
xcore vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0 x_p x_n x_p x_n cm1o cm1i cm2o cm2s cm2h vouris_open
vinject1 cm1i cm1o dc 0 ac 0
iinject1 0 cm1o dc 0 ac 0
vinject2 cm2s cm2o dc 0 ac 0
iinject2 0 cm2o dc 0 ac 0
lset_p x_p set_p 1e12
rset_p set_p plate_p {rset}
vset_p plate_p 0 dc {vplate_p}
lset_n x_n set_n 1e12
rset_n set_n plate_n {rset}
vset_n plate_n 0 dc {vplate_n}
lset_c cm2h set_c 1e12
rset_c set_c cmfb {rset}
vset_c cmfb 0 dc {vcmfb}
.ends vouris_probed
xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 vouris_probed

* START-UP STATE
* The operating point is taken with both beta multipliers in their running state.
.nodeset v(xdut.xcore.vbn)=0.45 v(xdut.xcore.vbp)={vdd-0.85} v(xdut.xcore.xbias.res_top)=0.07
.nodeset v(xload.xcore.vbn)=0.45 v(xload.xcore.vbp)={vdd-0.85} v(xload.xcore.xbias.res_top)=0.07

.control
set num_threads=1

* INJECTIONS
* For each break, tv is the voltage ratio across the source and ti the current ratio at the node:
* with 1 A injected, -i(source) flows into the control side and 1 + i(source) comes from the output
* side. Files are named by loop, run, phase (trackdc 1 track, 0 hold) and code. The hold run ties the
* plates and the CMFB2 control to the values of the track run before it. CMFB2 is sampled by S2 and
* open in hold, so it is run in track only.
foreach code 0 7
  alterparam code=$code
  foreach trackdc 1 0
    alterparam trackdc=$trackdc
    if $trackdc eq 1
      alterparam rset=1e16
      reset
      op
      let plate_p = v(xdut.x_p)
      let plate_n = v(xdut.x_n)
      let control = v(xdut.cm2h)
      set plate_p = "$&plate_p"
      set plate_n = "$&plate_n"
      set control = "$&control"
      echo "code $code tracked: plates $plate_p $plate_n V, CMFB2 control $control V"
    else
      alterparam vplate_p=$plate_p
      alterparam vplate_n=$plate_n
      alterparam vcmfb=$control
      alterparam rset=1
      reset
    end

    alter @v.xdut.vinject1[acmag] = 1
    ac dec 20 10 100meg
    let tv = -v(xdut.cm1o)/v(xdut.cm1i)
    wrdata cmfb1_v_{$trackdc}_{$code}.dat tv
    alter @v.xdut.vinject1[acmag] = 0

    alter @i.xdut.iinject1[acmag] = 1
    ac dec 20 10 100meg
    let ti = -(1 + i(v.xdut.vinject1))/i(v.xdut.vinject1)
    wrdata cmfb1_i_{$trackdc}_{$code}.dat ti
    alter @i.xdut.iinject1[acmag] = 0

    if $trackdc eq 1
      alter @v.xdut.vinject2[acmag] = 1
      ac dec 20 10 100meg
      let tv = -v(xdut.cm2o)/v(xdut.cm2s)
      wrdata cmfb2_v_1_{$code}.dat tv
      alter @v.xdut.vinject2[acmag] = 0

      alter @i.xdut.iinject2[acmag] = 1
      ac dec 20 10 100meg
      let ti = -(1 + i(v.xdut.vinject2))/i(v.xdut.vinject2)
      wrdata cmfb2_i_1_{$code}.dat ti
      alter @i.xdut.iinject2[acmag] = 0
    end
  end
end
.endc
.end
