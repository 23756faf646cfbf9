# ============================================================================
# test_noise.py  known-answer tests of the noise bench measurements
# ============================================================================

import math

import numpy as np
import pytest

import noise

PERIOD = 125e-12


# ============================================================================
# Synthetic crossings
# ============================================================================

def crossings(kicks, steps, length=60e-9, drift=2e-4):
    """Rising and falling crossings of a tank whose period drifts, stepped after each kick."""
    count = int(length / (PERIOD / 2))
    index = np.arange(count)
    nominal = index * PERIOD / 2
    edges = nominal + drift * PERIOD * (index / count) ** 2 * count / 40
    for when, step in zip(kicks, steps):
        edges = edges + np.where(nominal > when, step, 0.0)
    return edges


def test_kick_steps_recovered_over_a_drifting_baseline():
    kicks = 10e-9 + 3e-9 * np.arange(12) + 0.013e-9
    steps = 1e-15 * np.array([40, -35, 12, -60, 5, 80, -20, 33, -47, 18, 66, -9])
    found, residual = noise.kick_steps(crossings(kicks, steps), kicks)
    assert found == pytest.approx(steps, abs=0.05e-15)
    assert residual < 0.05e-15


def test_kick_step_sign_is_a_later_crossing():
    kicks = 10e-9 + 3e-9 * np.arange(4)
    found, _ = noise.kick_steps(crossings(kicks, [50e-15, 0, 0, 0]), kicks)
    assert found[0] > 40e-15
    found, _ = noise.kick_steps(crossings(kicks, [-50e-15, 0, 0, 0]), kicks)
    assert found[0] < -40e-15


def test_kick_steps_refuse_kicks_too_close_or_outside():
    kicks = np.array([10e-9, 11e-9])
    with pytest.raises(ValueError):
        noise.kick_steps(crossings(kicks, [0, 0]), kicks)
    with pytest.raises(ValueError):
        noise.kick_steps(crossings([10e-9], [0], length=11e-9), np.array([10e-9]))


# ============================================================================
# Sensitivity fits
# ============================================================================

def synthetic_kicks(offset):
    """Kicks as the plan places them, with steps from known sensitivities (rad/C)."""
    rising = np.arange(2000) * PERIOD
    kicks, steps, truth = [], [], {}
    amplitude = {"outp": 6e11, "tail": 1e11, "ga": -2e12, "vk": 3e11, "tsa": -7e11}
    for index, (node, charge, phase) in enumerate(noise.kick_plan()):
        setting = noise.KICKS[node]
        when = (100 + 24 * index + phase) * PERIOD
        angle = 2 * math.pi * setting["fold"] * phase
        h = amplitude[node] * (math.cos(angle) if node in ("outp", "tail") else 1.0)
        shift = h * charge + offset
        kicks.append({"index": index, "node": node, "charge": charge, "time": when, "period": PERIOD})
        steps.append(-shift * PERIOD / (2 * math.pi))
        truth[node] = amplitude[node]
    return kicks, np.array(steps), rising, truth


@pytest.mark.parametrize("offset", [0.0, 3e-4, -3e-4])
def test_sensitivity_fits_recover_each_node_and_the_offset(offset):
    kicks, steps, rising, truth = synthetic_kicks(offset)
    fits, found = noise.sensitivity_fits(kicks, steps, rising)
    assert found == pytest.approx(offset, abs=1e-9)
    grid = 2 * math.pi * np.arange(64) / 64
    settled = {node: 0.0 for node in noise.SETTLED}
    outp = noise.node_sensitivity(fits, settled, "outp", grid)[0]
    assert outp == pytest.approx(truth["outp"] * np.cos(grid), abs=1e-3 * truth["outp"])
    assert noise.node_sensitivity(fits, settled, "ga", grid)[0] == pytest.approx(np.full(64, truth["ga"]), rel=1e-6)
    assert noise.node_sensitivity(fits, settled, "tsa", grid)[0] == pytest.approx(np.full(64, truth["tsa"]), rel=1e-6)
    # mirrors half a cycle later, quiet nodes zero
    assert noise.node_sensitivity(fits, settled, "outn", grid)[0] == pytest.approx(-outp, abs=1e-3 * truth["outp"])
    assert noise.node_sensitivity(fits, settled, "vss", grid)[0] == pytest.approx(np.zeros(64))


