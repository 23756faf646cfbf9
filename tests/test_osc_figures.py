# ============================================================================
# test_osc_figures.py  known-answer tests of the osc bench figures
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import osc

FREQUENCY = 8e9
PERIOD    = 1 / FREQUENCY
POINTS    = 100
# Rising zero crossings fall half a sample after each whole period.
OFFSET    = 0.5 / POINTS


def tank(amplitude, cycles=40):
    """Sine at 8 GHz whose amplitude is amplitude(t), 100 samples a cycle."""
    t = np.arange(cycles * POINTS + 1) * PERIOD / POINTS
    return t, amplitude(t) * np.sin(2 * np.pi * (FREQUENCY * t - OFFSET))


def crossing(cycle):
    return (cycle + OFFSET) * PERIOD


def steps(levels):
    """Amplitude that takes levels[k] from the rising crossing of cycle k on."""
    cycles, values = zip(*levels)
    edges = [crossing(cycle) for cycle in cycles]
    return lambda t: np.array(values)[np.clip(np.searchsorted(edges, t, side="right") - 1, 0, None)]


# ============================================================================
# start_time
# ============================================================================

def test_start_time_at_the_first_full_cycle():
    t, v = tank(steps([(0, 0.001), (10, 0.5)]))
    assert osc.start_time(t, v, 0.6, t[-1]) == pytest.approx(crossing(10), abs=PERIOD / POINTS)


def test_start_time_waits_for_a_swing_that_holds():
    t, v = tank(steps([(0, 0.001), (5, 0.5), (12, 0.2), (15, 0.5)]))
    assert osc.start_time(t, v, 0.6, t[-1]) == pytest.approx(crossing(15), abs=PERIOD / POINTS)
    with pytest.raises(ValueError):
        osc.start_time(t, v, 0.6, crossing(13))


def test_start_time_reads_peak_to_peak():
    below = tank(steps([(0, 0.001), (10, 0.29)]))
    above = tank(steps([(0, 0.001), (10, 0.31)]))
    with pytest.raises(ValueError):
        osc.start_time(*below, 0.6, below[0][-1])
    assert osc.start_time(*above, 0.6, above[0][-1]) == pytest.approx(crossing(10), abs=PERIOD / POINTS)


def test_start_time_needs_three_held_cycles_before_stop():
    t, v = tank(steps([(0, 0.001), (10, 0.5)]))
    with pytest.raises(ValueError):
        osc.start_time(t, v, 0.6, crossing(12) + 0.5 * PERIOD)
    assert osc.start_time(t, v, 0.6, crossing(13) + 0.5 * PERIOD) == pytest.approx(crossing(10),
                                                                                  abs=PERIOD / POINTS)


def test_start_time_rejects_a_latched_or_silent_tank():
    t = np.arange(4001) * PERIOD / POINTS
    latched = 0.8 + 0.01 * np.sin(2 * np.pi * FREQUENCY * t)
    silent = np.zeros_like(t)
    for v in (latched, silent):
        with pytest.raises(ValueError):
            osc.start_time(t, v, 0.6, t[-1])


def test_start_time_rejects_garbled_input():
    t, v = tank(steps([(0, 0.001), (10, 0.5)]))
    bad = v.copy()
    bad[500] = math.nan
    for args in ((t, bad, 0.6, t[-1]), (t, v[:-1], 0.6, t[-1]), (t[::-1], v, 0.6, t[-1]),
                 (t, v, math.nan, t[-1]), (t, v, -0.6, t[-1]), (t, v, 0.6, math.nan), ([], [], 0.6, 1.0)):
        with pytest.raises(ValueError):
            osc.start_time(*args)


# ============================================================================
# band_overlap
# ============================================================================

def bands(step=20e6, fine=80e6, top=8.6e9):
    return {(code, end): top - step * code + (fine if end == "high" else 0.0)
            for code in range(osc.CODES) for end in ("low", "high")}


