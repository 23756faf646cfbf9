# Oscillator fit stuck on a start-up estimate

In the clean-clone CI run of commit 5463ff4 the fault `model_fine_unit_long` was not caught: at slow the
model bench stopped with "fine0 did not settle within 240 windows (no reading)", so `bw_high_gear` gave
no value there and signoff counts a run without a value as no catch.

Cause: each fit window is read over a count of rising crossings set from the last reading. The first
window, read over the tank's start-up ringing, gave 12.96 GHz, so the next window asked for 13 rises,
and the tank (8.30 GHz with the longer fine units, about 10 rises in 1.25 ns) never held that many.
Every later window failed its meas and kept the same estimate, so the state never read at all. Without
the fault the first windows happened to read low enough to recover.

Fix: a window that fails over the estimate's count is read again over three rises, and then over the
count that rough reading gives (`read_window` in `benches/loop_model.py`, tests in
`tests/test_fit_readings.py`). With the fault planted on commit 5463ff4 plus this fix, `signoff sim
signoff/pistil.toml model --corner slow` fitted fine0 at 8.300 GHz after 100 windows and read
`bw_high_gear` 24.9 MHz at slow against 20, a miss, so the fault is caught there as at tt and fast.
