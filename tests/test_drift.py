# ============================================================================
# test_drift.py  known-answer tests of the drift bench
# ============================================================================

import math

import numpy as np
import pytest

import drift
import loop

FREF   = 250e6
TARGET = 32 * FREF
UNIT   = 2.4e6            # fine unit near the target
LSB    = 20e6             # coarse step near the target
F0     = 8.123e9
STEP   = 1 / (36 * 8e9)   # the bench's own time step
LENGTH = 40e-9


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


def test_bank_steps_alter_only_changed_inputs():
    lines = drift.state_script(2, 1.2, drift.STEP)
    assert [line for line in lines if line.startswith("alter")] == ["alter vb0 dc = 1.2"]
    lines = drift.state_script(1, 1.2, drift.STEP)
    assert len([line for line in lines if line.startswith("alter")]) == loop.FINE_UNITS


def test_run_covers_every_cap():
    caps = [drift.state_hold(index, code)[1] for index, (_, code, _) in enumerate(drift.oscillator_states())]
    assert drift.run_length() == pytest.approx(sum(caps))
    assert drift.state_hold(0, 0) == drift.HOLDS["start"]
    assert drift.state_hold(1, 0) == drift.HOLDS["fine"]
    assert drift.state_hold(2, 1) == drift.HOLDS["coarse"]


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


# ============================================================================
# Settling records
# ============================================================================

def record(frequency, error=lambda t: 0.0 * t, length=LENGTH):
    """Tank and trim record whose phase follows the integral of frequency(t)."""
    time = np.arange(0.0, length, STEP)
    rate = frequency(time)
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * STEP)))
    swing = 0.3 * np.sin(phase)
    return {
        "time": time,
        "ckp": 0.6 + swing,
        "ckn": 0.6 - swing,
        "vreg": np.full(time.size, 0.93),
        "vk": np.full(time.size, 0.52),
        "vt": 0.55 + error(time),
        "vtr": np.full(time.size, 0.56),
        "tx": np.full(time.size, 0.63),
    }


def write_record(folder, data):
    names = ["ckp", "ckn", "vreg", "vk", "vt", "vtr", "tx"]
    rows = [" ".join(f"{data['time'][index]:.12e} {data[name][index]:.12e}" for name in names)
            for index in range(data["time"].size)]
    (folder / "osc_states.txt").write_text("\n".join(rows) + "\n")


