# Tail starved after a 62-code step at slow

In an osc bench run at slow the sweep stepped from code 1 to code 63 in one move. Code 1 needs the least tail current, so the trim held the tail gates low there, and at code 63 (lowest tank resistance) that gate level could not sustain the swing. The swing fell to 0.16 Vpp within 10 ns and was still recovering when the bench read the state, because the trim follows with a time constant of about 22 ns at slow. A step of 47 codes up (16 to 63) in an earlier run at slow did not starve the tank.

The band search never steps the coarse code by more than 16, and centring steps it by one, so the sweep now passes through unread codes to keep every step within 16 codes. The trim's authority (about ±60 mV on the gates) remains large against a step that the trim has not yet followed, so a drawn design with a slower trim, or a bank step of more than 16 codes, would need a check of its own.
