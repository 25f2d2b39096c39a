# Start-up too weak at slow_cold

In the function testbench at slow_cold the device's bias reached its operating point about 390 us after the supply ramp, and the next cell's took more than 1.2 ms. The start-up device XSU had its gate at vcp and its source at vcm, on the assumption that vcm sits at vss while the core is off. It does not: the vcm stack is fed from vbp, which sags with the core off, and two nfet diodes at a few picoamps still stand at about 0.6 V at ss and 0 C. XSU then saw about 0.45 V of gate drive and carried picoamps into a vbn node of more than 1 pF. Widening XSU tenfold changed nothing.

Fix: XSU now has its source at vss and its gate on a node su, which a 50 fF MIM capacitor holds near vdd through the supply ramp. A unit nfet on vbn discharges su once the core runs, so XSU is off and draws nothing in operation. The startup testbench reads 24 us at slow_cold (was 572 us), 10 us at tt and 0 at fast_hot, and the planted fault (XSU's gate on vss) still leaves the core off at tt.
