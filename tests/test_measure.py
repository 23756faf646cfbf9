# ============================================================================
# test_measure.py  known-answer tests of the bench measurements
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).resolve().parent / "cases"


def sine(frequency, amplitude, offset=0.0, cycles=20, points=100, phase=0.0):
    t = np.arange(cycles * points + 1) / (frequency * points)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def square(period, duty, cycles=10, points=200, low=0.0, high=1.2, edge=10e-12):
    starts = (np.arange(cycles) + 0.1) * period
    corners = np.sort(np.concatenate((starts, starts + edge, starts + duty * period,
                                      starts + duty * period + edge)))
    levels = np.tile([low, high, high, low], cycles)
    t = np.arange(cycles * points + 1) * period / points
    return t, np.interp(t, corners, levels)


def write_rows(path, rows):
    path.write_text("".join(" ".join(str(field) for field in row) + "\n" for row in rows))
    return path


# ============================================================================
# read_wrdata
# ============================================================================

def test_read_wrdata_ngspice_case():
    data = measure.read_wrdata(CASES / "wrdata_sine_1ghz.txt", ["a", "b"])
    assert set(data) == {"time", "a", "b"}
    assert data["time"][-1] == pytest.approx(3e-9)
    assert measure.frequency(data["time"], data["a"]) == pytest.approx(1e9, rel=1e-3)
    assert measure.swing_pp(data["time"], data["a"]) == pytest.approx(2.0, rel=2e-3)
    assert measure.swing_pp(data["time"], data["b"]) < 1.8


def test_read_wrdata_keeps_column_order(tmp_path):
    path = write_rows(tmp_path / "order.txt", [(0, 1, 0, 10), (1e-9, 2, 1e-9, 20), (2e-9, 3, 2e-9, 30)])
    data = measure.read_wrdata(path, ["first", "second"])
    assert list(data["first"]) == [1, 2, 3]
    assert list(data["second"]) == [10, 20, 30]
    assert list(data["time"]) == [0, 1e-9, 2e-9]


GARBLED = {
    "short_row":      [(0, 1, 0, 1), (1e-9, 2, 1e-9)],
    "extra_column":   [(0, 1, 0, 1, 5), (1e-9, 2, 1e-9, 2, 5)],
    "text":           [(0, 1, 0, 1), (1e-9, "volts", 1e-9, 2)],
    "nan":            [(0, 1, 0, 1), (1e-9, "nan", 1e-9, 2)],
    "unsorted":       [(0, 1, 0, 1), (2e-9, 2, 2e-9, 2), (1e-9, 3, 1e-9, 3)],
    "time_mismatch":  [(0, 1, 0, 1), (1e-9, 2, 2e-9, 2)],
    "one_row":        [(0, 1, 0, 1)],
    "empty":          [],
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_wrdata_rejects_garbled(tmp_path, case):
    path = write_rows(tmp_path / f"{case}.txt", GARBLED[case])
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_rejects_missing_file_and_names(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    path = write_rows(tmp_path / "ok.txt", [(0, 1), (1e-9, 2)])
    for names in ([], "a", ["a", "a"], ["time"]):
        with pytest.raises(ValueError):
            measure.read_wrdata(path, names)


# ============================================================================
# crossings, frequency, swing_pp
# ============================================================================

def test_crossings_tell_rise_from_fall():
    period = 1e-9
    t, v = square(period, duty=0.25)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises.size == 10 and falls.size == 10
    assert rises[0] == pytest.approx(0.1 * period + 5e-12)
    assert falls - rises == pytest.approx(np.full(10, 0.25 * period))
    assert np.diff(rises) == pytest.approx(np.full(9, period))


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, -1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    assert measure.crossings(t, v, -0.5, "fall") == pytest.approx([2.5])
    assert measure.crossings(t, v, 2.0, "rise").size == 0


def test_frequency_of_sine():
    t, v = sine(8.1e9, 0.7)
    assert measure.frequency(t, v) == pytest.approx(8.1e9, rel=1e-4)
    t, v = sine(3.3e9, 0.4, offset=0.9)
    assert measure.frequency(t, v, level=0.9, start=t[-1] / 2) == pytest.approx(3.3e9, rel=1e-4)


def test_frequency_window_picks_the_right_tone():
    t1, v1 = sine(1e9, 1.0, cycles=10)
    t2, v2 = sine(2e9, 1.0, cycles=20)
    t = np.concatenate((t1, t1[-1] + t2[1:]))
    v = np.concatenate((v1, v2[1:]))
    assert measure.frequency(t, v, stop=t1[-1]) == pytest.approx(1e9, rel=1e-3)
    assert measure.frequency(t, v, start=t1[-1]) == pytest.approx(2e9, rel=1e-3)


def test_swing_of_differential_sine():
    t, vp = sine(8e9, 0.4, offset=0.9)
    _, vn = sine(8e9, 0.4, offset=0.9, phase=np.pi)
    assert measure.swing_pp(t, vp - vn) == pytest.approx(1.6, rel=1e-3)
    assert measure.swing_pp(t, vp) == pytest.approx(0.8, rel=1e-3)


def test_swing_follows_growing_amplitude():
    t, v = sine(1e9, 1.0, cycles=20)
    v = v * np.where(t < 10e-9, 0.5, 1.0)
    assert measure.swing_pp(t, v, stop=10e-9) == pytest.approx(1.0, rel=1e-3)
    assert measure.swing_pp(t, v, start=10e-9) == pytest.approx(2.0, rel=1e-3)


def test_edge_measures_reject_short_or_bad_input():
    t, v = sine(1e9, 1.0, cycles=2)
    with pytest.raises(ValueError):
        measure.frequency(t, v)
    with pytest.raises(ValueError):
        measure.swing_pp(t, v)
    t, v = sine(1e9, 1.0)
    with pytest.raises(ValueError):
        measure.frequency(t, v, level=2.0)
    with pytest.raises(ValueError):
        measure.frequency(t, v, start=5e-9, stop=4e-9)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, "both")
    with pytest.raises(ValueError):
        measure.crossings(t, v, math.nan, "rise")
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], v, 0.0, "rise")
    with pytest.raises(ValueError):
        measure.crossings(t, v[:-1], 0.0, "rise")
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.0, "rise")
    bad = v.copy()
    bad[7] = math.nan
    for function in (measure.frequency, measure.swing_pp):
        with pytest.raises(ValueError):
            function(t, bad)


