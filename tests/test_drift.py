# ============================================================================
# test_drift.py  known-answer tests of the drift bench
# ============================================================================

import numpy as np
import pytest

import drift
import loop

FREF = 250e6
TARGET = 32 * FREF
UNIT = 2.4e6              # fine unit near the target
LSB = 20e6                # coarse step near the target


def states(scale=1.0, top=8.4e9):
    """Frequencies of the bank states of an ideal tank, all scaled by scale."""
    base = top ** -2
    fine = -2 * UNIT / TARGET ** 3
    bits = [2 * LSB * (1 << bit) / TARGET ** 3 for bit in range(loop.COARSE_BITS)]
    freq = {"fine_high": (base + loop.FINE_UNITS * fine) ** -0.5, "fine_low": base ** -0.5}
    for bit in range(loop.COARSE_BITS):
        freq[f"code{(2 << bit) - 1}"] = (base + sum(bits[:bit + 1])) ** -0.5
    return {name: value * scale for name, value in freq.items()}


# ============================================================================
# Bank model
# ============================================================================

def test_model_recovers_unit():
    assert drift.fine_unit_hz(states(), TARGET) == pytest.approx(UNIT, rel=1e-6)


def test_needed_units_put_the_band_on_target():
    freq = states()
    code = drift.fit_presets(freq, FREF)["coarse"]
    units = drift.units_needed(freq, code, TARGET)
    assert drift.frequency_at(freq, code, units) == pytest.approx(TARGET, rel=1e-12)


def test_model_rejects_missing_state():
    freq = states()
    del freq["code7"]
    with pytest.raises(ValueError):
        drift.bank_model(freq)


def test_model_rejects_swapped_fine_ends():
    freq = states()
    freq["fine_high"], freq["fine_low"] = freq["fine_low"], freq["fine_high"]
    with pytest.raises(ValueError, match="polarity"):
        drift.bank_model(freq)


def test_model_rejects_nan():
    freq = states()
    freq["code1"] = float("nan")
    with pytest.raises(ValueError):
        drift.bank_model(freq)


# ============================================================================
# Held band and word
# ============================================================================

def test_hold_known_drift_both_directions():
    # The hot tank runs 3 MHz in 8 GHz fast, so the held word reads 3 MHz high
    # there and 3 MHz low when it comes from the hot end
    rise = 3e6 / TARGET
    cold, hot = states(), states(1 + rise)
    warming = drift.hold(cold, hot, FREF)
    cooling = drift.hold(hot, cold, FREF)
    assert warming["drift_hz"] == pytest.approx(3e6, rel=0.01)
    assert cooling["drift_hz"] == pytest.approx(-3e6, rel=0.01)
    assert warming["drift_units"] == pytest.approx(3e6 / UNIT, rel=0.02)
    assert cooling["drift_units"] == pytest.approx(-3e6 / UNIT, rel=0.02)
    assert warming["needed"] == pytest.approx(warming["units"] - 1.25, abs=0.03)


def test_hold_margin_takes_nearer_edge():
    # A drift of 20 units from a word near mid-range leaves the needed word
    # outside the range on one side only
    rise = 20 * UNIT / TARGET
    warming = drift.hold(states(), states(1 + rise), FREF)
    cooling = drift.hold(states(1 + rise), states(), FREF)
    assert warming["needed"] < 0 < warming["units"]
    assert warming["margin"] == pytest.approx(warming["needed"])
    assert cooling["needed"] > loop.FINE_UNITS
    assert cooling["margin"] == pytest.approx(loop.FINE_UNITS - cooling["needed"])


def test_hold_no_drift_keeps_word():
    result = drift.hold(states(), states(), FREF)
    assert result["needed"] == pytest.approx(result["units"])
    assert result["margin"] == pytest.approx(min(result["units"], 31 - result["units"]))


# ============================================================================
# Deck edits
# ============================================================================

def test_end_header_replaces_temperature():
    header = ".lib x mos_ss\n.temp 125\n.param vdd=1.14\n"
    text = drift.end_header(header, -40)
    assert ".temp 125" not in text
    assert text.count(".temp") == 1 and ".temp -40" in text
    assert ".param vdd=1.14" in text


def test_progress_splits_the_run():
    steps = drift.progress(25e-9)
    assert steps[1] == f"tran {drift.STEP:g} 2.5e-08 0 {drift.STEP:g}"
    assert steps.count("resume") == 2
    assert "echo progress 20 ns of 25 ns" in steps
    assert steps[-1] == "resume"


def test_progress_short_run_is_one_tran():
    assert drift.progress(5e-9) == [f"tran {drift.STEP:g} 5e-09 0 {drift.STEP:g}"]


def test_states_end_in_order():
    ends = drift.state_ends()
    assert len(ends) == len(drift.oscillator_states())
    assert ends[0] == pytest.approx(drift.SETTLE + drift.FINE_HOLD)
    assert np.all(np.diff(ends) >= drift.FINE_HOLD - 1e-15)


def test_oscillator_instance_follows_ports():
    ports = (["VREG", "OUTP", "OUTN", "VK", "IB"] + [f"B{bit}" for bit in range(6)]
             + [f"D{unit}" for unit in range(31)] + ["P", "VDD", "VSS"])
    line = drift.oscillator_instance(ports).split()
    assert line[:6] == ["XOSC", "vreg", "outp", "outn", "vk", "ib3"]
    assert line[-4:] == ["p", "vdd", "0", "osc"]
    without = drift.oscillator_instance([port for port in ports if port != "IB"]).split()
    assert "ib3" not in without and len(without) == len(line) - 1


def test_oscillator_instance_rejects_unknown_port():
    with pytest.raises(loop.BenchError):
        drift.oscillator_instance(["VREG", "OUTP", "OUTN", "VK", "TRIM"])


def test_subcircuit_ports_joins_continuations(tmp_path):
    path = tmp_path / "osc.spice"
    path.write_text("* x\n.subckt osc VREG OUTP\n+ OUTN VSS\nR1 OUTP OUTN 1k\n.ends osc\n")
    assert drift.subcircuit_ports(path, "osc") == ["VREG", "OUTP", "OUTN", "VSS"]
    with pytest.raises(loop.BenchError):
        drift.subcircuit_ports(path, "osc_fixed")


def test_largest_step_is_the_msb_carry():
    # An even binary bank steps one LSB between every pair of adjacent codes. With
    # the top bit one LSB heavy, the carry from 31 to 32 steps two LSBs.
    freq = states()
    assert drift.largest_step_units(freq, TARGET) == pytest.approx(LSB / UNIT, rel=1e-6)
    level = freq["code63"] ** -2 + 2 * LSB / TARGET ** 3
    freq["code63"] = level ** -0.5
    assert drift.largest_step_units(freq, TARGET) == pytest.approx(2 * LSB / UNIT, rel=1e-6)


def test_trap_correction_known_answer():
    # 50 steps a cycle at 8 GHz reads 0.1316 % low
    corrected = drift.trap_corrected({"fine_low": 8e9}, 2.5e-12)["fine_low"]
    assert corrected == pytest.approx(8e9 / (1 - 0.0013159), rel=1e-6)
    assert drift.trap_corrected({"fine_low": 8e9}, 1.25e-12)["fine_low"] < corrected
