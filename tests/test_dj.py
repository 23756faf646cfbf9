# ============================================================================
# test_dj.py  jitter measurement of the low-gear bench
# ============================================================================

import math
import re

import numpy as np
import pytest

import dj
import loop_model
import measure

PERIOD = 1 / 8.16e9


def crossings_with(error_of, count=2000, period=PERIOD):
    """Alternating rising and falling crossings of an ideal clock plus error_of(t)."""
    times = np.arange(count) * period / 2 + 3e-9
    times = times + error_of(times)
    return times[0::2], times[1::2]


# ============================================================================
# TIE of the crossings
# ============================================================================

def test_sinusoidal_tie_reads_its_peak_to_peak():
    rise, fall = crossings_with(lambda t: 1.5e-12 * np.sin(2 * np.pi * 37e6 * t))
    _, error = dj.tie(rise, fall, PERIOD)
    assert np.ptp(error) == pytest.approx(3e-12, abs=0.02e-12)
    assert abs(np.mean(error)) < 1e-18


def test_square_tie_reads_its_peak_to_peak():
    rise, fall = crossings_with(lambda t: np.where(np.sin(2 * np.pi * 20e6 * t) > 0, 1e-12, -0.6e-12))
    _, error = dj.tie(rise, fall, PERIOD)
    assert np.ptp(error) == pytest.approx(1.6e-12, abs=1e-16)


def test_duty_cycle_error_counts_on_both_edges():
    rise, fall = crossings_with(lambda t: np.zeros_like(t))
    _, error = dj.tie(rise, fall + 0.5e-12, PERIOD)
    assert np.ptp(error) == pytest.approx(0.5e-12, abs=1e-16)
    assert error[1] > error[0]


def test_frequency_offset_does_not_read_small():
    rise, fall = crossings_with(lambda t: np.zeros_like(t), count=2000, period=PERIOD * (1 + 1e-4))
    _, error = dj.tie(rise, fall, PERIOD)
    # 1000 cycles at 100 ppm drift by 12.3 ps end to end
    assert np.ptp(error) == pytest.approx(1000 * PERIOD * 1e-4, rel=0.01)


def test_swapped_edges_fail():
    rise, fall = crossings_with(lambda t: np.zeros_like(t), count=40)
    rise, fall = rise.copy(), fall.copy()
    rise[5], fall[5] = fall[5], rise[5]
    with pytest.raises(ValueError, match="alternate"):
        dj.tie(rise, fall, PERIOD)


def test_missing_crossing_fails():
    rise, fall = crossings_with(lambda t: np.zeros_like(t), count=40)
    with pytest.raises(ValueError):
        dj.tie(np.delete(rise, 7), np.delete(fall, 7), PERIOD)


@pytest.mark.parametrize("rise, fall", [([], []), ([1e-9], [1.06e-9]), ([1e-9, np.nan], [1.06e-9, 1.2e-9])])
def test_empty_or_garbled_crossings_fail(rise, fall):
    with pytest.raises(ValueError):
        dj.tie(rise, fall, PERIOD)


# ============================================================================
# TIE from a waveform
# ============================================================================

def test_clock_tie_from_a_sampled_tank():
    step = 0.625e-12
    t = np.arange(0, 60e-9, step)
    shift = 1e-12 * np.sin(2 * np.pi * 50e6 * t)
    plus = 0.9 * np.sin(2 * np.pi * (t - shift) / PERIOD)
    _, error = dj.clock_tie(t, plus, -plus, PERIOD, 5e-9, 55e-9)
    assert np.ptp(error) == pytest.approx(2e-12, abs=0.03e-12)


def test_clock_tie_with_an_empty_window_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        dj.clock_tie(t, np.sin(t), -np.sin(t), PERIOD, 2e-9, 3e-9)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "dj_wave.txt"
    path.write_text("1e-12 0.1 1e-12 0.2\n2e-12 nope 2e-12 0.3\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["tankp", "tankn"])
    path.write_text("")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["tankp", "tankn"])


