# Pistil

Pistil is the 8 GHz transmit clock of a 16 Gb/s half-rate serial-link transmitter on IHP SG13G2. It is
an integer-N bang-bang digital PLL (N = 32, reference 245 to 255 MHz, output 7.84 to 8.16 GHz) with two
loop gears, supplied from 1.2 V ±5 % over −40 to 125 °C. Its LC oscillator uses a switched self-biased
tail after *Low Voltage CMOS LC VCO with Switched Self-Biasing* (sections II and III). The tank drives a
complementary tail pair through MIM couplers around a common mode VK that a negative peak detector sets
to VREG minus the swing, so the tail conducts mostly near the waveform's peaks. A slow amplitude trim
compares a replica of the held trough with a tap of VREG and sets the tail gates' DC level, so the swing
is held across bank codes and corners. The core runs from a local regulator whose reference is flat
over temperature.

Every analog block is a transistor-level schematic with estimated wire loads. The logic is
synthesisable SystemVerilog, and the loop model is a fitted Verilog-A oscillator with XSPICE dividers
and detector around the logic in d_cosim. The whole transistor loop locks at the typical corner, and at
slow and fast the specification's two runs stand in for it.

## 1 Block diagram

The proportional path bypasses the logic, and the integral path and the band search run in the logic at
half the reference rate.

```
REF ─► refbuf ─► StrongARM ─► SR latch (UP) ──────────────────────────────► osc_prop
                     ▲              └► 2:1 deserialiser ─► logic (clk_log = REF/2)
                     │                                      loop filter, 2 gears, first-order modulator
                     │                                      lock detect, band search, sequencer, registers
                     │                                      ─► 30 units + dither unit, 6-bit bank and tail segments
 div32 ◄── TSPC ÷16 ◄── cml2cmos ◄── CML ÷2 ◄── LC oscillator (VREG) ──► CML buffer ─► serialiser clock
   └─► window gate ─► TSPC ÷2 (div64) ─► band-search count
 VDD ─► beta-multiplier bias ─► VREF filter ─► regulator (5T amplifier, PMOS pass) ─┘   coil as a Q-10 pi model
```

## 2 Results

Every figure below comes from the schematic (xschem leaf cells and the hand-written levels in `spice/`,
with estimated wire loads) or from the loop model, as its table says. No block is drawn yet, so no
figure is extracted. Each table names the run that made it. The runs named "signoff sim" were single
benches run with `signoff sim signoff/pistil.toml BENCH --corner C` on the netlists of this commit's
circuits, and section 3 gives the CI run (commit b5e5357).

### 2.1 Lock on transistors

Bench `loop` takes the band from the model's oscillator fit and then runs a preset run of the fit's
circuit (bias, regulator, oscillator and its loads) at that band. The preset run reads the tank at
50 ns, moves the word once to the word that reading asks for, and reads again at 100 ns. The word and
the fine unit come from the two readings, and the loop run starts from the preset run's bias,
regulator, VK and trim nets. The loop run trims its word once with the logic held and places its first
REF edge 20 ps from the detector's measured balance (after it at tt and fast, before it at slow).

At tt the whole `pistil_analog` transistor top runs with the loop filter and modulator in d_cosim,
released 0.8 fine units below the trimmed word. From 0.5 to 1.5 units off the whole loop settles in 70
to 190 ns, so its record of twice that plus the hold would take over 30 CPU-minutes a corner, and at
slow and fast CI runs the specification's two runs in its place. These are the model's settling run,
fitted at the corner and released 0.8 units above the word, and ten REF cycles on transistors started
at the trimmed word, which must show exactly 32 tank periods in every div32 period, first decisions
against the phase step, a bank move against it and a phase error moving toward the balance. `make
lock-corners` runs the whole loop at slow and fast with a 480 ns record.

The table below is from bench `loop` in the CI run of commit 849d296 (section 3), on the schematic.

