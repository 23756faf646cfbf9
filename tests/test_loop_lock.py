# ============================================================================
# test_loop_lock.py  lock evidence of the loop bench on known records
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

import loop
import measure

CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 4e-9


def run_settings(sign=1):
    return {"vdd": 1.2, "fref": 1 / PERIOD, "phase_sign": sign, "frequency_sign": 1}


def presets(balance=130e-12):
    # the records start at word 16.0 and settle at 15.3, so the release offset is 0.7
    return {"balance": balance, "start_units": 16.0, "release_offset_units": 0.7}


def figures(name, balance=130e-12):
    folder = CASES / f"loop_{name}"
    release = loop.read_release(folder / "loop.log")
    return loop.lock_figures(run_settings(), presets(balance), loop.read_waves(folder), release)


# ============================================================================
# Records
# ============================================================================

def test_locked_limit_cycle():
    result = figures("locked")
    assert result["locked"] == 1
    assert result["slips"] == 0
    assert result["limit_cycle_refs"] == 6
    assert result["start_error_ps"] == pytest.approx(149, abs=0.5)
    assert result["up_share"] == pytest.approx(0.5, abs=0.1)
    assert result["integral_move"] == pytest.approx(1.0, abs=0.05)
    assert abs(result["balance_offset_ps"]) < 1
    assert result["power_mw"] == pytest.approx(12.0, rel=1e-3)
    assert 0 < result["settle_ns"] < 60


def test_all_dn_ramp_is_not_locked():
    result = figures("all_dn")
    assert result["locked"] == 0
    assert result["up_share"] == 0


def test_slow_ramp_across_the_balance_is_not_locked():
    result = figures("ramp")
    assert result["locked"] == 0
    # 0.3 ps a cycle over 20 cycles of hold
    assert result["hold_drift_ps"] == pytest.approx(6.0, rel=0.1)


def test_cycle_slip_is_not_locked():
    result = figures("slip")
    assert result["slips"] >= 1
    assert result["locked"] == 0


def test_dead_integral_path_is_not_locked():
    result = figures("dead")
    assert result["integral_move"] == pytest.approx(0.0, abs=0.05)
    assert result["locked"] == 0


def test_record_ending_before_the_last_div32_edge():
    result = figures("late_end", balance=185e-12)
    assert result["locked"] == 1
    assert result["offset_ps"] == pytest.approx(185, abs=1)
    assert result["start_error_ps"] == pytest.approx(204, abs=0.5)


def test_first_edge_off_its_step_fails():
    with pytest.raises(loop.BenchError, match="first REF edge"):
        figures("locked", balance=120e-12)
    negative = run_settings(sign=-1)
    folder = CASES / "loop_locked"
    with pytest.raises(loop.BenchError, match="first REF edge"):
        loop.lock_figures(negative, presets(), loop.read_waves(folder), loop.read_release(folder / "loop.log"))


# ============================================================================
# Logs
# ============================================================================

@pytest.mark.parametrize("name", ["no_release", "two_releases", "failed_meas"])
def test_bad_logs_fail(name):
    with pytest.raises(loop.BenchError):
        loop.read_release(CASES / f"log_{name}.log")


def test_release_read_from_a_good_log():
    assert loop.read_release(CASES / "loop_locked" / "loop.log") == pytest.approx(1e-9)


def test_log_error_lines_are_found():
    assert loop.log_errors("Note: no compatibility mode\nError: unknown subckt: xfoo\n")
    assert loop.log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    # the fallback operating point drops the preset .ic values
    assert loop.log_errors("Warning: source stepping failed\nNote: Transient op started\n")
    assert not loop.log_errors("Circuit: * pistil\nDoing analysis at TEMP = 27\n")


def test_release_offset_sign_and_size():
    loop.check_release_offset(0.7, 1)
    loop.check_release_offset(-1.2, -1)
    for offset, sign in [(0.3, 1), (-0.7, 1), (0.7, -1), (-0.49, -1)]:
        with pytest.raises(loop.BenchError):
            loop.check_release_offset(offset, sign)


# ============================================================================
# Pairing and settings
# ============================================================================

