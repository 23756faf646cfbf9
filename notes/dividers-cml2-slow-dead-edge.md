# One dead-chain edge at slow after the div_cml2 rework

## 1 Failure

With the div_cml2 of commit 95db968 (input stage, coupled clock pair, constant-gm bias), the run
`signoff sim signoff/pistil.toml div --corner slow` of commit 7054cdb gave `free_edges = 1` on the
schematic, so `divider_free_running` was missed by one edge. Both driven chains counted exactly.

## 2 Cause

A scratch run of the dead chain alone (div_cml2, cml2cmos, div_tspc16 and div_tspc2 with the
bench's 5 ns ramp, 40 ns) showed where the edge comes from. During the ramp the new cell gives one
CK4G pulse at about 6 ns, and the chain is left with HALF1 and HALF2 high
and CK4G low. The clock of the third div_tspc2 (HALF2) is then held high. From 15 to 20 ns HALF3 fell
from 1.14 V to 0 while every clock stayed static, so the edge comes from leakage in the third stage
at 125 °C and not from a running divider. div_cml2 itself stayed within 3 mV of balance from 10 ns to
the end, and CK4G stayed below 0.03 V. The keeper of notes/dividers-tspc-dead-clock.md holds QB only
while CK is low.

Coupling resistors of 10 kΩ instead of 30 kΩ let the clock gates settle about 4 ns sooner, but HALF3
still fell, between 20 and 30 ns, so the edge does not come from the bias settling.

## 3 State

The case is open. A keeper for the clock-high phase of div_tspc2, or a dead chain that leaves no
stage in that state after the ramp, would remove it. div_tspc2 was not changed here.
