# Trim faster than a tenth of the gate pole at fast

The trim must settle at least ten times slower than the tail-gate pole of about 1 ns, so that the detector's fast path alone sets the swing's dynamics. The osc bench reads the closed-loop time constant as the time the replica trough takes to make 63 % of its move after the reference step. The trim's pole is set by CX on the amplifier's output. The attempts are listed below.

| CX (µm square) | tt | slow | fast |
|---|---|---|---|
| 10 | 9.5 ns, read after the supply step | | |
| 11 | 6.9 ns | | |
| 14 | 11.3 ns | 23 ns | 6.9 ns |
| 17 | | 28 ns | 8.8 ns |

The time constant spreads by about three from fast to slow, because the amplifier's transconductance and the swing's own response both fall at ss and 125 °C. A CX that meets 10 ns at fast would take slow past 35 ns, where the bench's holds no longer see the trim settle within its CPU budget. The row stays open at fast with CX at 17 µm. Evening out the spread (a bias for the amplifier that tracks the tank rather than the beta multiplier's current) has not been tried.
