# The integral-path fault never reached the model's settling run

The planted logic fault (tests/faults/logic_dead_integral.patch) ties the loop filter's reset to the
sequencer's load request in rtl/pistil_logic.sv, so the filter stays at its preset word. The loop
bench and the model's settling runs drive the bank through rtl/pistil_cosim.sv, which holds only the
filter and the modulator and is loaded by the bench, so the patch never acts there. A row on the
settling run could not catch the fault, however far the run was released off.

The model bench now also runs the logic's own acquisition, on build/model's pistil_logic library. The
register bus writes RUN, HIGH_ONLY and NO_CENTRE after reset, and the model tank is moved so that the
sequencer's preset word (15.5 units) in the band nearest mid range lies 1.1 fine units off 32 x f_ref,
with the corner's frequency sign. After band search the filter's release is read from the record as
the bank's first move off the preset, and the record from there is judged by the loop bench's lock
definition, as row model_acquire_lock. The phase at release is wherever the search left it, so the
settling includes the phase pull-in, up to half a REF period.

Scratch runs on the CI fits of dbfbbb0 at a 50 ps step (model, no bench run). At the 200 ps step that the bench now takes, as the cold start does, tt read 3.52 us, 0.91 and 0.50 against 3.44 us, 0.96 and 0.45, for half the CPU.

| corner | band | release offset | settled after release | integral share | UP share |
|---|---|---|---|---|---|
| tt | 25 | −1.10 units | 3.52 us | 0.91 | 0.50 |
| slow | | +1.10 units | 2.02 us | 1.06 | 0.50 |
| fast | | +1.07 units | 1.29 us | 1.06 | 0.48 |

With the patch applied to a copy and the model library rebuilt, the tt run stopped without a figure:
the filter ran free during the search and was then held, so no release off the preset could be read
(the bench's read gave +10.5 units, outside its floor). The second fault entry in signoff/pistil.toml,
logic_dead_integral_acquire, aims at this row.

## Two fault entries not caught in CI

The clean-clone CI run of c24244a met every row of the acquisition at tt, slow and fast, but neither
model-bench fault was caught. With model_fine_unit_long the acquisition at tt was released 0.87 units
on the wrong side, the bench stopped on its release check, and bw_high_gear had no value at tt and
fast. With logic_dead_integral_acquire the bench refused to start, because its freshness check
compared the loop's cosim library with every logic source, pistil_logic.sv included, which that
library is not built from. An acquisition that gives no release, or one short of Kp's reach, now
reads unlocked (a check of the lock definition), so the bench's other figures still print, and each
library is checked against the sources that the Makefile builds it from.
