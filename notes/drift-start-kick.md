# drift: regulator still recovering from the start kick during the first states

The first drift deck used the loop's preset deck as it stands, with the tank started by an initial condition of ±0.2 V across it. The coil has a DC path between its ends, so at the operating point that condition drove about 40 mA through the coil, and the regulator's pass gate settled at 0.40 V to supply it. When the condition was released, VREG jumped to 1.12 V within 0.2 ns and fell back at about 13 mV/ns, the rate at which the amplifier's 100 µA can charge the pass gate and Miller capacitor. After 53 ns it was still 10 mV above its final value at tt. The fine states read while VREG was falling, so code 1 read higher than code 0 and the fit stopped on the bank polarity check.

The drift deck now starts the tank with a 2 mA, 60 ps current pulse across it and an initial VK of 0.5 V, and its first state began after 24 ns (now 30 ns, see notes/drift-state-settling.md). VREG then dips to 0.83 V while the swing builds and is within 5 mV of its running value by about 20 ns. The frequency in the two halves of each 1.5 ns window agreed within 1.1 MHz (0.4 fine unit) at tt.

The deck runs the oscillator with its bias, regulator, CML divider, converter, first TSPC stage, buffer and serialiser load, with the bank inputs driven directly. Against the loop's preset top (kit inverter drivers and the whole TSPC chain) it took 191 instead of 355 CPU-seconds at tt and moved the drift from −3.0 to −1.9 MHz (0.4 unit), while the word found moved by 1.1 units.

The loop's own preset run has the same start, so its early states read VREG well above its running value.
