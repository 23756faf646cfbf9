# The noise bench read a swing that was still falling

The kick run placed its first kick 45 ns after the start and the slow run its TX kick after 60 ns. At
tt the swing was 1.92 Vpp at the first kick, while the same deck settles to 1.78 Vpp, because TX is
still slewing up from its operating point there and the trim settles with 15 to 34 ns after that. The
sensitivities and the bias points of the noise decks therefore belonged to a swing some 8 % too large.

The bench now runs its own settle run at 20 steps a cycle and checks the swing every 10 ns from
110 ns. It stops once the swing moves by less than 0.1 % over 10 ns and fails if that has not happened
by 180 ns. The mean of every slow net over the last 2 ns is then held in the kick run and in the
settled copies: TX, MD, VT, VTR and VK in the core, VREG, VREF and IB0 to IB3, and every inner net of
bias_beta and ldo. Each hold is a conductance of 0.1 S that fades out linearly from 4 ns to 6 ns,
so the tank can build up again from its split while the trim loop and the regulator stay where they
had settled. A plain `.ic` did not serve, because it pins the nets for the operating point only, and
the regulator's amplifier and TX then move while the tank builds up.

Both restarted runs check the swing. The kick run compares the swing before its first kick with the
swing before the first kick at least 40 ns later, and the still copy compares the windows at its kick
and 40 ns later. The bench fails if either moves by more than 1 %. The table below gives the
figures of `benches/noise.py --corner tt` on the schematic at commit 793cd71.

| figure | value |
|---|---|
| settle run ended at | 110 ns (0.085 % over the last 10 ns) |
| swing at the end of the settle run, 20 steps a cycle | 1.7647 Vpp |
| swing at the first kick, 50 steps a cycle | 1.7696 Vpp |
| kick run, swing 40 ns after the first kick | −0.17 % |
| still copy, swing 40 ns after its kick | −0.25 % |

A settle run that was left to run to 180 ns at tt held the swing within 0.05 % from 110 ns on. At
slow the same run still moved by 0.9 % from 100 to 110 ns and held within 0.1 % from 150 ns, while
TX crept by about 1 mV every 10 ns with VREG.
