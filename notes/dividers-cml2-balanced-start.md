# div_cml2 staying balanced in simulation

A perfectly symmetric div_cml2 started at its balanced operating point and stayed there with a full
input swing, because nothing in a noiseless simulation breaks the symmetry. One load resistor of latch
A (RA2) is drawn 2 % longer than the others. The offset of a few millivolts is enough for the divider to
start within 2 ns, and it is small against the 0.7 V differential output swing.
