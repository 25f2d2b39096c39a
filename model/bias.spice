Vouris model: operating point of vouris_bias and the gate reference
.include @HEADER@
.include @NETLIST@

* SUPPLY AND TRIM
vdd vdd 0 dc {vdd}
vtrim2 trim2 0 dc @TRIM2@
vtrim1 trim1 0 dc @TRIM1@
vtrim0 trim0 0 dc @TRIM0@

* BIAS
xbias vdd 0 trim0 trim1 trim2 vbn vbp vcp vbf vcm vouris_bias
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.85} v(xbias.res_top)=0.07

* CLASS-AB STAGE FOR THE GATE REFERENCE
vx x 0 dc 0.6
vs sum 0 dc 0.8
xgm2 vdd 0 x x x x sum sum vbf vbn vcm vrefg cm2 cm2 vouris_gm2

.control
set num_threads=1
echo "corner = @CORNER@"
op
let vbn_op = v(vbn)
if vbn_op < 0.2
  echo "model bias: the bias block did not start (vbn = $&vbn_op V)"
  quit 1
end
echo "bias = $&v(vbn) $&v(vbp) $&v(vcp) $&v(vbf) $&v(vcm) $&v(vrefg)"
let ibody = -@m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
echo "body = $&v(xbias.res_top) $&ibody"
.endc
.end
