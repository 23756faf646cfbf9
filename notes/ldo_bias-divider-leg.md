# bias_beta: a low-impedance VREF divider

The start-up bypass needs VREF to charge 10 pF in about 0.2 µs, so the divider from VR to VREF must be near 11 kΩ and take 16 µA. The VR leg carried 50 µA.

A first try fed the 16 µA from an extra 32 µm PMOS beside MP2. The divider's current follows VR over rhigh and the extra leg's follows the bias current, and their difference through RD and RT moved VR with temperature. VREF then spread ±2.0 % at tt and ±2.8 % at fast against ±2 %. With rppd units it was ±1.35 % at fast, and the DC sweep at tt lost the multiplier's operating point.

The VR leg now runs at 500 µA, ten times MP1, with M1, RD and RT ten times as wide, so VR and its slope are unchanged and the divider takes about 3 % of the leg, as the old one took 1.7 %. RS was shortened to keep its share of M1's current. VREF now spreads ±0.28 % at tt, ±0.31 % at slow and ±0.41 % at fast, and IB0 to IB3 move by 0.5 %. The leg costs 0.54 mW.

The parts described here are in the regulator now drawn, whose pass device is driven through a mirror so that a supply step no longer slows the swing's recovery (notes/ldo_bias-mirror-driven-pass.md).