# ============================================================================
# cycle_average, lock_state
# ============================================================================

def test_cycle_average():
    assert measure.cycle_average([1, 2, 3, 4, 5], 2) == pytest.approx([1.5, 2.5, 3.5, 4.5])
    assert measure.cycle_average([1, 2, 6], 3) == pytest.approx([3.0])
    for values, n in (([1, 2], 3), ([1, 2], 0), ([1, 2], 1.5), ([], 1), ([1, math.inf], 1)):
        with pytest.raises(ValueError):
            measure.cycle_average(values, n)


def test_lock_state_settles_and_holds():
    times = np.arange(100) * 1e-7
    error = 100e-12 * np.exp(-times / 1e-6)
    error[-20:] += np.tile([1e-12, -1e-12], 10)
    locked, settle, residual = measure.lock_state(times, error, 5e-12, hold=5e-6)
    boundary = 1e-6 * math.log(100 / 5)
    assert locked
    assert boundary <= settle < boundary + 1e-7
    assert residual == pytest.approx(2e-12 + 100e-12 * math.exp(-settle / 1e-6) - 100e-12 * math.exp(-times[-2] / 1e-6), rel=1e-6)


def test_lock_state_hold_too_short_or_never_settled():
    times = np.arange(100) * 1e-7
    error = np.where(times < 8e-6, 50e-12, 1e-12)
    locked, settle, _ = measure.lock_state(times, error, 5e-12, hold=5e-6)
    assert not locked and settle == pytest.approx(8e-6)
    error[-1] = -50e-12
    locked, settle, residual = measure.lock_state(times, error, 5e-12, hold=0.0)
    assert not locked and math.isnan(settle) and math.isnan(residual)


def test_lock_state_rejects_bad_input():
    times = np.arange(5) * 1.0
    error = np.zeros(5)
    for arguments in ((times, error[:4], 1.0, 0.0), (times[::-1], error, 1.0, 0.0),
                      ([], [], 1.0, 0.0), (times, error, 0.0, 0.0), (times, error, math.nan, 0.0)):
        with pytest.raises(ValueError):
            measure.lock_state(*arguments)


# ============================================================================
# supply_power, worst
# ============================================================================

