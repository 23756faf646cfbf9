# Phase noise at 1 MHz on the settled oscillator

With its own settled start and the trim's weighting, the noise bench misses pn_1mhz at every corner
run so far. The table below gives the rows of `signoff sim signoff/pistil.toml noise --corner C` on
the schematic (commit e2c402a at tt and slow).

| figure | tt | slow |
|---|---|---|
| phase noise at 1 MHz | −102.25 dBc/Hz | −101.98 dBc/Hz |
| detector, trim amplifier and bias | −102.54 dBc/Hz | −102.25 dBc/Hz |
| MP2, MP1 | −107.8, −108.0 dBc/Hz | −107.0, −107.1 dBc/Hz |
| MN4, MN3 | −110.1, −110.7 dBc/Hz | −110.7, −111.0 dBc/Hz |
| settled sensitivity at TX | 21.96 rad/pC | 25.35 rad/pC |
| trim pole fitted on the TX copy | 14.9 ns | 83.0 ns |
| CPU time | 905 s | 823 s |

The trim amplifier's input pair and mirror load set the row by their flicker through TX. Every other
source is at least 9 dB under them. The earlier −105.8 dBc/Hz at tt came from a TX kick read on a
swing still 8 % above its settled value, 45 ns after the kick and without the pole's remainder, which
gave 14 to 18 rad/pC at TX. The sinks MSA and MSB, which led the earlier budget at −111.9 dBc/Hz,
fall to −134.7 dBc/Hz at tt once their slow noise takes the settled sensitivities of GA and TSA.

At slow the copies were read 45 ns after their kicks, and the pole fitted over that window (83 ns
against the osc bench's 33.7 ns) put back 61 to 64 % of the readings at TX, VT and VTR, so the slow
figures of commit e2c402a are not settled values. From commit d660054 the copies wait as much longer
as the settle run needed past 110 ns (40 ns more at slow).

The repair belongs to the trim amplifier (its pair and mirror area, or a lower gain from TX to the
tail gates), not to the bench. The three attempts on this row so far are the low-noise regulator
(notes/ldo_bias-low-noise-supply-step.md), the larger trim sinks and mirror
(notes/osc_core-own-noise.md) and the mirror-driven regulator, kept
(notes/ldo_bias-mirror-driven-pass.md).
