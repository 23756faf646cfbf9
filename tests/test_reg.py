# ============================================================================
# test_reg.py  known-answer tests of the regulator bench
# ============================================================================

import math

import numpy as np
import pytest

import reg

LDO = """.subckt ldo VDD VREF EN IB VREG VSS
XMP4 GP MD VDD VDD sg13_lv_pmos w=32u l=1u ng=8 m=1
XMN1 GP VREF CS VSS sg13_lv_nmos w=16u l=1u ng=8 m=1
XMN2 MD FB CS VSS sg13_lv_nmos w=16u l=1u ng=8 m=1
XMP7 VREG GP VDD VDD sg13_lv_pmos w=1800u l=0.25u ng=360 m=1
XCC GP VREG cap_cmim w=40u l=40u m=1
XRF1 VREG FB VSS rppd w=2u l=9u m=1 b=0
.ends"""


def two_pole(freq, gain, first, second):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / first) * (1 + s / second))


# ============================================================================
# Spread
# ============================================================================

def test_spread_known_answer():
    assert reg.spread_pct([0.98, 1.00, 1.02]) == pytest.approx(2.0)


def test_spread_ignores_order():
    assert reg.spread_pct([1.02, 0.98]) == pytest.approx(reg.spread_pct([0.98, 1.02]))


@pytest.mark.parametrize("values", [[0.9], [0.9, float("nan")], [0.0, 0.9], [[0.9, 0.95]]])
def test_spread_rejects_bad_input(values):
    with pytest.raises(ValueError):
        reg.spread_pct(values)


# ============================================================================
# Phase margin
# ============================================================================

def test_phase_margin_two_pole():
    # Unity crossing of 1000 / ((1 + s/1e3)(1 + s/1e6)) is near 0.786 MHz, where
    # the margin is 180 - 90 - atan(0.786) = 51.8 deg
    freq = np.logspace(0, 9, 901)
    margin, crossover = reg.phase_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    omega = crossover / 1e6
    assert crossover == pytest.approx(0.786e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(omega)), abs=0.3)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_phase_margin_third_pole_lowers_it():
    freq = np.logspace(0, 10, 1001)
    gain = two_pole(freq, 1000, 1e3, 1e6) / (1 + 1j * freq / 2e6)
    margin, _ = reg.phase_margin(freq, gain)
    plain, _ = reg.phase_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    assert margin < plain - 15


def test_phase_margin_takes_worst_crossing():
    # One pole crossing at 1 MHz with 90 deg, then a Q-10 resonance at 3 MHz that
    # lifts the gain above 1 again and falls through it with the phase past -180
    freq = np.logspace(0, 9, 3001)
    s = 1j * freq
    resonance = 1 / (1 + s / (10 * 3e6) + (s / 3e6) ** 2)
    gain = 1000 / (1 + s / 1e3) * resonance
    margin, crossover = reg.phase_margin(freq, gain)
    assert 2e6 < crossover < 4e6
    assert margin < 0


def test_phase_margin_rejects_wrong_sign():
    freq = np.logspace(0, 9, 901)
    with pytest.raises(ValueError, match="sign"):
        reg.phase_margin(freq, -two_pole(freq, 1000, 1e3, 1e6))


@pytest.mark.parametrize("case", ["low", "never", "nan", "order", "short"])
def test_phase_margin_rejects_bad_input(case):
    freq = np.logspace(0, 9, 901)
    gain = two_pole(freq, 1000, 1e3, 1e6)
    if case == "low":
        gain = gain / 1e4
    elif case == "never":
        freq = freq[:300]
        gain = gain[:300]
    elif case == "nan":
        gain[10] = np.nan
    elif case == "order":
        freq = freq[::-1]
    elif case == "short":
        freq, gain = freq[:2], gain[:2]
    with pytest.raises(ValueError):
        reg.phase_margin(freq, gain)


# ============================================================================
# Tables and netlists
# ============================================================================

