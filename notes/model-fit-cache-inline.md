# Oscillator fit cache removed

The loop and model benches once kept one oscillator fit a deck in build/fitcache, under a digest of
the deck, the corner's header, the levels and the netlists of the fit's cells, and every later run of
the same deck read that entry. A figure that comes from a cache entry is not a simulation of the run
that prints it, and a stale entry is never seen, so the cache, its digest, its lock and the
`model_fit.cached` marker were removed.

Every bench run now fits its own oscillator once, in its own run folder, and uses that fit for all
of its model runs. The fit's cost is held down by reading each state as soon as it has settled
(model-fit-settling.md), not by sharing it.
