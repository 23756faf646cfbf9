# Regulator recovers slowly after the oscillator starts

The loop bench's preset run at the fast corner read code 0 some 15 fine units off, because VREG was still rising by about 3 mV/ns while the states were measured. The transient starts from an operating point without swing, and the first nanoseconds of start-up push VREG well away from its running value. At fast it falls to 0.67 V while the pass gate sits near 1.15 V, and at tt and slow it rises 60 to 90 mV above its final value. Clamping VK and the tank to running values at the start did not change this. From there VREG follows the regulator loop, which crosses over at gm1/Cc at any load. The tail (MN5, 1 µm / 4 µm gated by EN) carries 29 µA at tt, 17 µA at slow and 44 µA at fast, and with the 3.75 pF Miller capacitor VREG settled with a time constant of 42 ns at tt, 24 ns at fast and about 100 ns at slow. Slew through the Miller capacitor only matters in the first 30 ns of the fast case.

The phase margin at 0 mA limits the crossover. With only the 90 µA bleeder the pass device is in weak inversion, and its pole with the 20 pF output lies near 14 MHz at tt, while gm1/Cc is the same as with the oscillator running. Scaling the tail, pair and mirror together moves the crossover as a smaller Miller capacitor does, and a larger tail alone lowers the mirror node (four times the tail raised the 0 mA offset at tt from 19 mV to 78 mV). Every sized variant tried in scratch sweeps reached the 60° limit at 0 mA and fast with a crossover near 10 MHz. The crossover is 3.7 times lower at slow, where the tail current and the pair's gm are lowest, which leaves about 2.6 MHz there with the oscillator running. A 30 ns recovery at slow needs about 20 MHz with the oscillator running, which these sizes cannot give.

The fix raises the crossover with the bleeder. The bleeder rppd is now 1 µm × 8 µm (about 430 µA instead of 90 µA), which lifts the pass device out of weak inversion at 0 mA and moves its pole well above the loop's crossover. The amplifier is scaled four times (pair 8 µm, mirror 16 µm, tail 4 µm × 4 µm, about 120 µA at tt) and XCC is 40 µm × 40 µm (2.4 pF). The cost is about 0.45 mA at tt. Scratch runs of the oscillator subset (bias, regulator, oscillator, CML divider with its converter and first TSPC stage, buffer and serialiser load, code 0 with 15 fine units, 2.5 ps step, 120 ns) gave VREG within 5 mV of its 120 ns value by 30 ns at tt, 20 ns at fast and about 50 ns at slow, where the old regulator had not settled by 80 to 120 ns.

The loop gain was measured with the loop broken at the MN2 gate (1 MH from VREG, 1 MF from the AC source) in scratch decks. The figures below compare the first cut with the sizes now drawn.

| Corner | Margin at 0 mA, old | Margin at 0 mA, new | Margin at 8 mA, old | Margin at 8 mA, new | Offset at 0 mA, old | Offset at 0 mA, new |
|--------|---------------------|---------------------|---------------------|---------------------|---------------------|---------------------|
| tt     | 72°                 | 66°                 | 90°                 | 85°                 | 18.7 mV             | 14.5 mV             |
| slow   | 78°                 | 74°                 | 91°                 | 88°                 | 23.9 mV             | 17.1 mV             |
| fast   | 68°                 | 60°                 | 89°                 | 83°                 | 16.7 mV             | 13.5 mV             |

Dropout at ss, −40 °C, 1.14 V and 8 mA leaves VREG 1.4 mV below VREF, and VREG − VREF moves by −2.0 to +4.2 mV from 1.14 V to 1.26 V, as before. The fast corner's 0 mA margin of 60° has no room left, and the crossings (ff with res_wcs) are not run yet.