def test_read_table_splits_vectors(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("-40 0.70 -40 0.95\n125 0.71 125 0.96\n")
    scale, (vref, vreg) = reg.read_table(path, [1, 1])
    assert list(scale) == [-40, 125]
    assert vref[:, 0] == pytest.approx([0.70, 0.71])
    assert vreg[:, 0] == pytest.approx([0.95, 0.96])


def test_read_table_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1 100 -2\n10 50 -30\n")
    _, (loop,) = reg.read_table(path, [2])
    assert loop[1, 0] == 50 and loop[1, 1] == -30


@pytest.mark.parametrize("text", ["", "-40 0.70 -40\n", "-40 0.70 -39 0.95\n", "-40 nan -40 0.95\n",
                                  "-40 0.70 -40 oops\n"])
def test_read_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        reg.read_table(path, [1, 1])


def test_read_table_rejects_missing(tmp_path):
    with pytest.raises(ValueError):
        reg.read_table(tmp_path / "absent.txt", [1])


def test_loop_break_moves_only_the_feedback_gate():
    copy = reg.loop_break_copy(LDO)
    lines = copy.splitlines()
    assert lines[0] == ".subckt ldo_break VDD VREF EN IB VREG VSS INJECT"
    assert "LBREAK FB BRK 1e6" in lines and "CBREAK BRK INJECT 1" in lines
    assert "XMN2 MD BRK CS VSS sg13_lv_nmos w=16u l=1u ng=8 m=1" in lines
    assert "XMN1 GP VREF CS VSS sg13_lv_nmos w=16u l=1u ng=8 m=1" in lines
    assert "XRF1 VREG FB VSS rppd w=2u l=9u m=1 b=0" in lines


def test_loop_break_needs_exactly_one_gate():
    with pytest.raises(reg.BenchError):
        reg.loop_break_copy(LDO.replace("XMN1 GP VREF", "XMN1 GP FB"))
    with pytest.raises(reg.BenchError):
        reg.loop_break_copy(LDO.replace("XMN2 MD FB", "XMN2 MD VREF"))


def test_subcircuit_joins_continuations():
    text = "* top\n.subckt other A B\nR1 A B 1k\n.ends\n" + LDO.replace(" VREG VSS\n", " VREG\n+ VSS\n", 1)
    block = reg.subcircuit(text, "ldo")
    assert block.splitlines()[0] == ".subckt ldo VDD VREF EN IB VREG  VSS"
    with pytest.raises(reg.BenchError):
        reg.subcircuit(text, "nothing")


def test_loop_break_ignores_switches_beside_the_feedback_node():
    switched = LDO.replace(".ends", "XMSDP FBL SUB FB FB sg13_lv_pmos w=20u l=0.13u ng=1 m=1\n"
                                    "XMSDN FBL SU FB VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=1\n.ends")
    lines = reg.loop_break_copy(switched).splitlines()
    assert "XMN2 MD BRK CS VSS sg13_lv_nmos w=16u l=1u ng=8 m=1" in lines
    assert "XMSDP FBL SUB FB FB sg13_lv_pmos w=20u l=0.13u ng=1 m=1" in lines


# ============================================================================
# Output noise
# ============================================================================

def test_density_at_reads_a_grid_point():
    freq = np.logspace(4, 8, 41)
    density = 5e-9 * np.ones_like(freq)
    density[freq > 2e6] = 1e-9
    assert reg.density_at(freq, density, 1e6) == pytest.approx(5e-9, rel=1e-9)


def test_density_at_interpolates_on_log_scales():
    # 1/f in density between grid points of 1 and 10 MHz reads 1/sqrt(10) of
    # the 1 MHz value at 3.16 MHz, not the linear midpoint
    freq = np.array([1e6, 1e7])
    density = np.array([10e-9, 1e-9])
    assert reg.density_at(freq, density, 10 ** 6.5) == pytest.approx(10e-9 / math.sqrt(10), rel=1e-6)
    assert reg.density_at(freq, density, 2e6) == pytest.approx(5e-9, rel=1e-6)


@pytest.mark.parametrize("case", ["short", "nan", "falling", "zero", "outside"])
def test_density_at_rejects_bad_input(case):
    freq, density, at = np.array([1e5, 1e6, 1e7]), np.array([3e-8, 2e-8, 1e-8]), 1e6
    if case == "short":
        freq, density = freq[:1], density[:1]
    elif case == "nan":
        density[1] = float("nan")
    elif case == "falling":
        freq = freq[::-1]
    elif case == "zero":
        density[0] = 0.0
    else:
        at = 2e7
    with pytest.raises(ValueError):
        reg.density_at(freq, density, at)


def noise_run(folder, level=0.93, text=None):
    freq = np.logspace(4, 8, 41)
    density = 2e-14 / np.sqrt(freq) + 3e-9
    (folder / "noise.txt").write_text(text if text is not None else
                                      "".join(f"{f:.8e} {d:.8e}\n" for f, d in zip(freq, density)))
    (folder / "reg_noise.log").write_text(f"Circuit: pistil\nv(vreg) = {level:.10e}\nNo. of Data Rows : 41\n")
    return {"dir": folder}


def test_noise_figures_from_wrdata(tmp_path):
    figures = reg.noise_figures(noise_run(tmp_path), (0.935, 0.929))
    assert figures["vreg_noise_1mhz_nv"] == pytest.approx(1e9 * (2e-14 / 1e3 + 3e-9), rel=1e-6)
    assert figures["vreg_noise_100khz_nv"] > figures["vreg_noise_1mhz_nv"] > figures["vreg_noise_10mhz_nv"]
    assert figures["vreg_noise_run_v"] == pytest.approx(0.93)


@pytest.mark.parametrize("running", [(0.935, 0.929), (0.929, 0.935)])
def test_noise_figures_refuse_a_wrong_operating_point(tmp_path, running):
    with pytest.raises(reg.BenchError):
        reg.noise_figures(noise_run(tmp_path, level=-1.6), running)
    with pytest.raises(reg.BenchError):
        reg.noise_figures(noise_run(tmp_path, level=0.96), running)
    assert reg.noise_figures(noise_run(tmp_path, level=0.938), running)["vreg_noise_run_v"] == pytest.approx(0.938)


@pytest.mark.parametrize("text", ["", "1e4 1e-9\n", "1e4 1e-9 7\n1e5 1e-9 7\n", "1e4 oops\n1e8 1e-9\n"])
def test_noise_figures_reject_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        reg.noise_figures(noise_run(tmp_path, text=text), (0.935, 0.929))


@pytest.mark.parametrize("log", ["", "v(vreg) = 0.93\nv(vreg) = 0.94\n", "v(vreg) = oops\n", "v(vreg) = nan\n"])
def test_printed_level_rejects_missing_or_garbled(log):
    with pytest.raises(ValueError):
        reg.printed_level(log)


def test_printed_level_reads_ngspice_print():
    assert reg.printed_level("Note: x\nv(vreg) = 9.3001434812e-01\n") == pytest.approx(0.93001434812)
