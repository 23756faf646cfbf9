# ============================================================================
# test_drift_presets.py  band and word fit of the drift bench
# ============================================================================

import math

import pytest

import drift
import loop

INDUCTANCE = 0.5e-9
FIXED      = 0.680e-12
LSB        = 4.0e-15
UNIT       = 0.45e-15


def tank(code, units):
    """Ideal LC tank: code switches binary capacitors in, units take fine ones out."""
    capacitance = FIXED + LSB * code + UNIT * (loop.FINE_UNITS - units)
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))


def states():
    return {name: tank(code, units) for name, code, units in drift.oscillator_states()}


def reference_for(code, units):
    return tank(code, units) / 32


# ---- Known answers -----------------------------------------------------------

def test_known_code_and_word():
    presets = drift.fit_presets(states(), reference_for(21, 15.25))
    assert presets["coarse"] == 21
    assert presets["units"] == pytest.approx(15.25, abs=0.01)
    assert presets["word"] == round(15.25 * 1024)


def test_unit_size_at_target():
    fref = reference_for(21, 15.25)
    step = tank(21, 16) - tank(21, 15)
    presets = drift.fit_presets(states(), fref)
    assert presets["fine_unit_mhz"] * 1e6 == pytest.approx(step, rel=0.02)


def test_higher_reference_picks_lower_code():
    low = drift.fit_presets(states(), reference_for(40, 15.5))
    high = drift.fit_presets(states(), reference_for(12, 15.5))
    assert (low["coarse"], high["coarse"]) == (40, 12)


# ---- Garbled or impossible inputs ------------------------------------------------

def test_swapped_fine_ends_fail():
    freq = states()
    freq["fine_low"], freq["fine_high"] = freq["fine_high"], freq["fine_low"]
    with pytest.raises(ValueError):
        drift.fit_presets(freq, reference_for(21, 15.25))


def test_missing_state_fails():
    freq = states()
    del freq["code7"]
    with pytest.raises(KeyError):
        drift.fit_presets(freq, reference_for(21, 15.25))


def test_nan_fails():
    freq = states()
    freq["code15"] = float("nan")
    with pytest.raises(ValueError):
        drift.fit_presets(freq, reference_for(21, 15.25))


def test_target_out_of_range_fails():
    with pytest.raises(ValueError):
        drift.fit_presets(states(), tank(0, 31) / 32 * 1.05)
