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

@BLOCKS@

## 5 Repository

Leaf cells are xschem schematics in `xschem/`, netlisted by the Makefile into `build/netlist/`. The
levels above them and the coil are hand-written SPICE in `spice/`. The logic is in `rtl/` and the
behavioural loop used while the logic was brought up is in `model/`. Benches and their measurement code
are in `benches/`, the tests in `tests/`, one short note for each design failure in `notes/`, and the
review table and plots in `doc/`.
