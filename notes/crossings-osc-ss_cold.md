# Swing still ringing after a coarse step at ss, −40 °C and 1.14 V

At the ss_cold crossing the osc bench stopped at its first coarse step and printed no figure. The
step from code 32 (fine mid) to code 47 (fine high) at 56 ns switches bits 0 to 3 together, and the
bench reads the state in the last 1.25 ns of a 6 ns hold. The swing fell by 5.8 % across that window
against the bench's 2 % check, so every osc row is unmeasured at this crossing.

The self-biased run's waveforms around the step are summarised in the table below. The tt column
comes from the same deck run at tt (1.2 V, 27 °C) and stopped at 66 ns. VT is the replica trough
that the trim holds against its reference.

| time after the step | swing at ss_cold | VREG at ss_cold | VT at ss_cold | swing at tt |
|---|---|---|---|---|
| 0 | 1.78 Vpp | 0.976 V | 0.578 V | 1.82 Vpp |
| 1.0 ns | 0.95 Vpp | 1.006 V | 0.669 V | 1.20 Vpp (lowest) |
| 1.5 ns | 0.87 Vpp (lowest) | 1.016 V | 0.704 V | 1.32 Vpp |
| 3.0 ns | 1.43 Vpp | 0.990 V | 0.787 V | 1.79 Vpp |
| 4.3 ns | 1.87 Vpp (overshoot) | 0.954 V | 0.560 V | 1.74 Vpp |
| 4.75 to 6 ns (read window) | 1.82 falling to 1.63 Vpp | 0.956 to 0.966 V | 0.547 to 0.596 V | 1.71 to 1.72 Vpp |

The step collapses the swing much deeper than at tt, and the recovery rings through VREG and the
trim. VREG rises by 40 mV while the core draws less, then undershoots by 20 mV, and VT swings by
0.2 V and back. The ring is still under way at the end of the 6 ns hold. Later coarse steps dip the
swing to 1.3 to 1.7 Vpp before it recovers. The regulator keeps 56° of phase margin at no load at this
crossing (bench reg), so the ring is not taken for a regulator instability. Which of the peak
detector, the trim and the regulator sets its length was not separated.

With the bench's settle check lifted, the same record gave the figures below. Three states drifted by
more than 2 % (code 47 fine high 5.8 %, code 8 fine low 3.4 %, code 4 fine low 2.2 %), each right
after a coarse step, so these figures are a reading of an unsettled record and are not the bench's.

| figure | value | limit |
|---|---|---|
| lowest and highest frequency | 7.359 and 8.624 GHz | at most 7.80, at least 8.20 |
| least band overlap | 48.0 % | at least 10 |
| smallest and largest swing | 1.727 and 1.842 Vpp | at least 0.6, at most 2.4 |
| fine unit, proportional step | 2.54 MHz, 0.331 MHz | at most 3.5, 0.2 to 0.5 |
| trim return, trim time constant | 0.940, 11.9 ns | at least 0.75, at least 10 ns |
| tail share at the zero crossings | 0.155 | at most 0.08 (missed at every corner) |
| settling after the bank step and the supply step | 30.1 ns, 19.6 ns | at most 40, at most 22 |
| largest device voltage | 1.437 V | at most 1.5 |

The swing's dip to 0.87 Vpp is close to the 0.8 Vpp below which div_cml2 stops dividing at the slow
corner (notes/dividers-cml2-swing-floor.md). The chain was not run at ss_cold with less than 1.0 Vpp,
so whether a band-search count that starts within about 5 ns of a coarse step would miscount there is
open.

The circuit was not changed here. The case is listed in `signoff/pending` under crossings.
