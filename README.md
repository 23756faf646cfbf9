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
 VDD ─► beta-multiplier bias ─► VREF filter ─► regulator (5T amplifier, mirror-driven PMOS pass) ─┘   coil as a Q-10 pi model
```

## 2 Results

Every figure below comes from the schematic (xschem leaf cells and the hand-written levels in `spice/`,
with estimated wire loads) or from the loop model, as its table says. No block is drawn yet, so no
figure is extracted. Each table names the run that made it. Unless a table says otherwise, it is from
the CI run of commit fedfdec (section 3), `signoff run signoff/pistil.toml` on a clean clone.

### 2.1 Lock on transistors

Bench `loop` takes the band from the model's oscillator fit and then runs a preset run of the fit's
circuit (bias, regulator, oscillator and its loads) at that band. The preset run starts three units
from the fit's word toward mid range, reads the tank at 50 ns, moves the word once to the word that
reading asks for, and reads again at 100 ns. The word and a first fine unit come from the two
readings, and the loop run starts from the preset run's bias, regulator, VK and trim nets. The loop
run trims its word once with the logic held, reads the tank again at the phase pause, and places its
first REF edge 20 ps from the detector's measured balance (after it at tt and fast, before it at
slow). The fine unit that the figures take is the one between the loop run's own two readings.

Kp_hi and osc_prop hold about 0.53 fine units with the decisions mixed, so the loop is released 1.1
units from the trimmed word against a floor of 0.6 units, and only the integral path can bring it
in. At tt the whole `pistil_analog` transistor top runs with the loop filter and modulator in
d_cosim for 360 ns after release, then REF steps by 20 ps and the run goes on for 300 ns. At slow and
fast CI runs the specification's two runs in place of the whole loop. The model's settling run,
fitted at the corner and released 1.1 units off in the loop run's unit, must pass every lock check
of the whole loop, and 300 ns on transistors started in lock at the trimmed word, with the 20 ps step
at release, must show exactly 32 tank periods in every div32 period, first decisions against the
step, a bank move against it and a phase error moving toward the balance. `make lock-corners` runs
the whole loop at slow and fast with a 480 ns record.

Lock holds when the phase error, averaged over one limit cycle, stays within 4 ps of its final mean
for 80 ns, drifts less than 4 ps over that hold, sits within 10 ps of the detector's balance, shows
no slip, takes each decision in at least a quarter of the hold's REF cycles, and the integral word
has taken back at least 0.15 of the release offset. The record after release must hold twice the
settling plus the hold. The same definition judges the transistor runs and the model's records.

The table below is from bench `loop` in the CI run of commit c24244a (section 3), on the schematic.

| figure | tt (whole loop) | slow (two runs) | fast (two runs) | row and limit |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | `lock_tt` and `lock_corners`, 1 |
| release offset, loop run's unit | −0.98 fine units | | | at least 0.6 |
| settling time from release, transistors | 89 ns | | | |
| model settling from 1.1 units off | | 170 ns | 193 ns | every lock check |
| integral word's move, share of the release offset | 0.66 | 1.08 (model) | 1.08 (model) | at least 0.15 |
| trimmed word's aim against the frequency reached | 0.12 units | 0.003 units | 0.014 units | `loop_preset`, at most 0.5 |
| fine unit: loop run, preset run, fit | 2.39, 3.30, 2.84 MHz | 2.46, 2.43, 2.75 MHz | 2.77, 2.73, 2.88 MHz | |
| hold mean from the balance | 6.8 ps | | | within 10 ps |
| supply power, locked | 22.8 mW | | | `power`, at most 36 mW |
| step after the hold or at release, against the settled mean | +20.3 ps | −26.5 ps | +16.5 ps | |
| settling from the step: transistors, model | 92.0, 88.0 ns | 94.1, 86.3 ns | 57.1, 61.2 ns | |
| model against transistors | 4.3 % | 8.3 % | 7.1 % | `model_agreement`, within 20 % |
| div32 periods without exactly 32 tank periods | | 0 | 0 | 0 |

The waveforms of these runs were read from release to the end of each record. At tt the phase error
falls from 143 ps at release to its hold level of 129 ps (6.8 ps past the swept balance) in about
81 ns, holds a limit cycle of 7.4 ps peak to peak, steps by 20 ps at 434 ns and settles back, and the
record ends near 126 to 129 ps. At slow the transistors settle from 154 to a mean of 181 ps, 6.5 ps
past the swept balance, and at fast from 109 to 93 ps; at fast the model's phase error stays within
1 ps of the transistors' for the first 12 REF cycles. The loop holds its own balance some ps past the
detector sweep's, so the model takes the step that the transistors showed against the mean they
settle to, and both records are averaged over the transistors' limit cycle. The preset run's secant
at tt read 3.30 MHz, against 2.39 MHz between the same words in the loop deck, which is why the loop
run's own readings set the unit (`notes/measure-loop-release-margin.md`).

The lock transient `doc/lock_tt.png` was drawn by `benches/plot_lock.py` from the loop run of the CI
run of commit 28c7be2, released 0.69 units off before the release was moved beyond Kp's reach. It was
not redrawn from the runs above.

`make lock-corners` ran the whole transistor loop at slow and fast on commit c550c46 (schematic, with
the regulator that stood before the mirror-driven one), with a 480 ns record. Both locked with every
lock check met. From 1.07 and 0.95 fine units off, the loop settled in 189 ns at slow and 152 ns at
fast. The run took 50 and 54 CPU-minutes (`notes/measure-loop-corners-long.md`). It was not run again
on this commit.

### 2.2 Oscillator

Bench `osc` runs the self-biased and the fixed-bias oscillators in two concurrent ngspice sessions, fed
by the transistor regulator and bias and loaded by the divider and buffer, at 36 steps a cycle with each
frequency corrected for trap's bias. Each session holds its start 230 ns and reads nothing until TX and
VREG have moved less than 1 mV and the swing less than 0.5 % over 20 ns. The trim's reference step
comes 170 ns after the bank step, at least five time constants, and its time constant is fitted as one
exponential. The supply step comes 170 ns after the reference step, again at least five time constants,
and is held 170 ns, with the bench failing unless the swing, TX and VREG are still over the hold's last
20 ns. The table below is from bench `osc` in the CI run of commit fedfdec, on the schematic, except the
supply step's row, which is from the CI run of dbfbbb0 (and read the same in `signoff sim` at each corner
before it; the 25 ns hold before it read 13.4 ns at slow while the swing
was still rising, `notes/measure-osc-supply-hold.md`).

| figure | unit | tt | slow | fast | limit |
|---|---|---|---|---|---|
| lowest frequency | GHz | 7.329 | 7.080 | 7.608 | at most 7.80 |
| highest frequency | GHz | 8.577 | 8.327 | 8.842 | at least 8.20 |
| least band overlap | % | 69.1 | 67.8 | 75.3 | at least 10 |
| smallest swing | Vpp | 1.691 | 1.684 | 1.659 | at least 0.6 |
| largest swing | Vpp | 1.892 | 1.993 | 1.840 | at most 2.4 |
| swing ratio, self-biased tail | | 1.119 | 1.184 | 1.109 | at most 1.35 |
| fixed-bias tail, smallest to largest swing | Vpp | 1.932 to 2.259 | 1.638 to 2.221 | 2.129 to 2.318 | printed beside it |
| proportional step | MHz | 0.339 | 0.289 | 0.415 | 0.2 to 0.5 |
| fine unit | MHz | 2.54 | 2.17 | 3.04 | at most 3.5 |
| trim: share of a reference step returned | | 0.948 | 0.867 | 0.957 | at least 0.75 (DC gain 3) |
| trim time constant, one exponential | ns | 8.92 | 32.1 | 4.44 | at least 10 |
| tail current at the zero crossings, share of peak | | 0.219 | 0.445 | 0.193 | at most 0.08 |
| swing settling after the bank step 31 to 32 | ns | 37.4 | 3.8 | 22.6 | at most 40 |
| swing settling after a 1 ns, 5 % supply step, held until still | ns | 3.25 | 24.27 | 2.78 | at most 22 |
| largest voltage across a bank or varactor device | V | 1.409 | 1.476 | 1.355 | at most 1.5 |

The swing across all three corners is 1.993 / 1.659 = 1.20 (goal `swing_ratio_all`, at most 1.35), and
the fixed-bias tail's is 2.318 / 1.638 = 1.42. The stress row's 1.5 V is the kit's rating for
low-voltage MOS devices (SG13G2 SPICE model library documentation, MOS corners, Low Voltage (lv) MOS
Transistors). The coarse bank's plates were retrimmed to binary steps, because bit 0's bias resistors
put about 6.6 fF of parasitic on its 11.5 fF plate (`notes/osc_cbank-binary-steps.md`), which raised the
overlap from 42 to 56 % to 68 to 75 %. Read from a settled start, the stress at slow is 1.476 V, where
the earlier first reading at 50 ns (1.506 V) was taken while the trim still pulled the swing down. The
fitted time constant is shorter than the earlier 63 % reading (12.8 ns at tt), because VT overshoots its
final move by about 9 % at tt and fast (`notes/measure-osc-settled-start.md`).

### 2.3 Divider and start-up

The table below is from benches `div` and `startup` in the CI run of commit fedfdec, on the schematic.
The div bench drives one chain at 8.2 GHz with 1.0 Vpp differential and one with 0.6 Vpp, the swing
row's floor, and holds a third chain's inputs at 0.95 V for 100 ns to look for a free-running divider.
The divider's own input capacitance takes the drive at its pins to 0.94 and 0.56 Vpp. The startup bench ramps the supply in 100 ns with no kick and no
initial condition, and takes the first div64 edge after the tank swing has held 0.6 Vpp that starts
two div64 periods of exactly 64 tank cycles.

| figure | tt | slow | fast | row and limit |
|---|---|---|---|---|
| edges with both inputs at the common mode | 0 | 0 | 0 | `divider_free_running`, 0 |
| miscounted div32 and div64 periods at 8.2 GHz, 1.0 Vpp | 0 | 0 | 0 | `divider_count`, 0 |
| miscounted div32 and div64 periods at 8.2 GHz, 0.6 Vpp | 0 | 0 | 0 | `divider_count_floor`, 0 |
| first div64 edge after the supply ramp | 337.6 ns | 410.0 ns | 267.9 ns | `startup_tr`, at most 2000 ns |
| div64 edges with the tank dead | 0 | 0 | 0 | `startup_dead_edges`, 0 |

`div_cml2` drives its clock pair from an input stage through coupling capacitors, with the clock
gates biased from a constant-gm cell whose resistor replicates the rppd latch loads, so the chain
counts from the swing row's floor at every corner. Its input capacitance rose from about 23.6 to
34.2 fF a side at tt and its current with a dead tank from 2.24 to 3.95 mA (ngspice `ac` and `op` on
the netlists of commit 95db968), which lowers the band ends and adds about 2 mW
(`notes/dividers-cml2-replica-tail.md`). A minimum-size keeper in `div_tspc2` holds a dead stage with
its clock high (`notes/dividers-cml2-slow-dead-edge.md`), and the converter's 15 kΩ bias resistors keep
the end of the supply ramp from pulsing CK4G (`notes/dividers-cml2-startup-edge.md`).

### 2.4 Bias, regulator and temperature drift

The table below is from bench `reg` in the CI run of commit fedfdec, on the schematic. Temperature is swept from −40 to
125 °C inside the bench, and dropout uses the bench's own 1.14 V supply at 6 mA. The regulator's
amplifier is a low-noise five-transistor stage behind a 7 kHz reference filter, and it drives the PMOS
pass device through an NMOS pair and a diode mirror, so the pass gate is a diode node on VDD and a
supply step no longer reaches VREG through the Miller capacitors (`notes/ldo_bias-mirror-driven-pass.md`).

| figure | tt | slow | fast | row and limit |
|---|---|---|---|---|
| VREF spread over temperature | ±0.28 % | ±0.31 % | ±0.41 % | `vref_flat`, at most ±2 % |
| VREG at 6 mA | 0.930 V | 0.967 V | 0.893 V | |
| dropout at 1.14 V | 213 mV | 173 mV | 261 mV | `reg_dropout`, at least 150 mV |
| phase margin, no load | 52.7° | 56.7° | 48.8° | `reg_pm_noload`, at least 45° |
| phase margin, 6 mA | 68.1° | 71.3° | 65.3° | `reg_pm_fullload`, at least 45° |
| VREG noise at 1 MHz, 5 mA load | 5.5 nV/√Hz | 7.2 nV/√Hz | 4.4 nV/√Hz | `reg_noise_1mhz`, at most 8 nV/√Hz |
| quiescent current | 2.94 mA | 2.77 mA | 3.20 mA | |

Bench `drift` holds the band and word found at one temperature end, at the corner's process and supply,
and finds the word needed at the other end, both ways. It runs at 36 steps a cycle, starts from the
operating point with the tank kicked, and holds every state until its frequency moves less than 20 kHz
a ns and its trim error less than 0.1 mV a ns, with a cap per state at which the bench fails. The table
below is from the CI run of commit fedfdec, on the schematic.

| corner | band, from cold / from hot | drift, warming / cooling | least margin inside 0 to 31 units | row and limit |
|---|---|---|---|---|
| tt | 25 / 25 | −3.7 / +4.0 MHz | 13.5 units | `drift_margin`, at least 2 |
| slow | 6 / 6 | −1.9 / +2.0 MHz | 12.0 units | |
| fast | 50 / 50 | −6.5 / +7.0 MHz | 13.0 units | |

With the old fixed holds the first state at tt and −40 °C was read 32 MHz low while TX still slewed,
which is where the two directions disagreed before (`notes/drift-reading-settled.md`).

### 2.5 Loop model

The loop model (`model/pistil_osc.va`, built with OpenVAF) integrates the oscillator's phase on an
internal node, with 1/f² linear in code 0, each coarse bit, the fine unit and the proportional unit,
fitted per corner from one transistor run of bias, regulator, oscillator and loads at the loop run's
2.5 ps step. That run settles from its operating point and reads each bank state only once its
frequency moves less than 20 kHz a ns and TX less than 0.5 mV a ns, and the fit fails unless every
coarse bit is within 5 % of binary. Each bench run fits its own oscillator. XSPICE gives the dividers and a detector that takes the sign of the div32-minus-REF lag at
each REF edge, and `pistil_logic` runs through d_cosim (`model/pistil_model.sv`). Bench `model` is
`benches/loop.py --model`. The table below is from bench `model` in the CI run of commit 28c7be2 at every corner (tt and fast
read the same in the CI run of fedfdec, and slow the same in `signoff sim` at commit a2ae997), on
the loop model fitted to the schematic. The
slow corner's own reference is 255 MHz and the fast corner's 245 MHz. The cold start and the transfer
runs take a 200 ps largest step and the settling run 50 ps. Against 50 ps the bandwidths and relock
moved by under 3 % and the cold lock not at all (`notes/model-run-step.md`). The cold-start waveforms of the CI
run of dbfbbb0 were read at tt, slow and fast (the runs at the corner's own reference): the band search
steps from code 32 by halves to codes 26, 5 and 50, the fine word then leaves its mid value and
settles, lock asserts at 21.5, 19.3 and 18.6 µs, drops at the 500 ps step and asserts again, and each
record ends locked.

| figure | tt 250 / 245 / 255 MHz | slow 245 / 255 MHz | fast 245 / 255 MHz | row and limit |
|---|---|---|---|---|
| cold start to lock, band search included | 21.5 / 21.5 / 17.0 µs | 17.6 / 19.2 µs | 18.6 / 20.6 µs | `cold_start`, at most 30 µs |
| relock after a 500 ps step | 2.29 / 2.32 / 2.24 µs | 2.42 / 2.25 µs | 2.33 / 2.22 µs | `relock`, at most 3 µs |
| jitter-transfer bandwidth, high gear (10 ps peak) | 10.5 / 10.0 / 10.8 MHz | 9.0 / 9.7 MHz | 10.5 / 11.4 MHz | `bw_high_gear`, at most 20 MHz |
| jitter-transfer bandwidth, low gear (2 ps peak) | 4.3 / 4.0 / 4.4 MHz | 2.9 / 3.2 MHz | 3.3 / 3.5 MHz | `bw_low_gear`, at most 20 MHz |
| loss-of-lock events over 10 µs of low gear | 0 / 0 / 0 | 0 / 0 | 0 / 0 | `steady_low_gear`, 0 |
| coarse bits against binary, bit 0 and bit 5 | 0.997, 1.003 | 1.016, 0.995 | 0.980, 1.009 | within 5 % (the fit's own check) |

The model bench also runs the logic's own acquisition. The register bus writes RUN, HIGH_ONLY and
NO_CENTRE after reset, and the model tank is moved so that the sequencer's preset word in the band
nearest mid range lies 1.1 fine units off 32 x f_ref. After band search the filter's release is read
from the record as the bank's first move off the preset, and the record from there is judged by the
loop bench's lock definition (row `model_acquire_lock`). In `signoff sim` of the model bench at fast
the run released at 15.50 µs in band 51, 1.10 units off, and held lock from 2.02 µs after release,
with the integral word taking back 1.06 of the offset and the decisions 50 % UP. The planted
integral fault acts in `pistil_logic.sv`, which the loop's cosim top does not hold, so this run is
the one that the second fault entry, `logic_dead_integral_acquire`, aims at
(`notes/model-acquire-full-logic.md`). On copies of commit 485a503 with each patch applied, `signoff sim` of the model bench read
`model_acquire_lock` 0 at tt with the integral fault, and `bw_high_gear` 28.9 MHz at tt and 24.9 MHz
at slow with the fine-unit fault.

Relock cannot reach the 1 µs stretch while the 2.05 µs count window must finish. Each model run fits
its own oscillator from a settled start, which takes 460 to 600 CPU-seconds a run
(`notes/model-fit-settling.md`).

### 2.6 Phase noise and random jitter (estimates)

Bench `noise` first settles its own oscillator in a run at 20 steps a cycle, which stops once the
swing moves by less than 0.1 % in 10 ns, between 110 and 180 ns. The kick run and eight copies of the
oscillator then restart from its held slow nets, and each must hold the swing within 1 % over 40 ns.
The kicks give the impulse sensitivity at code 32, and the copies give settled sensitivities at TX, GA,
VK, TSA, VT and VTR and the supply pushing against a still copy. Each device's noise from `.noise` at
32 bias points of the cycle is weighted between its fast and its settled sensitivity through the trim's
pole, fitted on the TX copy, and every source is placed on its node by a rule read from the netlist.
The budget in `budget/` combines them by Hajimiri and Lee's method with the compact models' flicker as
it is. Random jitter from 10 kHz to 100 MHz uses the loop model's jitter transfer in each gear, measured
by the model bench's tone runs with the noise run's own fine unit and proportional step. It adds the
reference, the modulator, the dividers, the regulator, and the reference buffer and StrongARM as a
stated 0.3 ps rms per decision. The table below is from the CI run of commit fedfdec, on the schematic.
Every figure is an estimate.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| phase noise at 1 MHz | −103.0 dBc/Hz | −105.7 dBc/Hz | −102.9 dBc/Hz | at most −104 dBc/Hz |
| of which detector, trim amplifier and bias | −103.4 dBc/Hz | −106.3 dBc/Hz | −103.7 dBc/Hz | |
| of which the regulator through supply pushing | −118.8 dBc/Hz | −120.9 dBc/Hz | −119.9 dBc/Hz | |
| of which the cross-coupled pair, tail, and coil with banks | −120.2, −119.8, −120.0 dBc/Hz | −119.3, −125.1, −119.4 dBc/Hz | −115.6, −114.6, −119.8 dBc/Hz | |
| supply pushing | −297 MHz/V | −178 MHz/V | −325 MHz/V | |
| random jitter, low gear | 0.37 ps | 0.31 ps | 0.42 ps | at most 1.5 ps (1.2 stretch) |

On the settled oscillator, with each source weighted through the trim's pole, the phase noise meets
its limit at slow and misses it by 1.0 dB at tt and 1.1 dB at fast. The trim amplifier's input pair and
mirror load (MP1, MP2, MN3, MN4) set it by their flicker through TX, while the trim sinks, now weighted
by the trim's suppression below its bandwidth, fell to about −135 dBc/Hz. Three larger or reshaped trim
amplifiers were tried and each made the trim loop ring (`notes/osc_core-own-noise.md`), so the row stays
listed. `doc/phase_noise.png` shows the phase noise by source at tt, drawn by `python3 -m budget.plot`
from the record of `signoff sim signoff/pistil.toml noise --corner tt` at commit e2c402a, before the
bank retrim and the divider's input stage (−102.25 dBc/Hz there).

### 2.7 Detector offset and logic

The detector's balance (div32 after the buffered REF edge) is 145.4 ps mean with a sigma of 2.86 ps
over the 20 fixed-seed mismatch samples of bench `bbpd` at tt, a 3-sigma figure of 154.0 ps, in the CI
run of commit 4e201ba, on the schematic. The loop bench's own sweep, on the loop's deck with its wiring
and step, puts the balance at 122.9 ps at tt, 174.3 ps at slow and 89.5 ps at fast in the CI run of
commit fedfdec. The logic bench (Verilator, closing the loops around an oscillator table fitted at tt)
prints no failure over its 14 cases, and the Icarus reset test finds no unknown output after reset, in
the same run.

### 2.8 Range crossings, low-gear jitter and open items

Each block's shortest bench ran once at the four range crossings (`make crossings`, `doc/crossings.md`,
schematic of commit b95df12), beside a CI run. The regulator held at all four and the detector ran. The
divider no longer runs free at ff with wcs passives, and counts both drives there and at ss cold, but
at ss with bcs passives it counts neither 1.0 nor 0.6 Vpp, and at ff hot and low supply it misses the
0.6 Vpp count. Start-up gives 4 div64 edges with the tank dead at ff with wcs passives. The osc bench
was stopped at its 25-minute time-out at all four with the CI run beside it, and ran again alone on
commit f402039 (`doc/crossings_osc.md`). There it misses the trim's time constant at ss cold (8.25 ns)
and the tail's zero-crossing share at three crossings, and at ff with wcs passives it stops at code 31
with the swing still moving, so no oscillator row has a figure there (`notes/crossings-osc-settled.md`).

Bench `dj` (`benches/dj.py`) runs in CI at slow. It settles the slow nets in a run of the loop deck at
2.5 ps with the logic held, then runs the loop deck at 200 steps a cycle: TX is held at its settled
value through the tank's start, the word is trimmed once, REF is placed at the detector's swept
balance and the logic is released straight into its last low-gear stage through `skip_stages`. At
least 20 REF cycles of settled low gear are kept, and the bench checks both ends of the record. The
swept balance lies about 6 ps below the balance that the loop itself holds, which low gear cannot
pull in, so every decision runs one way and the bench gives no figure yet (`signoff sim` at slow on
commits 8ee1797 and e21d7fb, schematic). A scratch run of the same deck with REF placed 5.5 ps later
read 1.30 ps peak to peak over 22 REF edges against 5 ps, with every check met
(`notes/dj-low-gear-start.md`). `make dj` runs the long form (bench `dj_long` in `benches/dj.toml`),
which met the row at 1.82 ps on commit a6ba115 in 113 CPU-minutes (`notes/dj-word-trim.md`).

Every row, cell and fault not met or not built yet is listed with its reason in `signoff/pending`, which
CI prints. The largest are the CI's CPU time, the low-gear jitter in CI, the phase noise at tt and
fast, the tail's zero-crossing share, the drawn oscillator, the flow and the bring-up.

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
and fast, about 50 CPU-minutes a corner), `make dj` (bench `dj_long` at slow through `benches/dj.toml`,
about 113 CPU-minutes) and `make crossings` (each block's shortest bench at the four range crossings, about
90 CPU-minutes).

The last CI run is a clean clone of commit c24244a with an empty HOME on this machine's 8 cores, with
the 2-core run below still running on two of them for its first 77 minutes. Its spec group took 4618 s
and met every row that is not on `signoff/pending`, but two fault entries were not caught, so it
ended SIGNOFF FAIL after about 5520 s (92 minutes) and stopped before `make test` and its `times`
line. With the planted fine-unit fault the model's acquisition at tt was released on the wrong side
and stopped the model bench, so `bw_high_gear` had no value, and with the integral fault the model
bench refused to start because its freshness check compared the cosim library with
`pistil_logic.sv`, which that library does not hold. The next commit reads such an acquisition as
unlocked, so that the bench's other figures still print, and checks each library against its own
sources. The model bench was run by `signoff sim` at tt on patched copies of that commit (section
2.5), and no clean-clone CI has run on it yet.

The table below gives each bench's CPU time in the run of c24244a, summed over its corners and runs,
from the `cpu_s` that each bench prints (the dj bench's from its stages, because it stopped before
printing). They add up to about 444 CPU-minutes before the faults, against 180. The loop bench grew
from 83.6 to 135.5 CPU-minutes with the release beyond Kp's reach (360 ns at tt) and the 300 ns
agreement step at every corner, and the dj bench adds 46.5.

| bench | runs | CPU-minutes, c24244a, 8 cores | ad5a0b6, 2 cores |
|---|---|---|---|
| loop | whole loop at tt, two runs at slow and fast | 135.5 (60.4, 37.4, 37.7) | 74.2 |
| model | three corners at three reference frequencies, each fitting its own oscillator | 86.2 | 79.3 |
| osc | tt, slow, fast, two sessions each | 61.7 | 72.5 |
| noise | tt, slow, fast | 56.2 | 58.0 |
| drift | tt, slow, fast | 47.5 | 44.4 |
| dj | slow, stopped at its one-way limit | 46.5 | not in CI |
| startup | tt, slow, fast | 9.5 | 10.2 |
| logic, reg | one and three runs | 0.6 | 0.5 |

CI was measured pinned to 2 cores (`taskset -c 0,1`, so `nproc` gave 2) on a clean clone of commit
ad5a0b6, the commit before this work, with other simulations on the other six cores. It ended
SIGNOFF OPEN with the three faults caught and `make test` passing 518 tests, in 13498 s of wall time
(3 hours 45 minutes; spec group 11889 s, faults 1571 s) and 390.2 CPU-minutes (388.0 user, 2.2
system, from `times`). On 8 cores the same commit's run of dbfbbb0 took 4397 s and 412.1
CPU-minutes. CI's CPU time is well over the 180 CPU-minutes that a 2-core machine can give within
CI's 120-minute stop, and it is listed in `signoff/pending` as `ci_cpu_time` with what was tried. A
profile of the transistor decks found device loading 79 % of each deck's time at 3.0 to 3.7 Newton
iterations a point, and no solver, step-control or output option that cut it without moving a figure
(`notes/measure-deck-profile.md`).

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
| ldo | `xschem/ldo.sch` | reference filtered by 2.2 MΩ of rhigh and 10 pF, low-noise five-transistor error amplifier (320 µm pair) with its filtered tail mirrored from IB, driving the PMOS pass device through an NMOS pair and a diode mirror so that the pass gate is a diode node on VDD, 20 pF Miller capacitors on the amplifier's output, rhigh feedback at 3/4 of VREG with an rppd bleeder, MIM capacitors at VREG, start-up switches that bypass the filters | as planned |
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
