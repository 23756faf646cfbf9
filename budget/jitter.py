# ============================================================================
# jitter.py  random jitter of the locked loop from its sources
# ============================================================================
#
# Simulated: the loop model's jitter transfer in each gear (its tone runs), the
# oscillator's phase noise by source with the regulator through supply pushing, and
# the divider edges' white jitter. Taken as stated figures: the reference's phase
# noise profile, the modulator's error as uniform over one fine unit, and the
# reference buffer and StrongARM as a white jitter a decision. ngspice devices are
# silent in transient, so every figure here is an estimate.

import math

import numpy as np

from . import sources, transfer

BAND         = (1e4, 1e8)
LOWEST       = 1e3
GRID_POINTS  = 600


def _log_interp(frequencies, values, grid):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if grid[0] < frequencies[0] * (1 - 1e-9) or grid[-1] > frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"the oscillator's noise covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                         f"not {grid[0]:g} to {grid[-1]:g} Hz")
    return np.interp(np.log(grid), np.log(frequencies), values)


def locked_jitter(tones, response, f0, fref, unit_hz, oscillator, inputs, band=BAND):
    """rms output jitter (s) in the band and each source's part, for one gear.

    tones and response are the loop model's measured jitter transfer (Hz, complex).
    oscillator: {name: (frequencies, L in dBc/Hz at f0)} for sources at the oscillator,
    shaped by the error transfer together with the modulator, which dithers one fine
    unit of unit_hz.
    inputs: {name: density function of frequency} in s^2/Hz, shaped by the jitter
    transfer (reference, detector, dividers).
    """
    grid = np.geomspace(LOWEST, fref / 2, GRID_POINTS)
    jitter, error = transfer.magnitudes(tones, response, grid, fref)
    oscillator_density = {name: sources.jitter_density(_log_interp(freqs, dbc, grid), f0)
                          for name, (freqs, dbc) in oscillator.items()}
    oscillator_density["modulator"] = sources.modulator(grid, unit_hz, fref, f0)
    parts = {}
    for name, density in oscillator_density.items():
        parts[name] = sources.integrate(grid, error ** 2 * density, *band)
    for name, density in inputs.items():
        parts[name] = sources.integrate(grid, jitter ** 2 * density(grid), *band)
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return {"total": total, "parts": parts,
            "peaking_db": float(20 * np.log10(np.max(np.abs(response))))}
