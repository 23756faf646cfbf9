# Tail-gate sources took the fast sensitivity below the trim's bandwidth

The budget weighted every device at GA, GB and VK with the sensitivity that a kick shows within 2 ns.
Below its bandwidth the amplitude trim returns the level of the tail gates, so a slow source there
moves the phase far less than the kick suggests. The budget also took TSA and TSB as quiet and dropped
VT and VTR, so RSA, RSB, RTP, RR1 and RR2 had no share at all.

## Settled copies

The bench now runs eight copies of the whole oscillator (bias, regulator, tank and the first divider)
in one transient at 20 steps a cycle, restarted from the settle run's held nets. One copy stays still,
one takes the 20 mV supply step, and the others each take one charge at TX, GA, VK, TSA, VT or VTR.
These charges are Gaussian with a 0.5 ns sigma, four cycles wide, so each one reads the cycle's mean
sensitivity. Every copy's crossing times are read against the still copy, so the trap error and the
regulator's drift cancel.

The phase after a TX kick is not a single pole. Fitted from 5 ns after the kick, the pole came out at
19.9 ns, and fitted from 15, 20 and 25 ns it came out at 14.9, 13.0 and 11.6 ns, because the second
pole at VT rings in the first 15 ns. The bench fits the pole from 15 ns to the reading at 45 ns on
the TX copy, then takes each copy's phase to its limit along that pole. At tt that added 7 to 9 % to
the reading at 45 ns (TX 21.9 rad/pC against 20.1 rad/pC read, copies record of commit 793cd71).

## Weighting

A node with both sensitivities gets h(f) = (h_settled + j x h_fast) / (1 + j x) for the cycle mean,
with x = 2π f τ and τ the fitted pole. Only the baseband term of each source takes this weight.
TX, VT and VTR act through the trim amplifier alone, so their fast sensitivity is zero and they fall
as a single pole above the trim's bandwidth. MD is TX negated through the mirror, IB is the mean of MD
and TX, and OUTN, GB and TSB are OUTP, GA and TSA half a cycle later. S0, S1, VREG and VSS are quiet
by rule, and the bench fails on a device whose noise lands on any other node.

The table below compares the cycle-mean sensitivities at tt from commit 793cd71 (tail readings at
45 ns, before the pole fit).

| node | fast, rad/pC | settled, rad/pC |
|---|---|---|
| GA | −2.72 | −1.66 |
| VK | −0.63 | −0.47 |
| TSA | −2.02 | −1.32 |
| TX | 0 | +20.1 |
| VT | 0 | −2.73 |
| VTR | 0 | +7.41 |

GA and TSA move together, so a trim sink (GA to TSA) sees their difference, −0.34 rad/pC settled
against −0.70 rad/pC fast, and MSA's share at 1 MHz fell from −111.9 dBc/Hz to −134.2 dBc/Hz. RR1 and
RR2 now give −118.6 and −120.3 dBc/Hz. The trim amplifier's own devices MP1, MP2, MN3 and MN4 set
the phase noise at 1 MHz (−108.5 to −111.4 dBc/Hz each at tt).
