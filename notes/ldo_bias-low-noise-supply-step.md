# The low-noise regulator slowed the swing's recovery from a supply step

A regulator with a reference filtered by 2.2 Mohm and 10 pF, quiet rhigh feedback, a 320 um by 1 um
pair at 100 uA a side, a 16 pF Miller capacitor, start-up switches timed from EN and a 500 uA VREF leg
in bias_beta took VREG's noise at 1 MHz from 106 to 5.4 nV/rtHz at tt (7.1 at slow, 4.4 at fast), met
every reg row, and moved the phase noise at 1 MHz from -91 to -103.5 dBc/Hz at tt, where the core's
own devices then set it (notes/ldo_bias-vref-noise.md and the notes it names).

With it the osc bench's swing settled 22.4 ns after the 5 % supply step at tt against the row's 22 ns,
which the old regulator met at 20.4 and 21.2 ns. VREG fell 52 mV for the 60 mV step, because the large
Miller capacitor ties the pass gate to VREG rather than to VDD, and the trim then lost the trough. Three
changes were tried at tt on the osc bench:

| change | settling after the supply step | phase margin at fast, no load |
|---|---|---|
| Miller capacitor 14 pF | 22.13 ns | 50.4 deg |
| 14 pF with 4 pF from VDD to the pass gate | 22.65 ns | 47.3 deg |
| Miller capacitor 12 pF | 23.27 ns | 47.7 deg |

None met the row, which the old regulator had met, so the old regulator stays and the phase-noise row
stays open with the regulator's noise in it. The settling figure does not fall steadily with the
Miller capacitor, so the trim's loss of the trough, not the regulator's speed alone, sets it. A next
attempt should hold the pass gate to VDD at high frequency without the 52 mV dip, or give the trim's
sinks headroom at the stepped supply.

The pass gate is now a diode node on VDD, driven through a mirror, and the Miller capacitors sit on
the amplifier's output, so VREG holds on the step and the low-noise parts are kept
(notes/ldo_bias-mirror-driven-pass.md).
