# ldo: noise bench at fast stopped on its twin check

With the low-noise regulator the noise bench stopped at fast with "the slow run and its twin differ by −46 ns before any kick". Both runs start from an operating point in which the tank's .ic holds OUTP and OUTN around 0.75 × VDD (0.945 V), 48 mV above the regulated VREG (0.897 V). The pass gate sits at 1.21 V in that operating point, so the pass device is off. Once the .ic is released VREG falls to 0.56 V within 2 ns, and the pass gate slews back down at the amplifier's tail current over the 16 pF Miller capacitor. In a 15 ns probe of the twin's deck VREG was still at 0.60 V after 12 ns, and the tank had decayed to 40 µV, so it restarted from numerical noise and the two runs restarted at different times. The first cut fell to the same 0.56 V but was back at 0.69 V after 12 ns, and its tank fell only to 1.5 mV.

The start does not occur in the chip, where the supply ramps over 100 ns (notes/ldo_bias-vref-filter-start.md) and a 5 % supply step in 1 ns is recovered within 1 mV in 30 ns at tt.

Two faster amplifiers were tried. A 160 µm × 2 µm pair on a 400 µA tail raised the noise at 1 MHz to 6.2 nV/√Hz at tt and 8.4 at slow. A 12 pF Miller capacitor left 47.7° at fast with no load. Neither was kept. With the tank's .ic moved to the running VREG (0.897 V) in a copy of the bench, the fast corner ran through and gave −99.9 dBc/Hz at 1 MHz, of which the regulator through −471 MHz/V of pushing is −116.8 dBc/Hz and the core's own devices −100.0 dBc/Hz. The bench's start is left to the noise bench, which should take the tank's common mode from the running VREG.

The parts described here are in the regulator now drawn, whose pass device is driven through a mirror so that a supply step no longer slows the swing's recovery (notes/ldo_bias-mirror-driven-pass.md).
