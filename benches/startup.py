#!/usr/bin/env python3
# ============================================================================
# startup.py  supply ramp to the first div64 edge
# ============================================================================

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import corner
import div_edges
import measure

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Run settings
# ============================================================================

F_TANK        = 8e9
STEPS         = 12         # per tank cycle, enough to count cycles, not to read frequency
TSTEP         = 1 / (STEPS * F_TANK)
RAMP          = 100e-9     # supply ramp from 0 V
STOP          = 2000e-9    # the specification's bound on the first edge
SEGMENT       = 10e-9      # run checked for a started tank after each segment
AFTER_START   = 6          # segments run on once a segment swings HELD_SWING
HELD_SWING    = 0.6        # differential Vpp the tank must reach and keep
DEAD_LEVEL    = 0.05       # tank taken as still dead below this, in volts from zero
CHECKED       = 2          # div64 periods after the first edge that must each hold 64 tank cycles
RATIO         = 64
MID_CODE      = 32
FINE_ON       = 16         # fine units switched on at mid code
FINE_UNITS    = 31

SERIALISER_TAIL = 1e-3     # clock pair tail current of the serialiser input
WIRE_LOAD       = 40e-15   # serialiser clock wire per side
DETECTOR_LOAD   = 5e-15    # detector input pair and wire on DIV32 and DIV32B
LOGIC_LOAD      = 3e-15    # logic input on DIV64

LEVEL_CELLS = ["osc", "div_tspc16"]

KIT       = corner.KIT
SPICEINIT = corner.SPICEINIT


# ============================================================================
# Netlist pieces
# ============================================================================

def subcircuit_ports(text):
    """Port lists of every .subckt in text, by lower-case name."""
    joined = re.sub(r"\n\s*\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def instantiated_subcircuits(text):
    joined = re.sub(r"\n\s*\+", " ", text)
    names = set()
    for line in joined.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1].lower())
    return names


def level_files(netlist_text):
    """spice/ files that define the levels above the leaf cells, in include order."""
    known = set(subcircuit_ports(netlist_text))
    providers = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for name in subcircuit_ports(path.read_text()):
            providers.setdefault(name, path)

    chosen, wanted = [], list(LEVEL_CELLS)
    while wanted:
        name = wanted.pop()
        # A name nothing provides is left to ngspice, which stops on an unknown subcircuit.
        if name in known or name not in providers:
            continue
        path = providers[name]
        text = path.read_text()
        chosen.append(path)
        known |= set(subcircuit_ports(text))
        wanted += sorted(instantiated_subcircuits(text) - known)
    return chosen


def instance(name, cell, ports, nodes):
    """Instance line that wires each port of cell by its name."""
    if cell not in ports:
        raise ValueError(f"no .subckt {cell} in the netlists")
    missing = [port for port in ports[cell] if port.upper() not in nodes]
    if missing:
        raise ValueError(f"{cell} has ports the bench does not wire: {' '.join(missing)}")
    return f"{name} {' '.join(nodes[port.upper()] for port in ports[cell])} {cell}"


def oscillator_nodes():
    nodes = {"VREG": "VREG", "OUTP": "OUTP", "OUTN": "OUTN", "VK": "VK", "IB": "IB3",
             "P": "0", "VDD": "VDD", "VSS": "0"}
    for bit in range(6):
        nodes[f"B{bit}"] = "VDD" if (MID_CODE >> bit) & 1 else "0"
    for unit in range(FINE_UNITS):
        nodes[f"D{unit}"] = "VDD" if unit < FINE_ON else "0"
    return nodes


