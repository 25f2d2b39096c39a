Vouris loaded margin: loop gain of a tracking cell while the cell before it holds levels up to the current bound
.include design/vouris.spice
.param code=4 ihold=0 settrack=1 rset=1e16 vplate_p=0 vplate_n=0 vcmfb=0 vsource=0.70

* SUPPLIES
vdd vdd 0 dc {vdd}
vddl vddl 0 dc {vdd}
vtrim2 trim2 0 {vdd*floor(code/4)}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* HOLDING CELL
* It tracks ihold in the set-up run. In the loop run it holds, and its plates and held CMFB2 control
* are tied to the tracked values through inductors, which set them in the operating point and leave
* them floating in the AC run. rset opens those ties in the set-up run.
vclk clk 0 dc {vdd*settrack}

* SOURCE NETWORK
* 1 GOhm and 0.2 pF at each pin, returned to the summing-node reference at tt.
vsrc vsrc 0 dc {vsource}
rs_p in_p vsrc 1g
rs_n in_n vsrc 1g
cs_p in_p 0 0.2p
cs_n in_n 0 0.2p
iin_p vsrc in_p dc {ihold/2}
iin_n in_n vsrc dc {ihold/2}
xdut vdd 0 clk in_p in_n out_p out_n trim2 trim1 trim0 x_p x_n x_p x_n cm1 cm1 cm2 cm2 cm2h vouris_open
lset_p x_p set_p 1e12
rset_p set_p plate_p {rset}
vset_p plate_p 0 dc {vplate_p}
lset_n x_n set_n 1e12
rset_n set_n plate_n {rset}
vset_n plate_n 0 dc {vplate_n}
lset_c cm2h set_c 1e12
rset_c set_c cmfb {rset}
vset_c cmfb 0 dc {vcmfb}

* TRACKING CELL
* Broken at its class-AB gates: the inductors close the loop in the operating point and open it in
* the AC run, where the probe drives the gates through the large capacitors.
.subckt vouris_probed vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0 probe_p probe_n
xcore vdd vss clk in_p in_n out_p out_n trim2 trim1 trim0 x_p x_n xg_p xg_n cm1 cm1 cm2 cm2 cm2h vouris_open
lbreak_p x_p xg_p 1e12
lbreak_n x_n xg_n 1e12
cbreak_p xg_p probe_p 1
cbreak_n xg_n probe_n 1
.ends vouris_probed
vclkl clkl 0 dc {vdd}
vm_p out_p lin_p 0
vm_n out_n lin_n 0
xload vddl 0 clkl lin_p lin_n lout_p lout_n trim2 trim1 trim0 probe_p probe_n vouris_probed
vprobe_p probe_p 0 dc 0 ac 0.5
vprobe_n probe_n 0 dc 0 ac 0.5 180
bterm term 0 v=v(xload.xcore.vcm)
vt_p lout_p term 0
vt_n lout_n term 0

* RUNNING STATE
.nodeset v(xdut.vbn)=0.45 v(xdut.vbp)={vdd-0.85} v(xdut.xbias.res_top)=0.07
.nodeset v(xload.xcore.vbn)=0.45 v(xload.xcore.vbp)={vdd-0.85} v(xload.xcore.xbias.res_top)=0.07

.control
set num_threads=1

* PASSES
* The first pass tracks 40 nA, and the current that the holding cell then holds is the bound. The passes
* after it hold 0 to the bound in 1 nA steps, 97 % of the bound, and -4, -7 nA and the top level negated.
* Every counter and the level list are made by let before the first analysis, so they live in the const
* plot and are found from every later plot.
let pass = 0
let passes = 1
let levels = vector(1)
let level = 40e-9
let held = 0
let bound = 0
let top = 0
let last = 0
while pass lt passes
  if pass gt 0
    let level = levels[pass-1]
  end

  * TRACK
  alterparam ihold=$&level
  alterparam settrack=1
  alterparam rset=1e16
  reset
  op
  let plate_p = v(x_p)
  let plate_n = v(x_n)
  let control = v(cm2h)
  let reference = v(xdut.vcm)
  echo "tracked $&level: plates $&plate_p $&plate_n V, CMFB2 control $&control V, vcm $&reference V"

  * HOLD
  alterparam vplate_p=$&plate_p
  alterparam vplate_n=$&plate_n
  alterparam vcmfb=$&control
  alterparam settrack=0
  alterparam rset=1
  reset
  op
  let held = (i(vm_p)-i(vm_n))*1e9
  echo "held $&level: $&held nA"

  * LEVEL LIST
  * Levels at or above the bound would be the tracking cell at its own bound, so the integer levels stop
  * below it.
  if pass eq 0
    let bound = abs(held)
    let top = floor(bound - 1e-6)
    let last = 0.97*bound
    if top gt last
      let last = top
    end
    let levels = vector(top+5)*1e-9
    let levels[top+1] = 0.97*bound*1e-9
    let levels[top+2] = -4e-9
    let levels[top+3] = -7e-9
    let levels[top+4] = -last*1e-9
    let passes = length(levels) + 1
    echo "bound $&bound nA, $&passes passes"
    echo "bound $&bound" > loaded_levels.dat
  end

  * LOOP GAIN
  if pass gt 0
    ac dec 20 10 10meg
    let loop = -(v(xload.x_p)-v(xload.x_n))/(v(xload.xg_p)-v(xload.xg_n))
    let index = pass - 1
    let nanoamps = level*1e9
    wrdata loaded_{$&index}.dat loop
    echo "$&index $&nanoamps $&held" >> loaded_levels.dat
  end

  let pass = pass + 1
end
.endc
.end
