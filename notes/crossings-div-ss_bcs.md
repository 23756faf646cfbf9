# div_cml2 not dividing at ss, 125 °C and 1.14 V with bcs passives

## 1 Failure

At the ss_bcs crossing neither driven chain of the div bench gave a div32 or div64 edge, while the
dead chain stayed dead. The crossing was rerun alone with `signoff sim benches/crossings.toml div
--corner ss_bcs --samples 0 -j 1`. The figures before and after the div_cml2 rework are given below,
both on the schematic.

| Row | Former cell (1.0 Vpp only) | Commit 7054cdb | Limit |
|---|---|---|---|
| divider_free_running | 0 edges | 0 edges | 0 |
| divider_count (1.0 Vpp, 0.953 Vpp at the pins) | 40 periods | 40 periods | 0 |
| divider_count_floor (0.6 Vpp, 0.566 Vpp at the pins) | not run | 40 periods | 0 |

In the run of commit 7054cdb CK4G of the 1.0 Vpp chain reached only 0.22 V by the end of the record
and that of the 0.6 Vpp chain stayed below 0.04 V. The run took 166 CPU seconds. In the dead chain
HALF3 had leaked from 1.14 V to 1.12 V by 110 ns, the slow version of the edge described in
notes/dividers-cml2-slow-dead-edge.md.

## 2 Cause

The crossing differs from the locked slow corner only in its bcs passives, whose rppd sheet
resistance is 18 % lower. The former cell lost its latch gain there because its tail was fixed. The
new cell sets its clock pair current from an rppd replica, but in scratch runs of div_cml2 and
cml2cmos alone it still did not divide at 0.6 or 1.0 Vpp with the bias at 1.5 times the reference
of the constant-gm cell, nor at 2.0 times, where the dead chain already ran free at fast and ff_wcs
(notes/dividers-cml2-replica-tail.md). The latch gain at ss and 125 °C with low rppd is therefore
still short of what the latch loop needs.

## 3 State

The case is open and stays listed under crossings. The osc bench read a smallest swing of 1.85 Vpp
at this crossing with the former cell, and the startup bench counted there. The osc and startup
benches were not rerun at this crossing with the new cell.