def test_band_overlap_known_answer():
    assert osc.band_overlap(bands()) == pytest.approx(75.0)
    assert osc.band_overlap(bands(step=60e6)) == pytest.approx(25.0)
    # a gap between bands reads negative
    assert osc.band_overlap(bands(step=100e6)) == pytest.approx(-25.0)


def test_band_overlap_divides_by_the_wider_band():
    table = bands()
    table[(21, "high")] = table[(21, "low")] + 160e6
    # code 21 against 22: 60 MHz over 160 MHz; code 20 against 21: 140 MHz over 160 MHz
    assert osc.band_overlap(table) == pytest.approx(37.5)


@pytest.mark.parametrize("first, second", [(10e6, 30e6), (30e6, 10e6)])
def test_band_overlap_takes_the_least_pair_in_either_order(first, second):
    table = bands()
    for code, extra in ((5, first), (50, second)):
        for end in ("low", "high"):
            for lower in range(code + 1, osc.CODES):
                table[(lower, end)] -= extra
    assert osc.band_overlap(table) == pytest.approx(100 * (80e6 - 20e6 - 30e6) / 80e6)


def test_band_overlap_rejects_missing_or_garbled_tables():
    table = bands()
    del table[(63, "low")]
    with pytest.raises(ValueError):
        osc.band_overlap(table)
    table = bands()
    table[(7, "high")] = math.nan
    with pytest.raises(ValueError):
        osc.band_overlap(table)
    table = bands()
    table[(9, "low")], table[(9, "high")] = table[(9, "high")], table[(9, "low")]
    with pytest.raises(ValueError):
        osc.band_overlap(table)


# ============================================================================
# proportional_step
# ============================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_proportional_step_cancels_drift(sign):
    drift, step = 0.4e6, 0.3e6
    frequencies = [8e9 + drift * index + (sign * step if index % 2 else 0.0) for index in range(5)]
    assert osc.proportional_step(frequencies) == pytest.approx(sign * step, abs=1.0)


@pytest.mark.parametrize("first, second", [(0.2e6, 0.4e6), (0.4e6, 0.2e6)])
def test_proportional_step_averages_unequal_steps(first, second):
    frequencies = [8e9, 8e9 + first, 8e9, 8e9 + second, 8e9]
    assert osc.proportional_step(frequencies) == pytest.approx(0.3e6, abs=1.0)


def test_proportional_step_rejects_garbled_input():
    for frequencies in ([8e9, 8e9 + 3e5], [8e9, 8e9 + 3e5, 8e9, 8e9 + 3e5], [8e9], [],
                        [8e9, math.nan, 8e9], [8e9, "fast", 8e9], None):
        with pytest.raises(ValueError):
            osc.proportional_step(frequencies)


# ============================================================================
# sweep and holds
# ============================================================================

def test_sweep_reads_every_code_once_and_the_range_codes_at_both_ends():
    sweep = [state for state in osc.sweep() if state.fine != "mid"]
    read = [(state.code, state.fine) for state in sweep]
    assert len(read) == len(set(read))
    assert {code for code, _ in read} == set(range(osc.CODES))
    both = {code for code in range(osc.CODES) if (code, "low") in read and (code, "high") in read}
    assert both == osc.range_codes() == {0, 8, 16, 24, 32, 40, 48, 56, 63}
    assert len(read) == osc.CODES + len(both)
    assert all(state.prop == 0 for state in sweep)


# ============================================================================
# complete_ends
# ============================================================================

def test_complete_ends_interpolates_the_fine_span():
    # span 80 MHz at code 0, 40 MHz at code 8: code 2 is read low only, code 6 high only
    table = {(0, "low"): 8.60e9, (0, "high"): 8.68e9, (8, "low"): 8.40e9, (8, "high"): 8.44e9,
             (2, "low"): 8.55e9, (6, "high"): 8.50e9}
    table.update({(code, "low"): 8.6e9 - code * 25e6 for code in range(1, osc.CODES) if code not in (6, 8)})
    complete = osc.complete_ends(table)
    assert complete[(2, "high")] == pytest.approx(8.55e9 + 70e6)
    assert complete[(6, "low")] == pytest.approx(8.50e9 - 50e6)
    # beyond the last code read at both ends the span stays at its value there
    assert complete[(20, "high")] - complete[(20, "low")] == pytest.approx(40e6)
    assert complete[(0, "high")] == 8.68e9