def test_sensitivity_fits_need_every_planned_kick():
    kicks, steps, rising, _ = synthetic_kicks(0.0)
    with pytest.raises(noise.BenchError):
        noise.sensitivity_fits(kicks[:-1], steps[:-1], rising)


def test_negated_node_follows_its_mirror():
    settled = {"tx": 2e12}
    fast, correction = noise.node_sensitivity({}, settled, "md", [0.0, 1.0])
    assert fast == pytest.approx([0.0, 0.0])
    assert correction == pytest.approx(-2e12)
    # IB feeds MD and TX alike, so the mirror cancels it
    assert noise.node_sensitivity({}, settled, "ib", [0.0])[1] == pytest.approx(0.0)


def test_node_with_a_fast_and_a_settled_sensitivity():
    fits = {"ga": {"fit": (3e11, np.array([2e12]), np.array([0.0])), "fold": 1}}
    settled = {"ga": 5e10}
    phases = np.array([0.0, math.pi])
    fast, correction = noise.node_sensitivity(fits, settled, "ga", phases)
    assert fast == pytest.approx([2.3e12, -1.7e12])
    assert correction == pytest.approx(5e10 - 3e11)
    # GB is GA half a cycle later, with the same correction
    fast, correction = noise.node_sensitivity(fits, settled, "gb", phases)
    assert fast == pytest.approx([-1.7e12, 2.3e12])
    assert correction == pytest.approx(5e10 - 3e11)


@pytest.mark.parametrize("node, fits, settled", [
    ("s2", {}, {}),
    ("ga", {}, {"ga": 1.0}),
    ("ga", {"ga": {"fit": (0.0, np.array([1.0]), np.array([0.0])), "fold": 1}}, {}),
    ("vt", {}, {}),
])
def test_node_sensitivity_refuses_a_node_it_cannot_place(node, fits, settled):
    with pytest.raises(noise.BenchError):
        noise.node_sensitivity(fits, settled, node, [0.0])


def core_library(extra=""):
    """osc and osc_core as the netlist gives them, with one extra line in the core."""
    body = [
        "XMC1 OUTP OUTN TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=20",
        "XRSA TSA VSS VSS rppd w=0.5e-6 l=10e-6 b=0",
        "XCT1 OUTP OUTN cap_cmim w=11.5u l=11.5u",
        "CW1 OUTP VSS 10f",
    ] + ([extra] if extra else [])
    return {
        "osc": (["VREG", "OUTP", "OUTN", "VK", "IB", "VDD", "VSS"],
                ["xcore VREG OUTP OUTN VK T1 T0 IB VSS osc_core"]),
        "osc_core": (["VREG", "OUTP", "OUTN", "VK", "T1", "T0", "IB", "VSS"], body),
    }


def test_core_devices_place_every_noise_source():
    devices, nodes = noise.core_devices(core_library())
    assert [device["name"] for device in devices] == ["xmc1", "xrsa"]
    assert [noise.noise_ends(device) for device in devices] == [("outp", "tail"), ("tsa", "vss")]
    assert nodes["tsa"] == "xosc.xcore.tsa"


@pytest.mark.parametrize("extra", [
    "XRX TX S2 VSS rppd w=0.5e-6 l=10e-6 b=0",
    "XMX S2 GA VSS VSS sg13_lv_nmos w=1u l=0.13u",
    "XLX OUTP OUTN ind_new l=1n",
    "R9 OUTP VSS 1k",
])
def test_core_devices_refuse_a_source_on_an_unknown_node(extra):
    with pytest.raises(noise.BenchError):
        noise.core_devices(core_library(extra))


# ============================================================================
# Settle run, restart and copies
# ============================================================================

def test_read_settle_takes_the_last_check():
    text = "settle 1.1e-07 1.79 0.004\nsettle 1.2e-07 1.781 0.0006\n"
    checks = noise.read_settle(text)
    assert checks[-1] == pytest.approx((1.2e-07, 1.781, 0.0006))


@pytest.mark.parametrize("text", [
    "",
    "settle 1.1e-07 1.79 0.004\n",
    "settle 1.1e-07 1.79 nan\n",
    "settle 1.1e-07 -1.79 0.0001\n",
    "settle 1.1e-07 1.79 x0.0001\n",
])
def test_read_settle_refuses_an_unsettled_or_garbled_run(text):
    with pytest.raises(noise.BenchError):
        noise.read_settle(text)


