# div_cml2 at the 0.6 Vpp swing floor

## 1 Failure

The divider chain did not count 8.2 GHz at 0.6 Vpp, the floor of the swing row. The div bench now
drives a third chain at 0.6 Vpp (row `divider_count_floor`, max 0). With the former div_cml2 (a
120 µm tail on IB and the clock pair driven by the tank) the run `signoff sim signoff/pistil.toml
div --corner tt` of commit e765172 gave 40 wrong periods on the schematic, and the slow run gave 40
as well. div_cml2 never toggled and CK4G stayed between 0.02 and 0.04 V over the whole record, while
the drive at the divider pins read 0.593 Vpp. The 1.0 Vpp chain counted exactly and the dead chain
gave no edge at either corner.

## 2 Cause

The former tail device worked in triode, with its drain at 0.08 to 0.12 V. The latch current was
therefore set by the gate level of the clock pair, which the tank drives, and not by the tail bias.
A replica or constant-gm bias on that tail gate has little effect. An input stage with rppd loads
makes it worse, because its output cannot rise above VDD and its common mode sits half its swing
below VDD (0.82 V at slow against 0.95 V from the tank). The latch current at slow then fell from
1.84 mA to between 1.14 and 1.42 mA, and where it was raised to recover slow, the dead chain ran
free at fast.

## 3 Attempts

Every attempt below was a scratch run of div_cml2 and cml2cmos alone for 30 ns on the schematic
netlist, driven at 8.2 GHz through 125 Ω per side around 0.95 V, beside a dead copy built like the
one of the div bench (supply ramp, 25 mV nudge at 10.5 ns). The input stage is a 1:1 NMOS pair with
rppd loads and its tail on IB, and the clock pair keeps its 2:1 track-to-hold ratio throughout.

The results at 0.6 Vpp are given in the following table.

| Attempt | Bias and input stage | tt | slow | fast |
|---|---|---|---|---|
| 1 | 120 µm tail on (VDD − Vgs) over a 48 µm rppd replica, 8 µm pair at 1.2 mA | counts | no division | runs free dead (239 edges) |
| 2 | 64 µm tail on a constant-gm cell with an 11.2 µm rppd replica, 8 µm pair at 1.0 mA | counts | no division, also at 1.0 and 1.4 Vpp | counts, dead chain quiet |
| 3 | as 2 with a 120 µm tail | not run | no division | runs free dead (256 edges) |
| 4 | as 2 with a 16 µm pair at 1.6 mA and the clock pair doubled | runs free dead | no division | runs free dead |
| 5 | as 4 with a 120 µm tail and the clock gates coupled to a rppd divider at 0.83 VDD | no division | CK4G only 0 to 0.65 V | runs free dead |
| 6 | no tail, clock gates coupled and biased from a diode fed by the constant-gm cell, 16 µm pair at 1.6 mA | counts | counts | counts, dead chain quiet |

In attempt 6 the bias current into the clock diode was tried at 1.0, 1.5 and 2.0 times the
reference. At 1.0 slow did not divide, and at 2.0 the dead chain ran free at fast (214 edges) and at
ff_wcs (86 edges). At 1.5 the driven chain counted at ff_wcs, and ss_bcs still did not divide at 0.6
or 1.0 Vpp.

## 4 Fix

Attempt 6 is the committed cell. The clock pair has its sources on VSS and is its own tail. Its
gates are coupled to the input stage through 8 µm cap_cmim and biased through 30 kΩ rhigh from a
1 µm diode, so the pair mirrors that diode with a dead tank and about 2.2 mA flows at tt. The diode
current is 1.5 times the reference of a constant-gm cell whose resistor is an rppd replica of the
latch loads, so gm times the load holds over the passive corners. With a live tank the coupled
gates swing around the bias level, and the latches get their current on the conducting side.

## 5 Results

The div bench was run with `signoff sim signoff/pistil.toml div --corner X` on the schematic, at
commit 95db968 for tt and 7054cdb for the others, and the crossings with `signoff sim
benches/crossings.toml div --corner X --samples 0 -j 1` at commit 7054cdb. The figures are given
below. The drive read at the divider pins is the 0.6 Vpp source after its 125 Ω per side, which the
larger input capacitance pulls down to 0.55 to 0.57 Vpp.

| Corner | free_edges | count_errors (1.0 Vpp) | floor_errors (0.6 Vpp) | floor_drive_vpp | CPU s |
|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0.558 | 152 |
| slow | 1 | 0 | 0 | 0.561 | 162 |
| fast | 0 | 0 | 0 | 0.556 | 219 |
| ff_wcs | 0 | 0 | 0 | 0.549 | 164 |
| ss_bcs | 0 | 40 | 40 | 0.566 | 166 |

The fault div_cml2_equal_clock_pairs, applied to a scratch worktree of commit 7054cdb, gave
`free_edges = 2655` at tt, with 897 edges at the div_cml2 output (about 4.5 GHz) and 28 at div64,
so `divider_free_running` still catches it.

The edge at slow is a leak in a TSPC stage after the ramp (notes/dividers-cml2-slow-dead-edge.md).
ss_bcs is open (notes/crossings-div-ss_bcs.md). The startup bench at tt met `startup_tr` (337.1 ns) and missed
`startup_dead_edges` by one edge just after the ramp (notes/dividers-cml2-startup-edge.md). The bench now runs three chains, so it costs about
50 CPU seconds more a corner than with two.

## 6 Loading and supply

The input capacitance of one divider input at 8.2 GHz, with differential drive around 0.95 V, and
the cell current with both inputs at 0.95 V (the 50 µA bias input included) came from ngspice `ac`
and `op` on the schematic netlists. cml2cmos and the TSPC stages are unchanged. The figures are
given below.

| Cell | Input capacitance tt / slow / fast (fF) | Current tt / slow / fast (mA) |
|---|---|---|
| former | 23.6 / 22.5 / 24.6 | 2.24 / 1.89 / 2.55 |
| committed | 34.2 / 31.3 / 36.5 | 3.95 / 3.51 / 4.58 |

The extra 10.6 fF a side at tt lowers the tank frequency, and the extra 1.7 mA adds about 2.0 mW at
tt. The osc and loop benches were not rerun with the new cell.
