# The core's own phase noise and the trough reference's pushing path

With the regulator's noise cut, the core's own devices set the phase noise at 1 MHz (about -103.7 dBc/Hz at tt and -100.0 dBc/Hz at fast in the noise bench), and the row needs them near -106 dBc/Hz at every corner. At tt the largest shares are the trim sinks MSA and MSB (-111.9 dBc/Hz each), the trim amplifier's input pair (-113.1 and -113.6), the cross-coupled pair (-113.8 each) and the amplifier's mirror load (-116.0 and -116.8). The sinks and the mirror fall by about 28 dB a decade from 100 kHz to 1 MHz, so their flicker sets them.

## Filtering the trough reference

The trough reference VTR is a divider at 0.60 of VREG. Filtering it well below 1 MHz would hold VTR still against VREG noise, but the trim then holds the trough at a fixed level, so the swing follows VREG one for one instead of at 0.4 of it. The osc bench's reference step gives the frequency's slope against VTR at code 32: a 23.9 mV step of VTR moved the frequency by +6.6 MHz at tt, about +275 MHz/V. Through the divider that path adds about +0.6 x 275 = +165 MHz/V to the pushing, against a total of -296 to -360 MHz/V read by the noise bench at tt, so it cancels part of the direct pushing through the tank's common mode. A filtered tap would remove that share and leave about -460 to -525 MHz/V at tt, some 3 dB more pushing, and its RC (near 1 µs) would also hold VTR low for microseconds after power-up, so the trim would aim for a swing far above 2.4 Vpp until it charged. The tap was not filtered.

## Larger sinks and mirror

Sinks of 16 µm by 1 µm (four times the area at the same W/L) and a mirror of 4 µm by 4 µm were expected to take about 1.5 dB off the core's total at tt by their flicker alone. The sinks' gates add about 0.15 to 0.2 pF at TX, so the trim's slew fell by about half, and after the step from code 32 to 31 the swing took 12 ns to recover at tt against 7 ns for the drawn sizes (notes/osc_core-trim-start.md). They were not kept. Sinks of the same area at a lower W/L, with CX cut by the added gate capacitance, and a trim amplifier with a slew boost are the next steps. Neither was simulated in the noise bench.

## With the mirror-driven regulator

With VREG at 4.4 to 7.2 nV/√Hz at 1 MHz (notes/ldo_bias-mirror-driven-pass.md) the noise bench gives
-105.8 dBc/Hz at tt, -110.5 at slow and -101.6 at fast (schematic, `benches/noise.py --corner C` on
that regulator). The regulator's share is now -117.5 to -121.4 dBc/Hz. At fast the group of detector,
trim amplifier and bias gives -102.4 dBc/Hz, led by the trim amplifier's input pair MP1 and MP2
(-109.0 and -109.1 dBc/Hz), its mirror load MN3 and MN4 (-110.3 and -110.9) and the trim sinks MSA
and MSB (-112.1 each); at slow the same pair gives -116.6 and -117.4. They reach the tank through the
trim loop, whose sensitivity at TX is highest at fast, where the tail is most sensitive to its gate.
The row needs about 2.4 dB less at fast. The next step is the trim amplifier's gate area (its pair and
mirror at four times the area for about 6 dB less flicker), which the trim's time constant bounds:
at fast it is already below its row, and a larger L raises the amplifier's output resistance and slows
the trim at tt, where the bank step's settling is at 39.6 ns against 40. It was not simulated.

## Trim amplifier's pair and mirror

With the noise bench's settled start and the trim's weighting (merged from commit e2c402a), the trim amplifier's own devices set pn_1mhz. On the drawn sizes the bench reads −102.25 dBc/Hz at tt, led by MP2 and MP1 at −107.8 and −108.0 dBc/Hz and MN4 and MN3 at −110.1 and −110.7. Three sizings of the amplifier were tried at fast. The drawn amplifier is MP1 and MP2 at 8 µm by 1 µm, MN3 and MN4 at 2 µm by 1 µm, CX at 17 µm and IB3 from a 25 µm mirror leg in bias_beta.

| attempt | pair MP1, MP2 | mirror MN3, MN4 | CX | IB3 leg |
|---|---|---|---|---|
| 1 | 16 µm by 2 µm, ng 4 | 4 µm by 2 µm, ng 2 | 17 µm | 25 µm |
| 2 | 16 µm by 2 µm, ng 4 | 4 µm by 2 µm, ng 2 | 22 µm | 50 µm |
| 3 | 11 µm by 1.4 µm, ng 2 | 0.5 µm by 2 µm | 17 µm | 25 µm |

Attempts 1 and 3 keep four and two times the gate area at the pair's W/L, and attempt 3 cuts the mirror's gm against the pair's instead of growing its area. Attempt 2 adds CX and twice IB3 to attempt 1, to keep the slew after the step from code 32 to 31.

Every attempt was first run in a scratch transient of the osc bench's deck at fast (code 32 for 80 ns, code 31 for 9 ns, code 32 for 120 ns with 80 ns for attempt 1, then the 5 µA reference step for 70 ns). The results are given below against the osc bench at fast on the drawn sizes (commit 9a07ea3). Recovery is the time after the step from 32 to 31 at which the swing is back above 1.7 Vpp, and overshoot is VT's peak above its final move after the reference step.

| figure at fast | drawn | 1 | 2 | 3 |
|---|---|---|---|---|
| recovery after 32 to 31 | 6.1 ns | 7.5 ns | 7.0 ns | 7.5 ns |
| swing drift in the code 31 window | 1.28 % | 1.91 % | 0.42 % | 2.18 % |
| VT overshoot after the reference step | 9 % | 21 % | 16 % | 15 % |
| exponential fit, time constant | 4.47 ns | 4.35 ns | 4.77 ns | 4.05 ns |
| fit rms residual over move | 4.2 % | 7.0 % | 6.1 % | 5.5 % |

Each larger pair adds lag at VT, where MP2's gate is estimated at about 75 fF on the drawn sizes against 37 fF for CTH, and each larger mirror adds lag at MD. The trim loop rings harder, its response no longer fits one exponential within the osc bench's 5 % rule, and the swing comes back later after the step from 32 to 31. Attempt 3 would also fail the bench's 2 % drift check at code 31.

Attempt 2 went through the noise bench (`signoff sim signoff/pistil.toml noise --corner fast`, schematic, this branch after the merge of e2c402a) and read −101.93 dBc/Hz at fast. MP2 and MP1 gave −106.9 and −107.0 dBc/Hz and MN4 and MN3 −112.5 and −112.9. Against the drawn sizes at tt the pair reads 0.9 dB higher and the mirror 2.4 dB lower, but the corners differ. The drawn sizes were not run through the same noise bench at fast, so no like-for-like figure at fast exists. The reg bench at tt held every row with IB3 doubled (vref_flat 0.28 %, reg_dropout 213 mV, reg_pm_noload 52.7°, reg_pm_fullload 68.1°, reg_noise_1mhz 5.49 nV/√Hz). In the same scratch transient at tt, attempt 2 settled the swing 42.2 ns after the step from 31 to 32, over the 40 ns of osc_settle_bank, with a fitted time constant of 9.95 ns.

No attempt was kept, and the drawn sizes stay. A lower-noise amplifier must keep VT's and MD's capacitance near today's, for example a source-degenerated pair of the present area fed by a larger IB3. It has not been simulated.
