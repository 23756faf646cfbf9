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
    table[(16, "high")] = table[(16, "low")] + 160e6
    # code 15 against 16: 140 MHz over 160 MHz; code 16 against 17 is not a pair
    assert osc.band_overlap(table) == pytest.approx(75.0)
    table[(15, "high")] = table[(15, "low")] + 160e6
    # code 15 against 16: (8.28 + 0.16 - 8.30) GHz over 160 MHz
    assert osc.band_overlap(table, pairs=((15, 16),)) == pytest.approx(87.5)
    table[(15, "low")] += 100e6
    table[(15, "high")] += 100e6
    assert osc.band_overlap(table) == pytest.approx(100 * (160e6 - 20e6 - 100e6) / 160e6)


@pytest.mark.parametrize("first, second", [(10e6, 30e6), (30e6, 10e6)])
def test_band_overlap_takes_the_least_pair_in_either_order(first, second):
    table = bands()
    for code, extra in ((8, first), (48, second)):
        for end in ("low", "high"):
            for lower in range(code, osc.CODES):
                table[(lower, end)] -= extra
    assert osc.band_overlap(table) == pytest.approx(100 * (80e6 - 20e6 - 30e6) / 80e6)


def test_band_overlap_reads_only_adjacent_pairs():
    with pytest.raises(ValueError):
        osc.band_overlap(bands(), pairs=((3, 5),))
    assert osc.band_overlap(bands(), pairs=((5, 4),)) == pytest.approx(75.0)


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
    table[(4, "low")], table[(4, "high")] = table[(4, "high")], table[(4, "low")]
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

def test_sweep_reads_each_code_of_the_pairs_at_both_ends_once():
    read = [(state.code, state.fine) for state in osc.sweep()
            if state.fine != "mid" and not (state.settle or state.walk)]
    assert len(read) == len(set(read)) == 2 * len(osc.read_codes())
    assert {0, 15, 16, 31, 32, 47, 48, 63} <= set(osc.read_codes())
    assert all(abs(first - second) == 1 for first, second in osc.PAIRS)


def test_sweep_changes_one_kind_of_input_a_state():
    states = osc.sweep()
    for before, after in zip(states, states[1:]):
        kinds = [before.code != after.code, before.fine != after.fine, before.prop != after.prop,
                 before.supply != after.supply, before.inject != after.inject]
        # only the step out of the proportional toggles moves code and fine bank at once,
        # and only the unread rest after the reference step moves nothing
        rest = after.walk and after.inject and not after.supply
        assert sum(kinds) == (2 if before.fine == "mid" and after.fine != "mid" else 0 if rest else 1)
    assert sum(1 for state in states if state.walk and state.inject) == 1


def test_sweep_starts_with_the_proportional_toggles_at_mid_code():
    head = osc.sweep()[:5]
    assert [(state.code, state.fine, state.prop) for state in head] == [
        (osc.MID_CODE, "mid", level) for level in (0, 1, 0, 1, 0)]


def test_sweep_steps_no_more_than_the_band_search():
    states = osc.sweep()
    assert max(abs(before.code - after.code) for before, after in zip(states, states[1:])) <= 16


def test_sweep_ends_with_the_largest_step_then_reference_rest_and_supply():
    tail = osc.sweep()[-5:]
    assert (tail[0].code, tail[1].code) == (31, 32)
    assert [(state.supply, state.inject, state.settle, state.walk) for state in tail[1:]] == [
        (0, 0, True, False), (0, 1, True, False), (0, 1, False, True), (1, 1, True, False)]
    holds = [osc.hold(before, after) for before, after in zip(tail, tail[1:])]
    assert holds == [osc.HOLD_BANK, osc.HOLD_GAIN, osc.HOLD_REST, osc.HOLD_SUPPLY]
    # the supply step follows the reference step by five time constants at slow (32 ns)
    assert osc.HOLD_GAIN + osc.HOLD_REST >= osc.CLEAR_TAUS * 32e-9
    assert osc.HOLD_SUPPLY >= osc.CLEAR_TAUS * 32e-9
    assert not any(state.settle or state.supply or state.inject for state in osc.sweep(trim=False))


