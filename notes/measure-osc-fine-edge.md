# Fine bank edge stopped a fast-corner run

At the fast corner, 40 steps a cycle, the fixed-bias session stopped at 134 ns with "Timestep too small" on the branch of the fine bank's control source, at a 20 ps edge that switched 15 fine units at once. The same edges had passed at tt and slow and in an earlier fast run whose fine steps fell at other times. The bank and fine edges now take 50 ps, which is still short against the 2.5 ns hold of a fine step. A run that stops this way fails the bench, because its log holds the error.
