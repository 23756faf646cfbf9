# Divider clock held below ground in the first search deck

The first binary-search deck built the divider clock in a B source whose fall time was written inline as `{tref + ramp + high}`. ngspice evaluated that term as 1 from the start, so the clock sat at -VDD before its edge and at 0 V after it, the TSPC stage never clocked, and every `meas` on DIV failed with "out of interval". The same expression with the sum given its own `.param` (`fall`) evaluated correctly, so every time in the source is now a parameter.

Two smaller faults were met on the way. An altered PULSE keeps only six digits of its delay, so the divider edge is moved by altering a DC source (VDELAY, in picoseconds) that the B source reads, which keeps full precision. `.ic` takes no parameter (`.ic v(divb)={vdd}` is a syntax error after substitution), so DIVB starts at the typical 1.2 V at every corner.
