# ============================================================================
# transfer.py  loop transfer from the model's measured tones
# ============================================================================
#
# The loop model's tone runs give the jitter transfer H at a few frequencies, and
# the error transfer E = 1 - H follows from each complex reading. Between tones both
# magnitudes are interpolated on log axes. Below the lowest tone H goes to 1 and E
# falls in proportion to frequency, which a loop with an integral path beats, so the
# oscillator's share there is not understated. Above the top tone H falls in inverse
# proportion to frequency and E goes to 1 at half the reference rate.

import numpy as np


def measured(tones, gains, phases_deg):
    """Complex jitter transfer at each tone from its gain and phase in degrees."""
    try:
        tones, gains, phases = (np.asarray(values, dtype=float) for values in (tones, gains, phases_deg))
    except (TypeError, ValueError) as error:
        raise ValueError(f"the transfer's tones are not numeric ({error})") from None
    if not (tones.ndim == 1 and tones.shape == gains.shape == phases.shape and tones.size >= 3):
        raise ValueError("the transfer needs three or more tones, each with one gain and one phase")
    if not (np.all(np.isfinite(tones)) and np.all(np.isfinite(gains)) and np.all(np.isfinite(phases))):
        raise ValueError("a tone, gain or phase is nan or inf")
    if np.any(tones <= 0) or np.any(np.diff(tones) <= 0):
        raise ValueError("tones must be positive and rising")
    if np.any(gains <= 0):
        raise ValueError("gains must be positive")
    return tones, gains * np.exp(1j * np.radians(phases))


def magnitudes(tones, response, grid, fref):
    """|H| and |E| on a rising grid that reaches no further than half the reference rate."""
    tones = np.asarray(tones, dtype=float)
    response = np.asarray(response, dtype=complex)
    grid = np.asarray(grid, dtype=float)
    top = fref / 2
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        raise ValueError("the grid must be positive and rising")
    if grid[-1] > top * (1 + 1e-9) or tones[-1] >= top or grid[0] >= tones[0]:
        raise ValueError(f"the grid must start below the lowest tone and end by {top:g} Hz, "
                         f"above the top tone")
    error = np.abs(1 - response)
    if np.any(error <= 0):
        raise ValueError("a tone reads exactly unity transfer, so its error transfer is lost")

    anchors = np.concatenate([[grid[0]], tones, [top]])
    jitter = np.concatenate([[1.0], np.abs(response), [np.abs(response[-1]) * tones[-1] / top]])
    error = np.concatenate([[error[0] * grid[0] / tones[0]], error, [1.0]])
    at = np.log(grid)

    def between(values):
        return np.exp(np.interp(at, np.log(anchors), np.log(values)))

    return between(jitter), between(error)

