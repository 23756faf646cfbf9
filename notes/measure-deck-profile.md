# CPU profile of the transistor decks

## 1 Result

Every transistor deck of the oscillator fit and the osc, noise and drift benches spends about 79 % of
its transient time loading devices, 16 % factoring and solving with KLU, and the rest on truncation
error and output. The load is set by about 190 PSP transistors and 71 kit resistors (r3_cmc) a copy
of the oscillator, at 0.9 to 1.3 ms a Newton iteration, and every deck takes 3.0 to 3.7 iterations a
time point. Of the solver, step-control and output options tried, only three cut the iterations by
more than 4 % (reltol 3e-3 and `set xtrtol=7` on the fit, reltol 2e-3 on the noise copies), and each
moved a figure beyond its tolerance. No change was kept, and the benches are as they were.

All runs were made on commit ad5a0b6 from the schematic netlists, at tt and for the fit and the
noise bench also at slow, with `taskset -c 2-7` beside about six other ngspice runs. The decks were
written by the benches' own functions into a scratch folder, and each profile run replaced only the
control block with one `tran` to the stated time and `rusage all`. CPU seconds moved by up to 25 %
between runs of the same deck with the load beside them (the fit deck's load time read 41.6 s and
53.9 s for the same iteration count), so iterations and time points are compared and CPU seconds are
given only as read.

## 2 Devices

Every deck holds one or more copies of the same oscillator with its bias, regulator and loads. No deck
of this note holds a kit standard cell. The table below counts the devices of the fit deck by cell,
flattened from the netlists. Varactors are the MOSFETs with drain tied to source.

| cell | instances | PSP nMOS | PSP pMOS | of them varactors | kit resistors | cap_cmim |
|---|---|---|---|---|---|---|
| osc_fbank_unit | 31 | 62 | 0 | 62 | 0 | 0 |
| osc_cbank | 1 | 12 | 6 | 0 | 24 | 20 |
| osc_core | 1 | 18 | 2 | 0 | 10 | 8 |
| osc_prop | 1 | 2 | 0 | 2 | 0 | 0 |
| ldo | 1 | 13 | 9 | 0 | 11 | 9 |
| bias_beta | 1 | 4 | 7 | 0 | 9 | 0 |
| div_cml2 | 1 | 19 | 3 | 0 | 10 | 2 |
| cml2cmos | 1 | 6 | 4 | 0 | 5 | 2 |
| div_tspc2 | 1 | 7 | 7 | 0 | 0 | 0 |
| buf_cml | 1 | 4 | 0 | 0 | 2 | 0 |
| serialiser pair (deck) | 1 | 2 | 0 | 0 | 0 | 0 |
| total | | 149 | 38 | 64 | 71 | 41 |

The kit resistors are rhigh (44), rppd (26) and rsil (1), each an r3_cmc OSDI device. The fit deck
also holds the loop's XSPICE parts (an adc_bridge, the d_cosim logic and a 32-bit dac_bridge with
32 load resistors), which drive nothing. The other decks differ from it as listed below.

| deck | PSP (varactors) | kit resistors | equations | what differs from the fit deck |
|---|---|---|---|---|
| model fit | 187 (64) | 71 | 3693 | |
| osc, self-biased session | 173 (64) | 71 | 3516 | no div_tspc2, no XSPICE parts |
| osc, fixed-bias session | 160 (64) | 63 | 3424 | osc_core_fixed, no div_tspc2 |
| drift, each end | 187 (64) | 71 | 3738 | bank inputs through RC and E sources |
| noise settle and kick runs | 187 (64) | 71 | 3627, 3639 | held-net B sources, kicks as B sources |
| noise copies | 1304 (512) | 528 | 28089 | eight copies without cml2cmos and div_tspc2 |
| startup | 243 (64) | 71 | 3741 | five div_tspc2 stages to div64, supply ramped from 0 V |

## 3 Profile

Each deck was run over a stretch of its own record, and the table below gives the stretch, the
saved vectors and output, the step control and what `rusage all` printed. Every deck runs trap with
KLU, abstol, vntol and chgtol at their defaults, and one thread. The fit runs at reltol 2e-3 with
trtol forced to 1 by its XSPICE parts, and the others at reltol 1e-3 and trtol 7. Where a stretch
starts after 0 ns, it is the difference between two runs.

