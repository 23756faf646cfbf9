# Oscillator fit read before the amplitude trim settled

The model fit first used the loop bench's schedule, 6 ns from the operating point, both fine ends
at code 0 and then 7 ns for each coarse state. With the amplitude trim in osc_core the tank
frequency was still rising by about 3 MHz/ns through the first states at tt, so bit 0 read far too
small and the fitted bits stood at 1, 6.4, 20, 47, 100 and 203 times bit 0. The model's band between
codes 27 and 28 was then 40 MHz wide, and a hold of 12 ns per state made bit 0 negative, which the
fit rejects.

Most of that drift was the trim settling from the operating point, and the rest followed the full
fine step, after which the frequency moved by 2.3 MHz within one window. The fit now waits 40 ns at
code 0 before its first state and takes the fine bank's full step last, at code 63. The bits then
read 1, 2.46, 5.08, 10.3, 21.3 and 42.8 times bit 0 at tt, and the largest change between the two
halves of a window was 0.32 MHz. The bench prints that change as fit_drift_mhz, so a slower core
shows in its log. The wait costs about 40 of the fit's 150 CPU-seconds.

The fine units are held on for the first 10 ns and then dropped. With the fine unit's varactors
drawn four times longer (the circuit fault of this bench), a start with every unit in inversion
stopped the first time step at 25 fs, so the bench crashed instead of reporting the fault.
