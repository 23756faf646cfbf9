# div_cml2 running free at ff, −40 °C and 1.26 V with wcs passives

At the ff_wcs crossing the div bench counted 3677 edges in the dead chain, whose divider inputs are
both held at 0.95 V, against the `divider_free_running` limit of 0. The driven chain still counted
every div32 and div64 period at 8.2 GHz with 1.0 Vpp (`divider_count` met).

The dead chain's div_cml2 output started to ring during the 5 ns supply ramp, before the 25 mV nudge
at 10.5 ns, and from 10 ns on it oscillated at 6.24 GHz with 0.20 Vpp differential to the end of the
110 ns record. cml2cmos turned that into a full 1.3 V clock, so every TSPC stage and div64 toggled.
With a dead tank the loop would therefore see div32 edges at about 390 MHz.

The crossing differs from the locked fast corner (ff, −40 °C, 1.26 V) only in its passives. The rppd
sheet resistance is 286 Ω/sq at wcs against 234 Ω/sq at bcs, so the latch loads of div_cml2 are 22 %
larger at the same tail current. The latch loop gain, which the 2:1 track-to-hold ratio keeps below
one at the locked corners (notes/dividers-cml2-free-running.md), then rises above one. This matches
the scratch runs of notes/dividers-cml2-tail-free-running.md, in which the same divider ran free at
fast once its tail was widened by 40 %.

The circuit was not changed here. The case is listed in `signoff/pending` under crossings, with its
figure. A fix must lower the latch gain at high rppd without losing the count at ss_bcs
(notes/crossings-div-ss_bcs.md), which fails from the opposite side, for example a tail current
that tracks the rppd loads so that the latch swing, not the load, is held.
