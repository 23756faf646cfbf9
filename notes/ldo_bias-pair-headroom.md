# ldo: wide pair out of headroom at ss, 125 °C and 1.14 V

With the 320 µm pair in weak inversion its Vgs fell to 0.26 V at ss and 125 °C, so the tail node rose to 0.47 V. The 96 µm × 2 µm mirror diode took 0.60 V, which left MN2 66 mV from drain to source. The amplifier's gain fell, FB sat 13 mV above VIN with 6 mA drawn at 1.14 V, VREG rose and the dropout at the ss, rppd and MIM best-case crossing read 148.5 mV against 150.

A 2 µm pair (320 or 480 µm wide) did not help (13.5 and 18.6 mV), and raised the noise at 1 MHz to 6.4 nV/√Hz at tt. The mirror is now 200 µm × 2 µm, which leaves the diode at about 0.5 V. The offset there is 3.5 mV, the crossing's dropout 168.7 mV, and the noise at tt rose only from 5.2 to 5.4 nV/√Hz. The larger mirror lowered the margin at fast to 47.5° at no load, so the Miller capacitor went from 12 to 16 pF (now 52.9°).

The parts described here are in the regulator now drawn, whose pass device is driven through a mirror so that a supply step no longer slows the swing's recovery (notes/ldo_bias-mirror-driven-pass.md).
