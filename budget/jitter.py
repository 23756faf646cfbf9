# ============================================================================
# jitter.py  random jitter of the locked loop from its sources
# ============================================================================

import math

import numpy as np

from . import loop, sources

BAND         = (1e4, 1e8)
LOWEST       = 1e3
GRID_POINTS  = 600
ITERATIONS   = 50
SIGMA_RANGE  = (1e-15, 1e-9)


def _log_interp(frequencies, values, grid):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if grid[0] < frequencies[0] * (1 - 1e-9) or grid[-1] > frequencies[-1] * (1 + 1e-9):
        raise ValueError(f"the oscillator's noise covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                         f"not {grid[0]:g} to {grid[-1]:g} Hz")
    return np.interp(np.log(grid), np.log(frequencies), values)


def locked_jitter(gear, f0, fref, oscillator, inputs, band=BAND):
    """rms output jitter (s) in the band and each source's part, for one gear.

    oscillator: {name: (frequencies, L in dBc/Hz at f0)} for sources at the oscillator,
    shaped by the error transfer together with the modulator.
    inputs: {name: density function of frequency} in s^2/Hz, shaped by the jitter
    transfer (reference, detector, dividers).
    The decision gain comes from the rms phase error at the detector, which the same
    sources and the proportional limit cycle set, so it is found by iteration.
    """
    grid = np.geomspace(LOWEST, fref / 2, GRID_POINTS)
    oscillator_density = {name: sources.jitter_density(_log_interp(freqs, dbc, grid), f0)
                          for name, (freqs, dbc) in oscillator.items()}
    oscillator_density["modulator"] = sources.modulator(grid, gear.unit_hz, fref, f0)
    input_density = {name: density(grid) for name, density in inputs.items()}
    cycle = loop.limit_cycle_rms(gear, fref, f0)

    def error_rms(sigma):
        _, error = loop.transfers(gear, loop.decision_gain(sigma), grid, fref, f0)
        shaped = sum(np.abs(error) ** 2 * density for density in oscillator_density.values())
        shaped = shaped + sum(np.abs(error) ** 2 * density for density in input_density.values())
        return math.sqrt(cycle ** 2 + sources.integrate(grid, shaped, LOWEST, fref / 2) ** 2)

    # The rms error falls as the gain it sets rises, so the fixed point is bracketed
    # between a sigma that gives too much and one that gives too little.
    low, high = SIGMA_RANGE
    if error_rms(low) < low or error_rms(high) > high:
        raise ValueError(f"{gear.name} gear: no decision gain between {low:g} and {high:g} s of phase error")
    for _ in range(ITERATIONS):
        middle = math.sqrt(low * high)
        if error_rms(middle) > middle:
            low = middle
        else:
            high = middle
    sigma = math.sqrt(low * high)

    kbb = loop.decision_gain(sigma)
    jitter, error = loop.transfers(gear, kbb, grid, fref, f0)
    parts = {}
    for name, density in oscillator_density.items():
        parts[name] = sources.integrate(grid, np.abs(error) ** 2 * density, *band)
    for name, density in input_density.items():
        parts[name] = sources.integrate(grid, np.abs(jitter) ** 2 * density, *band)
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return {
        "total": total,
        "parts": parts,
        "sigma_e": sigma,
        "limit_cycle": cycle,
        "kbb": kbb,
        "bandwidth": loop.bandwidth(gear, kbb, fref, f0),
        "peaking_db": float(20 * np.log10(np.max(np.abs(jitter)))),
    }
