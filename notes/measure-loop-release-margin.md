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

## Release beyond Kp's reach

A release of 1.0 unit still left the floor under what Kp_hi and osc_prop hold, so a loop with a dead
integral path could have been read as locked. The floor is now 0.6 units, above the 0.53 units, and
the release aims 1.1 units off the trimmed word, so that a trim error up to the loop_preset allowance
of 0.5 units still leaves the floor. On the model, from the CI fits of dbfbbb0, a tt release of 1.0 unit
settled in 134 to 162 ns and 1.3 units in 222 ns, so the tt record before the agreement step is now
360 ns. The model's settling run at slow and fast, released 1.1 units off in the unit read at the band,
is judged by every lock check of the whole loop (decisions mixed, no slip, drift, balance, record length
and the integral word's move), and settled in 166 ns at slow with the integral word taking back 1.05
of the offset (scratch run of the loop bench at slow, model).
