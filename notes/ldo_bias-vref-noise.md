# bias_beta: VREF noise sets most of the VREG noise at 1 MHz

The noise bench traced its phase-noise miss at 1 MHz to VREG noise through the supply pushing (notes/noise-regulator-pushing.md). A scratch `.noise` run of bias and regulator alone at tt, with 5 mA drawn from VREG, gave 106 nV/√Hz at VREG and 78 nV/√Hz at VREF at 1 MHz. The regulator multiplies VREF by 4/3, so VREF accounts for about 104 of the 106 nV/√Hz. The 220 kΩ divider alone gives 60 nV/√Hz, and the multiplier's own devices give the rest. The 0.25 pF filter cap puts the corner at 2.9 MHz, so at 1 MHz it hardly filters.

A larger filter cap lowers it, as the table below shows for the same run. Each entry is the VREG noise at 1 MHz and the filter's time constant.

| filter cap | VREG noise at 1 MHz | time constant |
|---|---|---|
| 0.25 pF (now) | 106 nV/√Hz | 55 ns |
| 2 pF (37 µm × 37 µm) | 38 nV/√Hz | 0.44 µs |
| 8 pF (73 µm × 73 µm) | 20 nV/√Hz | 1.8 µs |

Any filter whose corner lies well below 1 MHz has a time constant well above 160 ns, whatever its resistor. The cap was not enlarged, because 1 % settling then takes 2 µs or more after power-up, against the 1 µs that the power-up budget gives bias and regulator (notes/ldo_bias-vref-filter-start.md). A cap of 8 pF needs a start-up bypass of the divider's upper resistor, for example a PMOS switch that EN closes for the first microsecond through an RC delay. That bypass changes the power-up sequence and is to be reviewed before it is built. It would remove the divider noise and filter the multiplier noise, but the pushing of the trough reference from VREG remains.
