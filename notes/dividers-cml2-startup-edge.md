# One div64 edge after the supply ramp with the new div_cml2

## 1 Failure

The run `signoff sim signoff/pistil.toml startup --corner tt` of commit 7054cdb, on the schematic,
gave `dead_edges = 1` against the `startup_dead_edges` limit of 0. The first div64 edge of the live
tank came at 337.1 ns (`startup_tr` met), against 338.9 ns with the former div_cml2 in the CI run of
commit 4e201ba, where `dead_edges` was 0.

## 2 Observation

In the record div64 rose at 55.7 ns, during the 100 ns supply ramp, and fell at 105.4 ns, 5.4 ns
after it, while the tank was still below 0.1 mV peak-to-peak and VREG was near 0.09 V. It then stayed
low until the tank started, and from 337.1 ns it toggled every 4.1 ns. The edge is therefore a
single start-up transition and not a running divider. The cause was not traced. The clock pair
of the new cell takes its bias through 30 kΩ and 95 fF, and its constant-gm cell comes up with the
supply, so the cell settles later than the former fixed tail did, as in
notes/dividers-cml2-slow-dead-edge.md.

## 3 State

The case is open. The startup bench was run at tt only, and the other corners were not run.
