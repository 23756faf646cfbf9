# Loop bench over its 15-minute aim at tt

The loop bench at tt must run in under 15 minutes. Three attempts were recorded.

1. LOOP_LENGTH from 200 ns to 150 ns and HOLD from 100 ns to 80 ns. The run took 13.6 minutes with other runs beside it, but the loop then had too little time to show its hold window and read unlocked.
2. `set xtrtol=7` in the loop run, about 15 % faster in a 10 ns test. It was dropped because the fast corner stopped with "timestep too small" (notes/measure-trtol-fast.md).
3. SETTLE from 20 ns to 16 ns, with LOOP_LENGTH back at 180 ns so that fast, which settles in about 100 ns, still shows its hold. The run took 23.7 minutes in signoff sim beside the osc bench and 26.5 minutes in CI beside five other runs.

The deck of about 400 PSP devices runs at 0.13 to 0.26 ns of simulated time a second depending on the load beside it, and a run needs about 226 ns. The bench has not been timed alone. The item stays listed as `loop_run_time`.
