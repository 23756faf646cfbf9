# div_cml2 latch loop without inversion

The first netlist of div_cml2 settled into a static state and never divided. Latch B took its data from
latch A with the same polarity as latch A took it from B, so the loop of the two latches had no
inversion and every state was consistent. The data pair of latch B was crossed (OUTP now follows AN),
which gives the loop its single inversion.
