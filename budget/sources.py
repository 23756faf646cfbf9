# ============================================================================
# sources.py  noise sources of the loop, as output jitter densities
# ============================================================================
#
# Every density here is single-sided, in s^2/Hz of time jitter at the output. A phase
# noise L(f) in dBc/Hz at a carrier fc gives 2 L(f) / (2 pi fc)^2.

import math

import numpy as np

# Reference at 250 MHz: -140 dBc/Hz at 10 kHz, -150 at 100 kHz, falling on at the same
# slope to a -155 dBc/Hz floor
REFERENCE_POINTS = ((1e4, -140.0), (1e5, -150.0))
REFERENCE_FLOOR  = -155.0
REFERENCE_RATE   = 250e6


def reference_dbc(frequencies):
    """Reference phase noise at REFERENCE_RATE, in dBc/Hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(frequencies <= 0):
        raise ValueError("offsets must be positive")
    (f1, l1), (f2, l2) = REFERENCE_POINTS
    slope = (l2 - l1) / math.log10(f2 / f1)
    return np.maximum(l1 + slope * np.log10(frequencies / f1), REFERENCE_FLOOR)


def jitter_density(dbc, carrier):
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10) / (2 * math.pi * carrier) ** 2


def reference(frequencies, f0):
    """The reference's time jitter, the same at the output as at REF (N^2 on its phase)."""
    del f0
    return jitter_density(reference_dbc(frequencies), REFERENCE_RATE)


def modulator(frequencies, unit_hz, fref, f0):
    """First-order modulator dithering one fine unit at the reference rate.

    Its quantisation error q[n] is taken as white and uniform over one unit. The unit's
    frequency error (1 - z^-1) q dfu, integrated over a reference period, leaves a
    time error q[n] dfu T / f0, white up to fref / 2.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    variance = (unit_hz / f0 / fref) ** 2 / 12
    return np.where(frequencies <= fref / 2, 2 * variance / fref, 0.0)


def white(frequencies, rms, fref):
    """A white time jitter of the given rms per reference cycle."""
    frequencies = np.asarray(frequencies, dtype=float)
    return np.where(frequencies <= fref / 2, 2 * rms ** 2 / fref, 0.0)


def integrate(frequencies, density, low, high, points=4000):
    """rms of a density between two offsets, interpolated log-log onto a fine grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.ndim != 1 or frequencies.size < 2:
        raise ValueError("frequencies and density must be matching one-dimensional arrays")
    if np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("frequencies must rise and densities be finite and not negative")
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9) or not 0 < low < high:
        raise ValueError(f"band {low:g} to {high:g} Hz is not inside the grid")
    grid = np.geomspace(low, high, points)
    floor = np.log(np.maximum(density, 1e-300))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), floor))
    values[values < 1e-290] = 0.0
    return float(math.sqrt(np.trapezoid(values, grid)))
