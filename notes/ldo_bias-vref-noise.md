# ldo and bias_beta: VREG noise at 1 MHz

The noise bench traced its phase-noise miss at 1 MHz to VREG noise through the supply pushing (notes/noise-regulator-pushing.md). A `.noise` run of bias and regulator alone at tt, with 5 mA drawn from VREG, gave 106 nV/√Hz at VREG. Its contributions at 1 MHz are listed in the table below.

| source | share of 106 nV/√Hz |
|---|---|
| VREF through the 4/3 gain (divider 65 %, multiplier devices 45 %) | 104 nV/√Hz |
| error amplifier, pair and mirror | 17 nV/√Hz |
| rppd feedback string (0.9 kΩ at FB) | 5 nV/√Hz |

Each source was lowered in the regulator and the bias. The table below gives the same run on the present cells (bench `reg`, figure `vreg_noise_1mhz_nv`).

| corner | VREG noise at 1 MHz | at 100 kHz | at 10 MHz |
|---|---|---|---|
| tt | 5.4 nV/√Hz | 19.7 nV/√Hz | 4.7 nV/√Hz |
| slow | 7.1 nV/√Hz | 20.9 nV/√Hz | 5.4 nV/√Hz |
| fast | 4.4 nV/√Hz | 20.1 nV/√Hz | 3.7 nV/√Hz |

1. The reference is filtered in ldo by 2.2 MΩ of rhigh and a 10 pF MIM capacitor on the pair's gate (VIN), a corner near 7 kHz. The filter resistor's own noise reaches VREG at 1.3 nV/√Hz at 1 MHz, and the bias devices' at under 0.3 nV/√Hz. A filter this slow needs a start-up path, described in notes/ldo_bias-vref-filter-start.md.
2. The feedback string is four rhigh units of 2.9 MΩ with 10 pF from VREG to FB, so the string's noise is shunted above a few kHz and the amplifier sees nearly all of VREG at 1 MHz. A separate rppd string of 1.6 kΩ takes over the bleeder's job (600 µA) and gives the low-impedance 3/4 tap FBL for start-up.
3. The pair is 320 µm × 1 µm and runs at 100 µA a side in weak inversion (2.4 mS). The mirror is 200 µm × 2 µm, with half the pair's gm (notes/ldo_bias-pair-headroom.md). The Miller capacitor grew to 16 pF to hold the crossover near 20 MHz (20 pF on the amplifier's output in the drawn regulator).
4. The tail gate is filtered by 1.1 MΩ and a 3 pF MOS capacitor, because the bias mirrors' noise reached VREG through the tail at 2 nV/√Hz.

The amplifier now sets most of what is left (pair 2.5 and mirror 2.4 to 2.7 nV/√Hz a device at tt).

The parts described here are in the regulator now drawn, whose pass device is driven through a mirror so that a supply step no longer slows the swing's recovery (notes/ldo_bias-mirror-driven-pass.md).
