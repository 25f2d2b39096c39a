* Channel testbench fixture: supplies, source network, next cell and termination
* Decks that include it provide the clock sources (nodes clk_src, clkl_src), the input current
* sources between vsrc and in_p/in_n, the parameters code and delta, and the device under test.

* SUPPLIES
* Each cell has its own supply source, so that the device's current is read alone.
.param ramp=10u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vddl vddl 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vtrim2 trim2 0 {vdd*floor(code/4)}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* CLOCKS
rclk clk_src clk 1k
rclkl clkl_src clkl 1k

* SOURCE NETWORK
* The front end's 1 GOhm and 0.2 pF at each pin, returned to a fixed 0.70 V, the summing-node
* reference at tt. CMFB2 carries the difference at the other corners, as it must with a real front end.
.param vsource=0.70
vsrc vsrc 0 dc {vsource}
rs_p in_p vsrc 1g
rs_n in_n vsrc 1g
cs_p in_p 0 0.2p
cs_n in_n 0 0.2p

* NEXT CELL
* The device's held current flows through vm_p and vm_n into the next cell, which tracks while the
* device holds. delta offsets the next cell's input pins to read the device's output conductance.
* The next cell's trim code is 1 (half the nominal class-AB bias), a slower successor than a cell at
* the device's own code. Code 0 is a quarter of nominal and slower than any code the trim procedure picks.
vm_p out_p lin_p {delta/2}
vm_n out_n lin_n {-delta/2}
xload vddl 0 clkl lin_p lin_n lout_p lout_n 0 0 vddl vouris
bterm term 0 v=v(xload.xcore.vcm)
vt_p lout_p term 0
vt_n lout_n term 0
