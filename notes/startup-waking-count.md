# First div64 periods miscounted at the slow corner

In a scratch run of the startup deck at the slow corner, with earlier netlists of the regulator and
oscillator, the tank held 0.6 Vpp from 350 ns, and the first div64 period
after it held 63 tank cycles instead of 64. The following periods held 64. The tank's swing was then
still growing through the 0.8 to 1.0 Vpp at which div_cml2 starts to divide at this corner
(notes/dividers-cml2-swing-floor.md), so the CML divider skipped a cycle while it woke up. The count
was read from a run at 12 steps a tank cycle, but the div bench at a 3 ps step shows the same
sensitivity.

The figure is therefore the first div64 edge after the held swing from which two whole div64 periods
each hold exactly 64 tank cycles. The miscounted periods before it are printed as `waking_periods`,
and a run with no such pair of periods fails. In that run the first edge moved from 374.3 ns to 382.7 ns. With the current cells no corner shows
a miscounted period (`waking_periods` is 0 at tt, slow and fast).
