# div_cml2 not dividing at ss, 125 °C and 1.14 V with bcs passives

At the ss_bcs crossing the div bench's driven chain gave no div32 or div64 edge at 8.2 GHz with
1.0 Vpp (`divider_count` 40 against 0). The dead chain stayed dead (`divider_free_running` met).

The chain was rerun from the bench's own deck for 30 ns with the inner nodes saved, and with the drive
raised from 1.0 Vpp. The table below gives the differential swing at each stage from 15 ns on. The
slow column is the same deck at the locked slow corner, which differs from ss_bcs only in its wcs
passives.

| node | ss_bcs 1.0 Vpp | ss_bcs 1.2 Vpp | ss_bcs 1.4 Vpp | ss_bcs 1.8 Vpp | slow 1.0 Vpp |
|---|---|---|---|---|---|
| div_cml2 output | 1 mV at 8.2 GHz | 2 mV at 8.2 GHz | 0.24 Vpp at 4.1 GHz | 0.35 Vpp | 0.36 Vpp |
| cml2cmos gain stage | 3 mV | 4 mV | 0.43 Vpp | 0.65 Vpp | 0.63 Vpp |
| CK4G | 0.02 to 0.03 V | 0.02 to 0.04 V | 0 to 0.71 V | 0 to 1.14 V | 0 to 1.15 V |

At 1.0 and 1.2 Vpp div_cml2 did not toggle at all. Its outputs moved together by 66 mV with the
input and the latch nodes stayed balanced within 4 mV, so the latches never regenerated. The tail
node sat at 85 mV, as at slow (83 mV), so the tail's headroom is not what differs. The rppd sheet
resistance is 234 Ω/sq at bcs against 286 Ω/sq at wcs, so the latch loads and their gain are 18 %
lower, and at ss and 125 °C that gain is below what the latch loop needs to hold a state. From
1.4 Vpp the clock pair switches the tail hard enough to divide, and from 1.8 Vpp cml2cmos gives a
full clock.

The whole chain still counts at this crossing in the start-up bench (first div64 edge at 198 ns,
no miscounted period) and the osc bench reads a smallest swing of 1.85 Vpp here, so the loop is not
expected to lose its count while the swing holds. What is lost is the margin that the div bench
keeps by driving 1.0 Vpp at every corner. The chain already needs 0.8 to 1.0 Vpp at slow
(notes/dividers-cml2-swing-floor.md), and at ss_bcs it needs between 1.4 and 1.8 Vpp, while the osc
record at this crossing dips to 0.99 Vpp for about a nanosecond after the coarse steps between codes
31 and 32. A band-search count that spans such a dip could miscount there, which no bench checks.

The circuit was not changed here. The case is listed in `signoff/pending` under crossings. A fix must
raise the latch gain at low rppd without letting the divider run free at ff_wcs
(notes/crossings-div-ff_wcs.md), which fails from the opposite side.