| figure | tt (whole loop) | slow (two runs) | fast (two runs) | row and limit |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | `lock_tt` and `lock_corners`, 1 |
| settling time from release, transistors | 65 ns | | | |
| release offset | −1.12 fine units | 0.11 | 0.21 | at least 0.5 for the whole loop |
| integral word's move, share of the release offset | 0.31 | | | at least 0.15 |
| trimmed word's aim against the frequency reached | 0.32 units | 0.11 units | 0.21 units | `loop_preset`, at most 0.5 |
| first edge after release, div32 minus REF | 141.7 ps | 152.4 ps | 108.3 ps | balance ± 20 ± 2 ps |
| detector balance (div32 after buffered REF) | 121.7 ps | 172.6 ps | 88.6 ps | |
| div32 periods without exactly 32 tank periods | | 0 | 0 | 0 |
| phase moved toward the balance in ten cycles | | 6.7 ps | 14.3 ps | more than 0 |
| hold mean from the balance | 6.7 ps | | | within 10 ps |
| supply power, locked | 17.4 mW | | | `power`, at most 36 mW |
| model settling, same start | 122 ns (87 % off) | 111 ns | 120 ns | `model_agreement`, within 20 % |
| fine unit, preset run (fit) | 1.94 (2.68) MHz | 2.30 (2.74) MHz | 2.97 (2.75) MHz | |

The lock transient is `doc/lock_tt.png`, drawn by `benches/plot_lock.py` from that run's folder. The
model settled in 122 ns, 87 % later than the transistors from the same start, and at slow and fast
there is no transistor settling to compare, so `model_agreement` stays open
(`notes/model-agreement-settled-start.md`).

`make lock-corners` ran the whole transistor loop at slow and fast on commit c550c46 (schematic, same
circuits), with a 480 ns record. Both locked with every lock check met. From 1.07 and 0.95 fine units
off, the loop settled in 189 ns at slow and 152 ns at fast, and the model from the same starts in 139
and 173 ns (27 % and 14 % off). The run took 50 and 54 CPU-minutes (`notes/measure-loop-corners-long.md`).

### 2.2 Oscillator

The table below is from bench `osc`, the self-biased and the fixed-bias oscillators in two concurrent
ngspice sessions, fed by the transistor regulator and bias and loaded by the divider and buffer, at 36
steps a cycle with each frequency corrected for trap's bias. tt is from signoff sim; slow and fast are
from the same script run with the kit's corner libraries outside signoff.

| figure | unit | tt | slow | fast | limit |
|---|---|---|---|---|---|
| lowest frequency | GHz | 7.342 | 7.090 | 7.623 | at most 7.80 |
| highest frequency | GHz | 8.593 | 8.341 | 8.859 | at least 8.20 |
| least band overlap | % | 42.4 | 41.4 | 53.6 | at least 10 |
| smallest swing | Vpp | 1.688 | 1.753 | 1.667 | at least 0.6 |
| largest swing | Vpp | 1.884 | 1.992 | 1.826 | at most 2.4 |
| swing ratio, self-biased tail | | 1.116 | 1.136 | 1.096 | at most 1.35 |
| fixed-bias tail, smallest to largest swing | Vpp | 2.085 to 2.392 | 1.766 to 2.316 | 2.319 to 2.508 | printed beside it |
| proportional step | MHz | 0.365 | 0.285 | 0.455 | 0.2 to 0.5 |
| fine unit | MHz | 2.53 | 2.16 | 3.01 | at most 3.5 |
| trim: share of a reference step returned | | 0.929 | 1.003 | 0.951 | at least 0.75 (DC gain 3) |
| trim time constant | ns | 12.8 | 28.2 | 8.8 | at least 10 |
| tail current at the zero crossings, share of peak | | 0.209 | 0.410 | 0.182 | at most 0.08 |
| swing settling after the bank step 31 to 32 | ns | 40.8 | 12.0 | 25.8 | at most 40 |
| swing settling after a 1 ns, 5 % supply step | ns | 20.4 | 18.8 | 18.5 | at most 22 |
| largest voltage across a bank or varactor device | V | 1.427 | 1.506 | 1.362 | at most 1.5 |

The swing across all three corners is 1.992 / 1.667 = 1.19 (goal `swing_ratio_all`, at most 1.35).
The stress row's 1.5 V is the kit's rating for low-voltage MOS devices (SG13G2 SPICE model library
documentation, MOS corners, Low Voltage (lv) MOS Transistors).

### 2.3 Divider and start-up

The table below is from benches `div` and `startup` in signoff sim at each corner. The div bench drives
the chain alone at 8.2 GHz with 1.0 Vpp differential, and holds both inputs at 0.95 V for 100 ns to
look for a free-running divider. The startup bench ramps the supply in 100 ns with no kick and no
initial condition, and takes the first div64 edge after the tank swing has held 0.6 Vpp that starts
two div64 periods of exactly 64 tank cycles.

