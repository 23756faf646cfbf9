# One dead-chain edge at slow after the div_cml2 rework

## 1 Failure

With the div_cml2 of commit 95db968 (input stage, coupled clock pair, constant-gm bias), the run
`signoff sim signoff/pistil.toml div --corner slow` of commit 7054cdb gave `free_edges = 1` on the
schematic, so `divider_free_running` was missed by one edge. Both driven chains counted exactly.

## 2 Cause

A scratch run of the dead chain alone (div_cml2, cml2cmos, div_tspc16 and div_tspc2 with the
bench's 5 ns ramp, 40 ns at slow) showed where the edge comes from. During the ramp the new cell
gives one CK4G pulse at about 6 ns, and the chain is left with HALF1 and HALF2 high and CK4G low.
The clock of the third div_tspc2 (HALF2) is then held high, so FIRST and SECOND of that stage are
both dynamic. The ramp left SECOND part charged at 0.86 V and FIRST at 0.35 V. With N2 and N3
weakly on at 125 °C, SECOND fell to 0.53 V by 15 ns, P4 pulled QB up past the weak keeper of
notes/dividers-tspc-dead-clock.md, and HALF3 fell from 1.14 V to 0 between 15 and 18 ns. Every
clock stayed static, so the edge came from a stage that lost its state and not from a running
divider. div_cml2 stayed within 3 mV of balance from 10 ns to the end.

Coupling resistors of 10 kΩ instead of 30 kΩ in div_cml2 let its clock gates settle about 4 ns
sooner, but HALF3 still fell, so the edge does not come from the bias settling.

## 3 Fix

A weak PMOS keeper (P7) from VDD to SECOND, gated by QB, now holds SECOND high while CK is high and
QB is low. It is of minimum size (0.15 µm / 0.13 µm), far weaker than N2 and N3 in series, so the
evaluation edge barely moves. The first version, 0.15 µm / 0.5 µm, held the dead chain, but the
0.6 Vpp chain miscounted at slow in the three runs of notes/dividers-cml2-startup-edge.md, where
the CK4G peak of that chain was 1.03 V to 1.07 V instead of 1.08 V. A 1 µm keeper also miscounted,
while the minimum-size one counted with a 1.07 V peak, so the gate load on QB is the most likely
reason. In the scratch run above, extended to 110 ns with the minimum-size keeper, SECOND of the
third stage rose to 1.14 V by 6 ns, FIRST settled at 0.25 V, and HALF3 stayed at 1.14 V to the end.

## 4 Results

The div bench was run on the schematic with `signoff sim signoff/pistil.toml div --corner X` at
commit 30024be, which also holds the cml2cmos change of notes/dividers-cml2-startup-edge.md. The
figures are given below.

| Corner | free_edges | count_errors (1.0 Vpp) | floor_errors (0.6 Vpp) | floor_drive_vpp | CPU s |
|--------|------------|------------------------|------------------------|-----------------|-------|
| slow   | 0          | 0                      | 0                      | 0.561           | 199   |
| tt     | 0          | 0                      | 0                      | 0.558           | 186   |
| fast   | 0          | 0                      | 0                      | 0.556           | 203   |

At the end of the record (100 to 110 ns) every node of the dead chain was static, with HALF3 at the
rail, and both driven chains swung rail to rail at both ends of the record at every corner run.
