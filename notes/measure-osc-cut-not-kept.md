# The osc bench's cut to 22 CPU-minutes was not kept

The osc bench was cut from about 12 to about 7 CPU-minutes a corner: the fixed-bias session read only
the eight segment ends at both fine ends, the runs took 30 steps a cycle instead of 36 with trap's bias
still divided out, the tank noise stopped at 5 ns, the first reading came at 40 ns, the reference step
was held 45 ns, and bank and fine edges took 100 ps. With the low-noise regulator of
notes/ldo_bias-low-noise-supply-step.md it ran at every corner. With the regulator that stays, its
fixed-bias session stopped at fast with "Timestep too small", and at tt the swing after the bank step
read 41.0 ns and the fixed-bias tail's largest swing 2.41 V where the bench as it stands reads 40.8 ns
and 2.39 V. The bench therefore stays as it was, at about 36 CPU-minutes over the three corners, and
its cost stays in the CI time that signoff/pending lists.

With the mirror-driven regulator the bench was run again with only the step changed, 30 steps a cycle
instead of 36, at each corner with `benches/osc.py --corner C` beside about eight other runs. At fast
the fixed-bias session was aborted at 94 of its 129 ns with a step too small, as before. At tt the swing
after the bank step read 40.04 ns against 40 (39.60 ns at 36 steps), and the bench took 743
CPU-seconds against 692 for the 36-step run of `signoff sim` beside fewer runs, so the load beside a
run moved its CPU time more than the step did. The step stays at 36.
