# Coarse bank plate bias settled too slowly

The first coarse bank biased every switch plate through the same 50 kOhm rhigh, which gave the MSB plates
a time constant near 20 ns. In the scratch tank the frequency then crept up by about 0.2 MHz every
nanosecond after start-up, because the plates' mean voltage shifts with the swing and had to recover
through that resistor. The bias resistor now halves with each bit (100 kOhm for bit 0, 3.1 kOhm for
bit 5), so every plate settles with about 1.5 ns and the frequency is flat within 0.01 MHz from 3 ns on.
The cost is a lower parallel resistance at code 0, about 6 kOhm differential instead of 32 kOhm.