def test_pair_edges_drops_a_partner_past_the_record():
    ref = np.array([1.0, 5.0, 9.0]) * 1e-9
    div = ref[:2] + 0.185e-9
    kept, error, unpaired = measure.pair_edges(ref, div, PERIOD, 0.0, 9.1e-9)
    assert list(kept) == pytest.approx(list(ref[:2]))
    assert error == pytest.approx([0.185e-9, 0.185e-9])
    assert unpaired == 0


def test_pair_edges_counts_a_missing_edge_inside():
    ref = np.arange(1, 6) * PERIOD
    div = np.delete(ref + 0.1e-9, 2)
    _, error, unpaired = measure.pair_edges(ref, div, PERIOD, 0.0, 30e-9)
    assert unpaired == 1
    assert error.size == 4


def test_pair_edges_signs_and_bad_input():
    ref = np.arange(1, 4) * PERIOD
    _, late, _ = measure.pair_edges(ref, ref + 30e-12, PERIOD, 0.0, 20e-9)
    _, early, _ = measure.pair_edges(ref, ref - 30e-12, PERIOD, 0.0, 20e-9)
    assert late == pytest.approx([30e-12] * 3)
    assert early == pytest.approx([-30e-12] * 3)
    with pytest.raises(ValueError):
        measure.pair_edges(ref, ref, 0.0, 0.0, 20e-9)
    with pytest.raises(ValueError):
        measure.pair_edges(ref, ref, PERIOD, 5e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.pair_edges(ref, [np.nan], PERIOD, 0.0, 20e-9)


def test_slips_and_drift_slope():
    assert measure.slips([1e-12, 2e-12, 4.1e-9, 4.2e-9], PERIOD) == 1
    assert measure.slips([1e-12, -1e-12, 2e-12], PERIOD) == 0
    times = np.arange(10) * 1e-9
    assert measure.drift_slope(times, 3e-3 * times) == pytest.approx(3e-3)
    assert measure.drift_slope(times, -3e-3 * times) == pytest.approx(-3e-3)
    with pytest.raises(ValueError):
        measure.drift_slope([1.0], [1.0])


def test_signoff_runs_only_the_transistor_top(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "COSIM", tmp_path / "cosim.so")
    for name in ("header.spice", "netlist.spice", "cosim.so"):
        (tmp_path / name).write_text("* empty\n")
    environ = {"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.14", "SIGNOFF_FREF": "255e6",
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "PISTIL_LOOP_TOP": "behav"}
    run = loop.settings([], environ)
    assert (run["phase_sign"], run["frequency_sign"]) == (-1, 1)
    assert loop.TOP.name == "pistil_analog.spice"
    assert "pistil_analog" in loop.loop_deck(dict(run, bias={}), {
        "coarse": 5, "word": 15 << 10, "balance": 130e-12, "fine_unit_mhz": 2.5})
    with pytest.raises(SystemExit):
        loop.settings(["--top", "behav"], environ)


def test_unknown_corner_fails(tmp_path):
    environ = {"SIGNOFF_CORNER": "nokit", "SIGNOFF_VDD": "1.2", "SIGNOFF_FREF": "250e6",
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "h"),
               "SIGNOFF_NETLIST": str(tmp_path / "n")}
    with pytest.raises(loop.BenchError):
        loop.settings([], environ)


# ============================================================================
# Preset word from the preset run's two readings
# ============================================================================

TARGET = 8e9


def preset_start(units=16.4, unit_mhz=2.0):
    return {"fit_units": units, "fit_unit_mhz": unit_mhz, "preset_start": int(round(units))}


def test_preset_start_word_lies_toward_mid_range():
    assert loop.preset_start_word(14.6) == 18
    assert loop.preset_start_word(15.4) == 18
    assert loop.preset_start_word(16.6) == 14
    assert loop.preset_start_word(29.2) == 26
    assert loop.preset_start_word(0.2) == 3


def test_preset_word_secant():
    # tank rises 3 MHz a unit and lands on target at 13.5 units
    first = TARGET + (16 - 13.5) * 3e6
    second = TARGET + (14 - 13.5) * 3e6
    result = loop.preset_word(preset_start(), first, second, 14, TARGET)
    assert result["fine_unit_mhz"] == pytest.approx(3.0)
    assert result["units"] == pytest.approx(13.5)
    assert result["word"] == 14 << loop.FRAC_BITS


