# One div64 edge after the supply ramp with the new div_cml2

## 1 Failure

The run `signoff sim signoff/pistil.toml startup --corner tt` of commit 7054cdb, on the schematic,
gave `dead_edges = 1` against the `startup_dead_edges` limit of 0. The first div64 edge of the live
tank came at 337.1 ns (`startup_tr` met), against 338.9 ns with the former div_cml2 in the CI run of
commit 4e201ba, where `dead_edges` was 0. In that record div64 rose at 55.7 ns, during the 100 ns
supply ramp, and fell at 105.4 ns, 5.4 ns after it, while the tank was still below 0.1 mV
peak-to-peak.

## 2 Cause

The startup deck of that run was rerun to 112 ns with the nodes of div_cml2 and cml2cmos saved. The
tank and the differential output of div_cml2 stayed dead (−3 mV). CK4G, which sat at 0.04 V at the
end of the ramp, rose to 0.79 V at 102.5 ns and was back at 0.04 V by 110 ns. That one pulse clocked
div_tspc16, and its carry reached div64.

During the ramp the clock nodes of the input stage follow VDD, and their slope drives about 1.1 µA
through the 95 fF couplers into the 30 kΩ bias resistors, so the clock gates sat 30 mV above GBIAS
at 100 ns. They then settled back with a time constant of about 4 ns, the clock pair current fell,
and the output common mode of div_cml2 rose by 30 mV over the next 12 ns. The gain stage of
cml2cmos turned that into a 27 mV fall of GAINP, which its coupling capacitor carried to GATEP. The
self-bias resistor held GATEP, so FIRSTP rose by 8 mV above its rest. MIDDLE sits near its trip
point at rest, so that step moved it from 0.70 V to 0.60 V and OUT pulsed. The former
div_cml2 had a fixed tail, and its output common mode fell after the ramp, which moves FIRSTP the
other way.

## 3 Attempts

Every attempt was run on the schematic with `signoff sim signoff/pistil.toml startup --corner tt`
and `signoff sim signoff/pistil.toml div --corner slow`, with the first div_tspc2 keeper (0.15 µm / 0.5 µm) of
notes/dividers-cml2-slow-dead-edge.md in place. The figures are given below.

| Attempt | Change | CK4G peak after the ramp (scratch, tt) | dead_edges (tt) | floor_errors (slow) |
|---------|--------|----------------------------------------|-----------------|---------------------|
| 1 | div_cml2 RP and RN 30 kΩ to 5.5 kΩ | 0.37 V | 0 | 29 |
| 2 | div_cml2 RP and RN 30 kΩ to 10 kΩ | 0.53 V | 0 | 29 |
| 3 | cml2cmos R1 and R2 30 kΩ to 15 kΩ | not run | 0 | 33 |

Each attempt removed the dead edge, and each made the 0.6 Vpp chain miscount at slow. In the failing
runs CK4G of that chain kept its 243 ps period but peaked at 1.03 V to 1.07 V instead of 1.08 V.
div32 came every 20 CK4G periods (4.88 ns) instead of 16 in attempts 2 and 3, and at irregular
periods from 3.5 to 5.8 ns in attempt 1, so the TSPC stages lost the count and not div_cml2. A
scratch run of the 0.6 Vpp chain alone at slow counted without the new div_tspc2 keeper and
miscounted in the second stage with the keeper lengthened to 1 µm. The gate load of the keeper on
QB most likely left the stages short of margin, so the keeper is now of minimum size.

## 4 Fix

cml2cmos keeps the attempt 3 resistors (R1 and R2, 15 kΩ), which halve the FIRSTP offset that a given
GAINP slope produces, and div_cml2 is unchanged. The corner of the self-bias stays far below 4 GHz. The
div_tspc2 keeper is 0.15 µm / 0.13 µm.

## 5 Results

The benches were run on the schematic at commit 30024be with `signoff sim signoff/pistil.toml
startup --corner X` and `signoff sim signoff/pistil.toml div --corner X`. The figures are given
below. The div bench figures are in notes/dividers-cml2-slow-dead-edge.md.

| Corner | dead_edges | first div64 edge (ns) | CPU s |
|--------|------------|-----------------------|-------|
| tt     | 0          | 337.0                 | 203   |
| slow   | 0          | 409.6                 | 268   |
| fast   | 0          | 267.9                 | 222   |

In each record div64 stayed at the rail from the end of the ramp until the tank started, and from
the first edge to the end it toggled every 3.9 to 4.3 ns with the tank at 1.49 to 1.53 Vpp. The
ss_bcs and ff_wcs crossings were not rerun with this change.
