# Loop release offset under its floor at tt

With the settled oscillator fit (and the retrimmed coarse bank), `signoff sim signoff/pistil.toml loop
--corner tt` at commit d445627 released the whole transistor loop −0.48 fine units off its frequency
against the bench's 0.5-unit floor, so the bench stopped after the run and lock_tt, power, loop_preset
and model_agreement gave no value. The loop is released 0.8 units from the trimmed word, and the trim
itself lands 0.30 to 0.32 units off its aim on the release's side, which leaves about 0.5 units. That
is the margin finding R32 of the design review names.

The release is now 1.0 unit from the trimmed word, which leaves about 0.7 units at tt with the same trim
error. The tt record of 320 ns after release still allows 120 ns of settling at twice the settling plus
the 80 ns hold, against 65 ns from 0.5 units in the CI run of 4e201ba. The model's settling run at slow
and fast takes the same 1.0 unit in its 640 ns record, where 0.8 units settled in 139 and 161 ns. The
floor itself (0.5 units, under the 0.53 units that Kp_hi and osc_prop hold) is unchanged here and stays
listed with R32.
