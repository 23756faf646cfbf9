# The core's own phase noise and the trough reference's pushing path

With the regulator's noise cut, the core's own devices set the phase noise at 1 MHz (about -103.7 dBc/Hz at tt and -100.0 dBc/Hz at fast in the noise bench), and the row needs them near -106 dBc/Hz at every corner. At tt the largest shares are the trim sinks MSA and MSB (-111.9 dBc/Hz each), the trim amplifier's input pair (-113.1 and -113.6), the cross-coupled pair (-113.8 each) and the amplifier's mirror load (-116.0 and -116.8). The sinks and the mirror fall by about 28 dB a decade from 100 kHz to 1 MHz, so their flicker sets them.

## Filtering the trough reference

The trough reference VTR is a divider at 0.60 of VREG. Filtering it well below 1 MHz would hold VTR still against VREG noise, but the trim then holds the trough at a fixed level, so the swing follows VREG one for one instead of at 0.4 of it. The osc bench's reference step gives the frequency's slope against VTR at code 32: a 23.9 mV step of VTR moved the frequency by +6.6 MHz at tt, about +275 MHz/V. Through the divider that path adds about +0.6 x 275 = +165 MHz/V to the pushing, against a total of -296 to -360 MHz/V read by the noise bench at tt, so it cancels part of the direct pushing through the tank's common mode. A filtered tap would remove that share and leave about -460 to -525 MHz/V at tt, some 3 dB more pushing, and its RC (near 1 µs) would also hold VTR low for microseconds after power-up, so the trim would aim for a swing far above 2.4 Vpp until it charged. The tap was not filtered.

## Larger sinks and mirror

Sinks of 16 µm by 1 µm (four times the area at the same W/L) and a mirror of 4 µm by 4 µm were expected to take about 1.5 dB off the core's total at tt by their flicker alone. The sinks' gates add about 0.15 to 0.2 pF at TX, so the trim's slew fell by about half, and after the step from code 32 to 31 the swing took 12 ns to recover at tt against 7 ns for the drawn sizes (notes/osc_core-trim-start.md). They were not kept. Sinks of the same area at a lower W/L, with CX cut by the added gate capacitance, and a trim amplifier with a slew boost are the next steps. Neither was simulated in the noise bench.

## With the mirror-driven regulator

With VREG at 4.4 to 7.2 nV/√Hz at 1 MHz (notes/ldo_bias-mirror-driven-pass.md) the noise bench gives
-105.8 dBc/Hz at tt, -110.5 at slow and -101.6 at fast (schematic, `benches/noise.py --corner C` on
that regulator). The regulator's share is now -117.5 to -121.4 dBc/Hz. At fast the group of detector,
trim amplifier and bias gives -102.4 dBc/Hz, led by the trim amplifier's input pair MP1 and MP2
(-109.0 and -109.1 dBc/Hz), its mirror load MN3 and MN4 (-110.3 and -110.9) and the trim sinks MSA
and MSB (-112.1 each); at slow the same pair gives -116.6 and -117.4. They reach the tank through the
trim loop, whose sensitivity at TX is highest at fast, where the tail is most sensitive to its gate.
The row needs about 2.4 dB less at fast. The next step is the trim amplifier's gate area (its pair and
mirror at four times the area for about 6 dB less flicker), which the trim's time constant bounds:
at fast it is already below its row, and a larger L raises the amplifier's output resistance and slows
the trim at tt, where the bank step's settling is at 39.6 ns against 40. It was not simulated.
