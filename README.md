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

@RESULTS@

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

@CITIME@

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
