# Osc bench read the trim while it settled from start-up

## 1 Cause

Every session of the osc bench starts from the operating point, where TX sits near 0 V. The trim then slews TX to its operating level and settles, and VREG follows the filtered VREF down. The bench read its first state at 50 ns, while TX was still moving by tens of millivolts. The reference step for osc_trim_gain and osc_trim_tau came 70 ns after the step from code 31 to 32, which is 2.4 trim time constants at slow, and the time constant was the time VT took to make 63 % of its move.

## 2 Fix

The self-biased session now holds code 32 for 230 ns before its first reading, and the fixed-bias session holds code 0 for 80 ns. Over the 20 ns before the first reading the bench requires the limits below, and fails otherwise.

| net | limit over 20 ns |
|---|---|
| TX (cycle mean) | 1 mV |
| VREG (cycle mean) | 1 mV |
| differential swing (per cycle) | 0.5 % |

The reference step now follows the 31 to 32 step by 170 ns. The time constant is fitted as one exponential to the cycle mean of VT from 3 ns after the step to the end of its 70 ns hold, and the bench fails when the fit's rms residual exceeds 5 % of the fitted move, when the fitted time constant is longer than the record, or when the bank step lies fewer than five fitted time constants before the reference step.

## 3 Runs

The first run of the new bench (`signoff sim signoff/pistil.toml osc --corner C`, schematic, commit c99454d) held the start for 170 ns and the bank step for 150 ns. The figures it gave are listed below.

| figure | tt | slow |
|---|---|---|
| TX move over 20 ns before the first reading | 0.12 mV | 2.84 mV |
| VREG move over the same span | 0.09 mV | 0.66 mV |
| fitted time constant | 8.94 ns | 31.6 ns |
| fit rms residual over fitted move | 0.99 / 26.7 mV | 0.25 / 30.5 mV |
| 63 % reading of the same record | 12.9 ns | 28.5 ns |
| bank step to reference step | 16.8 time constants | 4.75 time constants |

At slow TX reached 558 mV at 120 ns and was still falling by 1.3 mV every 10 ns at 170 ns, because VREG was still settling with about 40 ns (985 mV at 10 ns, 968 mV at 170 ns). The start was therefore lengthened to 230 ns and the bank hold to 170 ns, which is 5.4 of the time constant read at slow.

At tt the reference step's response is not a clean exponential. VT overshoots its final move by about 2 mV at 36 ns and sinks back over the next 35 ns, so the 63 % reading (12.9 ns) comes out longer than the fitted time constant (8.9 ns). The fit passes the 5 % residual rule with 3.7 %.

The bench with both holds lengthened (commit 9a07ea3, circuit of a77755d) gave the figures below. The stillness figures are those of the self-biased session.

| figure | tt | slow | fast |
|---|---|---|---|
| TX move over 20 ns before the first reading | 0.09 mV | 0.53 mV | 0.13 mV |
| VREG move over the same span | 0.08 mV | 0.19 mV | 0.08 mV |
| swing move over the same span | 0.16 % | 0.33 % | 0.18 % |
| fitted time constant (osc_trim_tau) | 8.94 ns | 31.7 ns | 4.47 ns |
| fit rms residual over fitted move | 3.7 % | 0.8 % | 4.2 % |
| bank step to reference step | 19.0 time constants | 5.36 time constants | 38.1 time constants |
| returned share (osc_trim_gain) | 0.951 | 0.872 | 0.954 |
| osc_stress | 1.409 V | 1.481 V | 1.356 V |
| CPU seconds, self-biased and fixed sessions | 767 and 185 | 743 and 167 | 771 and 192 |

At slow the returned share fell from 0.994 in the CI run of 4e201ba to 0.872, because the baseline no longer drifts during the reference step's hold. The stress row now reads 1.481 V at slow against 1.506 V, because the first reading no longer falls inside the start-up overshoot. At fast the fitted time constant is 4.47 ns against the 8.3 ns of the 63 % reading in that CI run. VT overshoots its final move by about 2 mV (9 %) at 24 ns there, as at tt.