def test_preset_word_small_move_keeps_fit_unit():
    first = TARGET + 1.0e6
    second = TARGET + 0.6e6
    result = loop.preset_word(preset_start(), first, second, 17, TARGET)
    assert result["fine_unit_mhz"] == pytest.approx(2.0)
    assert result["units"] == pytest.approx(17 - 0.3)


def test_preset_word_low_side_sign():
    # the tank sits below target, so the word must rise
    first = TARGET - 3.5 * 3e6
    second = TARGET - 0.5 * 3e6
    result = loop.preset_word(preset_start(units=12.0), first, second, 15, TARGET)
    assert result["fine_unit_mhz"] == pytest.approx(3.0)
    assert result["units"] == pytest.approx(15.5)


def test_preset_word_reversed_slope_fails():
    with pytest.raises(loop.BenchError):
        loop.preset_word(preset_start(), TARGET - 3e6, TARGET + 3e6, 14, TARGET)


def test_preset_word_outside_range_fails():
    with pytest.raises(loop.BenchError):
        loop.preset_word(preset_start(units=29.0), TARGET - 20e6, TARGET - 17e6, 30, TARGET)


# ============================================================================
# Transistor run started in lock (two-run form)
# ============================================================================

BALANCE = 130e-12
RELEASE = 1.0e-9


def in_lock_record(drift=-1.5e-12, dropped=None, up=True, first=20e-12, cycles=12):
    """REF, div32, decisions, bank and tank of a short run after release."""
    step = 2e-12
    time = np.arange(0.0, RELEASE + (cycles + 1.5) * PERIOD, step)
    ref = RELEASE + 0.5e-9 + PERIOD * np.arange(cycles)
    div = ref + BALANCE + first + drift * np.arange(cycles)
    # tank rising crossings, 32 to each div32 period and half a tank period after
    # its edges, one left out where asked
    crossings = []
    for index in range(cycles - 1):
        period = (div[index + 1] - div[index]) / 32
        crossings += [div[index] + (tick + 0.5) * period for tick in range(32) if (index, tick) != dropped]
    tick = (div[1] - div[0]) / 32
    crossings = np.concatenate(([div[0] - 1.5 * tick, div[0] - 0.5 * tick], crossings,
                                [div[-1] + 0.5 * tick, div[-1] + 1.5 * tick]))
    phase = np.interp(time, crossings, np.arange(crossings.size),
                      left=-1.0, right=float(crossings.size))
    tank = np.where((time > crossings[0]) & (time < crossings[-1]), np.sin(2 * np.pi * phase), 0.0)

    def square(edges):
        return 1.2 * (((time[:, None] >= edges) & (time[:, None] < edges + PERIOD / 2)).any(axis=1))

    return {
        "time": time, "refb": square(ref), "div32": square(div),
        "dec1": np.full(time.size, 1.2 if up else 0.0),
        "units": np.where(time > RELEASE + 8e-9, 16.0 + (1 if up else -1), 16.0),
        "ckp": tank / 2, "ckn": -tank / 2,
    }


def check(data, sign=1):
    settings = dict(run_settings(sign), vdd=1.2)
    presets = {"balance": BALANCE, "start_units": 16.0}
    return loop.check_figures(settings, presets, data, RELEASE)


def test_in_lock_count_and_correction():
    result = check(in_lock_record())
    assert result["check_passed"] == 1
    assert result["count_errors"] == 0
    assert result["correction_ps"] == pytest.approx(13.5, abs=1.0)
    assert result["start_error_ps"] == pytest.approx(150.0, abs=0.1)


def test_in_lock_missing_tank_period():
    result = check(in_lock_record(dropped=(3, 10)))
    assert result["count_errors"] == 1
    assert result["check_passed"] == 0


def test_in_lock_phase_moving_away():
    result = check(in_lock_record(drift=+1.5e-12))
    assert result["correction_ps"] < 0
    assert result["check_passed"] == 0


def test_in_lock_decisions_of_the_wrong_sign():
    result = check(in_lock_record(up=False))
    assert result["decision_agreement"] == 0.0
    assert result["bank_move_units"] < 0
    assert result["check_passed"] == 0


