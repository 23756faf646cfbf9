# ============================================================================
# test_div_edges.py  edge counting and count errors of the div bench
# ============================================================================

import numpy as np
import pytest

import div_edges

PERIOD = 1 / 8.2e9


def square(ratio, stop, delay=1e-9, step=2e-12, slip_at=None):
    """A 0 to 1.2 V square wave at 8.2 GHz / ratio, one input period late from slip_at on."""
    t = np.arange(0, stop + step / 2, step)
    shifted = t - delay
    if slip_at is not None:
        shifted = np.where(t >= slip_at, shifted - PERIOD, shifted)
    phase = np.mod(shifted / (ratio * PERIOD), 1.0)
    return t, np.where((phase < 0.5) & (shifted >= 0), 1.2, 0.0)


# ---- Hysteresis edges --------------------------------------------------------

def test_edges_of_a_square_wave():
    t, v = square(32, 40e-9)
    edges = div_edges.hysteresis_edges(t, v, 0.36, 0.84)
    assert edges.size == int(np.ceil((40e-9 - 1e-9) / (16 * PERIOD)))


def test_ripple_inside_the_band_is_no_edge():
    t = np.linspace(0, 10e-9, 5001)
    v = 0.6 + 0.2 * np.sin(2 * np.pi * 4e9 * t)
    assert div_edges.hysteresis_edges(t, v, 0.36, 0.84).size == 0


def test_one_swing_through_the_band_is_one_edge():
    t = np.linspace(0, 1e-9, 101)
    rising = np.clip((t - 0.4e-9) * 6e9, 0, 1.2)
    assert div_edges.hysteresis_edges(t, rising, 0.36, 0.84).size == 1
    assert div_edges.hysteresis_edges(t, 1.2 - rising, 0.36, 0.84).size == 1


def test_small_differential_swing_is_no_cml_edge():
    t = np.linspace(0, 10e-9, 5001)
    small = 0.04 * np.sin(2 * np.pi * 4e9 * t)
    large = 0.2 * np.sin(2 * np.pi * 4e9 * t)
    assert div_edges.hysteresis_edges(t, small, -0.05, 0.05).size == 0
    assert div_edges.hysteresis_edges(t, large, -0.05, 0.05).size == 79


@pytest.mark.parametrize("band", [(0.8, 0.4), (0.5, 0.5)])
def test_empty_band_fails(band):
    with pytest.raises(ValueError):
        div_edges.hysteresis_edges([0, 1], [0, 1], *band)


def test_garbled_wave_fails():
    with pytest.raises(ValueError):
        div_edges.hysteresis_edges([0, 1, 2], [0, np.nan, 1], 0.3, 0.7)
    with pytest.raises(ValueError):
        div_edges.hysteresis_edges([0, 2, 1], [0, 1, 0], 0.3, 0.7)
    with pytest.raises(ValueError):
        div_edges.hysteresis_edges([0, 1, 2], [0, 1], 0.3, 0.7)


# ---- Count errors --------------------------------------------------------------

def edges_of(ratio, stop, **options):
    t, v = square(ratio, stop, **options)
    return div_edges.rising_edges(t, v, 0.6)


def test_exact_count_scores_zero():
    assert div_edges.count_errors(edges_of(32, 100e-9), 32, PERIOD, 0, 100e-9) == 0
    assert div_edges.count_errors(edges_of(64, 100e-9), 64, PERIOD, 0, 100e-9) == 0


def test_wrong_ratio_is_caught():
    assert div_edges.count_errors(edges_of(64, 100e-9), 32, PERIOD, 0, 100e-9) > 0
    assert div_edges.count_errors(edges_of(32, 100e-9), 64, PERIOD, 0, 100e-9) > 0
    assert div_edges.count_errors(edges_of(33, 100e-9), 32, PERIOD, 0, 100e-9) > 0


def test_one_slipped_input_period_is_one_error():
    edges = edges_of(32, 100e-9, slip_at=50e-9)
    assert div_edges.count_errors(edges, 32, PERIOD, 0, 100e-9) == 1


def test_stall_before_the_end_is_caught():
    edges = edges_of(32, 100e-9)
    kept = edges[edges < 60e-9]
    missing = div_edges.count_errors(kept, 32, PERIOD, 0, 100e-9)
    assert 9 <= missing <= 11


def test_late_start_is_caught():
    edges = edges_of(32, 100e-9, delay=20e-9)
    assert div_edges.count_errors(edges, 32, PERIOD, 0, 100e-9) == 3
    assert div_edges.count_errors(edges_of(32, 100e-9, delay=8e-9), 32, PERIOD, 0, 100e-9) == 0


