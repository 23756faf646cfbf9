# div_cml2 running free with no input

With equal clock devices, div_cml2 kept oscillating at 4.6 to 5.7 GHz with both inputs at VREG. This
would make div32 and div64 edges with a dead tank. Making the hold side of the clock pair the wider one
was worse (2.7 to 3.0 GHz at 0.37 V), because each latch then holds its state harder than the data pair
can flip it. The track side is now twice the hold side (8 um against 4 um). At zero input the latches
then act as buffers with a loop gain below one, and after a full-swing kick the output decays to its
3 mV offset at tt, slow and fast.
