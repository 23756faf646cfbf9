# Relock over 3 us on the model

The model bench steps the reference phase by 500 ps 10 us into steady low gear and times the
relock from the step to the next rising edge of `locked`. The first runs took 3.37 to 3.51 us
against the specification's 3 us, with lock following the settled phase by about 1.4 us and a
second count window opening after the first had closed.

Those runs had loaded a model logic library built before three fixes to the lock detector (the net
count's weight, the count window's stage and the qualification restart). Rebuilt from the current
sources, the same decks relocked in 2.23 to 2.42 us at tt, slow and fast and at both reference ends
(notes/logic-relock-stale-library.md). The loop and model benches now fail when either cosim
library is older than the logic sources.
