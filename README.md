# Pistil

Pistil is the 8 GHz transmit clock of a 16 Gb/s half-rate serial-link transmitter on IHP SG13G2. It is
an integer-N bang-bang digital PLL (N = 32, reference 245 to 255 MHz, output 7.84 to 8.16 GHz) with two
loop gears, supplied from 1.2 V ±5 % over −40 to 125 °C. Its LC oscillator uses a switched self-biased
tail after *Low Voltage CMOS LC VCO with Switched Self-Biasing* (sections II and III). The tank drives a
complementary tail pair through MIM couplers around a common mode VK that a negative peak detector sets
to VREG minus the swing, so the tail conducts only near the waveform's peaks and the swing is held
across bank codes. The core runs from a local regulator whose reference tracks the tail's threshold.

Every analog block is a transistor-level first cut. The loop filter and first-order modulator run in
ngspice through d_cosim, and the whole loop locks on transistors at the typical corner.

## 1 Block diagram

The proportional path bypasses the logic, and the integral path runs in the logic at half the reference
rate.

```
REF ─► refbuf ─► StrongARM ─► SR latch (UP) ──────────────────────────────► osc_prop
                     ▲              └► 2:1 deserialiser ─► logic (clk_log = REF/2)
                     │                                      loop filter, 2 gears
                     │                                      first-order modulator ─► 30 units + dither unit
                     │                                      coarse code ─► 6-bit bank and tail segments
 div32 ◄── TSPC ÷16 ◄── cml2cmos ◄── CML ÷2 ◄── LC oscillator (VREG) ──► CML buffer ─► serialiser clock
   └─► TSPC ÷2 (div64)
 VDD ─► beta-multiplier bias ─► regulator (5T amplifier, PMOS pass) ──┘   coil as a Q-10 pi model
```

## 2 Results

Every figure below comes from the schematic: the xschem leaf cells and the hand-written levels in
`spice/`, with no layout parasitics. No block is drawn yet and the loop model is not built, so no figure
is extracted or from the model. Each table names the run that made it.

### 2.1 Lock at the typical corner

The table below is from bench `loop` at tt in the CI run of commit c63919b on 2026-12-22 (`signoff run
signoff/pistil.toml`). The whole analog top runs on transistors, with the loop filter and modulator in
d_cosim, in high gear from a 20 ps reference phase error. Its lock transient, `doc/lock_tt.png`, was
drawn by `make lock-tt` from a `signoff sim` run of the same bench and netlists, which printed the same
figures.

| figure | value | row and limit |
|---|---|---|
| locked | 1 | `lock_tt`, 1 |
| settling time from release | 54 ns | |
| phase error limit cycle, peak-to-peak | 8.2 ps | |
| UP decisions in the hold window | 0.45 | 0.25 to 0.75 (lock criterion) |
| detector balance (div32 after buffered REF) | 132 ps | |
| supply power, locked | 16.7 mW | `power`, at most 36 mW |
| start frequency after trim | 0.20 fine units | `loop_preset`, at most 0.5 |
| preset error before trim | 7.2 fine units | |

The loop is taken as locked when the phase error (the div32 edge minus the buffered REF edge, both at
VDD/2), averaged over one limit-cycle period, stays within 4 ps of its mean over the last 80 ns for at
least 80 ns, and the detector's decision in that window is UP in 25 to 75 % of the REF cycles. The
limit-cycle period is the lag of the strongest autocorrelation peak of the phase error over the second
half of the run. The second condition keeps a loop that is still slewing slowly, with every decision
alike, from passing. The settling time runs from the release of reset to the start of that window.

The bench measures the oscillator at the loop run's own 2.5 ps step to pick the coarse code and word,
and the detector alone to find its balance. In the loop run it then trims the word twice from the
measured frequency while the logic is held in reset, places REF 20 ps past the balance, and releases
the reset.

### 2.2 Oscillator

The table below is from bench `osc` in the same CI run, with the oscillator fed by the transistor
regulator and bias and loaded by the divider and buffer, at 100 steps a cycle.

| figure | unit | tt | slow | fast | limit |
|---|---|---|---|---|---|
| lowest frequency | GHz | 7.392 | 7.147 | 7.662 | at most 7.80 |
| highest frequency | GHz | 8.742 | 8.507 | 8.997 | at least 8.20 |
| least band overlap | % | 63 | 60 | 68 | at least 10 |
| smallest swing | Vpp | 1.85 | 1.42 | 2.05 | at least 0.6 |
| largest swing | Vpp | 2.05 | 1.79 | 2.14 | at most 2.4 |
| swing ratio, self-biased tail |  | 1.104 | 1.262 | 1.046 | at most 1.35 |
| swing ratio, fixed-bias tail |  | 1.160 | 1.476 | 1.086 | printed beside it |
| fixed-bias tail, smallest swing | Vpp | 1.85 | 1.20 | 2.24 | at least 0.6 (stretch) |
| fixed-bias tail, largest swing | Vpp | 2.14 | 1.78 | 2.43 | at most 2.4 (stretch) |
| proportional step | MHz | 0.299 | 0.257 | 0.352 | 0.2 to 0.5 (`prop_unit`) |
| fine unit at mid code | MHz | 2.47 | 2.08 | 2.94 |  |
| start from rest to a held 0.6 Vpp | ns | 1.9 | 3.9 | 1.3 |  |
| trap bias at 100 steps a cycle | % | 0.033 | 0.033 | 0.033 |  |

### 2.3 Other corners and open items

The table below is from bench `loop` at every corner in the same CI run (row `lock_corners`).