| deck | stretch | TMAX | saved | accepted / rejected points a ns | iterations a point | ns a CPU-second |
|---|---|---|---|---|---|---|
| model fit | 20 to 60 ns | 2.5 ps | 23 nets, in memory | 456 / 62 | 3.04 | 0.53 |
| osc, self-biased | 30 to 60 ns | 3.47 ps | 24 vectors, wrdata at the end | 288 / 0 | 3.24 | 0.98 |
| osc, fixed-bias | 0 to 60 ns | 3.47 ps | 3 nets, wrdata at the end | 348 / 16 | 3.21 | 0.74 |
| drift, hot end | 0 to 30 ns | 3.47 ps | 8 nets | 289 / 0 | 3.12 | 0.65 |
| drift, cold end | 0 to 30 ns | 3.47 ps | 8 nets | 291 / 4 | 3.31 | 0.65 |
| noise settle | 0 to 30 ns | 6.25 ps | 37 nets | 198 / 55 | 3.72 | 0.84 |
| noise kick | 0 to 20 ns | 2.5 ps | 28 nets and i(vpush) | 401 / 0 | 3.09 | 0.63 |
| noise copies | 0 to 10 ns | 6.25 ps | 16 nets | 181 / 36 | 3.70 | 0.11 |
| startup | 0 to 400 ns | 10.4 ps | 4 nets, wrdata at the end | 106 / 12 | 2.58 | 2.3 |

The whole runs took the CPU seconds below. The osc, drift and startup benches were run with `signoff sim`,
the fits from a scratch script that calls `loop.oscillator_fit`, and the noise bench with
`benches/noise.py --corner`. In the noise bench at tt the copies, kick and settle runs took 872, 156
and 190 seconds of wall time.

| run | simulated | CPU seconds | ns a CPU-second |
|---|---|---|---|
| model fit, tt | 297.5 ns | 615 | 0.48 |
| model fit, slow | 403.8 ns | 777 | 0.52 |
| osc bench, tt, self-biased session | 940 ns | 1059 | 0.89 |
| osc bench, tt, fixed-bias session | 159 ns | 186 | 0.85 |
| drift bench, tt, both ends | 283 ns and 451 ns | 882 | 0.83 |
| noise bench, tt | settle 130 ns, kick 97 ns, copies 77 ns | 1246 | |
| noise bench, slow | settle 150 ns, kick 97 ns, copies 97 ns | 1251 | |
| startup bench, tt | 400 ns | 167 | 2.4 |

The osc self-biased session and the drift ends run at their step limit, so their cost is the
record length over TMAX, times about 3.2 iterations, times the load of one oscillator. The fit
takes 1.8 times the points a ns of the osc deck at a TMAX only 28 % shorter, because trtol 1 holds
its mean step at 2.15 ps and rejects one point in eight. The noise copies carry eight oscillators
through one Newton loop, so each point iterates until the slowest copy has converged, and the deck
runs at 0.11 ns a CPU-second for 70 % of the noise bench's run time at tt.

The fit's pipe session, which stops the run every 1.25 ns and takes two measures, costs nothing over
a plain run. Over 20 ns it took 11,971 points and 36,288 iterations against 11,916 and 36,165. A
measure over 200,000 points costs under 1 ms, and the device currents that the osc bench saves cost
nothing measurable (66,680 iterations and 94.2 CPU seconds without them against 66,680 and 95.0).
Reading a wrdata file of 27 vectors in Python took 0.7 CPU seconds for 30,000 rows, so the osc
session's record of about 270,000 rows costs some 6 seconds.

## 4 Changes tried

The fit deck was run for 20 ns from its operating point with each option added, and the frequency
was read as the span of 29 tank cycles from 15 ns. None of these was kept.