def deck(env, ports, includes):
    vdd = env["vdd"]
    bias = {"VDD": "VDD", "EN": "VDD", "VREF": "VREF", "IB0": "IB0", "IB1": "IB1",
            "IB2": "IB2", "IB3": "IB3", "VSS": "0"}
    regulator = {"VDD": "VDD", "VREF": "VREF", "EN": "VDD", "IB": "IB2", "VREG": "VREG", "VSS": "0"}
    lines = [
        f"* startup bench at {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *(f".include {path}" for path in includes),
        "",
        ".option klu",
        "",
        "* supply ramp, enable tied to it",
        f"VDD VDD 0 pwl(0 0 {RAMP:.6e} {vdd})",
        "",
        "* bias, regulator and oscillator at mid code",
        instance("XBIAS", "bias_beta", ports, bias),
        instance("XLDO", "ldo", ports, regulator),
        instance("XOSC", "osc", ports, oscillator_nodes()),
        "",
        "* divider chain",
        "XDIV2 OUTP OUTN DIVP DIVN IB0 VDD 0 div_cml2",
        "XCONV DIVP DIVN CK4G VDD 0 cml2cmos",
        "XDIV16 CK4G DIV32 DIV32B VDD 0 div_tspc16",
        "XDIV64 DIV32 DIV64 DIV64B VDD 0 div_tspc2",
        f"CDETP DIV32 0 {DETECTOR_LOAD:g}",
        f"CDETN DIV32B 0 {DETECTOR_LOAD:g}",
        f"CLOGIC DIV64 0 {LOGIC_LOAD:g}",
        "",
        "* buffer and serialiser clock pair",
        "XBUF OUTP OUTN CKP CKN IB1 VDD 0 buf_cml",
        "XSERP VDD CKP SERTAIL 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "XSERN VDD CKN SERTAIL 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        # The serialiser's tail follows the ramp so it never drags SERTAIL below ground.
        f"ISER SERTAIL 0 pwl(0 0 {RAMP:.6e} {SERIALISER_TAIL:g})",
        f"CWIREP CKP 0 {WIRE_LOAD:g}",
        f"CWIREN CKN 0 {WIRE_LOAD:g}",
        "",
        # The run halts after every segment and goes on for AFTER_START segments once
        # one of them swings HELD_SWING, because the time the tank starts is not known
        # and every nanosecond runs at the tank's step.
        ".control",
        "save v(outp) v(outn) v(div64) v(vreg)",
        f"let segment = {SEGMENT:.6e}",
        f"let next = {RAMP:.6e}",
        "let started = 0",
        "let segment_pp = 0",
        f"stop when time > {RAMP:.6e}",
        f"tran {TSTEP:.6e} {STOP:.6e} 0 {TSTEP:.6e}",
        f"while next < {STOP - SEGMENT / 2:.6e}",
        "  let tank = v(outp) - v(outn)",
        "  let from = next - segment",
        "  meas tran segment_pp pp tank from=$&from to=$&next",
        f"  if segment_pp > {HELD_SWING}",
        "    let started = started + 1",
        "  end",
        f"  if started > {AFTER_START}",
        "    break",
        "  end",
        "  let next = next + segment",
        "  delete all",
        "  stop when time > $&next",
        "  resume",
        "end",
        "wrdata startup.txt v(outp)-v(outn) v(div64) v(vreg)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Simulation
# ============================================================================

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|unknown subckt|could not find|no such command")


def simulate(work, log):
    began = time.monotonic()
    with open(work / "ngspice.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "startup.sp"], cwd=work, stdout=output,
                                   stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(30)
            if process.poll() is None:
                print(f"startup bench: ngspice running for {time.monotonic() - began:.0f} s",
                      file=sys.stderr)
    log.write(f"ngspice exit {process.returncode} after {time.monotonic() - began:.0f} s\n")
    text = (work / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0 or FAILURE.search(text) or not (work / "startup.txt").exists():
        found = FAILURE.search(text)
        reason = f" ({found.group(0).strip()})" if found else ""
        raise RuntimeError(f"ngspice failed{reason}; see {work / 'ngspice.log'}")


# ============================================================================
# Measurement
# ============================================================================

def held_from(t, diff, swing):
    """Start of the first tank cycle from which every cycle to the record end reaches swing.

    Cycles run between rising zero crossings, so a tank latched at a DC level
    never counts. Returns the start time and the number of held cycles.
    """
    t, diff = np.asarray(t, dtype=float), np.asarray(diff, dtype=float)
    if not (math.isfinite(swing) and swing > 0):
        raise ValueError(f"swing {swing!r} must be finite and positive")
    edges = measure.crossings(t, diff, 0.0, "rise")
    if edges.size < 4:
        raise ValueError(f"the tank crosses zero rising {edges.size} times; it never started")

    ends = np.searchsorted(t, edges)
    cycles = np.array([np.ptp(diff[first:last + 1]) for first, last in zip(ends[:-1], ends[1:])])
    short = np.nonzero(cycles < swing)[0]
    first = 0 if short.size == 0 else short[-1] + 1
    if first >= cycles.size:
        raise ValueError(f"the tank does not hold {swing:g} Vpp at the record end "
                         f"(last cycle {cycles[-1]:.3f} Vpp)")
    return float(edges[first]), int(cycles.size - first)


def first_edge(t, diff, div64, vdd, swing=HELD_SWING, checked=CHECKED, ratio=RATIO):
    """First div64 rising edge, once the tank holds swing, that starts an exact count.

    Each of the checked div64 periods that follow the edge must hold exactly
    ratio rising tank crossings. Periods before it that miss the ratio are the
    chain waking up while the swing grows through the divider's sensitivity.
    Returns the edge time, the held time and the number of such periods.
    """
    held, _ = held_from(t, diff, swing)
    edges = measure.crossings(t, div64, vdd / 2, "rise")
    after = edges[edges >= held]
    tank = measure.crossings(t, diff, 0.0, "rise")
    counts = [int(np.count_nonzero((tank >= start) & (tank < stop)))
              for start, stop in zip(after[:-1], after[1:])]
    for index in range(len(counts) - checked + 1):
        if all(count == ratio for count in counts[index:index + checked]):
            return float(after[index]), held, index
    shown = ", ".join(str(count) for count in counts) or "none"
    raise ValueError(f"no {checked} div64 periods of {ratio} tank cycles in a row after the tank "
                     f"holds {swing:g} Vpp at {held * 1e9:.2f} ns (cycles per period: {shown})")


def dead_edges(t, diff, div64, vdd, start=RAMP, awake=DEAD_LEVEL):
    """div64 edges from start until the tank first swings awake volts from zero.

    An edge there comes from the chain alone. Edges need a full swing through
    30 to 70 % of vdd, so a level that follows the supply is no edge.
    """
    t, diff, div64 = (np.asarray(values, dtype=float) for values in (t, diff, div64))
    if not (t.size == diff.size == div64.size and t.size >= 2):
        raise ValueError("t, diff and div64 must have the same length, 2 points or more")
    loud = np.nonzero((t >= start) & (np.abs(diff) >= awake))[0]
    stop = t[loud[0]] if loud.size else t[-1]
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        return 0
    return int(div_edges.hysteresis_edges(t[keep], div64[keep], 0.3 * vdd, 0.7 * vdd).size)


# ============================================================================
# Main
# ============================================================================

def environment():
    wanted = {"corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "dir": "SIGNOFF_DIR",
              "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    missing = [variable for variable in wanted.values() if not os.environ.get(variable)]
    if missing:
        raise ValueError(f"not set: {', '.join(missing)}")
    found = {key: os.environ[variable] for key, variable in wanted.items()}
    try:
        found["vdd"] = float(found["vdd"])
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is not a number: {found['vdd']!r}") from None
    for key in ("header", "netlist"):
        found[key] = Path(found[key]).resolve()
        if not found[key].is_file():
            raise ValueError(f"{found[key]} does not exist")
    return found


def main():
    env = environment()
    work = Path(env["dir"]).resolve()
    netlist_text = env["netlist"].read_text()
    includes = level_files(netlist_text)
    ports = subcircuit_ports(netlist_text)
    for path in includes:
        ports.update(subcircuit_ports(path.read_text()))
    (work / ".spiceinit").write_text(SPICEINIT)

    with open(work / "startup.log", "w", buffering=1) as log:
        log.write(f"corner {env['corner']}, levels {' '.join(str(path) for path in includes)}\n")
        log.write(f"{STEPS} steps a tank cycle ({TSTEP * 1e12:.2f} ps), {STOP * 1e9:.0f} ns\n")
        (work / "startup.sp").write_text(deck(env, ports, includes))
        simulate(work, log)

        data = measure.read_wrdata(work / "startup.txt", ["diff", "div64", "vreg"])
        log.write(f"run halted at {data['time'][-1] * 1e9:.1f} ns\n")
        edge, held, waking = first_edge(data["time"], data["diff"], data["div64"], env["vdd"])
        quiet = dead_edges(data["time"], data["diff"], data["div64"], env["vdd"])
        log.write(f"tank holds {HELD_SWING:g} Vpp from {held * 1e9:.3f} ns, first div64 edge "
                  f"{edge * 1e9:.3f} ns after {waking} miscounted periods, {quiet} div64 edges while the "
                  f"tank was dead\n")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"first_edge_ns = {edge * 1e9:.4g}")
    print(f"held_ns = {held * 1e9:.4g}")
    print(f"dead_edges = {quiet}")
    print(f"waking_periods = {waking}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