def test_div32_tie_sees_a_frequency_offset_and_a_missing_edge():
    ref = 1 / 255e6
    edges = 10e-9 + np.arange(40) * ref * (1 + 2e-4)
    assert np.ptp(dj.edge_tie(edges, ref)) == pytest.approx(39 * ref * 2e-4, rel=1e-6)
    with pytest.raises(ValueError):
        dj.edge_tie(np.delete(edges, 10), ref)


# ============================================================================
# Kept stretch
# ============================================================================

def test_kept_stretch_starts_at_the_second_reversal():
    ref = np.arange(20.0)
    up = [1, 1, 1, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1]
    assert dj.kept_start(ref, up, least=4) == 8
    down = [0, 0, 0, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0]
    assert dj.kept_start(ref, down, least=4) == 8
    assert dj.kept_start(ref, up, least=12) == 12


def test_one_way_decisions_fail():
    with pytest.raises(ValueError, match="never turned"):
        dj.kept_start(np.arange(20.0), [1] * 19 + [0])
    with pytest.raises(ValueError):
        dj.kept_start(np.arange(20.0), [1, 0] * 5)


# ============================================================================
# Presets and deck
# ============================================================================

def fake_fit(step):
    fit = {"base": (8.0) ** -2, "coarse": [1e-4 * (1 << bit) for bit in range(6)], "fine": -1e-5,
           "prop": -1.5e-6, "step": step}
    return fit


def test_fit_moves_to_the_finer_step():
    fit = fake_fit(2.5e-12)
    same = dj.fit_at_step(fit, 2.5e-12)
    assert same["base"] == pytest.approx(fit["base"], rel=1e-12)
    finer = dj.fit_at_step(fit, 0.625e-12)
    rise = loop_model.fit_frequency(finer, 0, 0) / loop_model.fit_frequency(fit, 0, 0) - 1
    # (wh)^2/12 at 8 GHz is 0.132 % at 2.5 ps and 0.0082 % at 0.625 ps
    x = lambda h: (2 * math.pi * 8e9 * h) ** 2 / 12
    assert rise == pytest.approx(x(2.5e-12) - x(0.625e-12), rel=0.02)


def deck_lines():
    run = {"vdd": 1.14, "fref": 255e6, "header": "header.spice", "netlist": "netlist.spice"}
    presets = {"coarse": 6, "first_units": 17, "fit_unit_hz": 2.2e6, "prop_hz": 0.28e6, "balance": 170e-12}
    return run, dj.dj_deck(run, presets)


def pwl_points(line):
    values = [float(value.replace("p", "e-12")) for value in line.split()]
    return values[0::2], values[1::2]


def test_deck_starts_in_high_gear_at_the_fine_step():
    run, deck = deck_lines()
    control = re.search(r"(?m)^ALOGIC \[(.*?)\]", deck).group(1).split()
    assert len(control) == 26
    # top bit first: bit 21 is the gear, bit 20 skip_stages
    assert control[25 - 21] == "gear_d"
    assert control[25 - 20] == "skip_d"
    assert re.search(r"(?m)^AGEAR \[gear skip\] \[gear_d skip_d\]", deck)
    assert re.search(r"(?m)^tran 6\.25e-13 ", deck)
    for line in re.findall(r"(?m)^alter @vrst\[pwl\] = \[(.*)\]$", deck):
        times = [float(value.replace("p", "e-12")) for value in line.split()[0::2]
                 if not value.startswith("$")]
        assert times == sorted(times)