| figure | tt | slow | fast |
|---|---|---|---|
| locked | 1 | 0 | 1 |
| settling time from release (ns) | 54 | not locked | 100 |
| UP decisions in the hold window | 0.45 | 0.35 | 0.47 |
| detector balance (ps) | 132 | 179 | 96 |
| start frequency after trim (fine units) | 0.20 | 0.06 | 0.28 |
| supply power (mW) | 16.7 | 12.9 | 20.5 |

At the slow corner the feedback divider miscounts at 8.16 GHz in the whole loop, so the loop cannot lock
there, and `lock_corners` stays open. Every row, cell and fault not met or not built yet is listed with
its reason in `signoff/pending`, which CI prints. The largest open items are the slow-corner divider, the
oscillator's drift of about 91 MHz from −40 °C to 125 °C at one band against a 74 MHz fine range (a
scratch run on the schematic, see `notes/osc_core-temperature-drift.md`), the logic's lock detection, band search and
sequencer, the loop model, the noise budget and the drawn oscillator.

## 3 Tools and set-up

The project needs the `signoff` command installed on this machine. It is the project's sign-off, and
only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the list in `signoff/pending`. The other tools are the IHP SG13G2 PDK under `PDK_ROOT`, ngspice with
d_cosim, xschem, Verilator and Python 3 with numpy, scipy, pytest and matplotlib.

On a fresh machine the two commands below do all the set-up. The first runs the main job, the typical
corner's transistor lock with its lock-transient plot `doc/lock_tt.png`. The second passes the tests.

```
make lock-tt
make test
```

CI runs `.ci/run`, which installs the Python packages, builds the netlists and the logic from source,
runs `signoff run signoff/pistil.toml` whole and then `make test`.

The CI run of commit c63919b on 2026-12-22 took 2121 s (35 minutes) on this machine's 8 cores, with
a clean clone and an empty HOME. The osc bench dominates it, at about 35 minutes a corner with all six
bench runs side by side, so `signoff/pistil.toml` triples every time-out (`patience = 3`). The loop
bench at tt took 26.5 minutes in that run, over its 15-minute aim, which stays listed in
`signoff/pending`.

## 4 Blocks

The leaf cells are listed below with the design choice that sets each one. Ports follow the plan's cell
table except where the last column says otherwise.

| cell | file | function and first cut | ports |
|---|---|---|---|
| osc_core | `xschem/osc_core.sch` | NMOS cross-coupled pair, complementary tail pair driven from the tank through MIM couplers around VK, negative peak detector onto a MIM hold capacitor, rhigh pull-up from VREG to VK for start-up, two tail segments switched by T1 and T0 | as planned |
| osc_core_fixed | `xschem/osc_core_fixed.sch` | the same core with the tail gates on a fixed bias VB, used only beside the self-biased core in bench `osc` | VB in place of VK |
| osc_cbank | `xschem/osc_cbank.sch` | six binary cap_cmim pairs with NMOS switches, plate bias resistors halving with each bit, plate drivers sized to the plate capacitance | as planned |
| osc_fbank_unit | `xschem/osc_fbank_unit.sch` | one sg13_lv_nmos varactor pair with rfmode=1, 31 placed by `spice/osc_fbank.spice` | as planned |
| osc_prop | `xschem/osc_prop.sch` | minimum sg13_lv_nmos varactor pair with rfmode=0, driven by the detector's UP | as planned |
| div_cml2 | `xschem/div_cml2.sch` | two CML latches in a loop with rppd loads, clocked from the tank | as planned |
| cml2cmos | `xschem/cml2cmos.sch` | differential pair with a mirror load and inverters | as planned |
| div_tspc2 | `xschem/div_tspc2.sch` | TSPC halver, four in `spice/div_tspc16.spice` and a fifth for div64 | as planned |
| buf_cml | `xschem/buf_cml.sch` | one CML stage with rppd loads, loaded by the serialiser's clock pair and 40 fF a side | as planned |
| bbpd_sa | `xschem/bbpd_sa.sch` | StrongARM latch sampling div32 against its complement on the buffered REF edge | as planned |
| bbpd_sr | `xschem/bbpd_sr.sch` | NAND SR latch whose Q is UP | as planned |
| ldo | `xschem/ldo.sch` | five-transistor error amplifier, PMOS pass device, rppd divider, MIM capacitor at VREG | as planned |
| bias_beta | `xschem/bias_beta.sch` | beta multiplier with start-up, VREF from a replica of the tail plus an rppd drop | IB0 (divider), IB1 (buffer) |

The levels above the cells are hand-written SPICE. The changes against the plan's ports are listed below.

| level | file | change |
|---|---|---|
| bbpd | `spice/bbpd.spice` | adds the output REFCK, the buffered REF that clocks the StrongARM, brought out so that benches measure phase against the edge that the detector sees |
| pistil_analog | `spice/pistil_analog.spice` | takes the coarse and thermometer codes active low (BN0 to BN5, TN0 to TN29) because each bank input is driven through one kit inverter (sg13g2_inv_1) rather than a two-stage kit buffer, and brings out REFB and DIV32 for the benches |
| osc | `spice/osc.spice` | the oscillator assembly of core, coil, coarse bank, fine bank and proportional unit, with T1 = B5 and T0 = B4 |

## 5 Repository

Leaf cells are xschem schematics in `xschem/`, netlisted by the Makefile into `build/netlist/`. The
levels above them and the coil are hand-written SPICE in `spice/`. The logic is in `rtl/` and the
behavioural loop used while the logic was brought up is in `model/`. Benches and their measurement code
are in `benches/`, the tests in `tests/`, one short note for each design failure in `notes/`, and the
review table and plots in `doc/`.
