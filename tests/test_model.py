# ============================================================================
# test_model.py  loop model fit, measurements and runs
# ============================================================================

import math

import numpy as np
import pytest

import loop_model

INDUCTANCE = 0.5e-9
FIXED      = 0.640e-12
BITS       = (4.0e-15, 8.2e-15, 16.5e-15, 33e-15, 66e-15, 132e-15)
UNIT       = 0.50e-15
PROP       = 0.06e-15


def tank(code, units, prop=0):
    """Ideal LC tank: bits add capacitance, fine and proportional units take it away."""
    capacitance = FIXED + sum(BITS[bit] for bit in range(6) if (code >> bit) & 1)
    capacitance += UNIT * (loop_model.FINE_UNITS - units) + PROP * (1 - prop)
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))


def tank_states():
    return {name: tank(code, units, prop) for name, code, units, prop, _ in loop_model.fit_states()}


def tank_fit():
    return loop_model.fit_from_frequencies(tank_states())


# ---- Oscillator fit ------------------------------------------------------------

def test_fit_reproduces_every_code():
    fit = tank_fit()
    for code in (0, 1, 21, 42, 63):
        for units in (0, 15.5, 31):
            assert loop_model.fit_frequency(fit, code, units) == pytest.approx(tank(code, units), rel=1e-9)
    assert loop_model.fit_frequency(fit, 30, 10, 1) == pytest.approx(tank(30, 10, 1), rel=1e-9)


def test_fit_units_at_8ghz():
    fit = tank_fit()
    fine, prop = loop_model.unit_hz(fit, 8e9)
    # Small-signal steps: df = f^3 x (2 pi)^2 L dC / 2
    scale = 0.5 * 8e9 ** 3 * (2 * math.pi) ** 2 * INDUCTANCE
    assert fine == pytest.approx(scale * UNIT, rel=1e-9)
    assert prop == pytest.approx(scale * PROP, rel=1e-9)


def test_fit_bits_in_order():
    coarse = tank_fit()["coarse"]
    assert coarse[1] / coarse[0] == pytest.approx(BITS[1] / BITS[0], rel=1e-9)
    assert coarse[5] / coarse[4] == pytest.approx(BITS[5] / BITS[4], rel=1e-9)


def test_fit_rejects_reversed_fine_bank():
    states = tank_states()
    states["fine0"] = tank(0, -31)
    with pytest.raises(ValueError, match="polarity"):
        loop_model.fit_from_frequencies(states)


def test_fit_rejects_reversed_prop():
    states = tank_states()
    for name in ("prop0",):
        states[name] = tank(31, 0, -1)
    with pytest.raises(ValueError, match="polarity"):
        loop_model.fit_from_frequencies(states)


def test_fit_rejects_missing_or_bad_state():
    states = tank_states()
    del states["code15"]
    with pytest.raises(ValueError, match="missing"):
        loop_model.fit_from_frequencies(states)
    states = tank_states()
    states["code15"] = math.nan
    with pytest.raises(ValueError):
        loop_model.fit_from_frequencies(states)


def test_presets_place_the_target():
    fit = tank_fit()
    reference = tank(21, 15.25) / 32
    presets = loop_model.presets_for(fit, reference)
    assert presets["coarse"] == 21
    assert presets["units"] == pytest.approx(15.25, abs=1e-6)


def test_trap_correction_raises_the_frequency():
    fit = tank_fit()
    step = 2.5e-12
    corrected = loop_model.trap_corrected(fit, step)
    centre = loop_model.fit_frequency(fit, 0, 0)
    share = (2 * math.pi * centre * step) ** 2 / 12
    assert loop_model.fit_frequency(corrected, 0, 0) / centre == pytest.approx(1 / (1 - share), rel=1e-9)


# ---- Fit deck ------------------------------------------------------------------

