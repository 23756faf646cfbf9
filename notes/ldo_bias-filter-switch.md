# ldo: switches in the reference path added noise or leakage

Two layouts of the reference filter were tried before the present one, in which no switch is in series with VIN once SU falls (notes/ldo_bias-vref-filter-start.md).

1. The filter cap on its own node VF, with a multiplexer on the pair's gate: VREF during start-up, VF after. A 4 µm PMOS as the run switch put its channel's thermal noise straight onto the gate, 8.2 nV/√Hz at VREG at tt and 10.7 at slow, more than the whole amplifier.
2. The same with a 160 µm PMOS switch, whose noise fell to about 1 nV/√Hz. Its gate leakage at 125 °C pulled VIN down through 1.8 MΩ, VREG rose 37 mV at slow and the dropout fell to 128 mV against 150.

The first layout also used NMOS-only switches, and DC analysis with a current source as the load then found a second solution with VREG at −1.6 V. A negative FBL turned the open NMOS from FBL to VF on, which carried VIN and VREF below ground and turned the pass device off. Every switch on VIN and FB now carries a PMOS beside any NMOS, and VIN no longer connects to FBL.

The parts described here are in the regulator now drawn, whose pass device is driven through a mirror so that a supply step no longer slows the swing's recovery (notes/ldo_bias-mirror-driven-pass.md).
