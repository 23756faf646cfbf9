# Device stress while the trim settles at ss, 125 °C and 1.14 V with bcs passives

At the ss_bcs crossing the osc bench ran through and met every frequency, swing, trim and settling
row. It missed `osc_stress` with 1.528 V against the kit's 1.5 V, and `osc_tail_zero_share` with 0.318
against 0.08. The fixed-bias tail's largest swing, 2.60 Vpp, passes the stretch row's 2.4 Vpp, which
gates nothing.

The 1.528 V is the tank's own peak (both sides reach 1.528 V) against a fine-unit control line at 0 V,
read in the first state at code 32 with the fine units at mid, 50 ns after the start. The bank
plates stay below 0.88 V. The self-biased tank had overshot to 2.83 Vpp (peaks of 1.69 V) in its first
10 ns, and the trim was still pulling the swing down when the bench read it, as the table below shows.

| time from start | peak tank voltage | differential swing |
|---|---|---|
| 0 to 10 ns | 1.694 V | 2.829 Vpp |
| 20 to 30 ns | 1.624 V | 2.471 Vpp |
| 40 to 50 ns | 1.554 V | 2.217 Vpp |
| 48.75 to 50 ns (read) | 1.528 V | 2.114 Vpp |
| 60 to 70 ns | 1.483 V | 1.987 Vpp |
| 100 to 110 ns | 1.455 V | 1.901 Vpp |

Every state from 62 ns on reads 1.49 V or less. The pattern is the one of the open `osc_stress` item
at slow (1.506 V at the first reading). VREG is higher here, 0.997 V in that state against 0.979 V
at ss_cold, and bench reg gives VREF 0.735 V at ss_bcs against 0.727 V at ss_cold. The start-up
overshoot itself, 1.69 V, is not read by the bench, and it is above the rating at this crossing.

The circuit was not changed here. The case is listed in `signoff/pending` under crossings.