| figure | tt | slow | fast | row and limit |
|---|---|---|---|---|
| edges with both inputs at the common mode | 0 | 0 | 0 | `divider_free_running`, 0 |
| miscounted div32 and div64 periods at 8.2 GHz | 0 | 0 | 0 | `divider_count`, 0 |
| first div64 edge after the supply ramp | 229.9 ns | 271.5 ns | 186.5 ns | `startup_tr`, at most 2000 ns |
| div64 edges with the tank dead | 0 | 0 | 0 | `startup_dead_edges`, 0 |

The chain stops dividing below 0.8 Vpp at slow and 0.6 Vpp at tt and fast, so the 0.6 Vpp floor of
the swing row is not reached at slow (`notes/dividers-cml2-swing-floor.md`).

### 2.4 Bias, regulator and temperature drift

The table below is from bench `reg` in signoff sim, the noise row from runs of commit 849d296. Temperature is swept from −40 to 125 °C inside the
bench, and dropout uses the bench's own 1.14 V supply at 6 mA. A low-noise regulator met the noise row at
5.4 nV/√Hz but slowed the swing's recovery from a supply step past `osc_settle_supply`, so it was not
kept (`notes/ldo_bias-low-noise-supply-step.md`).

| figure | tt | slow | fast | row and limit |
|---|---|---|---|---|
| VREF spread over temperature | ±0.26 % | ±0.39 % | ±0.34 % | `vref_flat`, at most ±2 % |
| VREG at 6 mA | 0.936 V | 0.968 V | 0.904 V | |
| dropout at 1.14 V | 211 mV | 172 mV | 254 mV | `reg_dropout`, at least 150 mV |
| phase margin, no load | 54.2° | 56.0° | 52.6° | `reg_pm_noload`, at least 45° |
| phase margin, 6 mA | 81.2° | 83.2° | 79.6° | `reg_pm_fullload`, at least 45° |
| VREG noise at 1 MHz, 5 mA load | 106 nV/√Hz | 110 nV/√Hz | 93 nV/√Hz | `reg_noise_1mhz`, at most 8 nV/√Hz |

Bench `drift` holds the band and word found at one temperature end, at the corner's process and supply,
and finds the word needed at the other end. The table below is from signoff sim at each corner.

| corner | band | drift, −40 to 125 °C | margin inside 0 to 31 units | row and limit |
|---|---|---|---|---|
| tt | 25 | −1.3 MHz | 11.6 units | `drift_margin`, at least 2 |
| slow | 6 | −0.9 MHz | 14.0 units | |
| fast | 50 | −2.2 MHz | 13.5 units | |

### 2.5 Loop model

The loop model (`model/pistil_osc.va`, built with OpenVAF) integrates the oscillator's phase on an
internal node, with 1/f² linear in code 0, each coarse bit, the fine unit and the proportional unit,
fitted per corner from one transistor run of bias, regulator, oscillator and loads at the loop run's
2.5 ps step. XSPICE gives the dividers and a detector that takes the sign of the div32-minus-REF lag at
each REF edge, and `pistil_logic` runs through d_cosim (`model/pistil_model.sv`). Bench `model` is
`benches/loop.py --model`. The table below is from bench `model` in the CI run of commit 849d296. The cold start and the
transfer runs take a 200 ps largest step and the settling run 50 ps. Against 50 ps the bandwidths and
relock moved by under 3 % and the cold lock not at all (`notes/model-run-step.md`).

| figure | tt 250 / 245 / 255 MHz | slow 245 / 255 MHz | fast 245 / 255 MHz | row and limit |
|---|---|---|---|---|
| cold start to lock, band search included | 18.4 / 23.3 / 22.0 µs | 21.3 / 21.5 µs | 21.6 / 24.6 µs | `cold_start`, at most 30 µs |
| relock after a 500 ps step | 2.27 / 2.38 / 2.25 µs | 2.44 / 2.26 µs | 2.33 / 2.22 µs | `relock`, at most 3 µs |
| jitter-transfer bandwidth, high gear (10 ps peak) | 9.6 / 9.2 / 10.0 MHz | 8.9 / 9.6 MHz | 10.0 / 10.8 MHz | `bw_high_gear`, at most 20 MHz |
| jitter-transfer bandwidth, low gear (2 ps peak) | 2.6 / 2.6 / 2.7 MHz | 2.6 / 2.9 MHz | 3.0 / 2.9 MHz | `bw_low_gear`, at most 20 MHz |
| loss-of-lock events over 10 µs of low gear | 0 | 0 / 0 | 0 / 0 | `steady_low_gear`, 0 |

Relock cannot reach the 1 µs stretch while the 2.05 µs count window must finish.

