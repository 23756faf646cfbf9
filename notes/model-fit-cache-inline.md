# The shared oscillator fit did not serve the CI run

The loop and model benches fit the same deck at each corner, and the model bench runs three times a
corner, so one fit a deck was kept in build/fitcache under a digest of the deck, the corner's header,
the levels and the netlists of the fit's cells. In the CI run of commit 849d296 no entry was written
and every run fitted on its own: signoff's netlist file holds the bench's cells inline (`.subckt`
blocks after a comment line naming each cell), whereas the digest took the cells only from files named
on `.include` lines, as the netlist that `--corner` writes has them. fit_key returned None, and the
fit then ran as before. The fix is to read the cells from the netlist file's own `.subckt` blocks as
well as from its includes; until then the cache serves only runs outside signoff.
