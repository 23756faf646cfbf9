# ============================================================================
# test_budget.py  known-answer tests of the phase-noise and jitter budget
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from budget import isf, jitter, sources, transfer   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F0   = 8e9
FREF = 250e6


# ============================================================================
# Impulse sensitivity
# ============================================================================

def irregular_phases(count, seed=3):
    return np.sort(np.random.default_rng(seed).uniform(0, 2 * math.pi, count))


def test_sinusoidal_sensitivity_gives_its_rms():
    phases = irregular_phases(14)
    amplitude = 2.0e12
    values = amplitude * np.cos(phases + 0.7)
    fit = isf.fourier_fit(phases, values, 4)
    on_grid = isf.evaluate(fit, isf.grid())
    assert isf.rms(on_grid) == pytest.approx(amplitude / math.sqrt(2), rel=1e-9)
    assert isf.gamma_rms(on_grid, 1 / amplitude) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_fit_keeps_a_second_harmonic_and_offset():
    phases = irregular_phases(10, seed=5)
    values = 0.3 + np.sin(2 * phases)
    fit = isf.fourier_fit(phases, values, 2)
    assert fit[0] == pytest.approx(0.3, abs=1e-9)
    assert isf.rms(isf.evaluate(fit, isf.grid())) == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-9)


def test_white_source_through_sinusoidal_sensitivity():
    # h = A cos x with a stationary white S gives L = (A^2/2) S / (2 (2 pi f)^2)
    amplitude, density, offset = 1.0e12, 1.0e-22, 1e6
    h = amplitude * np.cos(isf.grid())
    rate = isf.white_density(h, np.full(h.size, density))
    expected = amplitude ** 2 / 2 * density / (2 * (2 * math.pi * offset) ** 2)
    assert isf.phase_noise(rate, offset) == pytest.approx(expected, rel=1e-9)
    assert isf.dbc(expected) == pytest.approx(10 * math.log10(expected))


def test_cyclostationary_source_uses_the_effective_sensitivity():
    x = isf.grid()
    h = np.cos(x)
    # white noise gated to the half cycle where cos x > 0 gives half the stationary rate
    gated = np.where(np.cos(x) > 0, 1.0, 0.0)
    assert isf.white_density(h, gated) == pytest.approx(0.25, rel=1e-3)
    # flicker sees the cycle mean of h sqrt(S): cos x over that half cycle averages 1/pi
    assert isf.flicker_density(h, gated) == pytest.approx((1 / math.pi) ** 2, rel=1e-3)
    # and a stationary flicker source through a sensitivity without a mean is lost
    assert isf.flicker_density(h, np.ones_like(x)) == pytest.approx(0.0, abs=1e-20)


# ============================================================================
# Amplitude trim
# ============================================================================

def test_trim_weight_between_fast_and_settled():
    tau = 15e-9
    corner = 1 / (2 * math.pi * tau)
    # at the pole (0.5^2 + 2^2) / 2, far below it the settled value, far above the fast one
    assert isf.baseband(2.0, 0.5, corner, tau) == pytest.approx(2.125, rel=1e-12)
    assert isf.baseband(2.0, 0.5, corner / 1e4, tau) == pytest.approx(0.25, rel=1e-6)
    assert isf.baseband(2.0, 0.5, corner * 1e4, tau) == pytest.approx(4.0, rel=1e-6)
    # swapped, the settled value sets the low end
    assert isf.baseband(0.5, 2.0, corner / 1e4, tau) == pytest.approx(4.0, rel=1e-6)
    # twice the time constant puts the same weight at half the offset
    assert isf.baseband(2.0, 0.5, corner / 2, 2 * tau) == pytest.approx(2.125, rel=1e-12)


