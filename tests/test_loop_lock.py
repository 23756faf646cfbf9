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