def printed_log(ends, passes=2):
    lines = []
    for index, end in enumerate(ends):
        lines += [f"end{index} = {end:.6e}", f"passes{index} = {passes:.6e}"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Settled readings
# ============================================================================

def test_settled_state_reads_its_frequency():
    reading = drift.state_reading(record(lambda t: F0 + 0 * t), 0.0, LENGTH)
    assert reading["frequency"] == pytest.approx(F0, rel=1e-6)
    assert abs(reading["slope"]) < 4e3 / 1e-9
    assert reading["vreg"] == pytest.approx(0.93)
    drift.check_settled("fine_low", reading)


@pytest.mark.parametrize("sign", [1, -1])
def test_decaying_drift_is_refused(sign):
    # 2 MHz decaying with 15 ns still moves by about 35 kHz/ns at 25 ns
    tau, start = 15e-9, 2e6
    reading = drift.state_reading(record(lambda t: F0 + sign * start * np.exp(-t / tau)), 0.0, 25e-9)
    expected = -sign * start / tau * math.exp(-(25e-9 - drift.CYCLES / F0) / tau)
    assert reading["slope"] == pytest.approx(expected, rel=0.1)
    with pytest.raises(ValueError, match="still moves"):
        drift.check_settled("code7", reading)


@pytest.mark.parametrize("rate, settled", [(10e3 / 1e-9, True), (-10e3 / 1e-9, True),
                                           (30e3 / 1e-9, False), (-30e3 / 1e-9, False)])
def test_slope_limit_both_signs(rate, settled):
    reading = drift.state_reading(record(lambda t: F0 + rate * t), 0.0, LENGTH)
    # Linear interpolation of a sampled sine leaves about 3 kHz/ns of noise
    assert reading["slope"] == pytest.approx(rate, abs=4e3 / 1e-9)
    middle = LENGTH - drift.CYCLES / F0 / 2
    assert reading["frequency"] == pytest.approx(F0 + rate * middle, rel=1e-6)
    if settled:
        drift.check_settled("code1", reading)
    else:
        with pytest.raises(ValueError, match="still moves"):
            drift.check_settled("code1", reading)


@pytest.mark.parametrize("rate, settled", [(0.03e-3 / 1e-9, True), (0.3e-3 / 1e-9, False),
                                           (-0.3e-3 / 1e-9, False)])
def test_moving_trim_error_is_refused(rate, settled):
    reading = drift.state_reading(record(lambda t: F0 + 0 * t, lambda t: rate * t), 0.0, LENGTH)
    assert reading["trim_slope"] == pytest.approx(rate, rel=0.02)
    if settled:
        drift.check_settled("code3", reading)
    else:
        with pytest.raises(ValueError, match="trim error"):
            drift.check_settled("code3", reading)


def test_short_state_is_refused():
    with pytest.raises(ValueError, match="cycles"):
        drift.state_reading(record(lambda t: F0 + 0 * t), 30e-9, 35e-9)


def test_dead_tank_is_refused():
    data = record(lambda t: F0 + 0 * t)
    data["ckp"] = data["ckn"].copy()
    with pytest.raises(ValueError):
        drift.state_reading(data, 0.0, LENGTH)


# ============================================================================
# Records and logs
# ============================================================================

def state_count():
    return len(drift.oscillator_states())


def test_state_ends_read_from_log():
    ends = [40e-9 + 15e-9 * index for index in range(state_count())]
    assert drift.state_ends(printed_log(ends)) == pytest.approx(ends)


def test_state_at_its_cap_fails():
    ends = [40e-9 + 15e-9 * index for index in range(state_count())]
    with pytest.raises(loop.BenchError, match="not settled by its cap"):
        drift.state_ends(printed_log(ends, passes=1))


def test_missing_state_end_fails():
    ends = [40e-9 + 15e-9 * index for index in range(state_count())]
    log = printed_log(ends).replace("end3 =", "end3 :")
    with pytest.raises(loop.BenchError):
        drift.state_ends(log)


def test_failed_measure_in_log_fails():
    ends = [40e-9 + 15e-9 * index for index in range(state_count())]
    log = printed_log(ends) + "Error: measure  cross0  when(WHEN) : out of interval\n"
    with pytest.raises(loop.BenchError):
        drift.state_ends(log)


def test_missing_record_fails(tmp_path):
    ends = [40e-9 + 15e-9 * index for index in range(state_count())]
    with pytest.raises(ValueError, match="cannot read"):
        drift.end_figures(tmp_path, printed_log(ends))


def test_garbled_record_fails(tmp_path):
    data = record(lambda t: F0 + 0 * t)
    write_record(tmp_path, data)
    path = tmp_path / "osc_states.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    ends = [4e-9 * (index + 3) for index in range(state_count())]
    with pytest.raises(ValueError, match="text in a number column"):
        drift.end_figures(tmp_path, printed_log(ends))


def test_settled_record_reads_every_state(tmp_path):
    # One record, the frequency stepping down 20 MHz at each state end
    ends = [12e-9 * (index + 1) for index in range(state_count())]

    def frequency(t):
        return F0 - 20e6 * np.searchsorted(ends, t, side="right")

    write_record(tmp_path, record(frequency, length=ends[-1] + 0.1e-9))
    readings = drift.end_figures(tmp_path, printed_log(ends))
    for index, (name, _, _) in enumerate(drift.oscillator_states()):
        assert readings[name]["frequency"] == pytest.approx(F0 - 20e6 * index, rel=1e-6)