def test_complete_ends_rejects_gaps_and_a_reversed_bank():
    table = {(code, "low"): 8.6e9 - code * 20e6 for code in range(osc.CODES)}
    with pytest.raises(ValueError):
        osc.complete_ends(table)
    table[(0, "high")], table[(8, "high")] = 8.68e9, 8.40e9 + 80e6
    assert len(osc.complete_ends(table)) == 2 * osc.CODES
    del table[(30, "low")]
    with pytest.raises(ValueError):
        osc.complete_ends(table)
    table[(30, "low")] = 8.0e9
    table[(8, "high")] = 8.3e9
    with pytest.raises(ValueError):
        osc.complete_ends(table)


def test_sweep_changes_one_input_a_state():
    states = osc.sweep()
    for before, after in zip(states, states[1:]):
        moved = bin(before.code ^ after.code).count("1") + (before.fine != after.fine) + (before.prop != after.prop)
        assert moved == 1


def test_sweep_starts_with_the_proportional_toggles_at_mid_code():
    head = osc.sweep()[:5]
    assert [(state.code, state.fine, state.prop) for state in head] == [
        (osc.MID_CODE, "mid", level) for level in (0, 1, 0, 1, 0)]


def test_sweep_reaches_the_end_codes_after_the_regulator_drift():
    codes = [state.code for state in osc.sweep()]
    assert codes[5] == osc.MID_CODE
    assert min(codes.index(0), codes.index(osc.CODES - 1)) > len(codes) // 4


def state(code, fine="low", prop=0):
    return osc.State(code, fine, prop)


@pytest.mark.parametrize("before, after, expected", [
    (state(0), state(1), osc.HOLD_IN[0]),
    (state(1), state(0), osc.HOLD_OUT[0]),
    (state(40), state(56), osc.HOLD_IN[4]),
    (state(24), state(8), osc.HOLD_OUT[4]),
    (state(31), state(32), osc.HOLD_IN[5]),
    (state(32), state(31), osc.HOLD_OUT[5]),
    (state(5, "low"), state(5, "high"), osc.HOLD_RAISE),
    (state(5, "high"), state(5, "low"), osc.HOLD_LOWER),
    (state(32, "mid"), state(32, "low"), osc.HOLD_LOWER),
    (state(32, "mid", 0), state(32, "mid", 1), osc.HOLD_PROP),
    (state(4, "high"), state(12, "low"), max(osc.HOLD_IN[3], osc.HOLD_LOWER)),
])
def test_hold_follows_the_change(before, after, expected):
    assert osc.hold(before, after) == pytest.approx(expected)


def test_hold_rejects_a_repeated_state():
    with pytest.raises(ValueError):
        osc.hold(state(3), state(3))


def test_state_ends_add_the_holds_from_start():
    states = osc.sweep()
    ends = osc.state_ends(states)
    assert ends[0] == pytest.approx(osc.START)
    assert np.diff(ends) == pytest.approx([osc.hold(a, b) for a, b in zip(states, states[1:])])


# ============================================================================
# Tank noise and deck
# ============================================================================

def test_noise_current_is_the_tank_loss_thermal_noise():
    # 4 k 300.15 K / 250 Ohm = 6.63e-23 A^2/Hz over 50 GHz
    assert osc.noise_current(27.0) == pytest.approx(1.8208e-6, rel=1e-3)
    assert osc.noise_current(125.0) / osc.noise_current(-40.0) == pytest.approx(
        math.sqrt(398.15 / 233.15), rel=1e-9)