def test_instance_connects_by_port_name(tmp_path):
    cell = tmp_path / "cells.spice"
    cell.write_text(".subckt ldo VDD VREF EN\n+ IB VREG VSS\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(f".include {cell.name}\n")
    ports = loop_model.subckt_ports([top])
    nets = {"VDD": "vdd", "VREF": "vref", "EN": "en", "IB": "ib2", "VREG": "vreg", "VSS": "0"}
    assert loop_model.instance("XLDO", "ldo", nets, ports) == "XLDO vdd vref en ib2 vreg 0 ldo"
    del nets["IB"]
    with pytest.raises(loop_model.BenchError, match="IB"):
        loop_model.instance("XLDO", "ldo", nets, ports)
    with pytest.raises(loop_model.BenchError, match="nokit"):
        loop_model.instance("XBIAS", "nokit", nets, ports)


# ---- Jitter transfer -------------------------------------------------------------

def test_tone_reads_amplitude_and_phase():
    times = np.linspace(0, 4e-6, 4001)
    values = 3e-12 * np.sin(2 * np.pi * 1e6 * times - 0.5) + 1e-12 + 2e-6 * times
    answer = loop_model.tone(times, values, 1e6)
    assert abs(answer) == pytest.approx(3e-12, rel=1e-6)
    assert np.angle(answer) == pytest.approx(-0.5, abs=1e-6)
    assert abs(loop_model.tone(times, 2 * values, 1e6)) == pytest.approx(6e-12, rel=1e-6)


def test_tone_rejects_bad_records():
    times = np.linspace(0, 4e-6, 101)
    with pytest.raises(ValueError):
        loop_model.tone(times, np.zeros(100), 1e6)
    with pytest.raises(ValueError):
        loop_model.tone(times, np.full(101, np.nan), 1e6)
    with pytest.raises(ValueError, match="period"):
        loop_model.tone(times, np.zeros(101), 1e5)


def test_bandwidth_interpolates_the_crossing():
    frequencies = [1e6, 2e6, 4e6, 8e6]
    # A first-order response with its pole at 3 MHz
    gains = [1 / math.sqrt(1 + (f / 3e6) ** 2) for f in frequencies]
    assert loop_model.bandwidth(frequencies, gains) == pytest.approx(3e6, rel=0.08)


def test_bandwidth_takes_the_highest_crossing():
    frequencies = [1e6, 2e6, 4e6, 8e6, 16e6]
    peaked = [1.0, 0.6, 1.4, 0.5, 0.2]
    assert 4e6 < loop_model.bandwidth(frequencies, peaked) < 8e6
    assert loop_model.bandwidth(frequencies, [1.0, 1.4, 0.6, 0.5, 0.2]) < 4e6


def test_bandwidth_never_falling_reads_the_top():
    assert loop_model.bandwidth([1e6, 2e6], [1.0, 0.9]) == 2e6


def test_bandwidth_rejects_bad_sweeps():
    with pytest.raises(ValueError, match="lowest"):
        loop_model.bandwidth([1e6, 2e6], [0.5, 0.4])
    with pytest.raises(ValueError, match="rising"):
        loop_model.bandwidth([2e6, 1e6], [1.0, 0.4])
    with pytest.raises(ValueError):
        loop_model.bandwidth([1e6, 2e6], [1.0, math.nan])


def test_ref_edges_follow_the_delay():
    fref = 250e6
    times = np.linspace(0, 40e-9, 8001)
    edges = loop_model.ref_edges(fref, times, np.full(times.size, 100.0), 0, 40e-9)
    assert edges[:3] == pytest.approx([0.1e-9, 4.1e-9, 8.1e-9], abs=1e-15)
    assert loop_model.ref_edges(fref, times, np.zeros(times.size), 1e-9, 40e-9)[0] == pytest.approx(4e-9)


# ---- Cold start and relock ---------------------------------------------------------

def locked_record(events, stop=50e-6, step_at=None):
    """locked high between (rise, fall) pairs, and the REF delay stepping at step_at."""
    times = np.arange(0, stop, 1e-9)
    locked = np.zeros(times.size)
    for rise, fall in events:
        locked[(times >= rise) & (times < fall)] = 1.2
    delay = np.zeros(times.size)
    if step_at is not None:
        delay[times >= step_at] = 500.0
    return times, locked, np.zeros(times.size), delay


def test_cold_figures_known_record():
    record = locked_record([(18e-6, 31e-6), (33e-6, 50e-6)], step_at=30.6e-6)
    figures = loop_model.cold_figures(*record, 1.2, reset=20e-9)
    assert figures["cold_locked"] == 1
    assert figures["cold_lock"] == pytest.approx(18e-6 - 20e-9, abs=2e-9)
    assert figures["lock_losses"] == 0
    assert figures["relock"] == pytest.approx(2.4e-6, abs=2e-9)


def test_cold_figures_count_a_loss_in_the_steady_span():
    record = locked_record([(18e-6, 25e-6), (26e-6, 50e-6)], step_at=31e-6)
    assert loop_model.cold_figures(*record, 1.2)["lock_losses"] == 1


def test_cold_figures_without_lock_give_no_time():
    figures = loop_model.cold_figures(*locked_record([]), 1.2)
    assert figures["cold_locked"] == 0
    assert "cold_lock" not in figures and "relock" not in figures


def test_cold_figures_skip_a_lock_dropped_for_centring():
    record = locked_record([(12e-6, 12.05e-6), (14e-6, 50e-6)], step_at=30.6e-6)
    figures = loop_model.cold_figures(*record, 1.2, reset=0)
    assert figures["cold_lock"] == pytest.approx(14e-6, abs=2e-9)
    assert figures["lock_losses"] == 0


def test_cold_figures_late_lock_is_not_a_cold_lock():
    figures = loop_model.cold_figures(*locked_record([(40e-6, 50e-6)]), 1.2)
    assert figures["cold_locked"] == 0


# ---- Model runs -------------------------------------------------------------------

def model_run(tmp_path, fref=250e6):
    for needed in (loop_model.OSDI, loop_model.LOOP_LOGIC):
        assert needed.is_file(), f"{needed} is not built (make model cosim)"
    return {"vdd": 1.2, "fref": fref, "dir": tmp_path, "header": None, "netlist": None}


def test_model_settles_from_the_phase_step(tmp_path):
    run = model_run(tmp_path)
    fit = tank_fit()
    presets = dict(loop_model.presets_for(fit, run["fref"]), balance=130e-12)
    record = loop_model.settling_run(run, fit, presets)
    error = record["error"] - 130e-12
    assert error[0] == pytest.approx(20e-12, abs=2e-12)
    assert np.all(np.diff(record["ref"]) == pytest.approx(4e-9, abs=1e-12))
    assert abs(np.mean(error[-20:])) < 3e-12
    assert np.ptp(error[-20:]) < 10e-12


def test_model_recovers_a_2ps_modulation(tmp_path):
    run = model_run(tmp_path)
    fit = tank_fit()
    presets = loop_model.presets_for(fit, run["fref"])
    result = loop_model.transfer_run(run, fit, presets, "low", 2e-12, tones_mhz=(0.5, 1.0))
    assert abs(20 * math.log10(result["gains"][0])) < 1.0


# ---- Acquisition release ------------------------------------------------------------

def acquire_waves(release=12e-6, code_moves=(2e-6, 6e-6), held=15.5):
    time = np.arange(0.0, 20e-6, 0.25e-9)
    code = np.full(time.size, 40.0)
    for number, moved in enumerate(code_moves):
        code[time >= moved] = 41.0 + number
    # the dither unit toggles each REF cycle around the preset, Kp_hi's unit after release
    dither = np.where(np.floor(time / 4e-9) % 2 == 0, -0.5, 0.5)
    units = np.where(time < release, held + dither, held - 1.5 + dither)
    return time, code, units


def test_acquire_release_known_answer():
    time, code, units = acquire_waves()
    release, held, chosen = loop_model.acquire_release(time, code, units)
    assert release == pytest.approx(12e-6, abs=1e-9)
    assert held == pytest.approx(15.5, abs=0.05)
    assert chosen == 42


def test_acquire_release_follows_the_last_band_change():
    # the bank moved during the search, before the band's last change
    time, code, units = acquire_waves(code_moves=(2e-6, 13e-6), release=14e-6)
    units[(time > 5e-6) & (time < 6e-6)] += 3
    release, _, chosen = loop_model.acquire_release(time, code, units)
    assert release == pytest.approx(14e-6, abs=1e-9)
    assert chosen == 42


def test_acquire_release_without_a_move_fails():
    time, code, units = acquire_waves(release=30e-6)
    with pytest.raises(loop_model.BenchError, match="never left its preset"):
        loop_model.acquire_release(time, code, units)