def test_trimmed_rates_weight_only_the_cycle_mean():
    tau = 15e-9
    corner = 1 / (2 * math.pi * tau)
    x = isf.grid()
    # fast h = 2 + 3 cos x, settled cycle mean 0.5, stationary white S and flicker F
    fast = 2.0 + 3.0 * np.cos(x)
    white, flicker = np.full(x.size, 4.0), np.full(x.size, 9.0)
    rate_white, rate_flicker = isf.trimmed_rates(fast, 0.5 - 2.0, white, flicker, corner, tau)
    assert rate_white == pytest.approx((3.0 ** 2 / 2 + 2.125) * 4.0, rel=1e-9)
    assert rate_flicker == pytest.approx(2.125 * 9.0, rel=1e-9)
    # without a correction both rates are the fast ones
    rate_white, rate_flicker = isf.trimmed_rates(fast, 0.0, white, flicker, corner, tau)
    assert rate_white == pytest.approx(isf.white_density(fast, white), rel=1e-9)
    assert rate_flicker == pytest.approx(isf.flicker_density(fast, flicker), rel=1e-9)
    # a node that acts through the trim alone falls as a single pole
    rate_white, rate_flicker = isf.trimmed_rates(np.zeros_like(x), 2.0, white, flicker, corner, tau)
    assert rate_flicker == pytest.approx(4.0 / 2 * 9.0, rel=1e-9)


@pytest.mark.parametrize("arguments", [
    (np.ones(8), 1.0, np.ones(8), np.ones(7), 1e6, 1e-8),
    (np.ones(8), float("nan"), np.ones(8), np.ones(8), 1e6, 1e-8),
    (np.ones(8), 1.0, -np.ones(8), np.ones(8), 1e6, 1e-8),
    (np.ones(8), 1.0, np.ones(8), np.ones(8), 1e6, 0.0),
    (np.ones(8), 1.0, np.ones(8), np.ones(8), -1e6, 1e-8),
    (["a"] * 8, 1.0, np.ones(8), np.ones(8), 1e6, 1e-8),
])
def test_trimmed_rates_refuse_bad_input(arguments):
    with pytest.raises(ValueError):
        isf.trimmed_rates(*arguments)


def test_supply_noise_through_pushing():
    offsets = np.array([1e5, 1e6])
    level = isf.supply_phase_noise(50e6, np.array([1e-16, 1e-16]), offsets)
    assert level[1] == pytest.approx((50e6) ** 2 * 1e-16 / (2 * 1e12))
    assert level[0] / level[1] == pytest.approx(100.0)


@pytest.mark.parametrize("phases, values, harmonics", [
    ([0.1, 0.2, 0.3], [1, 2, 3], 2),          # too few samples
    ([0.1, 0.1, 0.1, 0.1, 0.1, 0.1], [1, 2, 3, 4, 5, 6], 2),   # bunched
    ([0.1, 0.2, float("nan"), 0.4], [1, 2, 3, 4], 1),
    ([0.1, 0.2, 0.3, 0.4], [1, 2, 3], 1),     # lengths differ
])
def test_fit_refuses_bad_samples(phases, values, harmonics):
    with pytest.raises(ValueError):
        isf.fourier_fit(phases, values, harmonics)


