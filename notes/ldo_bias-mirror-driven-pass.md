# ldo: pass device driven through a mirror, so VREG holds on a supply step

## 1 Cause of the slow recovery

With the Miller capacitor between the pass gate GP and VREG, GP follows VREG within a nanosecond,
so for fast edges the pass device acts as a diode from VDD to VREG. A supply step then passes to VREG
until the amplifier catches up at its 20 MHz crossover. In a 115 ns run of the oscillator with its
loads at code 32 (the osc bench's last state, started from rest), VREG fell 19 mV within 1 ns of the
5 % step with the regulator of commit 849d296 and 26 mV with the 16 pF low-noise regulator. The trim
then lost the trough and the swing collapsed for a few nanoseconds (to 0.53 Vpp and 0.01 Vpp). The
core current fell by 3.7 mA, and the regulator's load response then moved VREG by +30 mV and -65 mV while the
trim recovered. With an ideal 0.93 V source in place of the regulator the same run settled at once
(0 ns), because VDD reaches the core only through the bank drivers.

## 2 Design

The error amplifier and its filters are the low-noise ones (notes/ldo_bias-vref-noise.md). Its output
VO no longer drives the pass gate. VO drives an NMOS pair (MNA, MNB) with a 1.3 mA tail, whose other
gate sits on the filtered reference VIN. MNB draws its current from the diode MPD, and the pass
device MP7 is ten times MPD. GP is therefore a diode node referred to VDD, and a supply step moves GP
with VDD. The Miller capacitors (20 pF) sit between VREG and VO, which only the ground-referred pair
sees, so the pass current does not follow the step. What is left is the pass device's drain
conductance (2.8 mS at 5 mA), which loses about 0.17 mA for the 60 mV step.

The pair adds a pole at GP (1/gm of MPD against 3 pF of gates), lowest at no load, where MPD carries
60 µA. The tail sets the current MPD can reach, which near dropout at ss and 125 °C is about 0.8 mA
for 6 mA through the pass.

## 3 Attempts

Attempt 2 had a 160 µm pair on a 1.1 mA tail 1 µm long. Attempt 3 doubled the pair and gave the tail
the bias mirror's 2 µm length at twice the width (1.3 mA), because at ss, 125 °C and 1.083 V (the stepped slow supply) the tail and the
amplifier's input device left saturation and VREG sagged 30 mV at 6 mA. The table below gives both,
with the regulator of commit 849d296 run through the same scripts for comparison. The osc figures at
tt come from benches/osc.py with the variant netlists, and the attempt 3 figures at slow and fast from
`benches/osc.py --corner slow` and `--corner fast` once its schematic was in place.

| figure | 849d296 regulator, tt | attempt 2, tt | attempt 3, tt | attempt 3, slow | attempt 3, fast |
|---|---|---|---|---|---|
| VREG noise at 1 MHz (nV/√Hz) | 106 | 5.52 | 5.49 | 7.21 | 4.41 |
| phase margin, no load (deg) | 54.2 | 50.2 | 52.7 | 56.7 | 48.8 |
| phase margin, 6 mA (deg) | 81.2 | 66.0 | 68.1 | 71.3 | 65.3 |
| dropout at 1.14 V (mV) | 211 | 215 | 213 | 173 | 261 |
| swing settling after the supply step (ns) | 20.44 | 7.78 | 5.65 | 13.47 | 2.89 |
| swing settling after the bank step (ns) | 40.76 | 41.86 | 39.60 | 13.04 | 23.91 |
| trim time constant (ns) | 12.83 | 13.23 | 12.80 | 28.81 | 8.31 |
| tail share at the zero crossings | 0.209 | 0.212 | 0.210 | 0.414 | 0.184 |
| largest device voltage (V) | 1.427 | 1.423 | 1.414 | 1.506 | 1.355 |
| phase noise at 1 MHz (dBc/Hz) | -91.8 | -104.9 | -105.8 | -110.5 | -101.6 |

The phase-noise figures come from benches/noise.py at each corner. The supply-step run of section 1
gave, for attempt 2, a dip of 10 mV at tt, 17 mV at slow and 10 mV at fast, with the least swing
1.45 to 1.51 Vpp.

## 4 Other changes tried

These were run on the reg bench and on a supply-step run of bias and regulator alone with 5 mA and
10 pF drawn from VREG, where the 849d296 regulator dips 53 mV at tt and the low-noise one 56 mV.

- A capacitor of 10 or 30 pF from VDD to GP beside the 16 pF Miller capacitor left the dip at 54 and
  51 mV and cut the no-load margin to 49 and 42 deg, because GP still follows VREG through the larger
  Miller capacitor.
- A cascode (current-buffer) compensation, with the Miller capacitor into the source of a PMOS cascode
  at 100 µA, read 18 to 27 deg at no load. The cascode's 2 mS was close to the pair's 2.7 mS, so the
  loop gain flattened near 1 above 20 MHz, and a cascode fast enough would have needed about 1 mA,
  whose noise would have doubled the amplifier's.
- Attempt 3 with the input pair at 640 µm × 2 µm left the load regulation unchanged (9 mV from 0 to
  6 mA), cut the no-load margin at fast to 42 deg and raised the noise at slow to 8.7 nV/√Hz.
