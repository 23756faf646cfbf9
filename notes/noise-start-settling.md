# The oscillator was read before it had settled

The first noise runs started kicking at 16 ns. The waveforms showed that the oscillator is far from its steady state there. The trim amplifier's output TX starts from its operating point near 0.05 V and takes 40 to 50 ns to reach 0.6 to 0.7 V, and the swing falls with it, from 3.0 Vpp at 16 ns to 1.9 Vpp at 80 ns at tt, while VREG moves from 1.09 V to 0.94 V. At fast the operating point leaves VREG at 0.59 V, the tank dies at 5 ns and starts again at 12 ns once VREG has risen. The sensitivities and bias points of those runs belong to a swing some 50 % too large.

Presetting TX to 0.65 V and VK to 0.52 V with .ic did not help. At tt TX went on to 1.0 V before it turned, and at fast the regulator still could not hold VREG and the tank died at 3 ns. The kick run now settles for 50 ns before its first kick and the slow run and its twin for 60 ns, which leaves the frequency within about 0.1 % and the swing within a few percent of the value at 95 ns. The start split of the tank was lowered from 0.4 V to 0.1 V, because with 0.4 V the slow run stopped at 65 ps (time step too small) at 25 and 40 steps a cycle, and with 0.1 V it starts at 20, 25 and 40. The longer start is most of the bench's CPU time.

With the low-noise regulator the tank's start at 0.75 of VDD shut the pass device at fast, and the
tank died before VREG came back (notes/ldo_bias-noise-start-fast.md). The bench now reads VREG from an
operating point with the tank left free and starts the tank's split around that level (0.925 V at
tt). At tt the twin check held, and the kick run's fit residual was 1.55 fs rms.

The fixed starts of 45 and 60 ns were later found to read a swing still falling (1.92 Vpp against a
settled 1.78 Vpp at tt). The bench now settles in a run of its own and restarts from its held slow
nets (notes/noise-settled-start.md).