def test_densities_refuse_bad_input():
    with pytest.raises(ValueError):
        isf.white_density([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        isf.white_density([1.0, 2.0], [1.0, -1.0])
    with pytest.raises(ValueError):
        isf.flicker_density([1.0, 2.0], ["a", "b"])
    with pytest.raises(ValueError):
        isf.phase_noise(1.0, 0.0)
    with pytest.raises(ValueError):
        isf.dbc(0.0)


# ============================================================================
# Sources and integration
# ============================================================================

def test_white_density_integrates_to_its_rms():
    grid = np.geomspace(1e3, 1e9, 50)
    density = np.full(grid.size, 4e-30)
    assert sources.integrate(grid, density, 1e4, 1e8) == pytest.approx(math.sqrt(4e-30 * (1e8 - 1e4)), rel=1e-6)


def test_white_jitter_per_cycle_comes_back():
    grid = np.geomspace(1e3, FREF / 2, 200)
    rms = 0.3e-12
    assert sources.integrate(grid, sources.white(grid, rms, FREF), 1e3, FREF / 2) == \
        pytest.approx(rms, rel=1e-4)


def test_phase_noise_integrates_with_the_single_sideband_factor():
    # L(f) = L1 (1 MHz / f)^2 gives sigma^2 = 2 L1 (1e6)^2 (1/f1 - 1/f2) / (2 pi f0)^2
    grid = np.geomspace(1e3, 1e9, 61)
    level = -110.0
    dbc = level - 20 * np.log10(grid / 1e6)
    density = sources.jitter_density(dbc, F0)
    expected = math.sqrt(2 * 10 ** (level / 10) * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * F0)
    assert sources.integrate(grid, density, 1e4, 1e8) == pytest.approx(expected, rel=1e-3)


def test_reference_profile():
    levels = sources.reference_dbc(np.array([1e4, 1e5, 3.16e5, 1e7]))
    assert levels[0] == pytest.approx(-140.0)
    assert levels[1] == pytest.approx(-150.0)
    assert levels[2] == pytest.approx(-155.0, abs=0.01)
    assert levels[3] == pytest.approx(-155.0)


def test_modulator_variance():
    grid = np.geomspace(1e3, FREF / 2, 400)
    unit = 2.4e6
    rms = sources.integrate(grid, sources.modulator(grid, unit, FREF, F0), 1e3, FREF / 2)
    assert rms == pytest.approx(unit / F0 / FREF / math.sqrt(12), rel=1e-4)


def test_integrate_refuses_bad_input():
    grid = np.geomspace(1e3, 1e9, 10)
    with pytest.raises(ValueError):
        sources.integrate(grid, np.ones(9), 1e4, 1e8)
    with pytest.raises(ValueError):
        sources.integrate(grid, -np.ones(10), 1e4, 1e8)
    with pytest.raises(ValueError):
        sources.integrate(grid, np.ones(10), 1e2, 1e8)
    with pytest.raises(ValueError):
        sources.integrate(grid[::-1], np.ones(10), 1e4, 1e8)


# ============================================================================
# Loop transfer
# ============================================================================

CORNER = 5e6
TONES  = np.array([1, 2, 3, 4, 6, 8, 12, 16, 24, 32]) * 1e6


def first_order(tones=TONES, corner=CORNER):
    response = 1 / (1 + 1j * tones / corner)
    return tones, np.abs(response), np.degrees(np.angle(response))


def test_transfer_reads_gain_and_phase():
    tones, response = transfer.measured(*first_order())
    assert response[4] == pytest.approx(1 / (1 + 1.2j), rel=1e-12)


def test_first_order_transfer_between_and_beyond_the_tones():
    tones, response = transfer.measured(*first_order())
    grid = np.geomspace(1e3, FREF / 2, 300)
    jitter_gain, error_gain = transfer.magnitudes(tones, response, grid, FREF)
    exact = 1 / np.abs(1 + 1j * grid / CORNER)
    inside = (grid >= 1e6) & (grid <= 32e6)
    assert np.allclose(jitter_gain[inside], exact[inside], rtol=0.03)
    assert np.allclose(error_gain[inside], grid[inside] / CORNER * exact[inside], rtol=0.03)
    # below the lowest tone E falls with frequency and H goes to 1
    assert error_gain[0] == pytest.approx(1e3 / CORNER, rel=0.05)
    assert jitter_gain[0] == pytest.approx(1.0, abs=1e-3)
    # above the top tone H falls as 1/f and E goes to 1
    assert jitter_gain[-1] == pytest.approx(CORNER / (FREF / 2), rel=0.03)
    assert error_gain[-1] == pytest.approx(1.0, abs=1e-9)


def test_first_order_loop_jitter_by_source():
    # A white input of sigma a cycle through |H|^2 and an oscillator at A/f^2 through
    # |E|^2 both integrate to (density fc) [atan(f2/fc) - atan(f1/fc)]
    tones, response = transfer.measured(*first_order())
    offsets = np.geomspace(1e3, 1e9, 61)
    level = -100.0
    oscillator = {"core": (offsets, level - 20 * np.log10(offsets / 1e6))}
    sigma = 0.2e-12
    inputs = {"in": lambda grid: sources.white(grid, sigma, FREF)}
    result = jitter.locked_jitter(tones, response, F0, FREF, 1e-3, oscillator, inputs)
    angle = math.atan(1e8 / CORNER) - math.atan(1e4 / CORNER)
    white = 2 * sigma ** 2 / FREF
    assert result["parts"]["in"] == pytest.approx(math.sqrt(white * CORNER * angle), rel=0.03)
    flat = 2 * 10 ** (level / 10) * 1e12 / (2 * math.pi * F0) ** 2
    assert result["parts"]["core"] == pytest.approx(math.sqrt(flat / CORNER * angle), rel=0.03)
    assert result["total"] == pytest.approx(math.sqrt(sum(v ** 2 for v in result["parts"].values())))


def test_modulator_goes_through_the_error_transfer():
    # white to fref/2 through |E|^2 = f^2 / (fc^2 + f^2)
    tones, response = transfer.measured(*first_order())
    offsets = np.geomspace(1e3, 1e9, 7)
    quiet = {"core": (offsets, np.full(offsets.size, -250.0))}
    unit = 2.4e6
    result = jitter.locked_jitter(tones, response, F0, FREF, unit, quiet, {})
    white = 2 * (unit / F0 / FREF) ** 2 / 12 / FREF
    band = (1e8 - 1e4) - CORNER * (math.atan(1e8 / CORNER) - math.atan(1e4 / CORNER))
    assert result["parts"]["modulator"] == pytest.approx(math.sqrt(white * band), rel=0.03)


@pytest.mark.parametrize("peak_at", [0, 9])
def test_peaking_takes_the_largest_gain(peak_at):
    tones, gains, phases = first_order()
    gains = np.full(tones.size, 0.5)
    gains[peak_at] = 1.25
    _, response = transfer.measured(tones, gains, phases)
    offsets = np.geomspace(1e3, 1e9, 7)
    result = jitter.locked_jitter(tones, response, F0, FREF, 1e6, {"core": (offsets, -120 * np.ones(7))}, {})
    assert result["peaking_db"] == pytest.approx(20 * math.log10(1.25))


@pytest.mark.parametrize("tones, gains, phases", [
    ([1e6, 2e6], [1.0, 0.9], [0.0, -10.0]),                         # too few tones
    ([1e6, 3e6, 2e6], [1.0, 0.9, 0.8], [0.0, -10.0, -20.0]),        # not rising
    ([1e6, 2e6, 3e6], [1.0, 0.0, 0.8], [0.0, -10.0, -20.0]),        # a dead tone
    ([1e6, 2e6, 3e6], [1.0, float("nan"), 0.8], [0.0, -10.0, -20.0]),
    ([1e6, 2e6, 3e6], [1.0, 0.9], [0.0, -10.0, -20.0]),             # lengths differ
    ([1e6, 2e6, 3e6], ["a", 0.9, 0.8], [0.0, -10.0, -20.0]),
])
def test_transfer_refuses_bad_tones(tones, gains, phases):
    with pytest.raises(ValueError):
        transfer.measured(tones, gains, phases)


def test_transfer_grid_must_fit_the_tones():
    tones, response = transfer.measured(*first_order())
    with pytest.raises(ValueError):
        transfer.magnitudes(tones, response, np.geomspace(1e3, 1e9, 50), FREF)
    with pytest.raises(ValueError):
        transfer.magnitudes(tones, response, np.geomspace(2e6, FREF / 2, 50), FREF)
    with pytest.raises(ValueError):
        transfer.magnitudes(tones, np.ones(tones.size, dtype=complex), np.geomspace(1e3, FREF / 2, 50), FREF)


def test_oscillator_noise_must_cover_the_loop_band():
    tones, response = transfer.measured(*first_order())
    offsets = np.geomspace(1e4, 1e7, 10)
    with pytest.raises(ValueError):
        jitter.locked_jitter(tones, response, F0, FREF, 1e6, {"core": (offsets, -100 * np.ones(10))}, {})
