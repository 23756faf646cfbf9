# Supply step read against a swing still moving at slow

In the clean-clone CI run of commit 28c7be2 the osc bench read `osc_settle_supply` as 13.4 ns at slow,
met against 22. Read from that run's waveform, the swing at slow was still moving when the figure was
taken:

| span after the supply step | 0 to 5 ns | 5 to 10 | 10 to 15 | 15 to 20 | 20 to 25 |
|---|---|---|---|---|---|
| swing, Vpp (slow) | 1.652 | 1.671 | 1.687 | 1.700 | (hold ends) |

The hold was 25 ns, and the held value was the mean over its last window, so a swing still rising
0.8 % every 5 ns set its own band. The step also came 70 ns after the reference step, 2.2 of the trim's
32 ns time constants at slow, so the swing was still falling (1.755 to 1.727 Vpp over the 30 ns before
the step) when the supply moved. At tt and fast the trim's time constant is 8.9 and 4.4 ns and both
ends were still.

Fix (benches/osc.py): the reference step's state keeps its 70 ns reading, and an unread rest of 100 ns
follows it, so the supply step comes 170 ns after the reference step; the bench fails unless that is
five fitted time constants (`supply_clear_taus`). The supply step is held 170 ns, and the bench fails
unless TX and VREG move under 1 mV and the swing under 0.5 % over the hold's last 20 ns, the limits of
the first reading's stillness. The trimmed session's record grows from 695 to 940 ns.

`signoff sim signoff/pistil.toml osc --corner C` on the circuits of 28c7be2 with this bench (schematic):

| corner | supply step after the reference step | settling after the supply step | osc bench CPU |
|---|---|---|---|
| tt | 19.1 time constants | 3.25 ns | 1222 s |
| slow | 5.29 time constants | 24.27 ns | 1198 s |
| fast | 38.3 time constants | 2.78 ns | 1282 s |

Every other osc row read the same as in the CI run. `osc_settle_supply` is missed at slow, by the
swing's recovery through the trim, whose 32 ns time constant at slow is the same cause as the
trim rows (notes/osc_core-trim-time-constant.md). No attempt at the circuit has been made for this
row yet; it is listed in `signoff/pending`.
