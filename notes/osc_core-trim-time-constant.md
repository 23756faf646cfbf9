# Trim faster than a tenth of the gate pole at fast

The trim must settle at least ten times slower than the tail-gate pole of about 1 ns, so that the detector's fast path alone sets the swing's dynamics. The osc bench reads the closed-loop time constant as the time the replica trough takes to make 63 % of its move after the reference step. The trim's pole is set by CX on the amplifier's output. The attempts are listed below.

| CX (µm square) | tt | slow | fast |
|---|---|---|---|
| 10 | 9.5 ns, read after the supply step | | |
| 11 | 6.9 ns | | |
| 14 | 11.3 ns | 23 ns | 6.9 ns |
| 17 | | 28 ns | 8.8 ns |

The time constant spreads by about three from fast to slow, because the amplifier's transconductance and the swing's own response both fall at ss and 125 °C. A CX that meets 10 ns at fast would take slow past 35 ns, where the bench's holds no longer see the trim settle within its CPU budget. The row stays open at fast with CX at 17 µm. Evening out the spread (a bias for the amplifier that tracks the tank rather than the beta multiplier's current) has not been tried.

## Where the spread comes from

Scratch runs at code 32 with the core's bias, regulator and loads read the amplifier and the rest of the loop separately. The beta multiplier's IB3 gives the amplifier 7.7 µA at slow and 12.5 µA at fast, and its input pair runs at a gm/Id of 12 to 15, so its transconductance is 47 µS at slow and 92 µS at fast (its DC gain is 22 at both). With CX at 17 µm the closed-loop time constant is CX over the amplifier's transconductance times the rest of the loop (sink, gate resistors, tail and tank), which puts that rest at about 0.39 at slow and 0.51 at fast. The amplifier gives a factor of 2.0 of the spread and the tail and tank the remaining 1.3. Of the 2.8 read by the bench, part came from the slow corner's start-up (notes/osc_core-trim-start.md), because the trim was still leaving its start-up state when the reference stepped.

## Attempts at the spread

| change | tt | slow | fast | result |
|---|---|---|---|---|
| Miller integrator, 60 kOhm rhigh from VT to the replica input, CX 7.5 µm from TX to that input | | 21 ns | 2.9 ns | the reference input then reaches TX directly through CX, so a reference step moves TX at once and the bench reads the fast corner far faster, not slower |
| sinks 16 µm by 1 µm, mirror 4 µm by 4 µm, CX 15 µm | | 29 ns | 9.5 ns | the sink gates add to CX and keep the spread; in bench `osc` the step from code 32 to 31 then starved the tail for more than 15 ns at tt |
| the same with CX 14 µm and the reference at 0.61 of VREG | | | | the dip after the step from 32 to 31 took 12 ns to recover at tt against 7 ns for the drawn sizes |

Every version that slowed the fast corner also slowed the trim's slew (IB over the capacitance at TX), and the slew sets how fast the tank recovers from the dip at the T1 segment's switch-off. A trim that meets 10 ns at fast needs a slew boost, or an amplifier whose current tracks the tail rather than the beta multiplier (IB3 belongs to bias_beta). CX stays at 17 µm and the row stays open at fast.

## Fitted as an exponential

The osc bench now fits the time constant as one exponential, with the reference step at least five time constants after the bank step (notes/measure-osc-settled-start.md). With CX at 17 µm the fit reads 8.94 ns at tt, 31.7 ns at slow and 4.47 ns at fast (schematic, `signoff sim signoff/pistil.toml osc --corner C`, commits c99454d at tt and 9a07ea3 at slow and fast). At tt and fast VT overshoots its final move by about 2 mV (9 %) and sinks back, so the loop is not first order there, and the 63 % reading had stretched the rise by the overshoot's slow return. The row now misses at tt as well as at fast, with a spread of 7.1 from fast to slow.
