# Trim loop gain read negative

The osc bench reads the trim loop from a step of current into the trough reference VTR. Broken at the amplifier's input, the loop returns VT − k·VREG against the step du = ΔVTR − k·ΔVREG, where k is the divider's ratio, and the first form of the bench printed the DC gain as −(ΔVT − k·ΔVREG)/Δe with e = VT − VTR. The first run at tt printed −2.4, and the second −4.1.

In the first run the reference step followed the 1 ns supply step, and VREG was still recovering by 7 mV during the hold. The trough follows VREG directly, so that drift entered ΔVT as if the loop had returned it. In the second run the step followed the 31-to-32 coarse step after 25 ns, while the trim was still pulling the swing down from 2.20 Vpp (e went from −35 mV to −16 mV over that hold and reached −10 mV only 20 ns later). Scratch runs at code 32 with and without a 2 µA step, both held to 200 ns, gave e = −10.15 mV and −10.92 mV with ΔVT = 9.4 mV, a gain of about 12. With a gain that high Δe stays below 1 mV, and a baseline still moving by a millivolt swamps it. At slow the trim settles with a time constant of 28 ns, and a later run printed −304.

The bench now holds the coarse step 70 ns before the reference step, steps the reference by 5 µA (about 25 mV), holds it 70 ns and steps the supply only after that. The row judges the share of the step that the loop returns, (ΔVT − k·ΔVREG)/du, which stays resolved when Δe does not. The gain is share/(1 − share), so the row's 0.75 is a gain of 3, and the gain is printed only while the share reads below 1.
