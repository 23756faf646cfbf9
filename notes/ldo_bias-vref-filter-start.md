# ldo: start-up of the slow reference filter

The reference filter in ldo (2.2 MΩ and 10 pF, a 22 µs time constant) would take about 100 µs to settle from power-up. During start-up three switches hold it aside while SU is high:

| switch | while SU is high |
|---|---|
| MSAP, MSAN | VIN follows VREF, bypassing RR |
| MSDP, MSDN | FB is held at FBL, the rppd bleeder's 3/4 tap |
| MSTN | the tail gate follows IB, bypassing the tail filter |

SU is EN delayed by 1.2 MΩ and 2.2 pF and inverted, so it falls 1.0 µs (ff, 125 °C) to 3.1 µs (ss, −40 °C) after EN. CR and CT then keep the charge they reached, so VIN and FB leave the switches within a millivolt and VREG does not step. bias_beta's divider is 11 kΩ at VREF so the 10 pF charges in about 0.2 µs, which needs the 500 µA VR leg described in notes/ldo_bias-divider-leg.md.

In scratch runs of bias and regulator alone, with the supply ramped in 100 ns and 190 Ω on VREG, VREG came within 1 % of its final value after 0.75 µs at tt, 0.83 µs at ss and 125 °C, 1.15 µs at ss and −40 °C and 0.45 µs at ff and 125 °C. The first cut reached it in 0.46 to 0.68 µs, so ss and −40 °C now exceeds the plan's 1 µs for bias and regulator, inside the sequencer's 2.05 µs power-up wait. Bench `startup` at slow now sees the first div64 edge 430.5 ns after the ramp starts (271.5 ns before), against 2000 ns.

Three failures were met on the way:

- With the filter cap hung on VREF, the multiplier sat near zero current for 0.4 µs at ss and −40 °C, because RS alone had to charge the cap through RD and RT. MS1 in bias_beta now pulls PG down until VR rises (MS2 then holds its gate low).
- PMOS switches with their wells at VDD passed almost nothing at 0.7 V at ss and −40 °C (body effect), so FB stayed 90 mV off FBL and VREG settled 115 mV low. The PMOS wells are now tied to VIN and FB, and an NMOS sits beside each.
- The tail filter alone delayed the amplifier by its 4 µs time constant, and VREG ran uncontrolled to 0.54 V meanwhile. MSTN bypasses it during start-up.

The parts described here are in the regulator now drawn, whose pass device is driven through a mirror so that a supply step no longer slows the swing's recovery (notes/ldo_bias-mirror-driven-pass.md).