def test_in_lock_early_step_wants_down():
    # div32 leads the balance by the step, so DN is the right answer
    result = check(in_lock_record(first=-20e-12, drift=+1.5e-12, up=False), sign=-1)
    assert result["check_passed"] == 1


def test_in_lock_first_edge_off_its_step_fails():
    with pytest.raises(loop.BenchError, match="first REF edge"):
        check(in_lock_record(first=25e-12))


def test_in_lock_short_record_fails():
    with pytest.raises(loop.BenchError, match="REF edges after release"):
        check(in_lock_record(cycles=6))


def test_integral_levels_take_off_kp():
    # pairs alternate UU and DD, so none is mixed; during each clk_log cycle the bank
    # shows the word 15.25 plus Kp_hi's unit from the pair read at the edge starting it
    time = np.arange(0.0, 80e-9, 10e-12)
    clock = 2e-9 + 2 * PERIOD * np.arange(9)
    pair_up = np.arange(9) % 2 == 0
    high = ((time[:, None] >= clock) & (time[:, None] < clock + PERIOD)).any(axis=1)
    cycle = np.searchsorted(clock, time, side="right") - 1
    decision = np.where(pair_up[np.clip(cycle, 0, 8)], 1.2, 0.0)
    step = np.where(pair_up[np.clip(cycle - 1, 0, 8)], 1.0, -1.0)
    units = 15.25 + np.where(cycle >= 1, step, 0.0)
    data = {"time": time, "clk_log": 1.2 * high, "dec0": decision, "dec1": decision, "units": units}
    found, level = loop.integral_levels(data, 1.2, PERIOD, clock[0] + PERIOD)
    assert found.size >= 4
    assert np.allclose(level, 15.25)
    # read without taking Kp_hi off, the same bank would swing by a whole unit
    assert np.ptp(units[time > clock[1]]) == pytest.approx(2.0)


# ============================================================================
# Model records
# ============================================================================

def model_record(decisions, integral, cycles=150, step=20e-12, balance=0.0):
    """A model settling record: REF edges, errors, decision levels and the bank.

    decisions(k) is REF cycle k's decision (True for UP), integral(k) the integral
    word in units over the clk_log cycle that starts at REF edge k.
    """
    period = PERIOD
    ref = period * (1 + np.arange(cycles))
    k = np.arange(cycles)
    error = balance + step * np.exp(-k / 6) + 3e-12 * np.sin(2 * np.pi * k / 8)
    time = np.arange(0.0, ref[-1] + period, 50e-12)
    up = np.array([decisions(index) for index in range(cycles)])
    # DEC1 holds REF cycle k's decision from the falling edge after it, DEC0 the one before
    slot = np.clip(np.floor((time - period / 2) / period).astype(int) - 1, 0, cycles - 1)
    later = time >= ref[0] + period / 2
    dec1 = np.where(later, np.where(up[slot], 1.2, 0.0), 0.0)
    dec0 = np.where(later & (slot >= 1), np.where(up[np.maximum(slot - 1, 0)], 1.2, 0.0), 0.0)
    # clk_log rises at even REF edges; the bank shows the integral word plus Kp_hi's unit
    # from the pair read just before the edge
    cycle = np.floor(time / (2 * period)).astype(int)
    clk = np.where(time - cycle * 2 * period < period, 1.2, 0.0)
    units = np.zeros(time.size)
    for start in range(0, cycles, 2):
        edge = start * period
        newer = up[start - 2] if start >= 2 else False
        older = up[start - 3] if start >= 3 else True
        proportional = 1.0 if newer and older else -1.0 if not newer and not older else 0.0
        inside = (time >= edge) & (time < edge + 2 * period)
        units[inside] = integral(start) + proportional
    return {"ref": ref, "error": error, "release": 0.5 * period, "time": time, "dec1": dec1,
            "dec0": dec0, "clk_log": clk, "units": units}


def model_judged(record, offset=0.7, start=16.0):
    checks, figures, _ = loop.model_lock_figures(run_settings(), record, 0.0, start, offset)
    return checks, figures


def test_model_record_taken_back_by_the_integral_path_is_locked():
    record = model_record(lambda k: k % 2 == 0, lambda k: 16.0 - 0.7 * (1 - np.exp(-k / 30)))
    checks, figures = model_judged(record)
    assert all(checks.values()), checks
    assert figures["locked"] == 1
    assert figures["integral_move"] == pytest.approx(1.0, abs=0.05)
    assert figures["up_share"] == pytest.approx(0.5, abs=0.05)


