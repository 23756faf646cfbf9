# ============================================================================
# isf.py  impulse sensitivity and oscillator phase noise
# ============================================================================

import math

import numpy as np

GRID = 256


# ============================================================================
# Input checks
# ============================================================================

def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: expected at least {minimum} values in one dimension, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains nan or inf")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name}: must be finite and positive, got {number!r}")
    return number


# ============================================================================
# Fourier fit of sampled sensitivity
# ============================================================================

def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series through samples taken at irregular phases (rad).

    Returns (c0, a, b) with values ~ c0 + sum a[n] cos((n+1) x) + b[n] sin((n+1) x).
    """
    phases = _array(phases, "phases")
    values = _array(values, "values")
    if phases.size != values.size:
        raise ValueError(f"{phases.size} phases against {values.size} values")
    if harmonics < 0 or phases.size < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} samples cannot carry {harmonics} harmonics with a residual")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    matrix = np.stack(columns, axis=1)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the sample phases are too few or too bunched for the fit")
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    return solution[0], solution[1::2], solution[2::2]


def evaluate(fit, phases):
    c0, a, b = fit
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, c0)
    for index, (cosine, sine) in enumerate(zip(a, b)):
        result = result + cosine * np.cos((index + 1) * phases) + sine * np.sin((index + 1) * phases)
    return result


def grid():
    return 2 * math.pi * np.arange(GRID) / GRID


def rms(values):
    values = _array(values, "values")
    return float(np.sqrt(np.mean(values ** 2)))


# ============================================================================
# Hajimiri and Lee, with cyclostationary sources
# ============================================================================
#
#   dphi/dt = Gamma(w0 t) / q_max * i(t)
#
#   white part   L(df) = Gamma_eff_rms^2 * (i_w^2/df) / (2 q_max^2 (2 pi df)^2)
#   flicker      L(df) = Gamma_eff_dc^2  * (i_f^2/df at df) / (2 q_max^2 (2 pi df)^2)
#
# with Gamma_eff(x) = Gamma(x) * sqrt(S(x) / S_ref). Both are written here with the
# sensitivity h(x) = Gamma(x) / q_max in rad/C, which is what a charge kick measures,
# and with S(x) the source's single-sided current density at phase x.

def white_density(sensitivity, density):
    """mean over the cycle of h(x)^2 S_w(x), in rad^2/s (the phase diffusion rate doubled)."""
    sensitivity = _array(sensitivity, "sensitivity")
    density = _array(density, "white density")
    if sensitivity.size != density.size:
        raise ValueError("sensitivity and density are sampled on different grids")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return float(np.mean(sensitivity ** 2 * density))


def flicker_density(sensitivity, density):
    """(mean over the cycle of h(x) sqrt(S_f(x)))^2, for a flicker source at one offset."""
    sensitivity = _array(sensitivity, "sensitivity")
    density = _array(density, "flicker density")
    if sensitivity.size != density.size:
        raise ValueError("sensitivity and density are sampled on different grids")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return float(np.mean(sensitivity * np.sqrt(density)) ** 2)


# ============================================================================
# Amplitude trim below its bandwidth
# ============================================================================
#
# A source that moves the swing is answered by the trim loop, a single pole of time
# constant tau. A charge q leaves the phase h_fast q at once, which then moves to
# h_settled q as exp(-t / tau), so the cycle-mean sensitivity at an offset f is
#
#   h(f) = (h_settled + j x h_fast) / (1 + j x),   x = 2 pi f tau
#
# The trim acts on the cycle mean, so only the baseband term of a source's
# conversion takes this weight. The terms at the harmonics keep their fast value.

def baseband(fast, settled, offset, tau):
    """|h(f)|^2 of a cycle-mean sensitivity that falls from fast to settled below the trim's pole."""
    offset = _positive(offset, "offset")
    tau = _positive(tau, "trim time constant")
    for value, name in ((fast, "fast sensitivity"), (settled, "settled sensitivity")):
        if not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not finite")
    x = 2 * math.pi * offset * tau
    return (settled ** 2 + x ** 2 * fast ** 2) / (1 + x ** 2)


def trimmed_rates(fast, correction, white, flicker, offset, tau):
    """White and flicker rates (as white_density and flicker_density give them) of a
    cyclostationary source whose cycle mean the trim corrects by correction (rad/C)."""
    fast = _array(fast, "sensitivity")
    white = _array(white, "white density")
    flicker = _array(flicker, "flicker density")
    if not (fast.size == white.size == flicker.size):
        raise ValueError("sensitivity and densities are sampled on different grids")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density is negative")
    if not math.isfinite(correction):
        raise ValueError(f"trim correction {correction!r} is not finite")
    rates = []
    for density in (white, flicker):
        level = np.sqrt(density)
        mean = float(np.mean(fast * level))
        settled = mean + correction * float(np.mean(level))
        rates.append(baseband(mean, settled, offset, tau) - mean ** 2)
    harmonics = float(np.mean(fast ** 2 * white))
    return harmonics + rates[0], float(np.mean(fast * np.sqrt(flicker))) ** 2 + rates[1]


def phase_noise(rate, offset):
    """Single-sideband phase noise (linear, per Hz) from h^2 S at an offset in Hz."""
    offset = _positive(offset, "offset")
    if not (math.isfinite(rate) and rate >= 0):
        raise ValueError(f"phase diffusion {rate!r} must be finite and not negative")
    return rate / (2 * (2 * math.pi * offset) ** 2)


def dbc(linear):
    linear = _positive(linear, "phase noise")
    return 10 * math.log10(linear)


def gamma_rms(sensitivity, q_max):
    """Gamma_rms of a sensitivity h in rad/C against a charge swing q_max."""
    return rms(np.asarray(sensitivity, dtype=float) * _positive(q_max, "q_max"))


def supply_phase_noise(pushing, density, offsets):
    """L(f) (linear) of a supply noise density (V^2/Hz) through a pushing of Hz/V.

    df(t) = K v(t), so S_phi(f) = K^2 S_v(f) / f^2 and L = S_phi / 2.
    """
    density = _array(density, "supply density")
    offsets = _array(offsets, "offsets")
    if density.size != offsets.size:
        raise ValueError("supply density and offsets differ in length")
    if np.any(density < 0) or np.any(offsets <= 0):
        raise ValueError("supply density must not be negative and offsets must be positive")
    if not math.isfinite(pushing):
        raise ValueError(f"pushing {pushing!r} is not finite")
    return pushing ** 2 * density / (2 * offsets ** 2)
