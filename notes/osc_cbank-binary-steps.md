# Coarse bank steps short of binary on settled states

## 1 Design

Each coarse bit is a pair of cap_cmim plates from the tank to a plate node, with an NMOS switch across
the two plate nodes and two equal rhigh resistors that bias each plate at VDD/2 while the bit is off.
The loop model's oscillator fit reads the level L = (f/1 GHz)^-2 at the cumulative codes 0, 1, 3, 7, 15,
31 and 63 with the fine units at 0 and P low. Bit k's step is L(2^(k+1) - 1) - L(2^k - 1), and its share
is that step over 2^k, divided by the median of the six shares. The fit's binary check fails when any
share is more than 5 % from 1 at tt, slow or fast, and the bank is trimmed to 2.5 %.

## 2 Cause

An off bit leaves its plate in series with the fixed capacitance of its plate node: the switch's
junctions, the plate wire estimate and the substrate capacitance of the two bias resistors. That
capacitance does not scale with the bit. The bias resistors are scaled with 1/C to hold the plate time
constant near 1.5 ns, so bit 0 carries the longest resistors (two of 68 um), which by the kit's rhigh
area and fringe terms put about 6.6 fF on each plate against an 11.5 fF plate. An AC analysis of the
bank alone at 8 GHz (tt, tank nets at 1.0 V) read a step of 2.85 fF differential for bit 0, half of
the 5.73 fF that its plates alone would give. Bits 4 and 5 also switch the core's tail segments, which adds about 2 % to their
frequency steps beyond the bank's own capacitance (the settled shares over the AC shares were 1.014 to
1.022 for those bits at the three corners).

## 3 Measurement

The shares were read in a scratch script that builds `oscillator_circuit` of benches/loop_model.py with
fit-deck sources, the corner header of benches/corner.py, the deck's solver options and a 2.5 ps step.
Code 0 is held 150 ns from the operating point, so the start-up of TX and of the swing is over, and each
later code is held 40 ns. Each frequency is the mean of the last two 1.25 ns windows of its hold, read
from the rising zero crossings of OUTP - OUTN. The slope over the last 10 ns stayed under 20 kHz/ns
through code 7 at every corner, but reached 50 kHz/ns at code 63 at slow and 91 kHz/ns at fast,
because the amplitude trim still recovers from the large steps. The retrimmed bank was therefore also
read with holds of 40, 40, 50, 70, 90 and 110 ns for codes 1 to 63, where every reading had a slope
under 20 kHz/ns.

## 4 Retrim

The plates were resized from the AC steps, each scaled by the ratio of its settled share to its AC share
at the old sizes, so that the bank's own steps make up for the parasitics and the tail segments. The
total coarse step at 8 GHz is 229.8 fF differential at tt against 229.6 fF before, so the range is kept.
No switch was changed. The table below lists the plate sizes.

| Bit | Plates a side before | Plates a side after |
|---|---|---|
| 0 | 1 x 2.710 um | 1 x 2.977 um |
| 1 | 1 x 3.695 um | 1 x 3.826 um |
| 2 | 1 x 5.160 um | 1 x 5.243 um |
| 3 | 1 x 7.240 um | 1 x 7.293 um |
| 4 | 2 x 7.240 um | 2 x 7.200 um |
| 5 | 4 x 7.240 um | 4 x 7.200 um |

The settled shares from the scratch runs on the schematic are given in the table below, before (commit
a77755d) and after (commit ac4e45f).