### 2.6 Phase noise and random jitter (estimates)

Bench `noise` finds the oscillator's impulse sensitivity from charge kicks in one transient at code 32,
reads the trim amplifier's output and the supply pushing in a slow run against a still twin, and takes
device noise from `.noise` at 32 bias points of the cycle. The budget in `budget/` combines them by
Hajimiri and Lee's method with the compact models' flicker as it is. Random jitter from 10 kHz to
100 MHz uses the loop model's jitter transfer in each gear, measured by the model bench's tone runs with
the noise run's own fine unit and proportional step. It adds the reference, the modulator, the dividers,
the regulator, and the reference buffer and StrongARM as a stated 0.3 ps rms per decision. The table
below is from the CI run of commit 849d296, on the schematic. Every figure is an estimate.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| phase noise at 1 MHz | −91.8 dBc/Hz | −97.5 dBc/Hz | −91.2 dBc/Hz | at most −104 dBc/Hz |
| of which the regulator through supply pushing | −91.9 dBc/Hz | −97.6 dBc/Hz | −91.6 dBc/Hz | |
| supply pushing | −338 MHz/V | −172 MHz/V | −401 MHz/V | |
| random jitter, low gear | 0.47 ps | 0.35 ps | 0.52 ps | at most 1.5 ps (1.2 stretch) |

The phase noise misses its limit because VREG's noise, about 106 nV/√Hz at 1 MHz, reaches the tank
through the supply pushing (`notes/noise-regulator-pushing.md`). The core's own devices give about
−103.7 dBc/Hz at tt and −100 dBc/Hz at fast, so a quiet regulator alone will not meet it at fast.
`doc/phase_noise.png` shows the phase noise by source at tt (`make phase-noise`).

### 2.7 Detector offset and logic

The detector's balance (div32 after the buffered REF edge) is 132.3 ps mean with a sigma of 2.65 ps over
the 20 fixed-seed mismatch samples of bench `bbpd` at tt in signoff sim, 184.2 ps at slow and 96.0 ps at
fast without mismatch. The logic bench (Verilator, closing the loops around an oscillator table fitted
at tt) passes all 14 cases, and the Icarus reset test finds no unknown output after reset.

### 2.8 Range crossings, low-gear jitter and open items

Each block's shortest bench ran once at the four range crossings (`make crossings`, `doc/crossings.md`,
schematic of commit 16de0e6). The regulator, detector and start-up held at all four. The divider stops
dividing 1.0 Vpp at ss with bcs passives and runs free with a dead tank at ff with wcs passives, and the
osc bench stops on a still-moving swing after its first coarse step at ss cold and ff with wcs passives,
and misses the trim gain at ff hot and low supply and the stress limit at ss with bcs passives.

Bench `dj` (`benches/dj.py`) runs the whole transistor loop at slow in low gear at 200 steps a cycle,
from a word read three times at that step and a release at the detector's balance. It costs about 60
CPU-minutes, a third of CI's budget, so it runs as `make dj` outside CI. In its one complete run (slow,
schematic, outside signoff on the working tree before commit 849d296, while a regulator that was not
kept stood in the tree) the tank ran about
0.16 units fast with every decision DN, and its TIE walked 5.3 ps in 128 ns without reaching lock, so
`dj_low_gear` stays open (`notes/dj-word-trim.md`).

Every row, cell and fault not met or not built yet is listed with its reason in `signoff/pending`, which
CI prints. The largest are the model's agreement with the transistors, the phase noise through the
regulator, the tail's zero-crossing share, the low-gear jitter, the drawn oscillator, the flow and the
bring-up.

## 3 Tools and set-up

The project needs the `signoff` command installed on this machine. It is the project's sign-off, and
only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the list in `signoff/pending`. The other tools are the IHP SG13G2 PDK under `PDK_ROOT`, ngspice with
d_cosim, xschem, Verilator, Icarus Verilog, Yosys, OpenVAF and Python 3 with numpy, scipy, pytest and
matplotlib.

On a fresh machine the two commands below do all the set-up. The first runs the main job, the typical
corner's transistor lock with its lock-transient plot `doc/lock_tt.png`. The second passes the tests.

```
make lock-tt
make test
```

CI runs `.ci/run`, which installs the Python packages, builds the netlists, the logic's cosim libraries
and the model from source, runs `signoff run signoff/pistil.toml` whole and then `make test`.

