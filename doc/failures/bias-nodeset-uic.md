# Start-up bench: .nodeset acts as an initial condition under uic

The bench needs .nodeset on the core nodes to find the running point in the op run. ngspice also applied those values at time zero of the following uic transients, so the ramps started from the running state with vbp above the supply. At ss this ended in "timestep too small" after 33 us, and at other corners it would have hidden a start-up failure.

The .nodeset values are now multiplied by a parameter (preset), which is set to 0 with alterparam and reset before the first ramp. The reference node then starts at zero in both transients.