def test_each_reading_loads_a_word_and_the_last_one_is_printed():
    run, deck = deck_lines()
    readings, phase, _, _ = dj.schedule(run)
    assert len(readings) == dj.READINGS and readings[-1] < phase
    loads = re.findall(r"(?m)^alter @vrst\[pwl\] = \[(.*)\]$", deck)
    # one load after each reading, then the release at the phase pause
    assert len(loads) == dj.READINGS + 1
    # a pulse is four points after the three of the start, each pulse starting 0.1 ns after its reading
    starts = [float(value) for value in loads[-2].split()[6::8][:dj.READINGS]]
    assert starts == pytest.approx(readings + 0.1e-9)
    assert len(re.findall(r"(?m)^print word$", deck)) == 1
    assert re.search(r"(?m)^print word$", deck).start() > deck.index(f"stop when time > {phase:.6e}")


def test_gear_moves_to_low_at_the_window_end_or_a_reversal():
    run, deck = deck_lines()
    _, phase, checks, stop = dj.schedule(run)
    assert checks[0] - phase == pytest.approx(dj.HIGH_GEAR, abs=1 / run["fref"])
    assert stop - checks[0] == pytest.approx(dj.LOW_LENGTH)

    # high gear with skip_stages low until the window's end
    times, gear = pwl_points(re.search(r"(?m)^VGEAR gear 0 PWL\((.*)\)$", deck).group(1))
    assert gear[0] == pytest.approx(1.14) and gear[-1] == 0
    assert times[-1] == pytest.approx(checks[-1] + 0.15e-9)
    times, skip = pwl_points(re.search(r"(?m)^VSKIP skip 0 PWL\((.*)\)$", deck).group(1))
    assert skip[0] == 0 and skip[-1] == pytest.approx(1.14)

    # every check inside the window may move both inputs at once, after its own pause
    moves = re.findall(r"(?m)^alter @vgear\[pwl\] = \[(.*)\]$", deck)
    assert len(moves) == dj.SWITCH_CYCLES - 1
    for index, line in enumerate(moves, start=1):
        times, gear = pwl_points(line)
        assert times[-1] == pytest.approx(checks[index] + 0.15e-9)
        assert gear[-1] == 0
    pauses = [float(value) for value in re.findall(r"(?m)^stop when time > (\S+)$", deck)
              if not value.startswith("$")]
    assert pauses == sorted(pauses)


# ============================================================================
# Figures from a synthetic locked record
# ============================================================================

FREF = 255e6
VDD = 1.14


def square(t, edges, high):
    """A wave at VDD for high seconds after each edge."""
    index = np.searchsorted(edges, t, side="right") - 1
    since = t - edges[np.clip(index, 0, None)]
    return np.where((index >= 0) & (since < high), VDD, 0.0)


def locked_record(tank_ppm=0.0, up=None, high_wobble=1e-12):
    """A record that runs in high gear to 20 ns and in low gear after, locked at 170 ps.

    The phase wobbles by high_wobble each way in high gear and by 1 ps in low gear.
    """
    period = 1 / FREF
    t = np.arange(0, 150e-9, 1e-12)
    ref = 2e-9 + period * np.arange(40)
    switch = 20e-9
    # edges on the 1 ps grid, so the square waves' crossings are exact
    sign = np.tile([1.0, -1.0], 20)
    wobble = np.where(ref > switch + period, 1e-12, high_wobble) * sign
    div = ref + 170e-12 + np.round(wobble, 13)
    decisions = (sign < 0) if up is None else np.asarray(up, dtype=bool)
    held = decisions.astype(float) * VDD
    index = np.clip(np.searchsorted(ref + 0.5 * period, t, side="right") - 1, 0, None)
    dec1 = np.where(t >= ref[0] + 0.5 * period, held[index], 0.0)
    dec0 = np.where(t >= ref[1] + 0.5 * period, held[np.clip(index - 1, 0, None)], 0.0)
    shift = 1e-12 * np.sin(2 * np.pi * 30e6 * t)
    tank = 0.8 * np.sin(2 * np.pi * 32 * FREF * (1 + tank_ppm * 1e-6) * (t - shift))
    # the bank holds 14 units and the dither unit half the time, so the word is 14.5
    dither = square(t, ref[0::2] + 0.25 * period, period)
    units = 14.0 + (dither > VDD / 2)
    data = {"time": t, "tankp": tank / 2, "tankn": -tank / 2, "ckp": tank / 2, "ckn": -tank / 2,
            "div32": square(t, div, period / 2), "refb": square(t, ref, period / 2), "dec1": dec1,
            "dec0": dec0, "clk_log": square(t, ref[0::2] + 0.6 * period, period), "units": units}
    unit = 2.2e6
    values = {"release": 1e-9, "switchtime": switch, "switched": 1.0, "slope": unit,
              "word": int(14.5 * 1024), "held": 32 * FREF - 0.5 * unit, "first": 32 * FREF + 3 * unit,
              "moved": 14.0, "estimate": 14.4, "third": 32 * FREF - 0.4 * unit, "thirdslope": unit, "thirdword": 14.6,
              "speed": 0.07, "cpu_s": 100.0}
    presets = {"balance": 170e-12, "fit_unit_hz": unit, "coarse": 6}
    return {"vdd": VDD, "fref": FREF}, presets, data, values