| Run | Corner | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Bit 4 | Bit 5 | Worst (%) |
|---|---|---|---|---|---|---|---|---|
| a77755d | tt | 0.784 | 0.938 | 0.989 | 1.011 | 1.043 | 1.052 | 21.6 |
| a77755d | slow | 0.799 | 0.944 | 0.989 | 1.011 | 1.038 | 1.042 | 20.1 |
| a77755d | fast | 0.769 | 0.934 | 0.988 | 1.012 | 1.046 | 1.056 | 23.1 |
| ac4e45f | tt | 1.000 | 1.000 | 1.000 | 1.000 | 0.999 | 1.007 | 0.7 |
| ac4e45f | slow | 1.013 | 1.005 | 1.001 | 0.999 | 0.994 | 0.998 | 1.3 |
| ac4e45f | fast | 0.985 | 0.996 | 1.000 | 1.000 | 1.001 | 1.010 | 1.5 |
| ac4e45f, long holds | tt | 1.000 | 1.000 | 1.000 | 0.999 | 0.997 | 1.006 | 0.6 |
| ac4e45f, long holds | slow | 1.010 | 1.003 | 1.000 | 1.000 | 0.992 | 0.996 | 1.0 |
| ac4e45f, long holds | fast | 0.985 | 0.996 | 1.000 | 1.000 | 1.002 | 1.011 | 1.5 |

The band ends moved by about 2 MHz in the same runs, as the table below shows.

| Corner | Code 0 before (MHz) | Code 0 after (MHz) | Code 63 before (MHz) | Code 63 after (MHz) |
|---|---|---|---|---|
| tt | 8482.0 | 8480.2 | 7332.7 | 7330.6 |
| slow | 8247.2 | 8245.5 | 7083.6 | 7081.5 |
| fast | 8730.5 | 8728.5 | 7614.6 | 7612.5 |

Bit 0's share still moves by about 2.8 % from fast to slow, because the plate scales with cap_cmim's
corner while the junction and resistor capacitances do not.

## 5 Oscillator bench

Bench osc was run with `signoff sim signoff/pistil.toml osc --corner tt`, slow and fast on the
schematic of ac4e45f. The table below compares it with the README's figures from the CI run of 4e201ba.
No schematic changed between 4e201ba and a77755d.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after | Limit |
|---|---|---|---|---|---|---|---|
| Lowest frequency (GHz) | 7.343 | 7.340 | 7.091 | 7.089 | 7.624 | 7.622 | at most 7.80 |
| Highest frequency (GHz) | 8.594 | 8.592 | 8.341 | 8.339 | 8.863 | 8.861 | at least 8.20 |
| Least band overlap (%) | 47.0 | 68.1 | 41.7 | 66.5 | 55.9 | 73.5 | at least 10 |
| Smallest swing (Vpp) | 1.679 | 1.678 | 1.745 | 1.742 | 1.661 | 1.662 | at least 0.6 |
| Largest swing (Vpp) | 1.892 | 1.900 | 1.996 | 1.998 | 1.838 | 1.851 | at most 2.4 |
| Swing ratio | 1.127 | 1.132 | 1.144 | 1.147 | 1.107 | 1.114 | at most 1.35 |
| Proportional step (MHz) | 0.369 | 0.385 | 0.284 | 0.273 | 0.419 | 0.391 | 0.2 to 0.5 |
| Fine unit (MHz) | 2.52 | 2.52 | 2.16 | 2.16 | 3.01 | 3.02 | at most 3.5 |
| Settling after the step 31 to 32 (ns) | 39.6 | 39.1 | 13.0 | 10.7 | 23.9 | 23.3 | at most 40 |
| Settling after the supply step (ns) | 5.7 | 5.8 | 13.5 | 13.7 | 2.9 | 2.9 | at most 22 |
| Tail share at the zero crossings | 0.210 | 0.210 | 0.414 | 0.416 | 0.184 | 0.184 | at most 0.08 |
| Largest device voltage (V) | 1.414 | 1.414 | 1.506 | 1.507 | 1.355 | 1.358 | at most 1.5 |

The least band overlap rose because the bench reads it across the carries. By the shares of section 4,
the step from code 31 to 32 at tt was about 2.3 LSB (at the median share) before the retrim and
1.2 LSB after. The retrim leaves osc_stress at slow and osc_tail_zero_share open as before,
and osc_trim_tau at fast read 8.26 ns against 10 ns.
