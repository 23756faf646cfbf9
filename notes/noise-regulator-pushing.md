# Phase noise at 1 MHz is set by the regulator through pushing

The noise bench gives -91.2 dBc/Hz at 1 MHz at tt, -90.9 dBc/Hz at fast and -96.1 dBc/Hz at slow on the schematic, against the specification's -104 dBc/Hz. The core's own devices and the tank come to about -104 dBc/Hz together at tt. The largest of them are the trim sinks on the tail gates (-111.9 dBc/Hz each), the trim amplifier's input pair (-113.1 and -113.6) and the cross-coupled pair (-113.8 each), the first two through the trim loop's slow sensitivity at TX (12 rad/pC at tt) and the tail gates' (about 3.5 rad/pC). The coil with the banks gives -120.2 dBc/Hz.

The rest is VREG noise through the supply pushing. The regulator's output noise is 106 nV/rtHz at 1 MHz at tt (188 at 100 kHz, 24 at 10 MHz), from .noise on bias_beta and ldo loaded with the core's current, and the oscillator moves by -360 MHz/V when VREG steps by 20 mV and is read after 45 ns (-409 MHz/V at fast, -205 MHz/V at slow). The pushing is that large because the trim amplifier takes its trough reference from a divider on VREG, so a move of VREG moves the swing that the trim loop holds, and the swing moves the frequency. Read after 3.5 ns, before the trim loop had acted, the same step gave -388 MHz/V on an earlier netlist, so the fast path alone is of the same size.

The limit needs the product of pushing and VREG noise at 1 MHz some 13 dB lower at tt and fast, for example VREG noise near 23 nV/rtHz at the present pushing, or a trough reference and a tank that follow VREG far less. With a quiet regulator the core's own devices, at -103.7 dBc/Hz, would still miss the limit by 0.3 dB at tt. This belongs to the oscillator core and the regulator. No change was tried in the noise bench, which measures what the blocks give.