def test_figures_of_a_locked_record():
    figures, checks = dj.dj_figures(*locked_record())
    assert figures["dj_pp_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["phase_pp_ps"] == pytest.approx(2.0, abs=0.01)
    assert abs(figures["phase_from_balance_ps"]) < 0.05
    assert figures["limit_cycle_refs"] == 2
    assert figures["up_share"] == pytest.approx(0.5, abs=0.05)
    assert figures["start_offset_units"] == pytest.approx(0.0, abs=1e-9)
    assert figures["slips"] == 0
    assert figures["low_word_units"] == pytest.approx(14.5, abs=0.01)
    assert figures["high_gear_ns"] == pytest.approx(19.0)
    assert figures["third_offset_units"] == pytest.approx(-0.4)
    assert all(checks.values())


def test_high_gear_stays_out_of_the_figures():
    figures, _ = dj.dj_figures(*locked_record(high_wobble=5e-12))
    assert figures["phase_pp_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["switch_error_ps"] == pytest.approx(1.0, abs=0.01)
    assert figures["skipped_ns"] > 0


def test_a_move_too_late_for_low_gear_fails():
    run, presets, data, values = locked_record()
    values["switchtime"] = data["time"][-1] - 10e-9
    with pytest.raises(ValueError, match="low gear"):
        dj.dj_figures(run, presets, data, values)


def test_figures_of_a_fast_tank_read_large():
    figures, _ = dj.dj_figures(*locked_record(tank_ppm=100))
    assert figures["dj_pp_ps"] > 10


def test_one_way_decisions_fail_the_figures():
    with pytest.raises(ValueError):
        dj.dj_figures(*locked_record(up=[1] * 40))


# ============================================================================
# CI form: balance sweeps
# ============================================================================

def sweep_record(offsets, delay, missing=None):
    """REF and divider edges of a detector sweep whose divider lands offset + delay after REF."""
    period = 1 / FREF
    lead = np.full(dj.loop.SWEEP_LEAD, offsets[0])
    placed = np.concatenate((lead, offsets))
    ref = dj.loop.REF_START + 30e-12 + period * np.arange(placed.size)
    div = ref + placed + delay
    if missing is not None:
        div = np.delete(div, missing)
    t = np.arange(0, ref[-1] + period, 1e-12)
    data = {"time": t, "refb": square(t, np.round(ref, 12), period / 2),
            "div": square(t, np.round(div, 12), period / 4)}
    return {"vdd": VDD, "fref": FREF}, data


def test_sweep_delay_reads_the_programmed_lag():
    offsets = np.arange(-70e-12, 116e-12, 6e-12)
    run, data = sweep_record(offsets, 104e-12)
    assert dj.sweep_delay(run, data, offsets) == pytest.approx(104e-12, abs=1.5e-12)
    run, data = sweep_record(offsets, -20e-12)
    assert dj.sweep_delay(run, data, offsets) == pytest.approx(-20e-12, abs=1.5e-12)


def test_sweep_delay_with_a_missing_divider_edge_fails():
    offsets = np.arange(-70e-12, 116e-12, 6e-12)
    run, data = sweep_record(offsets, 104e-12, missing=10)
    with pytest.raises(dj.BenchError):
        dj.sweep_delay(run, data, offsets)


def test_fine_offsets_centre_on_the_coarse_balance():
    offsets = dj.fine_offsets(172.6e-12, 104e-12)
    assert offsets.size == 13
    assert offsets[6] == pytest.approx(68.6e-12)
    assert np.diff(offsets) == pytest.approx(np.full(12, dj.FINE_PITCH))
    assert dj.fine_offsets(172.6e-12, 110e-12)[6] < offsets[6]


# ============================================================================
# CI form: decks
# ============================================================================

def ci_presets():
    return {"coarse": 5, "units": 15.1, "settle_units": 15, "fit_unit_hz": 2.7e6, "prop_hz": 0.3e6,
            "balance": 174e-12, "coarse_balance": 172.6e-12}


def test_settle_deck_holds_the_logic_at_the_whole_word():
    run = {"vdd": 1.14, "fref": 255e6, "header": "header.spice", "netlist": "netlist.spice",
           "slow_nodes": ["xbias.ng", "vreg"]}
    deck = dj.settle_deck(run, ci_presets())
    assert re.search(r"(?m)^tran 2\.5e-12 ", deck)
    assert re.search(r"(?m)^VRST rst_b 0 PWL\(0 1\.14 10p 1\.14 20p 0 1 0\)$", deck)
    assert "alter @vrst" not in deck
    # 15 units, no fraction: word bits 10 to 13 high, the rest low
    levels = {int(bit): float(level) for bit, level in re.findall(r"(?m)^VWORD(\d+) \S+ 0 (\S+)$", deck)}
    assert [bit for bit, level in levels.items() if level > 0] == [10, 11, 12, 13]
    assert re.search(r"(?m)^VGEAR gear 0 0$", deck) and re.search(r"(?m)^VSKIP skip 0 1\.14$", deck)
    assert len(re.findall(r"(?m)^meas tran node\d+ avg", deck)) == 2
    ends = dj.settle_windows(run)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, dj.WINDOW_CYCLES / run["fref"]))