def test_fixed_sweep_reads_the_segment_ends_at_both_fine_ends_once():
    states = osc.sweep(trim=False)
    read = [(state.code, state.fine) for state in states]
    assert sorted(read) == sorted((code, fine) for code in (0, 15, 16, 31, 32, 47, 48, 63)
                                  for fine in ("low", "high"))
    assert max(abs(before.code - after.code) for before, after in zip(states, states[1:])) <= 16
    assert all(state.prop == 0 and not state.walk for state in states)


def state(code, fine="low", prop=0):
    return osc.State(code, fine, prop)


@pytest.mark.parametrize("before, after, expected", [
    (state(0), state(1), osc.HOLD_CODE),
    (state(15), state(16), osc.HOLD_SEGMENT),
    (state(32), state(31), osc.HOLD_SEGMENT),
    (state(5, "low"), state(5, "high"), osc.HOLD_FINE),
    (state(32, "mid"), state(32, "low"), osc.HOLD_FINE),
    (state(32, "mid", 0), state(32, "mid", 1), osc.HOLD_PROP),
    (state(31, "high"), osc.State(32, "high", settle=True), osc.HOLD_BANK),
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
    assert osc.change_times(states)[1:] == pytest.approx(ends[:-1])


# ============================================================================
# Tank noise and deck
# ============================================================================

def test_noise_current_is_the_tank_loss_thermal_noise():
    # 4 k 300.15 K / 250 Ohm = 6.63e-23 A^2/Hz over 50 GHz
    assert osc.noise_current(27.0) == pytest.approx(1.8208e-6, rel=1e-3)
    assert osc.noise_current(125.0) / osc.noise_current(-40.0) == pytest.approx(
        math.sqrt(398.15 / 233.15), rel=1e-9)


def environment(tmp_path):
    return {"corner": "tt", "vdd": 1.2, "temp": 27.0,
            "header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice"}


@pytest.mark.parametrize("trim", [True, False])
def test_deck_starts_from_rest_in_one_run(tmp_path, trim):
    text = osc.deck(osc.sweep(trim), environment(tmp_path), [Path("osc.spice")], trim)
    lines = [line.lower() for line in text.splitlines()]
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert not any(line.startswith((".ic", ".nodeset", "ikick")) for line in lines)
    assert sum("trrandom(2 " in line for line in lines) == 1
    step = float(next(line for line in lines if line.startswith("tran ")).split()[-1])
    assert step == pytest.approx(1 / (osc.STEPS * 8e9))
    assert any(line.startswith("xosc ") and line.endswith((" vk ib3 b0 b1 b2 b3 b4 b5", " vb b0 b1 b2 b3 b4 b5"))
               for line in lines)
    assert any(line.startswith("iinject xosc.xcore.vtr 0 pwl(") for line in lines) == trim


def test_deck_switches_the_noise_off_and_resumes(tmp_path):
    lines = osc.deck(osc.sweep(), environment(tmp_path), [], True).lower().splitlines()
    order = [next(index for index, line in enumerate(lines) if line.startswith(word))
             for word in ("setseed", "stop when time", "tran ", "alter @inoise", "delete all", "resume", "wrdata")]
    assert order == sorted(order)
    assert "[ 2 1 0 0 0 ]" in lines[order[3]]


def test_supply_steps_down_by_five_percent_over_a_nanosecond(tmp_path):
    states = osc.sweep()
    lines = osc.deck(states, environment(tmp_path), [], True).splitlines()
    source = next(line for line in lines if line.startswith("VDD VDD 0 pwl("))
    values = [float(word) for word in source[source.index("(") + 1:-1].split()]
    change = osc.change_times(states)[-1]
    assert values == pytest.approx([0.0, 1.2, change, 1.2, change + 1e-9, 1.14])


# ============================================================================
# Measurements on synthetic waveforms
# ============================================================================

def test_trap_bias_follows_the_step():
    t = np.arange(0, 2e-9, 2.5e-12)
    assert osc.trap_bias(t, 8e9, 0, 2e-9) == pytest.approx((2 * math.pi / 50) ** 2 / 12, rel=1e-6)
    t = np.arange(0, 2e-9, 1.25e-12)
    assert osc.trap_bias(t, 8e9, 0, 2e-9) == pytest.approx((2 * math.pi / 100) ** 2 / 12, rel=1e-6)
    with pytest.raises(ValueError):
        osc.trap_bias(t, 8e9, 3e-9, 4e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_time_reads_the_last_cycle_outside_the_band(rising):
    # swing steps at cycle 10 and rings until cycle 30, then holds
    final = 0.5

    def amplitude(t):
        cycle = t * FREQUENCY
        ring = np.where((cycle >= 10) & (cycle < 30), 0.1 * (1 if rising else -1) * np.cos(np.pi * cycle / 3), 0.0)
        return final + ring

    t, v = tank(amplitude, cycles=60)
    change = crossing(10)
    settle = osc.settling_time(t, v, change, t[-1] - 0.5 * PERIOD)
    assert 18 * PERIOD < settle < 21 * PERIOD


def test_settling_time_is_zero_for_a_steady_tank_and_long_for_squegging():
    t, v = tank(lambda t: np.full_like(t, 0.5), cycles=60)
    assert osc.settling_time(t, v, crossing(5), t[-1] - 0.5 * PERIOD) == 0.0
    t, v = tank(lambda t: 0.5 + 0.2 * np.sin(2 * np.pi * t * FREQUENCY / 12), cycles=60)
    assert osc.settling_time(t, v, crossing(5), t[-1] - 0.5 * PERIOD) > 45 * PERIOD


def tail_current(t, share):
    """Pulses of peak 1 mA at the tank's peaks with share of it at the zero crossings."""
    phase = 2 * np.pi * (FREQUENCY * t - OFFSET)
    return 1e-3 * (share + (1 - share) * np.sin(phase) ** 2)


@pytest.mark.parametrize("share", [0.1, 0.3])
def test_zero_crossing_share_known_answer(share):
    t, v = tank(lambda t: np.full_like(t, 0.5))
    assert osc.zero_crossing_share(t, v, tail_current(t, share), t[0], t[-1]) == pytest.approx(share, abs=0.01)


def test_zero_crossing_share_rejects_a_dead_tank_or_no_current():
    t, v = tank(lambda t: np.full_like(t, 0.5))
    with pytest.raises(ValueError):
        osc.zero_crossing_share(t, np.zeros_like(t) + 0.8, tail_current(t, 0.2), t[0], t[-1])
    with pytest.raises(ValueError):
        osc.zero_crossing_share(t, v, np.zeros_like(t), t[0], t[-1])


def test_returned_share_known_answer():
    before = {"vt": 0.530, "vtr": 0.530, "vreg": 0.94}
    # reference moved 10 mV, the loop returned 8 mV: share 0.8, gain 4
    after = {"vt": 0.538, "vtr": 0.540, "vreg": 0.94}
    assert osc.returned_share(before, after) == pytest.approx(0.8)
    # a VREG move that the divider carries is not the loop's doing
    carried = 0.010 * 0.530 / 0.94
    after = {"vt": 0.538 + carried, "vtr": 0.540 + carried, "vreg": 0.95}
    assert osc.returned_share(before, after) == pytest.approx(0.8)
    # a loop that returns nothing, or pushes the wrong way
    assert osc.returned_share(before, {"vt": 0.530, "vtr": 0.540, "vreg": 0.94}) == pytest.approx(0.0)
    assert osc.returned_share(before, {"vt": 0.525, "vtr": 0.540, "vreg": 0.94}) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        osc.returned_share(before, dict(before))


def trim_record(tau, move, ripple=2e-3, stop=140e-9, change=5e-9):
    """VT with the detector ripple at 8 GHz, stepping by move with tau from change."""
    t = np.arange(0, stop, 1 / (36 * FREQUENCY))
    settled = np.clip(t - change, 0, None)
    vt = 0.53 + move * (1 - np.exp(-settled / tau)) + ripple * np.sin(2 * np.pi * FREQUENCY * t)
    return t, vt


@pytest.mark.parametrize("tau", [8e-9, 12e-9, 29e-9])
@pytest.mark.parametrize("move", [0.01, -0.01])
def test_trim_time_constant_fits_an_exponential(tau, move):
    t, vt = trim_record(tau, move)
    assert osc.trim_time_constant(t, vt, 5e-9, t[-1]) == pytest.approx(tau, rel=0.02)


def test_trim_time_constant_of_a_short_record():
    # 2.4 time constants of record, where a 63 % reading comes out long
    t, vt = trim_record(29e-9, 0.01, stop=75e-9)
    assert osc.trim_time_constant(t, vt, 5e-9, t[-1]) == pytest.approx(29e-9, rel=0.03)


def test_trim_time_constant_rejects_garbled_records():
    t, vt = trim_record(12e-9, 0.01)
    with pytest.raises(ValueError):
        osc.trim_time_constant(t, np.full_like(t, 0.53), 5e-9, t[-1])
    ramp = 0.53 + 1e5 * np.clip(t - 5e-9, 0, None)
    with pytest.raises(ValueError):
        osc.trim_time_constant(t, ramp, 5e-9, t[-1])
    ringing = vt + 0.004 * np.sin(2 * np.pi * t / 20e-9)
    with pytest.raises(ValueError):
        osc.trim_time_constant(t, ringing, 5e-9, t[-1])
    broken = vt.copy()
    broken[10000] = np.nan
    with pytest.raises(ValueError):
        osc.trim_time_constant(t, broken, 5e-9, t[-1])
    with pytest.raises(ValueError):
        osc.trim_time_constant(t, vt, 130e-9, t[-1])
    with pytest.raises(ValueError):
        osc.trim_time_constant(*trim_record(200e-9, 0.01), 5e-9, 140e-9)


def test_exponential_fit_returns_the_final_level_and_move():
    t = np.linspace(0, 100e-9, 400)
    v = 0.6 - 0.02 * np.exp(-t / 15e-9)
    tau, final, amplitude, rms = osc.exponential_fit(t, v)
    assert (tau, final, amplitude) == pytest.approx((15e-9, 0.6, -0.02), rel=1e-3)
    assert rms < 1e-6


def test_check_clear_needs_five_time_constants():
    assert osc.check_clear(10e-9, 160e-9, 28.8e-9) == pytest.approx(150 / 28.8)
    with pytest.raises(ValueError):
        osc.check_clear(10e-9, 80e-9, 28.8e-9)
    with pytest.raises(ValueError):
        osc.check_clear(10e-9, 160e-9, float("nan"))


def test_check_clear_names_the_supply_step():
    # 170 ns after the reference step clears 32 ns five times; 70 ns does not
    assert osc.check_clear(0.0, 170e-9, 32e-9, ("supply step", "reference step")) == pytest.approx(170 / 32)
    with pytest.raises(ValueError, match="supply step comes 2.19 time constants after the reference step"):
        osc.check_clear(0.0, 70e-9, 32e-9, ("supply step", "reference step"))


def still_record(tx_drift=0.0, vreg_drift=0.0, swing_drift=0.0, stop=60e-9):
    t = np.arange(0, stop, 1 / (36 * FREQUENCY))
    amplitude = 0.45 * (1 + swing_drift * t / stop)
    diff = amplitude * np.sin(2 * np.pi * (FREQUENCY * t - OFFSET))
    tx = 0.62 + tx_drift * t / stop + 0.002 * np.sin(2 * np.pi * 2 * FREQUENCY * t)
    vreg = 0.95 + vreg_drift * t / stop
    return t, diff, tx, vreg


def test_stillness_passes_a_still_oscillator():
    t, diff, tx, vreg = still_record()
    moves = osc.stillness(t, diff, tx, vreg, 50e-9)
    assert moves["tx"] < 1e-4 and moves["vreg"] < 1e-6 and moves["swing"] < 1e-3
    osc.check_still(moves)


@pytest.mark.parametrize("drift, name", [
    ({"tx_drift": 0.006}, "tx"), ({"vreg_drift": 0.006}, "vreg"), ({"swing_drift": 0.03}, "swing")])
def test_stillness_refuses_a_moving_net(drift, name):
    # each drift moves its net about 2 mV or 1 % over the 20 ns span
    t, diff, tx, vreg = still_record(**drift)
    moves = osc.stillness(t, diff, tx, vreg, 50e-9)
    with pytest.raises(ValueError, match=name):
        osc.check_still(moves)


def test_swing_moving_at_the_end_of_the_supply_hold_fails():
    # about 0.7 % in 5 ns; the slow corner moved 0.8 % in 5 ns 25 ns after its supply step
    t, diff, tx, vreg = still_record(swing_drift=0.08)
    moves = osc.stillness(t, diff, tx, vreg, 50e-9)
    with pytest.raises(ValueError, match="at the end of the supply step's hold: swing"):
        osc.check_still(moves, "at the end of the supply step's hold")


def test_stillness_rejects_a_garbled_or_short_record():
    t, diff, tx, vreg = still_record()
    broken = tx.copy()
    broken[11520] = np.nan
    with pytest.raises(ValueError):
        osc.stillness(t, diff, broken, vreg, 50e-9)
    with pytest.raises(ValueError):
        osc.stillness(t, diff, tx, vreg, 5e-9)
    with pytest.raises(ValueError):
        osc.check_still({"tx": float("nan"), "vreg": 0.0, "swing": 0.0})


def stress_data(plate_level, plate_swing, swing=0.5):
    t = np.arange(0, 2e-9, 2.5e-12)
    wave = np.sin(2 * np.pi * FREQUENCY * t)
    data = {"time": t, "outp": 0.95 + swing * wave, "outn": 0.95 - swing * wave}
    for bit in range(6):
        data[f"platep{bit}"] = plate_level + plate_swing * wave
        data[f"platen{bit}"] = plate_level - plate_swing * wave
    return data


def test_stress_takes_the_plate_against_its_gate_and_the_tank_against_a_low_control():
    # tank peak 1.45 V against D = 0 beats the 0.6 V plate plus its 0.5 V swing
    data = stress_data(0.6, 0.5)
    assert osc.stress(data, osc.State(0, "low"), 1.2, 0, 2e-9) == pytest.approx(1.45, abs=2e-3)
    # plates held at VDD would put 1.7 V across an off switch's gate oxide
    data = stress_data(1.2, 0.5)
    assert osc.stress(data, osc.State(0, "low"), 1.2, 0, 2e-9) == pytest.approx(1.7, abs=2e-3)
    # plates of an on bit sit near 0 V under their gate at VDD
    data = stress_data(0.0, 0.05)
    assert osc.stress(data, osc.State(63, "high", 1), 1.2, 0, 2e-9) == pytest.approx(1.45, abs=2e-3)
    data = stress_data(0.0, 0.3)
    assert osc.stress(data, osc.State(63, "high", 1), 1.2, 0, 2e-9) == pytest.approx(1.5, abs=2e-3)
