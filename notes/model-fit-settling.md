# Oscillator fit read before the amplitude trim settled

## 1 Cause

The model fit once ran a fixed schedule from the operating point: 40 ns at code 0, then 7 ns for
each coarse state. TX starts near 0 V and the trim slews it at about 19 mV/ns for 40 to 50 ns, so
code 0 was read at 45 ns and code 1 at 52 ns while TX still moved. Bit 0 read 45 % (tt), 60 % (slow)
and 69 % (fast) short of a 32nd of bit 5, and the model's band table was not the circuit's.

## 2 Fix

The fit is now one continuous run in ngspice's pipe mode. The bench stops the run after every
window of 1.25 ns, measures the tank frequency over it and the mean of TX, and moves to the next bank
state only when both have stopped moving. A state is read at its last window, and the slopes are
taken between that window and the one two windows earlier. A state that has not settled by its cap
fails the fit, and so does a coarse bank whose bits are not binary.

The settling rules are given in the table below.

| Rule | Value |
|---|---|
| Frequency slope at a reading | at most 20 kHz/ns |
| TX slope at a reading | at most 0.5 mV/ns |
| Cap of the first state, from the operating point | 240 windows |
| Cap of every later state | 80 windows |
| Binary check, step of bit k over 2^k against the median | within 5 % of 1 |

The run starts with all 31 fine units on and reads the fine bank at code 0 first, so the long
settle from the operating point serves a reading. One more coarse bit is then switched in at each
state (codes 0, 1, 3, 7, 15, 31 and 63), and the proportional unit goes high and low at code 31
before code 63. Each window's reading is written to `fit_record.txt` in the run folder, and the fit
is taken from that record only after every state's last window has passed the rules again.

Note that TX still creeps after the larger bits. At tt it rose by 21 mV over the 36 ns after bit 4,
with the frequency moving by 30 kHz/ns at 50 ns, so the later states were given 80 windows.

## 3 Results

The figures below come from `python3 benches/loop.py --model --corner tt|slow|fast` on the
schematic at commit cdee63c, which holds the retrimmed osc_cbank, each at its corner's own reference
(250, 255 and 245 MHz).

| Figure | tt | slow | fast |
|---|---|---|---|
| Share of bit 0 | 1.003 | 1.011 | 0.974 |
| Share of bit 1 | 0.986 | 1.004 | 0.998 |
| Share of bit 2 | 1.004 | 1.005 | 0.993 |
| Share of bit 3 | 0.996 | 0.996 | 1.008 |
| Share of bit 4 | 0.997 | 0.993 | 1.002 |
| Share of bit 5 | 1.003 | 0.995 | 1.012 |
| Largest frequency slope at a reading (kHz/ns) | 19.3 | 19.8 | 18.5 |
| Largest TX slope at a reading (mV/ns) | 0.45 | 0.48 | 0.26 |
| Simulated time of the fit (ns) | 316 | 390 | 240 |
| CPU time of the fit (s) | 513 | 603 | 466 |

The model rows of the same runs are given in the next table.

| Figure | tt | slow | fast |
|---|---|---|---|
| cold_lock_us | 18.29 | 21.00 | 19.00 |
| lock_losses | 0 | 0 | 0 |
| relock_us | 2.264 | 2.295 | 2.323 |
| bw_high_mhz | 10.02 | 9.58 | 10.49 |
| bw_low_mhz | 2.57 | 2.96 | 3.67 |

Before the retrim, the same run at commit 16308e3 stopped at code 31 on its earlier cap of 40
windows. Its settled readings up to code 15 gave bit 0 at 0.78 and bit 1 at 0.92 of bit 3, so the
binary check would have failed the old bank.

The fit takes 466 to 603 CPU-seconds against 154 for the old unsettled fit, and the aim of 300 at tt
is not met. The first settle from the operating point takes 71 to 125 ns, and most of the rest goes
to the TX creep after bits 2 to 5. The CPU figures were taken on a shared machine under load.