def test_jitter_deck_trims_once_and_ends_after_the_kept_stretch():
    run = {"vdd": 1.14, "fref": 255e6, "header": "header.spice", "netlist": "netlist.spice"}
    deck = dj.ci_deck(run, ci_presets())
    assert re.search(r"(?m)^tran 6\.25e-13 ", deck)
    assert len(re.findall(r"(?m)^alter @vrst\[pwl\]", deck)) == 2
    assert len(re.findall(r"(?m)^print word$", deck)) == 1
    assert "let trimmed = 15 + " in deck
    # each decision is read a REF period after the last, from one period after release
    reads = [float(value) for value in re.findall(r"(?m)^let at = release \+ (\S+)$", deck)]
    assert len(reads) == dj.LOW_CYCLES
    assert reads[0] == pytest.approx(1 / run["fref"] - 20e-12)
    assert np.diff(reads) == pytest.approx(np.full(len(reads) - 1, 1 / run["fref"]))
    # a second reversal at cycle 2 keeps from LEAST_SKIP, and one at cycle 9 from 9
    ends = [int(value) for value in re.findall(r"(?m)^let endcycle = (\d+)$", deck)]
    assert ends[0] == dj.LOW_CYCLES
    assert ends[2] == dj.LEAST_SKIP + dj.KEPT_CYCLES
    assert ends[9] == 9 + dj.KEPT_CYCLES
    # a run with no reversal in its first ONE_WAY_CYCLES decisions stops there
    stop = deck.index(f"meas tran decision{dj.ONE_WAY_CYCLES - 1} ")
    assert deck.index("if reversals < 0.5", stop) < deck.index(f"meas tran decision{dj.ONE_WAY_CYCLES} ")


