# Bench time-outs after the settled fit

In the clean-clone CI run of commit fedfdec the model bench's runs at slow (245 and 255 MHz) were stopped
at their 10-minute time-out while their oscillator fit was still at code 15, and the tt runs finished in
9.6 minutes of wall time. Each model run now fits its own settled oscillator (466 to 603 CPU-seconds
alone in `benches/loop.py --model` runs beside other work, `notes/model-fit-settling.md`), and CI runs
nine of them beside the other benches, so 10 minutes was too short. In the same run the osc bench took
about 21 minutes of its 25 and the noise bench about 24 to 28 minutes of its 30, each with the load of
the whole CI beside it, and the osc bench's four runs of `make crossings` on commit b95df12, run beside
that CI, were stopped at 25 minutes.

The time-outs are now 25 minutes for the model bench, 40 for the osc bench and 45 for the noise bench.
They bound a run that hangs and carry no figure. The CPU time itself is listed under `ci_cpu_time`.
