# Amplitude trim gain at ff, 125 °C and 1.14 V

At the ff_hot_low crossing the osc bench ran through and met every frequency, swing, settling and
stress row. It missed `osc_trim_gain` with a returned share of 0.677 against 0.75 (a DC loop gain of
2.1 against 3), and `osc_tail_zero_share` with 0.416 against 0.08. The fixed-bias tail's largest
swing, 2.61 Vpp, passes the stretch row's 2.4 Vpp, which gates nothing.

The trim was read at code 32 (fine high), where 5 µA into the trough reference raised VTR by 25.7 mV.
The replica trough VT followed by 17.4 mV, and the table below gives its course.

| time after the reference step | VT | VTR | VTR − VT |
|---|---|---|---|
| before | 0.5004 V | 0.5239 V | 23.5 mV |
| 10 ns | 0.5060 V | 0.5500 V | 44.0 mV |
| 30 ns | 0.5141 V | 0.5503 V | 36.2 mV |
| 66 ns | 0.5178 V | 0.5495 V | 31.7 mV |

VT moved by less than 0.3 mV over the last 12 ns of the hold, so the share is not cut short by the
70 ns hold. The trim already stood 23.5 mV away from its reference before the step, against 5.9 mV
at ss_cold in the same state, and the tail's zero-crossing share at code 32 was 0.35 against 0.12
there. Both point to the trim working far from its balance at this crossing, where VREG is 0.875 V,
and an amplifier pushed that far off balance has less gain. The amplifier's output and the tail gate
level were not probed, so which device sets the lost gain is still open.

The circuit was not changed here. The case is listed in `signoff/pending` under crossings. The zero
crossing share misses at every corner and is the open `osc_tail_zero_share` item.
