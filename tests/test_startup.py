# ============================================================================
# test_startup.py  start-up figure and netlist wiring of the startup bench
# ============================================================================

import numpy as np
import pytest

import startup

F_TANK = 8e9
STEP = 1 / (F_TANK * 40)


def record(start, stop=60e-9, ratio=64, amplitude=0.8, slip_at=None):
    """A tank that starts at start with the given amplitude, and div64 from it.

    div64 rises on every ratio-th rising tank crossing after start. With
    slip_at, one div64 period from that time on holds one tank cycle more.
    """
    t = np.arange(0, stop, STEP)
    envelope = np.where(t >= start, amplitude, 1e-4)
    diff = envelope * np.sin(2 * np.pi * F_TANK * t)
    crossings = np.arange(np.ceil(start * F_TANK), stop * F_TANK) / F_TANK
    edges = list(crossings[::ratio])
    if slip_at is not None:
        edges = [edge if edge < slip_at else edge + 1 / F_TANK for edge in edges]
    div64 = np.zeros_like(t)
    for edge in edges:
        div64[(t >= edge + 20e-12) & (t < edge + 20e-12 + ratio / F_TANK / 2)] = 1.2
    return t, diff, div64


# ---- Held swing ----------------------------------------------------------------

def test_held_from_finds_the_start():
    t, diff, _ = record(10e-9)
    held, cycles = startup.held_from(t, diff, 0.6)
    assert held == pytest.approx(10e-9, abs=1 / F_TANK)
    assert cycles > 300


def test_a_dip_moves_the_held_time_past_it():
    t, diff, _ = record(10e-9)
    dipped = np.where((t > 30e-9) & (t < 31e-9), 0.2 * diff, diff)
    held, _ = startup.held_from(t, dipped, 0.6)
    assert 31e-9 <= held <= 31e-9 + 1 / F_TANK


def test_a_swing_that_fades_is_not_held():
    t, diff, _ = record(10e-9)
    with pytest.raises(ValueError, match="does not hold"):
        startup.held_from(t, np.where(t > 40e-9, 0.2 * diff, diff), 0.6)


def test_a_small_tank_never_holds():
    t, diff, _ = record(10e-9, amplitude=0.25)
    with pytest.raises(ValueError):
        startup.held_from(t, diff, 0.6)


def test_a_dead_tank_fails():
    t = np.arange(0, 20e-9, STEP)
    with pytest.raises(ValueError):
        startup.held_from(t, np.zeros_like(t), 0.6)


# ---- First div64 edge ----------------------------------------------------------

def test_first_edge_after_the_held_swing():
    t, diff, div64 = record(10e-9, stop=60e-9)
    edge, held, waking = startup.first_edge(t, diff, div64, 1.2)
    assert held == pytest.approx(10e-9, abs=1 / F_TANK)
    assert edge == pytest.approx(10e-9 + 20e-12, abs=STEP)
    assert waking == 0


def test_an_edge_before_the_held_swing_is_not_taken():
    t, diff, div64 = record(10e-9, stop=60e-9)
    early = (t > 2e-9) & (t < 4e-9)
    div64 = np.where(early, 1.2, div64)
    edge, _, _ = startup.first_edge(t, diff, div64, 1.2)
    assert edge > 10e-9


def test_dead_edges_count_the_chain_alone():
    t, diff, div64 = record(10e-9, stop=60e-9)
    assert startup.dead_edges(t, diff, div64, 1.2, start=0) == 0
    toggling = np.where((t > 2e-9) & (t < 9e-9), 1.2 * (np.mod(t, 2e-9) < 1e-9), div64)
    assert startup.dead_edges(t, diff, toggling, 1.2, start=0) == 8
    assert startup.dead_edges(t, diff, toggling, 1.2, start=5.5e-9) == 4


def test_a_supply_ramp_is_no_dead_edge():
    t = np.linspace(0, 20e-9, 2001)
    ramp = np.clip(t / 10e-9, 0, 1) * 1.2
    assert startup.dead_edges(t, np.zeros_like(t), ramp, 1.2, start=10e-9) == 0


def test_a_wrong_ratio_fails():
    t, diff, div64 = record(10e-9, stop=60e-9, ratio=32)
    with pytest.raises(ValueError, match="32, 32"):
        startup.first_edge(t, diff, div64, 1.2)


def test_a_slip_while_waking_moves_the_edge():
    t, diff, div64 = record(10e-9, stop=60e-9, slip_at=12e-9)
    edge, _, waking = startup.first_edge(t, diff, div64, 1.2)
    assert waking == 1
    assert edge == pytest.approx(10e-9 + 65 / F_TANK + 20e-12, abs=STEP)


def test_a_late_slip_fails():
    t, diff, div64 = record(10e-9, stop=36e-9, slip_at=20e-9)
    with pytest.raises(ValueError, match="64, 65"):
        startup.first_edge(t, diff, div64, 1.2)


def test_too_few_div64_edges_fail():
    t, diff, div64 = record(10e-9, stop=25e-9)
    with pytest.raises(ValueError, match="div64 periods"):
        startup.first_edge(t, diff, div64, 1.2)


# ---- Netlist wiring ------------------------------------------------------------

NETLIST = """
.subckt ldo VDD VREF EN IB VREG
+ VSS
XM1 a b c d sg13_lv_nmos w=1u l=0.13u
.ends
.subckt osc_core VREG OUTP OUTN VK T1 T0 IB VSS
.ends
"""


def test_ports_are_read_across_continuation_lines():
    ports = startup.subcircuit_ports(NETLIST)
    assert ports["ldo"] == ["VDD", "VREF", "EN", "IB", "VREG", "VSS"]
    assert ports["osc_core"][-2:] == ["IB", "VSS"]


def test_instance_wires_ports_by_name():
    ports = startup.subcircuit_ports(NETLIST)
    nodes = {"VDD": "VDD", "VREF": "VREF", "EN": "VDD", "IB": "IB2", "VREG": "VREG", "VSS": "0"}
    assert startup.instance("XLDO", "ldo", ports, nodes) == "XLDO VDD VREF VDD IB2 VREG 0 ldo"


def test_an_unwired_port_fails():
    ports = startup.subcircuit_ports(NETLIST)
    with pytest.raises(ValueError, match="IB"):
        startup.instance("XLDO", "ldo", ports, {"VDD": "VDD", "VREF": "VREF", "EN": "VDD",
                                                "VREG": "VREG", "VSS": "0"})
    with pytest.raises(ValueError):
        startup.instance("XBIAS", "bias_beta", ports, {})


def test_mid_code_wiring():
    nodes = startup.oscillator_nodes()
    assert [nodes[f"B{bit}"] for bit in range(6)] == ["0", "0", "0", "0", "0", "VDD"]
    assert sum(nodes[f"D{unit}"] == "VDD" for unit in range(31)) == 16
