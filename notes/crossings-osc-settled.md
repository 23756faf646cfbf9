# Oscillator at the crossings from a settled start

`make crossings CROSSING_BENCHES=osc CROSSING_REPORT=doc/crossings_osc.md` ran the settled osc bench at
the four crossings on commit f402039 (schematic, four crossings at once on 8 cores, nothing beside it).
ss_cold misses osc_trim_tau (8.25 ns against 10) and osc_tail_zero_share (0.163), and ff_hot_low and
ss_bcs miss only osc_tail_zero_share (0.451 and 0.331). The trim gain at ff_hot_low, 0.677 on the old
bench, now reads 0.794, and the stress at ss_bcs reads 1.498 V against 1.5, read from a settled start.

At ff_wcs the bench stops at code 31 with the fine bank low, where the swing still moves 27.8 % across
its window ending at 325.5 ns, so no row has a figure there. That is the stop the old bench met at its
first coarse step (`notes/crossings-osc-ff_wcs.md`), now later in the sequence. The cause was not
traced, and a squegging tank at ff, −40 °C, 1.26 V with wcs passives is the first suspect, since the
swing there is the largest of any corner.