def test_no_edge_scores_every_period():
    assert div_edges.count_errors([], 32, PERIOD, 0, 100e-9) == int(97e-9 // (32 * PERIOD))


def test_first_period_and_settling_are_not_judged():
    edges = np.concatenate(([0.5e-9], edges_of(32, 100e-9, delay=1.8e-9)))
    assert div_edges.count_errors(edges, 32, PERIOD, 0, 100e-9) == 0
    early = np.concatenate(([3.5e-9], edges_of(32, 100e-9, delay=4.8e-9)))
    assert div_edges.count_errors(early, 32, PERIOD, 0, 100e-9) == 0
    second = edges_of(32, 100e-9, delay=4.8e-9)
    second = np.concatenate((second[:2], second[2:] + 3 * PERIOD))
    assert div_edges.count_errors(second, 32, PERIOD, 0, 100e-9) == 1


def test_garbled_edges_fail():
    with pytest.raises(ValueError):
        div_edges.count_errors([2e-9, 1e-9], 32, PERIOD, 0, 100e-9)
    with pytest.raises(ValueError):
        div_edges.count_errors([1e-9, np.inf], 32, PERIOD, 0, 100e-9)
    with pytest.raises(ValueError):
        div_edges.count_errors([1e-9], 32, PERIOD, 0, -1e-9)
    with pytest.raises(ValueError):
        div_edges.count_errors([200e-9], 32, PERIOD, 0, 100e-9)


# ---- Run output ----------------------------------------------------------------

@pytest.mark.parametrize("value", ["", "abc", "12"])
def test_bad_supply_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(ValueError):
        div_edges.supply()


def test_count_figures_read_a_clean_record():
    t = np.arange(0, 110e-9 + 1e-12, 2e-12)
    tank = np.sin(2 * np.pi * t / PERIOD)
    _, div32 = square(32, 110e-9)
    _, div64 = square(64, 110e-9)
    data = {"time": t, "tank": tank, "ck4g": div32, "div32": div32, "div64": div64}
    results = div_edges.count_figures(data, 1.2)
    assert results["div32"][0] == 0 and results["div64"][0] == 0
    data["div64"], data["div32"] = div32, div64
    swapped = div_edges.count_figures(data, 1.2)
    assert swapped["div32"][0] > 0 and swapped["div64"][0] > 0


def test_dead_figures_count_only_after_the_ramp():
    t = np.arange(0, 110e-9 + 1e-12, 1e-11)
    ramp = np.clip(t / 5e-9, 0, 1) * 1.2
    data = {"time": t, "divp": np.zeros_like(t)}
    for node in div_edges.DEAD_NODES[1:]:
        data[node] = ramp
    assert sum(div_edges.dead_figures(data, 1.2).values()) == 0
    data["half2"] = np.where((t > 50e-9) & (t < 51e-9), 0.0, ramp)
    counts = div_edges.dead_figures(data, 1.2)
    assert counts["half2"] == 2 and sum(counts.values()) == 2


def test_dead_figures_reject_a_short_record():
    t = np.linspace(0, 50e-9, 1001)
    data = {"time": t, **{node: np.zeros_like(t) for node in div_edges.DEAD_NODES}}
    with pytest.raises(ValueError, match="stops"):
        div_edges.dead_figures(data, 1.2)


def test_count_figures_reject_a_wrong_drive():
    t = np.arange(0, 110e-9 + 1e-12, 2e-12)
    tank = np.sin(2 * np.pi * 4.1e9 * t)
    data = {"time": t, "tank": tank, "ck4g": tank, "div32": tank, "div64": tank}
    with pytest.raises(ValueError):
        div_edges.count_figures(data, 1.2)


# ---- Floor record ----------------------------------------------------------------

def test_drive_is_read_peak_to_peak():
    t = np.arange(0, 20e-9, 2e-12)
    tank = 0.3 * np.sin(2 * np.pi * t / PERIOD)
    assert div_edges.drive_vpp({"time": t, "tank": tank}) == pytest.approx(0.6, rel=1e-3)
    start = np.where(t < div_edges.SETTLE, 2.0, tank)
    assert div_edges.drive_vpp({"time": t, "tank": start}) == pytest.approx(0.6, rel=1e-3)


def test_drive_without_a_settled_record_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        div_edges.drive_vpp({"time": t, "tank": np.zeros_like(t)})


def write_record(path, t, columns):
    rows = [" ".join(f"{t[index]:.6e} {column[index]:.6e}" for column in columns)
            for index in range(t.size)]
    path.write_text("\n".join(rows) + "\n")


def run_records(tmp_path, monkeypatch, count_good, floor_good):
    t = np.arange(0, 110e-9 + 1e-12, 4e-12)
    zero = np.zeros_like(t)
    write_record(tmp_path / "div_dead.txt", t, [zero] * len(div_edges.DEAD_NODES))
    _, div32 = square(32, 110e-9, step=4e-12)
    _, div64 = square(64, 110e-9, step=4e-12)
    for name, good, amplitude in (("div_count.txt", count_good, 0.5), ("div_floor.txt", floor_good, 0.3)):
        tank = amplitude * np.sin(2 * np.pi * t / PERIOD)
        stalled = np.where(t < 60e-9, div32, div32[np.searchsorted(t, 60e-9)])
        write_record(tmp_path / name, t, [tank, div32, div32 if good else stalled, div64])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


@pytest.mark.parametrize("count_good, floor_good", [(True, False), (False, True)])
def test_floor_and_count_records_are_kept_apart(tmp_path, monkeypatch, capsys, count_good, floor_good):
    run_records(tmp_path, monkeypatch, count_good, floor_good)
    div_edges.main()
    found = figures(capsys)
    assert (int(found["count_errors"]) == 0) == count_good
    assert (int(found["floor_errors"]) == 0) == floor_good
    assert float(found["floor_drive_vpp"]) == pytest.approx(0.6, rel=1e-2)
    assert found["free_edges"] == "0"


def test_missing_floor_record_fails(tmp_path, monkeypatch):
    run_records(tmp_path, monkeypatch, True, True)
    (tmp_path / "div_floor.txt").unlink()
    with pytest.raises(ValueError):
        div_edges.main()