def test_model_record_held_by_kp_alone_is_not_locked():
    # 0.7 units off, held by Kp_hi with five UP decisions in six and the word unmoved
    record = model_record(lambda k: k % 6 != 0, lambda k: 16.0)
    checks, figures = model_judged(record)
    assert figures["locked"] == 0
    assert not checks["decisions mixed"]
    assert not checks["integral path acted"]
    assert figures["integral_move"] == pytest.approx(0.0, abs=0.05)
    assert figures["up_share"] == pytest.approx(5 / 6, abs=0.06)


def test_model_record_wrapped_lag_counts_a_slip():
    record = model_record(lambda k: k % 2 == 0, lambda k: 15.3)
    # the lag walks through half a REF period, which the detector sees as a slip
    record["error"] = record["error"] + np.linspace(0, 0.6 * PERIOD, record["ref"].size)
    checks, figures = model_judged(record)
    assert figures["slips"] >= 1
    assert figures["locked"] == 0


def test_step_settling_known_answer():
    ref = PERIOD * np.arange(1, 121)
    error = 20e-12 * np.exp(-np.arange(120) / 5) + 2e-12 * np.sin(2 * np.pi * np.arange(120) / 8)
    settle = loop.step_settling(loop.score_track(ref, error))
    # 20 ps decays inside 4 ps of the mean after ln(5) x 5 cycles, plus the average's spread
    assert 8 * PERIOD < settle < 22 * PERIOD
    # a record shorter than twice the settling plus the hold reads nan
    assert np.isnan(loop.step_settling(loop.score_track(ref[:30], error[:30])))


def test_agreement_fit_scales_units_both_ways():
    fit = {"fine": -2.0e-4, "prop": -4.0e-5, "base": 0.015}
    wider = loop.agreement_fit(fit, {"loop_unit_mhz": 3.0, "fit_unit_mhz": 2.0})
    narrower = loop.agreement_fit(fit, {"loop_unit_mhz": 2.0, "fit_unit_mhz": 3.0})
    assert wider["fine"] == pytest.approx(-3.0e-4) and wider["prop"] == pytest.approx(-6.0e-5)
    assert narrower["fine"] == pytest.approx(-4.0e-4 / 3)
    assert wider["base"] == fit["base"]


def test_score_track_takes_a_given_cycle():
    ref = PERIOD * np.arange(1, 121)
    error = 20e-12 * np.exp(-np.arange(120) / 5) + 2e-12 * np.sin(2 * np.pi * np.arange(120) / 8)
    own = loop.score_track(ref, error)
    assert own["period"] == 8
    longer = loop.score_track(ref, error, cycle=16)
    assert longer["period"] == 16
    # a mean over twice the span settles later
    assert loop.step_settling(longer) > loop.step_settling(own)


def test_loop_unit_from_the_loop_runs_readings():
    # 17 units read 8.001072 GHz and 15 units 7.996290 GHz
    assert loop.loop_unit(8.001072e9, 7.996290e9, 17, 15, 3.3e6) == pytest.approx(2.391e6, rel=1e-3)
    assert loop.loop_unit(7.996290e9, 8.001072e9, 15, 17, 3.3e6) == pytest.approx(2.391e6, rel=1e-3)


def test_loop_unit_falls_back_on_one_word():
    assert loop.loop_unit(8.0e9, 8.001e9, 16, 16, 2.5e6) == 2.5e6


def test_loop_unit_of_the_wrong_sign_fails():
    with pytest.raises(loop.BenchError, match="no fine unit"):
        loop.loop_unit(7.99e9, 8.0e9, 17, 15, 2.5e6)


def test_cosim_libraries_are_checked_against_their_own_sources():
    sources = loop.library_sources()
    names = {library.name: {source.name for source in files} for library, files in sources.items()}
    assert "pistil_logic.sv" not in names["pistil_cosim.so"]
    assert "pistil_cosim.sv" in names["pistil_cosim.so"]
    assert "pistil_logic.sv" in names["pistil_model.so"]
    assert "pistil_cosim.sv" not in names["pistil_model.so"]
