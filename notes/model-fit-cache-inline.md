# The shared oscillator fit did not serve the CI run

The loop and model benches fit the same deck at each corner, and the model bench runs three times a
corner, so one fit a deck is kept in build/fitcache under a digest of the deck, the corner's header,
the levels and the netlists of the fit's cells. In the CI run of commit 849d296 no entry was written
and every run fitted on its own: signoff's netlist file holds the bench's cells inline (`.subckt`
blocks after a comment line naming each cell), whereas the digest took the cells only from files named
on `.include` lines, as the netlist that `--corner` writes has them. fit_key returned None, and the
fit then ran as before. The model bench took 27.2 CPU-minutes, about 140 CPU-seconds of each of its
nine runs going to the fit.

fit_key now takes each cell's `.subckt` block from the netlist itself and from the files it includes,
and leaves the header's comment lines and its `.param fref` out of the digest when nothing that the
fit reads names fref, so the three reference frequencies of one corner share a fit. In a
`signoff sim signoff/pistil.toml model --corner tt` run the run at 255 MHz fitted and the runs at 250
and 245 MHz read its entry, at about 25 CPU-seconds each, with the same fit to the last digit.