def test_renamed_copy_keeps_ground_and_parameters():
    lines = ["VDD vdd 0 1.2", "XSERP vser ckp sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
             "VPUSH vreg vreg_ldo pwl(0 0 1e-9 0.02)", "* label"]
    assert noise.renamed(lines, "ga") == [
        "VDD_ga vdd_ga 0 1.2", "XSERP_ga vser_ga ckp_ga sertail_ga 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "VPUSH_ga vreg_ga vreg_ldo_ga pwl(0 0 1e-9 0.02)", "* label"]
    assert noise.flat("xldo.vo", "ga") == "xldo_ga.vo"
    assert noise.flat("vreg", "ga") == "vreg_ga"
    with pytest.raises(noise.BenchError):
        noise.renamed(["BX a 0 I = 1"], "ga")


def test_swing_move_reads_a_slow_decay():
    t = np.arange(0, 60e-9, 1e-12)
    amplitude = 0.9 * (1 + 0.02 * np.exp(-t / 20e-9))
    v = amplitude * np.sin(2 * math.pi * 8e9 * t)
    before, move = noise.swing_move(t, v, 10e-9, 50e-9, 1e-9)
    expected = (1 + 0.02 * math.exp(-50 / 20)) / (1 + 0.02 * math.exp(-10 / 20)) - 1
    assert before == pytest.approx(1.8 * (1 + 0.02 * math.exp(-10 / 20)), rel=2e-3)
    assert move == pytest.approx(expected, abs=3e-4)
    assert move < 0


def copies_edges(shifts, tau=5e-9, end=80e-9):
    times = {"kick": 12e-9, "read": 12e-9 + 45e-9, "end": end}
    still = np.arange(int(end / PERIOD)) * PERIOD
    rising = {"still": still}
    for node in noise.SETTLED:
        shift = shifts.get(node, 0.0)
        rising[node] = still + shift * np.where(still > times["kick"],
                                                1 - np.exp(-(still - times["kick"]) / tau), 0.0)
    return rising, times


def test_copy_sensitivities_against_the_still_copy():
    shifts = {"tx": -200e-15, "ga": 30e-15, "vt": 80e-15, "vk": -5e-15, "tsa": 10e-15, "vtr": -60e-15}
    rising, times = copies_edges(shifts, tau=14e-9)
    found, tau, added = noise.copy_sensitivities(rising, times, PERIOD)
    assert tau == pytest.approx(14e-9, rel=0.02)
    for node, charge in noise.SETTLED.items():
        expected = -2 * math.pi * shifts[node] / PERIOD / charge
        assert found[node] == pytest.approx(expected, rel=2e-3)
        # the reading, centred 2 ns before 45 ns, lacks exp(-43 / 14) of the step
        assert added[node] == pytest.approx(math.exp(-43 / 14), rel=0.05)


def test_copy_sensitivities_refuse_copies_that_differ_before_the_kick():
    rising, times = copies_edges({"tx": -200e-15})
    rising["ga"] = rising["ga"] + 5e-15
    with pytest.raises(ValueError):
        noise.copy_sensitivities(rising, times, PERIOD)


@pytest.mark.parametrize("tau", [8e-9, 30e-9])
def test_trim_time_constant_of_a_single_pole(tau):
    rising, times = copies_edges({"tx": -200e-15}, tau=tau, end=200e-9)
    at, lag = noise.twin_lag(rising["tx"], rising["still"])
    found = noise.trim_time_constant(at, lag, times["kick"], 200e-9)
    assert found == pytest.approx(tau, rel=0.02)


def test_step_gain_against_the_twin():
    still = np.arange(2000) * PERIOD
    moved = 0.4e6
    on, off = 100e-9, 103e-9
    # frequency raised by moved from on, as a growing phase advance
    active = still - np.clip(still - on, 0, None) * moved * PERIOD
    assert noise.step_gain(active, still, on, off) == pytest.approx(moved, rel=2e-3)
    assert noise.step_gain(active, still, on, 110e-9) == pytest.approx(moved, rel=2e-3)
    assert noise.step_gain(still, still, on, off) == pytest.approx(0.0, abs=1.0)
    lowered = still + np.clip(still - on, 0, None) * moved * PERIOD
    assert noise.step_gain(lowered, still, on, off) == pytest.approx(-moved, rel=2e-3)


# ============================================================================
# Simulator output
# ============================================================================

def test_read_kicks_checks_every_line():
    plan = [("outp", 5e-15, 0.1), ("tail", -3e-15, 0.2)]
    good = "kick 0 outp 5e-15 1.6e-08 1.27e-10\nkick 1 tail -3e-15 1.9e-08 1.27e-10\n"
    assert [kick["time"] for kick in noise.read_kicks(good, plan)] == [1.6e-08, 1.9e-08]
    with pytest.raises(noise.BenchError):
        noise.read_kicks(good.splitlines()[0], plan)
    with pytest.raises(noise.BenchError):
        noise.read_kicks(good.replace("1.9e-08", "nan"), plan)
    with pytest.raises(noise.BenchError):
        noise.read_kicks(good.replace("tail", "outp"), plan)


def test_read_spectra(tmp_path):
    frequencies = noise.noise_frequencies()
    path = tmp_path / "devices.txt"
    rows = [(f, 1e-12) for f in frequencies] * 2
    path.write_text("".join(f"{f:.8e} {v:.8e}\n" for f, v in rows))
    spectra = noise.read_spectra(path, 2)
    assert spectra.shape == (2, frequencies.size)
    assert spectra[0, 0] == pytest.approx(1e-24)
    with pytest.raises(noise.BenchError):
        noise.read_spectra(path, 3)
    path.write_text("".join(f"{f:.8e} {v:.8e}\n" for f, v in rows[:-1]) + "garbled line\n")
    with pytest.raises(noise.BenchError):
        noise.read_spectra(path, 2)
    with pytest.raises(noise.BenchError):
        noise.read_spectra(tmp_path / "missing.txt", 2)


def test_split_density_white_and_flicker():
    frequencies = noise.noise_frequencies()
    density = 1e-24 + 1e-18 / frequencies
    white, flicker = noise.split_density(frequencies, density)
    assert white == pytest.approx(1e-24, rel=1e-3)
    at = np.argmin(abs(frequencies - 1e6))
    assert flicker[at] == pytest.approx(1e-24, rel=1e-2)


# ============================================================================
# Phase noise of one device
# ============================================================================

def test_white_device_across_the_tank():
    # a device from OUTP to VSS with h = A cos x and a stationary white density S
    amplitude, density = 6e11, 4e-24
    fits = {"outp": {"fit": (0.0, np.array([amplitude]), np.array([0.0])), "fold": 1}}
    device = {"model": "sg13_lv_nmos", "local": ["outp", "g", "vss", "vss"]}
    frequencies = noise.noise_frequencies()
    spectra = np.full((noise.PHASES, frequencies.size), density)
    level = noise.device_phase_noise(fits, {}, 15e-9, device, spectra, frequencies, [1e6])[0]
    expected = amplitude ** 2 / 2 * density / (2 * (2 * math.pi * 1e6) ** 2)
    assert level == pytest.approx(expected, rel=1e-6)
    # the same device between OUTP and OUTN sees h(x) - h(x + pi) = 2 A cos x, four times the noise
    device["local"] = ["outp", "g", "outn", "vss"]
    level = noise.device_phase_noise(fits, {}, 15e-9, device, spectra, frequencies, [1e6])[0]
    assert level == pytest.approx(4 * expected, rel=1e-6)


def test_flicker_device_at_the_tail_gate_takes_the_trim():
    # a flicker source from GA to VSS: fast mean c0, settled s, weighted at the pole
    c0, settled, tau = 3e11, 3e10, 15e-9
    offset = 1 / (2 * math.pi * tau)
    fits = {"ga": {"fit": (c0, np.array([0.0]), np.array([0.0])), "fold": 1}}
    device = {"model": "sg13_lv_nmos", "local": ["ga", "tx", "tsa", "vss"]}
    frequencies = noise.noise_frequencies()
    spectra = np.tile(1e-24 + 1e-14 / frequencies, (noise.PHASES, 1))
    at = np.argmin(abs(frequencies - offset))
    flicker = 1e-14 / frequencies[at]
    fits["tsa"] = {"fit": (0.0, np.array([0.0]), np.array([0.0])), "fold": 1}
    level = noise.device_phase_noise(fits, {"ga": settled, "tsa": 0.0}, tau, device, spectra,
                                     frequencies, [frequencies[at]])[0]
    weight = (settled ** 2 + c0 ** 2) / 2
    assert level == pytest.approx(weight * (1e-24 + flicker) / (2 * (2 * math.pi * frequencies[at]) ** 2),
                                  rel=1e-3)
    # far below the pole the settled value alone is left
    low = np.argmin(abs(frequencies - offset / 1e3))
    level = noise.device_phase_noise(fits, {"ga": settled, "tsa": 0.0}, tau, device, spectra,
                                     frequencies, [frequencies[low]])[0]
    expected = settled ** 2 * (1e-24 + 1e-14 / frequencies[low]) / (2 * (2 * math.pi * frequencies[low]) ** 2)
    assert level == pytest.approx(expected, rel=1e-3)


def test_toggle_gain_cancels_a_steady_drift():
    t = np.arange(200000) * 1e-13
    on, off, after = 5e-9, 7.5e-9, 10e-9
    drift, moved = 5e12, 0.3e6          # Hz/s and Hz
    frequency = 8e9 + drift * t + np.where((t > on) & (t < off), moved, 0.0)
    phase = np.cumsum(frequency) * 1e-13
    rising = np.interp(np.arange(1, int(phase[-1])), phase, t)
    assert noise.toggle_gain(rising, on, off, after) == pytest.approx(moved, rel=0.02)
    lowered = np.interp(np.arange(1, int(phase[-1]) - 10), phase - 2 * np.cumsum(
        np.where((t > on) & (t < off), moved, 0.0)) * 1e-13, t)
    assert noise.toggle_gain(lowered, on, off, after) == pytest.approx(-moved, rel=0.02)


def test_every_node_kicked_in_both_signs():
    plan = noise.kick_plan()
    assert len(plan) == sum(setting["count"] for setting in noise.KICKS.values())
    for node in noise.KICKS:
        charges = [charge for name, charge, _ in plan if name == node]
        assert sum(charge > 0 for charge in charges) - sum(charge < 0 for charge in charges) in (0, 1)


# ============================================================================
# Loop model's transfer
# ============================================================================

@pytest.mark.parametrize("fref", [245e6, 255e6])
def test_transfer_fit_holds_the_measured_steps_at_code_32(fref):
    unit, prop = 2.6e6, 0.35e6
    fit = noise.transfer_fit(fref, unit, prop)
    presets = noise.loop_model.presets_for(fit, fref)
    assert presets["coarse"] == 32
    assert presets["units"] == pytest.approx(15.5, abs=1e-6)
    centre = 32 * fref
    assert noise.loop_model.fit_frequency(fit, 32, 15.5) == pytest.approx(centre, rel=1e-9)
    fine, step = noise.loop_model.unit_hz(fit, centre)
    assert fine == pytest.approx(unit, rel=1e-9)
    assert step == pytest.approx(prop, rel=1e-9)
    # a unit switched in raises the frequency by about one unit
    moved = noise.loop_model.fit_frequency(fit, 32, 16.5) - noise.loop_model.fit_frequency(fit, 32, 15.5)
    assert moved == pytest.approx(unit, rel=0.01)


@pytest.mark.parametrize("unit, prop", [(0.0, 0.3e6), (2.6e6, -0.3e6), (float("nan"), 0.3e6)])
def test_transfer_fit_refuses_a_dead_step(unit, prop):
    with pytest.raises(noise.BenchError):
        noise.transfer_fit(250e6, unit, prop)


# ============================================================================
# Tank start
# ============================================================================

def operating_point(monkeypatch, text):
    monkeypatch.setattr(noise, "circuit", lambda run, library: [])
    monkeypatch.setattr(noise, "simulate", lambda run, name, deck, outputs, log: text)
    return noise.operating_vreg({"corner": "tt", "vdd": 1.2}, {}, print)


def test_operating_vreg_read_from_the_log(monkeypatch):
    assert operating_point(monkeypatch, "Circuit: x\nv(vreg) = 9.310000e-01\nngspice done\n") == \
        pytest.approx(0.931)


@pytest.mark.parametrize("text", [
    "no value here\n",
    "v(vreg) = 9.3e-01\nv(vreg) = 9.4e-01\n",       # printed twice
    "v(vreg) = nine\n",
    "v(vreg) = 1.3e-01\n",                         # regulator not up
])
def test_operating_vreg_refuses_a_bad_reading(monkeypatch, text):
    with pytest.raises(noise.BenchError):
        operating_point(monkeypatch, text)


def test_copies_read_later_after_a_longer_settle_run():
    assert noise.copies_times(110e-9)["read"] - noise.START == pytest.approx(noise.SLOW_SPACING)
    assert noise.copies_times(150e-9)["read"] - noise.START == pytest.approx(noise.SLOW_SPACING + 40e-9)
    assert noise.copies_times(150e-9)["end"] > noise.copies_times(150e-9)["read"]