# ============================================================================
# CI form: figures
# ============================================================================

def ci_record(up=None, held_units=-0.5, end=150e-9):
    run, presets, data, values = locked_record(up=up, high_wobble=1e-12)
    keep = data["time"] <= end
    data = {name: wave[keep] for name, wave in data.items()}
    data["tx"] = 0.58 + 1e-4 * data["time"] / 150e-9
    unit = presets["fit_unit_hz"]
    values = {"release": 1e-9, "trim": 32 * FREF + 0.3 * unit, "trimmed": 14.2, "word": int(14.5 * 1024),
              "held": 32 * FREF + held_units * unit, "speed": 0.07, "cpu_s": 100.0}
    presets.update({"settle_units": 14, "coarse_balance": 172e-12})
    return run, presets, data, values


def test_ci_figures_of_a_locked_record():
    figures, checks = dj.ci_figures(*ci_record())
    assert figures["dj_pp_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["phase_pp_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["start_error_ps"] == pytest.approx(1.0, abs=0.01)
    assert figures["start_offset_units"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trim_offset_units"] == pytest.approx(0.3)
    assert figures["kept_refs"] >= dj.LEAST_KEPT
    # the kept stretch starts LEAST_SKIP edges after the first, which is 1 ns after release
    assert figures["skipped_ns"] == pytest.approx(1 + dj.LEAST_SKIP / FREF * 1e9, abs=0.01)
    assert figures["tx_kept_drift_mv"] > 0
    assert all(checks.values())


def test_ci_start_offset_sign_and_bound():
    figures, checks = dj.ci_figures(*ci_record(held_units=-0.1))
    assert figures["start_offset_units"] == pytest.approx(0.4)
    assert not checks["started near lock"]
    figures, checks = dj.ci_figures(*ci_record(held_units=-0.9))
    assert figures["start_offset_units"] == pytest.approx(-0.4)
    assert not checks["started near lock"]


def test_ci_decisions_one_way_at_the_end_miss_the_lock_check():
    up = [1, 0] * 12 + [1] * 16
    _, checks = dj.ci_figures(*ci_record(up=up))
    assert not checks["locked at the end"]
    up = [1, 0] * 12 + [0] * 16
    _, checks = dj.ci_figures(*ci_record(up=up))
    assert not checks["locked at the end"]


def test_ci_short_record_fails():
    with pytest.raises(ValueError, match="kept"):
        dj.ci_figures(*ci_record(end=95e-9))


def test_ci_one_way_decisions_fail():
    with pytest.raises(ValueError, match="never turned"):
        dj.ci_figures(*ci_record(up=[1] * 40))


def test_swing_reads_peak_to_peak():
    t = np.arange(0, 4e-9, 1e-12)
    wave = 0.9 * np.sin(2 * np.pi * 8e9 * t)
    assert dj.swing(t, wave / 2, -wave / 2, 1e-9, 3e-9) == pytest.approx(1.8, abs=1e-3)
    with pytest.raises(ValueError):
        dj.swing(t, wave, -wave, 5e-9, 6e-9)


def test_tx_is_held_at_its_start_value_only_where_the_start_sets_it():
    assert dj.tx_hold({"bias": {"vreg": 0.97}}) == []
    lines = dj.tx_hold({"bias": {"xosc.xcore.tx": 0.581}})
    assert "VTXHOLD txheld 0 0.581" in lines
    assert any(line.startswith("STXHOLD xtop.xosc.xcore.tx txheld txgate 0 ") for line in lines)
    times, levels = pwl_points(re.search(r"PWL\((.*)\)", lines[1]).group(1))
    assert levels[0] == 1 and levels[-1] == 0
    assert times[1] == pytest.approx(dj.TX_HOLD)
