# First TSPC stage miscounting at the slow corner

## 1 Cause

In the transistor loop at the slow corner the oscillator ran at 8.16 GHz, but the div32 periods were
4.4 to 7.5 ns. The chain was then simulated alone at ss, 125 °C and 1.14 V, driven by a differential
sine and loaded as in pistil_analog. With 0.36 V per side at 8.16 GHz around 0.97 V, the div32 periods
were 42 to 66 input periods. DIVP and CK4G had the right count, and the first div_tspc2 of div_tspc16
was the first stage to miscount.

The cause is the clock from cml2cmos. div_cml2 gave 0.12 V per side at 4 GHz, the coupling capacitors
passed about 57 % of it, and FIRSTP swung only 0.52 V. M6 sets the trip point of the second inverter
above FIRSTP so that OUT rests low at DC, and with this small swing the high phase of CK4G shrank to
36 % of the period at a high level of 0.92 V. An ideal clock of that shape gave the same miscount on
div_tspc16 alone, while a 0.92 V clock at 50 % duty and a full clock at 40 % duty were both counted
correctly.

Widening the div_cml2 tail to 168 µm fixed the count at slow but let the divider run free at fast with
a dead tank. A tail of 144 µm with 10 µm couplers also passed the chain alone, with too little margin
against free running.

## 2 Fix

The gain now sits in cml2cmos, ahead of its couplers, and div_cml2 keeps a tail that can't run free.
The changes are listed below.

| Cell     | Device         | Before                 | After                                         |
|----------|----------------|------------------------|-----------------------------------------------|
| cml2cmos | MG1, MG2       | none                   | 16 µm NMOS pair on INP and INN                |
| cml2cmos | RG1, RG2       | none                   | rppd loads, 1 µm × 2.5 µm (640 Ω)             |
| cml2cmos | RT             | none                   | rppd tail, 2 µm × 1.5 µm (190 Ω)              |
| cml2cmos | C1, C2         | on INP and INN         | on the gain stage outputs, 6 µm × 6 µm        |
| div_cml2 | MT             | 168 µm, ng 28          | 120 µm, ng 20                                 |

The gain stage is a plain resistively loaded pair with an rppd tail, because the cell has no bias
port. At slow it turns 0.18 V per side from div_cml2 into 0.31 V per side, and FIRSTP then swings
0.26 to 0.88 V. The wide pair keeps the tail node near 0.2 V under the divider's 0.87 V output common
mode, which sets the stage current. A 1 µm tail resistor gave 0.38 V per side at slow, but the
converter then drew 1.8 mA at tt.

The supply currents at 8.2 GHz with 1.0 Vpp are given below.

| Corner | div_cml2 | cml2cmos | div_tspc16 and div64 stage |
|--------|----------|----------|----------------------------|
| slow   | 1.91 mA  | 1.24 mA  | 0.19 mA                    |
| tt     | 2.32 mA  | 1.58 mA  | 0.21 mA                    |
| fast   | 2.65 mA  | 1.95 mA  | 0.23 mA                    |

## 3 Results

The chain was run alone at 8.2 GHz through 125 Ω per side around 0.95 V, with a 3 ps step for 30 ns.
The table below gives the smallest differential drive that was counted exactly (div32 and div64 at
32 and 64 input periods after the first 3 ns) and the largest drive run that failed.

| Corner | Counted exactly | Failed     |
|--------|-----------------|------------|
| slow   | 1.0 Vpp         | 0.8 Vpp    |
| tt     | 1.0 Vpp         | 0.6 Vpp    |
| fast   | 1.0 Vpp         | 0.6 Vpp    |

The failing drives were run with a 1 µm tail resistor in the gain stage. At each of them div_cml2
itself stopped dividing (0.07 V per side at slow, 5 mV at fast), so the converter is no longer the
limit, and the chain cannot count down to the specification's 0.6 Vpp floor of the tank swing
(notes/dividers-cml2-swing-floor.md).

The div bench drives 1.0 Vpp at every corner, below the smallest swing that the osc bench printed
(1.42 Vpp at slow). Its figures with the final sizes (`signoff sim`, schematic) are given below.

| Corner | free_edges | count_errors | div32 edges | div64 edges | cpu_s |
|--------|------------|--------------|-------------|-------------|-------|
| slow   | 0          | 0            | 27          | 13          | 94    |
| tt     | 0          | 0            | 28          | 14          | 93    |
| fast   | 0          | 0            | 28          | 14          | 94    |