def test_deck_starts_from_rest_in_one_run(tmp_path):
    environment = {"corner": "tt", "vdd": 1.2, "temp": 27.0,
                   "header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice"}
    text = osc.deck(osc.sweep(), environment, [Path("osc.spice")])
    lines = [line.lower() for line in text.splitlines()]
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert not any(line.startswith((".ic", ".nodeset", "ikick")) for line in lines)
    assert sum("trrandom(2 " in line for line in lines) == 2
    step = float(next(line for line in lines if line.startswith("tran ")).split()[-1])
    assert step == pytest.approx(1 / (100 * 8e9))


def test_deck_switches_the_noise_off_and_resumes():
    environment = {"corner": "tt", "vdd": 1.2, "temp": 27.0,
                   "header": Path("header.spice"), "netlist": Path("netlist.spice")}
    lines = osc.deck(osc.sweep(), environment, []).lower().splitlines()
    order = [next(index for index, line in enumerate(lines) if line.startswith(word))
             for word in ("setseed", "stop when time", "tran ", "alter @inoise_osc", "alter @inoise_fixed",
                          "delete all", "resume", "wrdata")]
    assert order == sorted(order)
    assert "[ 2 1 0 0 0 ]" in lines[order[3]]


# ============================================================================
# figures
# ============================================================================

def readings(table, swing, fixed_swing):
    results = []
    for name, variant, states in osc.segments():
        items = []
        for state in states:
            if state.fine == "mid":
                f = 7.96e9 + (0.3e6 if state.prop else 0.0)
            else:
                f = table[(state.code, state.fine)]
            items.append((state, f, (swing if variant == "osc" else fixed_swing)(state)))
        results.append((name, variant, items))
    return results


@pytest.mark.parametrize("rising", [True, False])
def test_figures_pick_each_worst_in_either_order(rising):
    def ramp(base, slope):
        return lambda state: base + slope * (state.code if rising else osc.CODES - 1 - state.code)

    values = osc.figures(readings(bands(), ramp(1.8, 0.004), ramp(1.5, 0.006)))
    assert values["f_low_ghz"] == pytest.approx(8.6 - 63 * 0.02)
    assert values["f_high_ghz"] == pytest.approx(8.68)
    assert values["band_overlap_pct"] == pytest.approx(75.0)
    assert values["swing_min_vpp"] == pytest.approx(1.8)
    assert values["swing_max_vpp"] == pytest.approx(1.8 + 0.252)
    assert values["swing_ratio"] == pytest.approx(2.052 / 1.8)
    assert values["fixed_swing_min_vpp"] == pytest.approx(1.5)
    assert values["fixed_swing_max_vpp"] == pytest.approx(1.5 + 0.378)
    assert values["fixed_swing_ratio"] == pytest.approx(1.878 / 1.5)
    assert values["prop_mhz"] == pytest.approx(0.3)
    assert values["fine_unit_mhz"] == pytest.approx(80 / 31)
    assert values["trap_bias_pct"] == pytest.approx(100 * (2 * math.pi / 100) ** 2 / 12)


def test_figures_take_the_fine_end_that_sets_the_swing():
    def by_end(low, high):
        return lambda state: low if state.fine == "low" else high

    values = osc.figures(readings(bands(), by_end(1.7, 1.9), by_end(1.6, 1.4)))
    assert (values["swing_min_vpp"], values["swing_max_vpp"]) == pytest.approx((1.7, 1.9))
    assert (values["fixed_swing_min_vpp"], values["fixed_swing_max_vpp"]) == pytest.approx((1.4, 1.6))


def test_figures_reject_an_incomplete_run():
    def flat(state):
        return 2.0

    complete = readings(bands(), flat, flat)
    cut = [(name, variant, items[1:]) for name, variant, items in complete]
    no_fixed = complete[:1]
    no_toggle = [(name, variant, [item for item in items if item[0].prop == 0])
                 for name, variant, items in complete]
    fixed_short = [complete[0], (complete[1][0], complete[1][1],
                                 [item for item in complete[1][2] if item[0].code != 40])]
    for results in (cut, no_fixed, no_toggle, fixed_short):
        with pytest.raises(ValueError):
            osc.figures(results)