| option added to `klu reltol=2e-3` | iterations | accepted / rejected | CPU seconds | span of 29 cycles | kept |
|---|---|---|---|---|---|
| none | 36,165 | 10,158 / 1,758 | 53.1 | 3.408271 ns | |
| abstol=1e-10 vntol=1e-5 | 36,055 | 10,156 / 1,779 | 58.1 | 3.408252 ns | no, no gain |
| chgtol=1e-13 | 36,142 | 10,158 / 1,760 | 56.6 | 3.408302 ns | no, no gain |
| KLU left out | 36,200 | 10,160 / 1,770 | 74.3 | 3.408235 ns | no, 40 % slower |
| reltol=3e-3 in place of 2e-3 | 30,694 | 9,103 / 1,096 | 52.6 | 3.408704 ns | no, see below |
| `set xtrtol=7` | 24,634 | 8,023 / 1 | 35.8 | 3.409453 ns | no, see below |

At reltol 3e-3 the whole fit at tt took 578 CPU seconds for 293.8 ns against 615 for 297.5 ns, 6 %
less, but its readings moved as shown below, so the option is not kept. DECK_OPTIONS also sets the
detector, preset and loop decks, and none of them was changed.

| reading | reltol 2e-3 | reltol 3e-3 |
|---|---|---|
| fine0 | 8.571699 GHz | 8.570655 GHz |
| code3 | 8.398378 GHz | 8.398831 GHz |
| code7 | 8.312081 GHz | 8.311129 GHz |
| fine unit at 8 GHz | 2.837 MHz | 2.809 MHz |
| proportional unit at 8 GHz | 0.505 MHz | 0.409 MHz |
| bit shares, furthest from 1 | 0.991 (bit 2) | 0.993 (bit 1), 1.009 (bit 2) |

With `set xtrtol=7` the fit runs at its step limit and takes a third fewer iterations, but its
tank then reads 347 ppm lower, about 3 MHz or one fine unit, because trap's phase error grows with
the step. The fit must take the steps of the loop run, which carries the same XSPICE parts, and the
loop run stopped at fast with this setting (notes/measure-trtol-fast.md), so it is not kept.

The noise copies were run at reltol 2e-3, set in their deck alone, because over their first 10 ns
this took 6,380 iterations and 1,720 points against 8,049 and 2,174. The whole noise bench at tt
(`benches/noise.py --corner tt`) then took 862 CPU seconds against 1246, the copies 560 seconds of
wall time against 872. The tolerance set before the run was 0.2 dB on every phase noise figure,
one point on every percentage and 3 % on every other figure. The settle and kick runs read the
same to the last digit, but the settled sensitivities of the small nodes moved by about 8 %, as
shown below, so the option was not kept and the run at slow was stopped.

| figure at tt | reltol 1e-3 | reltol 2e-3 in the copies |
|---|---|---|
| pn_1mhz_dbc | −103.019 dBc/Hz | −102.982 dBc/Hz |
| pn_1mhz_bias_dbc | −103.413 dBc/Hz | −103.367 dBc/Hz |
| rj_rms_ps | 0.3690 ps | 0.3693 ps |
| isf_tx_settled_rad_per_pc | 19.88 | 19.99 |
| isf_ga_settled_rad_per_pc | −1.284 | −1.176 |
| isf_vk_settled_rad_per_pc | −0.377 | −0.347 |
| isf_tsa_settled_rad_per_pc | −1.007 | −0.919 |
| trim_tau_ns | 15.82 ns | 15.52 ns |
| pushing_mhz_per_v | −297.3 | −292.2 |
| settled_extrapolated_pct | 7.59 % | 6.50 % |
| push_unsettled_pct | 5.65 % | 0.66 % |

These three readings come from lags of 15 to 130 fs at the reading, and the Newton tolerance
reaches them. How much of it the readings at reltol 1e-3 still carry was not measured.

On the osc self-biased deck over 0 to 60 ns, reltol 2e-3 took 63,795 iterations against 66,680
(4 % fewer) with the same CPU time within the spread of the load, and was not taken further. The
osc, drift and noise kick decks run at their step limit with at most 4 rejected points a ns, so no
truncation-error option can lengthen their steps.

## 5 Trap correction of the model

At tt in the fit's first state over 25 to 40 ns, the fit deck took a mean step of 2.15 ps (rms
2.18 ps), so trap read the 8.54 GHz tank low by 0.114 %. The model bench divides the fit by one less
the bias at FIT_STEP (2.5 ps), which is 0.150 %, so the model's oscillator runs about 0.036 % (3 MHz,
about one fine unit) above the transistors'. The osc bench takes the bias from the steps of each
window and is not affected.