def test_supply_power_constant_and_ramp():
    t = np.linspace(0, 1e-6, 11)
    assert measure.supply_power(t, np.full(11, 10e-3), 1.2, 0, 1e-6) == pytest.approx(12e-3)
    ramp = t / 1e-6 * 20e-3
    assert measure.supply_power(t, ramp, 1.2, 0.25e-6, 0.75e-6) == pytest.approx(12e-3)
    assert measure.supply_power(t, ramp, np.full(11, 1.0), 0.0, 0.5e-6) == pytest.approx(5e-3)


def test_supply_power_rejects_bad_window():
    t = np.linspace(0, 1e-6, 11)
    i = np.full(11, 1e-3)
    for start, stop in ((0.5e-6, 0.4e-6), (-1e-9, 0.5e-6), (0.0, 2e-6), (None, 1e-6)):
        with pytest.raises(ValueError):
            measure.supply_power(t, i, 1.2, start, stop)
    with pytest.raises(ValueError):
        measure.supply_power(t, i, math.nan, 0.0, 1e-6)


@pytest.mark.parametrize("values", [[9, 2, 5, 1], [1, 5, 2, 9], [5, 9, 1, 2]])
def test_worst_in_any_order(values):
    assert measure.worst(values, "max") == 9
    assert measure.worst(values, "min") == 1


def test_worst_rejects_bad_input():
    for values, pick in (([], "max"), ([1.0, math.nan], "min"), ([1.0], "mean")):
        with pytest.raises(ValueError):
            measure.worst(values, pick)


# ============================================================================
# Detector balance
# ============================================================================

def test_balance_point_between_the_last_low_and_first_high():
    offsets = np.arange(0, 100e-12, 4e-12)
    decisions = (offsets > 61e-12).astype(float)
    assert measure.balance_point(offsets, decisions) == pytest.approx(62e-12)
    # unsorted input gives the same answer
    order = np.random.default_rng(3).permutation(offsets.size)
    assert measure.balance_point(offsets[order], decisions[order]) == pytest.approx(62e-12)


def test_balance_point_ignores_a_lone_metastable_decision():
    offsets = np.arange(0, 100e-12, 4e-12)
    decisions = (offsets > 41e-12).astype(float)
    decisions[8] = 1.0          # 32 ps reads high below a 42 ps balance
    assert abs(measure.balance_point(offsets, decisions) - 42e-12) <= 4e-12


def test_balance_point_rejects_a_reversed_detector_and_no_step():
    offsets = np.arange(0, 100e-12, 4e-12)
    with pytest.raises(ValueError):
        measure.balance_point(offsets, (offsets < 50e-12).astype(float))
    with pytest.raises(ValueError):
        measure.balance_point(offsets, np.ones(offsets.size))
    with pytest.raises(ValueError):
        measure.balance_point(offsets, np.full(offsets.size, 0.5))
    with pytest.raises(ValueError):
        measure.balance_point(offsets[:-1], (offsets > 50e-12).astype(float))
    with pytest.raises(ValueError):
        measure.balance_point([], [])


# ============================================================================
# Decision share
# ============================================================================

def test_share_high_counts_decisions_at_their_instants():
    t = np.linspace(0, 40e-9, 4001)
    # high for the first quarter of every 4 ns cycle
    v = np.where((t % 4e-9) < 1e-9, 1.2, 0.0)
    early = np.arange(10) * 4e-9 + 0.5e-9
    late = np.arange(10) * 4e-9 + 3e-9
    assert measure.share_high(t, v, 0.6, early) == 1.0
    assert measure.share_high(t, v, 0.6, late) == 0.0
    mixed = np.sort(np.concatenate((early[:3], late)))
    assert measure.share_high(t, v, 0.6, mixed) == pytest.approx(3 / 13)


def test_share_high_rejects_instants_outside_or_garbled():
    t = np.linspace(0, 10e-9, 101)
    v = np.zeros(t.size)
    with pytest.raises(ValueError):
        measure.share_high(t, v, 0.6, [11e-9])
    with pytest.raises(ValueError):
        measure.share_high(t, v, 0.6, [])
    with pytest.raises(ValueError):
        measure.share_high(t, v[:-1], 0.6, [1e-9])
    with pytest.raises(ValueError):
        measure.share_high(t, v, float("nan"), [1e-9])
