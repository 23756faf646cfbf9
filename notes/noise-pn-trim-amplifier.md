# Phase noise at 1 MHz on the settled oscillator

With its own settled start and the trim's weighting, the noise bench misses pn_1mhz at tt and fast.
The table below gives the rows of `signoff sim signoff/pistil.toml noise --corner C` on the schematic
(commit d660054 at slow, e2c402a at tt and fast, which read the same decks there because their settle
runs ended at 110 ns).

| figure | tt | slow | fast |
|---|---|---|---|
| phase noise at 1 MHz | −102.25 dBc/Hz | −104.55 dBc/Hz | −101.89 dBc/Hz |
| detector, trim amplifier and bias | −102.54 dBc/Hz | −105.00 dBc/Hz | −102.41 dBc/Hz |
| MP2, MP1 | −107.8, −108.0 dBc/Hz | −109.8, −109.9 dBc/Hz | −108.0, −108.2 dBc/Hz |
| MN4, MN3 | −110.1, −110.7 dBc/Hz | −113.4, −113.8 dBc/Hz | −109.4, −110.0 dBc/Hz |
| settled sensitivity at TX | 21.96 rad/pC | 16.98 rad/pC | 22.54 rad/pC |
| trim pole fitted on the TX copy | 14.9 ns | 43.8 ns | 10.9 ns |
| CPU time | 905 s | 1325 s | 1031 s |

The trim amplifier's input pair and mirror load set the row by their flicker through TX. Every other
source is about 9 dB or more under them. The earlier −105.8 dBc/Hz at tt came from a TX kick read on a
swing still 8 % above its settled value, 45 ns after the kick and without the pole's remainder, which
gave 14 to 18 rad/pC at TX. The sinks MSA and MSB, which led the earlier budget at −111.9 dBc/Hz,
fall to −134.7 dBc/Hz at tt once their slow noise takes the settled sensitivities of GA and TSA.

At slow the copies of commit e2c402a were read 45 ns after their kicks, and the pole fitted over that
window (83.0 ns against the osc bench's 33.7 ns) put back 61 to 64 % of the readings at TX, VT and
VTR, which gave 25.35 rad/pC at TX and −101.98 dBc/Hz. From commit d660054 the copies wait as much
longer as the settle run needed past 110 ns (40 ns more at slow), the pole comes out at 43.8 ns and
puts back 17 to 18 %, and the row is met at slow. The reading at slow is still the least settled of
the three.

The repair belongs to the trim amplifier (its pair and mirror area, or a lower gain from TX to the
tail gates), not to the bench. The three attempts on this row so far are the low-noise regulator
(notes/ldo_bias-low-noise-supply-step.md), the larger trim sinks and mirror
(notes/osc_core-own-noise.md) and the mirror-driven regulator, kept
(notes/ldo_bias-mirror-driven-pass.md).