Three make targets run longer forms outside CI: `make lock-corners` (the whole transistor loop at slow
and fast, about 35 CPU-minutes a corner), `make dj` (bench `dj` at slow through `benches/dj.toml`, about
60 CPU-minutes) and `make crossings` (each block's shortest bench at the four range crossings).

The CI run of commit 849d296 on 2026-12-23 (a clean clone with an empty HOME, on this machine's 8 cores)
ended SIGNOFF OPEN, with every failure on `signoff/pending`, and 422 tests passed. It took 3173 s of wall
time (53 minutes, over the 30-minute aim) and 206 CPU-minutes (user and system time of `.ci/run`
and its children), over the 180 CPU-minutes that a 2-core machine can give within CI's 120-minute
stop. Both are listed in `signoff/pending`. The table below gives each bench's CPU time in that run,
summed over its corners and runs, from the `cpu_s` that each bench prints.

| bench | runs | CPU-minutes |
|---|---|---|
| loop | whole loop at tt, two runs at slow and fast | 69.6 |
| model | three corners at three reference frequencies | 27.2 |
| osc | tt, slow, fast, two sessions each | 35.7 |
| noise | tt, slow, fast | 26.1 |
| drift | tt, slow, fast | 13.8 |
| startup | tt, slow, fast | 7.2 |
| bbpd, div, logic, reg | 20 mismatch samples at tt, three, one and three runs | about 11 (bbpd and div print no cpu_s; 5.7 and 4.8 in the CI run of b5e5357) |
| faults | logic bench once, div and model benches at three corners | about 15 (CI's total less the benches) |

The whole transistor loop at tt is the largest share. It simulates about 0.22 ns a CPU-second, and its
390 ns run with its presets takes about 38 CPU-minutes. The model bench fits the oscillator on
transistors in each of its nine runs, which a fit shared between runs of the same deck was meant to save,
but signoff's netlist holds the cells inline and the shared fit reads only included netlists, so it did
not serve the CI run (`notes/model-fit-cache-inline.md`).

## 4 Blocks

The leaf cells are listed below with the design choice that sets each one. Ports follow the plan's cell
table except where the last column says otherwise.

| cell | file | function and first cut | ports |
|---|---|---|---|
| osc_core | `xschem/osc_core.sch` | NMOS cross-coupled pair, complementary tail pair driven from the tank through MIM couplers around VK, negative peak detector onto a MIM hold capacitor, rhigh pull-up from VREG to VK for start-up, two tail segments switched by T1 and T0, amplitude trim (replica trough detector, PMOS-input amplifier against 0.60 of VREG, sinks on the tail gates) | IB is the trim amplifier's tail current |
| osc_core_fixed | `xschem/osc_core_fixed.sch` | the same core with the tail gates on a fixed bias VB, used only beside the self-biased core in bench `osc` | VB in place of VK, no IB |
| osc_cbank | `xschem/osc_cbank.sch` | six binary cap_cmim pairs with NMOS switches, each plate biased at VDD/2 through two equal rhigh resistors when off, plate drivers sized to the plate capacitance | as planned |
| osc_fbank_unit | `xschem/osc_fbank_unit.sch` | one sg13_lv_nmos varactor pair with rfmode=1 and its body at VSS, 31 placed by `spice/osc_fbank.spice` | as planned |
| osc_prop | `xschem/osc_prop.sch` | minimum sg13_lv_nmos varactor pair with rfmode=0 and its body at VSS, driven by the detector's UP | as planned |
| div_cml2 | `xschem/div_cml2.sch` | two CML latches with rppd loads and a 120 µm tail, track pairs twice the hold pairs so it never runs free with a dead tank | as planned |
| cml2cmos | `xschem/cml2cmos.sch` | rppd-loaded CML gain stage, then AC-coupled self-biased inverters | as planned |
| div_tspc2 | `xschem/div_tspc2.sch` | TSPC halver with a weak keeper on QB, four in `spice/div_tspc16.spice` and a fifth for div64 | as planned |
| buf_cml | `xschem/buf_cml.sch` | one CML stage with rppd loads, loaded by the serialiser's clock pair and 40 fF a side | as planned |
| bbpd_sa | `xschem/bbpd_sa.sch` | StrongARM latch sampling div32 against its complement on the buffered REF edge | as planned |
| bbpd_sr | `xschem/bbpd_sr.sch` | NAND SR latch whose Q is UP | as planned |
| ldo | `xschem/ldo.sch` | five-transistor error amplifier with its tail mirrored from IB, PMOS pass device, rppd feedback at 3/4 of VREG, MIM capacitor at VREG | as planned |
| bias_beta | `xschem/bias_beta.sch` | beta multiplier with start-up, VREF from a Vgs plus rsil and rppd drops mixed to be flat, divided to 3/4 and filtered | IB0 (divider), IB1 (buffer), IB2 (regulator), IB3 (trim) |

The levels above the cells are hand-written SPICE. The changes against the plan's ports are listed below.

| level | file | change |
|---|---|---|
| bbpd | `spice/bbpd.spice` | adds the output REFCK, the buffered REF that clocks the StrongARM, brought out so that benches measure phase against the edge that the detector sees |
| pistil_analog | `spice/pistil_analog.spice` | takes the coarse and thermometer codes active low (BN0 to BN5, TN0 to TN29) because each bank input is driven through one kit inverter, brings out REFB and DIV32 for the benches, and takes the band-search window as GATE (a kit AND gate ahead of the div64 stage) with DIV64 brought out |
| osc | `spice/osc.spice` | the oscillator assembly of core, coil, coarse bank, fine bank and proportional unit, with T1 = B5 and T0 = B4 |

## 5 Logic registers

The register bus is synchronous to clk_log. A write takes effect at a rising edge with reg_write high,
and reg_rdata is loaded at a rising edge with reg_read high and then holds. The bus is ignored for two
cycles after reset release. A write to an unused or read-only address changes nothing, and a setting
written out of range is held at the nearest end of its range. The map is given in the table below.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | 0 RUN, 1 HIGH_ONLY (stay in high gear), 2 NO_CENTRE, 3 RESTART (write 1 to search again, reads 0) | 0x0001 |
| 0x1 | STATUS | read only | 0 LOCKED, 1 FAIL, 2 HIGH_GEAR, 3 EN, 7:4 STATE (0 off, 1 power-up, 2 search, 3 acquire, 4 locked high, 5 low gear, 6 failed), 9:8 FAIL_CAUSE (1 no count, 2 band out of range, 3 three count errors in a row), 15:12 SEARCHES (saturates at 15) | 0x0000 |
| 0x2 | BAND | read only | 5:0 coarse code, 8 CENTRED, 9 centring direction (1 = faster band) | – |
| 0x3 | WORD | read only | 14:0 fine word (units 14:10, fraction 9:0) | – |
| 0x4 | GEAR | read/write | 3:0 KI_SLOW (low-gear Ki divided by 2^k, 0 to 3), 7:4 BLANK (loss blanking after a gear shift, ×32 cycles, 1 to 15) | 0x0080 |
| 0x5 | LOCK | read/write | 5:0 THRESHOLD in decisions (8 to 63), 7:6 LEAK in quarter decisions a cycle (1 to 3), 12:8 RUN_LIMIT (4 to 31) | 0x1060 |
| 0x6 | QUALIFY | read/write | 7:0 qualification window ×4 cycles (8 to 255), 15:8 STILL (largest word move in 1/64 units, 4 to 255) | 0x4010 |
| 0x7 | WINDOW | read/write | 11:0 W in REF cycles, even (128 to 2048) | 0x0200 |
| 0x8 | CENTRE | read/write | 3:0 BAND_UNITS (1 to 15), 11:8 CENTRE_LIMIT in fine units (2 to 15) | 0x0708 |
| 0x9 | COUNT | read only | 12:0 last div32 count, 15 NO_COUNT | – |
| 0xA to 0xF | unused | read only | read 0 | – |

The defaults come from the tt oscillator table. BAND_UNITS is 8 because the mean band step is 8.07
units, and CENTRE_LIMIT is 7 because the largest step is 11.9 units at tt, about 14 at slow.

## 6 Repository

Leaf cells are xschem schematics in `xschem/`, netlisted by the Makefile into `build/netlist/`. The
levels above them and the coil are hand-written SPICE in `spice/`. The logic is in `rtl/`, its
testbenches and oscillator table in `tb/`, and the loop model's Verilog-A oscillator and cosim top in
`model/`. Benches and their measurement code are in `benches/`, the noise budget in `budget/`, the
tests in `tests/` (with `cases/` and `faults/`), one short note for each design failure in `notes/`, and
the review table and plots in `doc/`. `make crossings` runs short benches at the range crossings
outside CI (`benches/crossings.toml`, results in `doc/crossings.md`), `make dj` the low-gear jitter
bench (`benches/dj.toml`) and `make lock-corners` the whole transistor loop at slow and fast.
`benches/corner.py` writes a corner's header and netlist for any bench run outside signoff with
`--corner`.
