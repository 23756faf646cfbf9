#!/usr/bin/env python3
# ============================================================================
# osc.py  oscillator bench over the bank codes
# ============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import corner
import measure

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Run settings
# ============================================================================

F_DESIGN      = 8e9
STEPS         = 36         # trap reads 0.25 % low here, so every frequency is corrected
TSTEP         = 1 / (STEPS * F_DESIGN)
START         = 230e-9     # TX slews from 0 V for up to 120 ns, and VREG settles with about 40 ns
START_FIXED   = 80e-9      # the fixed-bias tail has no trim to settle
MID_CODE      = 32         # first trial of the band search
CODES         = 64
FINE_UNITS    = 31
WINDOW        = 1.25e-9    # measured tail of each state
EDGE          = 50e-12     # bank bit edges; 20 ps stopped a fast run at a fine step

# Holds, each ending with its window. A coarse step waits for the plates (1.5 ns RC)
# and the fast amplitude loop. Steps of bit 4 or 5 also switch a tail segment.
HOLD_CODE     = 6e-9
HOLD_SEGMENT  = 9e-9
HOLD_FINE     = 3.5e-9
HOLD_PROP     = 1.5e-9
HOLD_BANK     = 170e-9     # largest coarse step, five trim time constants at slow (32 ns)
HOLD_GAIN     = 70e-9      # reference step, read for osc_trim_gain and osc_trim_tau
HOLD_REST     = 100e-9     # unread rest after it: the supply step follows it by 170 ns
HOLD_SUPPLY   = 170e-9     # supply step; both are five trim time constants at slow (32 ns)
SETTLE_BAND   = 0.02       # swing settling band
SETTLE_LIMIT  = 0.02       # swing drift allowed across one window
START_SWING   = 0.6        # differential Vpp held from the start time on

# Stillness ahead of the first reading, over the span before its window ends
STILL_SPAN    = 20e-9
STILL_TX      = 1e-3       # V
STILL_VREG    = 1e-3       # V
STILL_SWING   = 0.005      # share of the swing

# Trim time constant fit
FIT_DELAY     = 3e-9       # VTR's own RC after the test current steps
FIT_RESIDUAL  = 0.05       # rms residual allowed, share of the fitted move
CLEAR_TAUS    = 5          # bank step to reference step, in fitted time constants

# Coarse codes read at both fine ends. The pairs straddle the carries of bits 2 to 5,
# where a coarse step departs most from the code's mean, and the ends of the four
# tail segments (codes 0, 15, 16, 31, 32, 47, 48, 63), where the swing extremes lie.
# Codes between them are passed through unread, so no coarse step exceeds the band
# search's 16 codes. At slow a step of 62 codes starved the tail for over 10 ns.
PAIRS         = ((47, 48), (55, 56), (62, 63), (32, 31), (15, 16), (7, 8), (3, 4), (0, 1))
WALKS         = {(63, 32): (48,), (1, 31): (16,)}
HOLD_WALK     = 8e-9

# The fixed-bias tail has no trim, and its swing extremes lie at the tail segments'
# ends (code 63 with the fine units low and code 0 with them high at every corner), so
# its session reads only those codes, upward in steps of at most 15 codes.
FIXED_CODES   = (0, 15, 16, 31, 32, 47, 48, 63)

SUPPLY_STEP   = -0.05      # share of VDD, with a 1 ns ramp
SUPPLY_RAMP   = 1e-9
INJECT        = 5e-6       # current into the trough reference, about 25 mV, for the loop gain

# Tank noise. coil_pi has Q 10 at 8 GHz across 0.5 nH, so Rp = Q x 2 pi f L.
TANK_LOSS     = 250.0
NOISE_STEP    = 10e-12     # trrandom sample time, 50 GHz bandwidth
NOISE_OFF     = 10e-9
NOISE_SEED    = 1
BOLTZMANN     = 1.380649e-23

SERIALISER_TAIL = 1e-3     # clock pair tail current of the serialiser input
WIRE_LOAD       = 40e-15   # serialiser clock wire per side
TSPC_INPUT      = 3e-15    # first TSPC stage on the cml2cmos output

LEVEL_CELLS = ["osc", "osc_fixed", "ldo", "bias_beta", "div_cml2", "cml2cmos", "buf_cml"]

TAIL_DEVICES = ["xmta", "xmtb", "xm0a", "xm0b", "xm1a", "xm1b"]

KIT       = corner.KIT
SPICEINIT = corner.SPICEINIT


# ============================================================================
# Bank states
# ============================================================================

@dataclass(frozen=True)
class State:
    code: int
    fine: str           # "low" (every D at 0), "high" (every D at 1) or "mid"
    prop: int = 0
    supply: int = 0     # 1 once the supply has stepped
    inject: int = 0     # 1 once the reference carries the test current
    settle: bool = False
    walk: bool = False  # passed through, not read


def read_codes():
    return sorted({code for pair in PAIRS for code in pair})


def sweep(trim=True):
    """States of one session.

    The proportional toggles come first at MID_CODE. Each pair is then read at both
    fine ends with one coarse step inside it. The self-biased session ends with the
    largest coarse step (31 to 32, every bit and both segments), a step of the trim
    reference, an unread rest and a supply step, each step held long enough to settle. The codes of WALKS
    are passed through unread on the way between pairs. The fixed-bias session
    reads the codes of FIXED_CODES alone.
    """
    if not trim:
        return fixed_sweep()
    states = [State(MID_CODE, "mid", level) for level in (0, 1, 0, 1, 0)]
    fine = "high"
    for first, second in PAIRS:
        for code in WALKS.get((states[-1].code, first), ()):
            states.append(State(code, states[-1].fine, walk=True))
        for code in (first, second):
            states.append(State(code, fine))
            fine = "low" if fine == "high" else "high"
            states.append(State(code, fine))
    for code in WALKS[(states[-1].code, MID_CODE - 1)]:
        states.append(State(code, states[-1].fine, walk=True))
    states.append(State(MID_CODE - 1, states[-1].fine, walk=True))
    states.append(State(MID_CODE, states[-1].fine, settle=True))
    states.append(State(MID_CODE, states[-1].fine, inject=1, settle=True))
    states.append(State(MID_CODE, states[-1].fine, inject=1, walk=True))
    states.append(State(MID_CODE, states[-1].fine, supply=1, inject=1, settle=True))
    return states


def fixed_sweep():
    """Each code of FIXED_CODES at both fine ends, the fine end alternating."""
    states, fine = [], "high"
    for code in FIXED_CODES:
        states.append(State(code, fine))
        fine = "low" if fine == "high" else "high"
        states.append(State(code, fine))
    return states


def hold(before, state):
    """Time from the change into state to the end of its window."""
    if state.walk:
        # the one walk that keeps its code is the rest after the reference step
        return HOLD_REST if state.code == before.code else HOLD_WALK
    if state.settle:
        if state.inject != before.inject:
            return HOLD_GAIN
        return HOLD_SUPPLY if state.supply != before.supply else HOLD_BANK
    holds = []
    moved = before.code ^ state.code
    if moved:
        holds.append(HOLD_SEGMENT if moved >> 4 else HOLD_CODE)
    if state.fine != before.fine:
        holds.append(HOLD_FINE)
    if state.prop != before.prop:
        holds.append(HOLD_PROP)
    if not holds:
        raise ValueError(f"state {state} repeats the one before it")
    return max(holds)


def state_ends(states):
    """End of each state's window. The first state runs from t = 0 to START or START_FIXED."""
    ends = [START if states[0].fine == "mid" else START_FIXED]
    for before, state in zip(states, states[1:]):
        ends.append(ends[-1] + hold(before, state))
    return ends


def change_times(states):
    """Time of the change into each state (the first state's is 0)."""
    ends = state_ends(states)
    return [0.0] + ends[:-1]


# ============================================================================
# Netlist pieces
# ============================================================================

def defined_subcircuits(path):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}


def instantiated_subcircuits(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1].lower())
    return names


def level_files(netlist):
    """spice/ files that define the levels missing from the leaf-cell netlist."""
    known = defined_subcircuits(netlist)
    providers = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for name in defined_subcircuits(path):
            providers.setdefault(name, path)

    chosen, wanted = [], list(LEVEL_CELLS)
    while wanted:
        name = wanted.pop()
        if name in known or name not in providers:
            continue
        path = providers[name]
        chosen.append(path)
        known |= defined_subcircuits(path)
        for included in re.findall(r"(?im)^\s*\.include\s+\"?([^\"\s]+)", path.read_text()):
            target = (path.parent / included) if not Path(included).is_absolute() else Path(included)
            if target.exists():
                known |= defined_subcircuits(target)
        wanted += sorted(instantiated_subcircuits(path) - known)
    return chosen


def pwl(name, node, levels, ends, high, low=0.0, ramp=EDGE):
    """PWL source at low or high (levels[i] 0 or 1) until ends[i]."""
    value = lambda level: high if level else low
    points = [(0.0, value(levels[0]))]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = ends[index - 1]
            points += [(edge, value(levels[index - 1])), (edge + ramp, value(levels[index]))]
    values = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({values})"


def noise_current(temperature):
    """rms thermal noise current of the tank loss over the trrandom bandwidth."""
    # 4kT/Rp = 4 x 1.38e-23 J/K x 300 K / 250 Ohm = 6.6e-23 A^2/Hz, x 1/(2 x 10 ps) = 50 GHz -> 1.8 uA rms
    density = 4 * BOLTZMANN * (temperature + 273.15) / TANK_LOSS
    return math.sqrt(density / (2 * NOISE_STEP))


def plates():
    return [f"xosc.xcbank.plate{side}{bit}" for bit in range(6) for side in "pn"]


def waves(trim):
    """wrdata expressions and the names read_wrdata gives them."""
    pairs = [("v(outp)", "outp"), ("v(outn)", "outn"), ("v(vreg)", "vreg")]
    if trim:
        pairs += [("v(xosc.xcore.vt)", "vt"), ("v(xosc.xcore.vtr)", "vtr"), ("v(xosc.xcore.tx)", "tx")]
        pairs += [(f"@n.xosc.xcore.{device}.nsg13_lv_nmos[ids]", f"ids_{device}") for device in TAIL_DEVICES]
        pairs += [(f"v({node})", node.split(".")[-1]) for node in plates()]
    return [expression for expression, _ in pairs], [name for _, name in pairs]


def deck(states, environment, includes, trim):
    vdd = environment["vdd"]
    variant, control = ("osc", "VK IB3") if trim else ("osc_fixed", "VB")
    ends = state_ends(states)
    expressions, _ = waves(trim)
    saved = sorted({expression for expression in expressions})
    sigma = noise_current(environment["temp"])
    bits = [[(state.code >> bit) & 1 for state in states] for bit in range(6)]
    fine_a = [int(state.fine in ("high", "mid")) for state in states]
    fine_b = [int(state.fine == "high") for state in states]

    lines = [
        f"* osc bench, {variant} at {environment['corner']}",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        *(f".include {path}" for path in includes),
        "",
        ".option klu",
        "",
        "* supply, stepped by 5 % once the sweep is read",
        pwl("VDD", "VDD", [state.supply for state in states], ends, vdd * (1 + SUPPLY_STEP), vdd,
            SUPPLY_RAMP),
        f"VEN EN 0 {vdd}",
        "",
        "* oscillator with its own bias, regulator and loads",
        "XBIAS VDD EN VREF IB0 IB1 IB2 IB3 0 bias_beta",
        "XLDO VDD VREF EN IB2 VREG 0 ldo",
        f"XOSC VREG OUTP OUTN {control} B0 B1 B2 B3 B4 B5",
        "+ " + " ".join("DA" if unit < 16 else "DB" for unit in range(FINE_UNITS)),
        f"+ P VDD 0 {variant}",
        "XDIV OUTP OUTN DIVP DIVN IB0 VDD 0 div_cml2",
        "XCONV DIVP DIVN CK4G VDD 0 cml2cmos",
        f"CTSPC CK4G 0 {TSPC_INPUT:g}",
        "XBUF OUTP OUTN CKP CKN IB1 VDD 0 buf_cml",
        "XSERP VDD CKP SERTAIL 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "XSERN VDD CKN SERTAIL 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        f"ISER SERTAIL 0 {SERIALISER_TAIL:g}",
        f"CWIREP CKP 0 {WIRE_LOAD:g}",
        f"CWIREN CKN 0 {WIRE_LOAD:g}",
        "",
        "* bank stimulus",
        *(pwl(f"VBANK{bit}", f"B{bit}", bits[bit], ends, vdd) for bit in range(6)),
        pwl("VFINEA", "DA", fine_a, ends, vdd),
        pwl("VFINEB", "DB", fine_b, ends, vdd),
        pwl("VPROP", "P", [state.prop for state in states], ends, vdd),
        "",
    ]
    if trim:
        lines += [
            "* test current into the trough reference for the loop gain",
            pwl("IINJECT", "xosc.xcore.vtr", [state.inject for state in states], ends, -INJECT),
            "",
        ]
    lines += [
        "* tank thermal noise, the only start-up stimulus",
        f"INOISE OUTP OUTN dc 0 trrandom(2 {NOISE_STEP:.6e} 0 {sigma:.6e} 0)",
        "",
        # Every trrandom sample is a breakpoint, after which ngspice cuts the step to a
        # tenth, so the noise is switched off once the tank runs. delete all drops the
        # stop condition, which would otherwise halt the resumed run at once.
        ".control",
        f"setseed {NOISE_SEED}",
        f"save {' '.join(saved)}",
        f"stop when time > {NOISE_OFF:.6e}",
        f"tran {TSTEP:.6e} {ends[-1]:.6e} 0 {TSTEP:.6e}",
        "alter @inoise[trrandom] = [ 2 1 0 0 0 ]",
        "delete all",
        "resume",
        f"wrdata osc.txt {' '.join(expressions)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Simulation
# ============================================================================

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|unknown subckt|could not find|no such command|"
                     r"no such vector|can't find|not found")
PROGRESS = re.compile(r"Reference value\s*:\s*([0-9.eE+-]+)")


def simulated_time(log):
    """Last time ngspice reported in its log, 0 before the first report."""
    try:
        with open(log, "rb") as handle:
            handle.seek(max(0, handle.seek(0, 2) - 4000))
            found = PROGRESS.findall(handle.read().decode(errors="replace"))
    except OSError:
        return 0.0
    return float(found[-1]) if found else 0.0


def simulate(sessions, log):
    """Run every session's deck at once, one ngspice process each."""
    began = time.monotonic()
    running = {}
    for name, work, stop in sessions:
        output = open(work / "ngspice.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "osc.sp"], cwd=work, stdout=output,
                                   stderr=subprocess.STDOUT)
        running[process.pid] = (name, work, stop, output)

    # wait4 gives each session's own CPU time
    finished, reported = {}, 0
    while len(finished) < len(running):
        for pid in running:
            if pid in finished:
                continue
            done, status, usage = os.wait4(pid, os.WNOHANG)
            if done:
                finished[pid] = (os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime)
        elapsed = time.monotonic() - began
        if elapsed > 60 * (reported + 1):
            reported += 1
            reached = ", ".join(f"{name} {simulated_time(work / 'ngspice.log') * 1e9:.0f} of "
                                f"{stop * 1e9:.0f} ns" for name, work, stop, _ in running.values())
            print(f"osc bench: {elapsed:.0f} s, {reached}", file=sys.stderr, flush=True)
        time.sleep(1)

    failures, cpu = [], {}
    for pid, (name, work, _, output) in running.items():
        output.close()
        code, cpu[name] = finished[pid]
        log.write(f"{name}: ngspice exit {code}, {cpu[name]:.0f} CPU-seconds\n")
        text = (work / "ngspice.log").read_text(errors="replace")
        found = FAILURE.search(text)
        if code != 0 or found or not (work / "osc.txt").exists():
            reason = f" ({found.group(0).strip()})" if found else ""
            failures.append(f"{name}: ngspice failed{reason}; see {work / 'ngspice.log'}")
    if failures:
        raise RuntimeError("; ".join(failures))
    return cpu


# ============================================================================
# Measurement
# ============================================================================

def trap_bias(t, frequency, start, stop):
    """Share by which trap reads the frequency low, from the steps taken in the window."""
    steps = np.diff(t[(t >= start) & (t <= stop)])
    if steps.size < 2:
        raise ValueError(f"fewer than 3 time points in [{start:g}, {stop:g}]")
    return float(np.mean((2 * math.pi * frequency * steps) ** 2) / 12)


def cycle_swings(t, v, start, stop):
    """Peak-to-peak of each whole cycle in the window and the time at its end."""
    edges = measure.crossings(t, v, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings in [{start * 1e9:.2f}, {stop * 1e9:.2f}] ns")
    swings = np.array([np.ptp(v[(t >= first) & (t <= last)]) for first, last in zip(edges[:-1], edges[1:])])
    return edges[1:], swings


def settling_time(t, v, change, stop, band=SETTLE_BAND, window=WINDOW):
    """Time from change after which every cycle's swing stays within band of the held swing.

    The held swing is the mean over the last window before stop. A swing still
    moving across that window, or squegging, gives a time at or near the hold.
    """
    ends, swings = cycle_swings(t, v, change, stop)
    held = float(np.mean(swings[ends >= stop - window]))
    if not held > 0:
        raise ValueError("no swing at the end of the hold")
    outside = np.nonzero(np.abs(swings / held - 1) > band)[0]
    if outside.size == 0:
        return 0.0
    return float(ends[outside[-1]] - change)


def zero_crossing_share(t, v, current, start, stop):
    """Tail current at the tank's zero crossings as a share of its mean peak per cycle."""
    keep = (t >= start) & (t <= stop)
    t, v, current = t[keep], v[keep], current[keep]
    edges = np.sort(np.concatenate([measure.crossings(t, v, 0.0, "rise"),
                                    measure.crossings(t, v, 0.0, "fall")]))
    if edges.size < 5:
        raise ValueError(f"{edges.size} zero crossings in the window, at least 5 needed")
    at_zero = np.interp(edges, t, current)
    peaks = [current[(t >= first) & (t <= last)].max() for first, last in zip(edges[:-1], edges[1:])]
    peak = float(np.mean(peaks))
    if not peak > 0:
        raise ValueError("no tail current in the window")
    return float(np.mean(at_zero) / peak)


def stress(data, state, vdd, start, stop):
    """Largest voltage across a bank switch, a fine unit or the proportional pair.

    Switch k: gate B_k, drain and source on its two plates, body VSS. Varactors: gate
    on the tank, drain and source on their control line (0 or VDD), body VSS.
    """
    keep = (data["time"] >= start) & (data["time"] <= stop)
    outp, outn = data["outp"][keep], data["outn"][keep]
    largest = 0.0
    for bit in range(6):
        gate = vdd if (state.code >> bit) & 1 else 0.0
        plate_p, plate_n = data[f"platep{bit}"][keep], data[f"platen{bit}"][keep]
        for trace in (plate_p - gate, plate_n - gate, plate_p - plate_n, plate_p, plate_n):
            largest = max(largest, float(np.max(np.abs(trace))))
    levels = {0.0: state.fine in ("low", "mid") or state.prop == 0,
              vdd: state.fine in ("high", "mid") or state.prop == 1}
    for level in (level for level, present in levels.items() if present):
        for tank in (outp, outn):
            largest = max(largest, float(np.max(np.abs(tank - level))), float(np.max(np.abs(tank))), level)
    return largest


def measure_states(data, name, states, vdd, log, trim):
    t = data["time"]
    diff = data["outp"] - data["outn"]
    ends = state_ends(states)
    if t[-1] < ends[-1] * (1 - 1e-6):
        raise ValueError(f"{name}: the run stops at {t[-1]:.4g} s, before its last state")

    readings = []
    for state, stop in zip(states, ends):
        if state.walk:
            continue
        start = stop - WINDOW
        middle = stop - WINDOW / 2
        frequency = measure.frequency(t, diff, 0.0, start, stop)
        bias = trap_bias(t, frequency, start, stop)
        swing = measure.swing_pp(t, diff, start, stop)
        drift = abs(measure.swing_pp(t, diff, middle, stop) - measure.swing_pp(t, diff, start, middle)) / swing
        supply = float(np.mean(data["vreg"][(t >= start) & (t <= stop)]))
        reading = {"state": state, "f": frequency / (1 - bias), "bias": bias, "swing": swing, "vreg": supply}
        if trim:
            tail = sum(data[f"ids_{device}"] for device in TAIL_DEVICES)
            reading["share"] = zero_crossing_share(t, diff, tail, start, stop)
            reading["stress"] = stress(data, state, vdd, start, stop)
            reading["vt"] = float(np.mean(data["vt"][(t >= start) & (t <= stop)]))
            reading["vtr"] = float(np.mean(data["vtr"][(t >= start) & (t <= stop)]))
        log.write(f"{name:5s} code {state.code:2d} fine {state.fine:4s} prop {state.prop} "
                  f"supply {state.supply} inject {state.inject}  f {reading['f'] / 1e9:.6f} GHz  "
                  f"swing {swing:.4f} V  drift {100 * drift:.2f} %  VREG {supply:.4f} V"
                  + (f"  share {reading['share']:.3f}  stress {reading['stress']:.3f} V"
                     f"  VT {reading['vt']:.4f}  VTR {reading['vtr']:.4f}" if trim else "") + "\n")
        if drift > SETTLE_LIMIT and not state.settle:
            raise ValueError(f"{name} code {state.code} fine {state.fine}: swing still moving "
                             f"({100 * drift:.1f} % across the window ending at {stop * 1e9:.2f} ns)")
        readings.append(reading)
    return readings


def start_time(t, v, swing, stop):
    """Start of the first cycle from which every cycle up to stop reaches swing peak-to-peak.

    Cycles run between rising zero crossings, so a tank latched at a DC level
    never counts as started. At least three held cycles are needed.
    """
    edges = measure.crossings(t, v, 0.0, "rise")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    swing, stop = float(swing), float(stop)
    if not (math.isfinite(swing) and swing > 0 and math.isfinite(stop)):
        raise ValueError(f"swing {swing!r} and stop {stop!r} must be finite, swing positive")
    edges = edges[edges <= stop]
    if edges.size < 4:
        raise ValueError(f"the tank does not oscillate before {stop * 1e9:.1f} ns")

    cycles = np.array([np.ptp(v[(t >= first) & (t <= last)]) for first, last in zip(edges[:-1], edges[1:])])
    short = np.nonzero(cycles < swing)[0]
    first = 0 if short.size == 0 else short[-1] + 1
    if cycles.size - first < 3:
        raise ValueError(f"the tank does not hold {swing:g} Vpp before {stop * 1e9:.1f} ns "
                         f"(last cycle {cycles[-1]:.3f} Vpp)")
    return float(edges[first])


def band_overlap(table, pairs=PAIRS):
    """Least overlap of the adjacent coarse bands read, in percent of the wider band's fine range."""
    least = math.inf
    for pair in pairs:
        code, above = sorted(pair)
        if above != code + 1:
            raise ValueError(f"codes {code} and {above} are not adjacent")
        try:
            low, high = table[(code, "low")], table[(code, "high")]
            below_low, below_high = table[(above, "low")], table[(above, "high")]
        except KeyError as missing:
            raise ValueError(f"no frequency for code {missing.args[0][0]} fine {missing.args[0][1]}") from None
        values = np.array([low, high, below_low, below_high], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"frequency at code {code} or {above} is not finite")
        span = max(high - low, below_high - below_low)
        if high <= low or below_high <= below_low:
            raise ValueError(f"fine bank does not raise the frequency at code {code} or {above}")
        least = min(least, 100 * (below_high - low) / span)
    return least


def proportional_step(frequencies):
    """P high against the mean of its P low neighbours, which cancels a steady drift."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 3 or frequencies.size % 2 == 0:
        raise ValueError(f"{frequencies.size} proportional states; expected low, high, ..., low")
    if not np.all(np.isfinite(frequencies)):
        raise ValueError("a proportional state has no finite frequency")
    low, high = frequencies[0::2], frequencies[1::2]
    steps = [f - 0.5 * (before + after) for f, before, after in zip(high, low, low[1:])]
    return float(np.mean(steps))


def returned_share(before, after):
    """Share of a step of the trough reference that the trim loop returns to the trough.

    The amplifier sees e = VT - VTR. Broken at its input, the loop returns
    VT - k VREG, where k is the reference divider's ratio, against the step
    du = dVTR - k dVREG, so the share is (dVT - k dVREG) / du and the DC loop
    gain is share / (1 - share). The share stays well resolved when the gain is
    high and de is below the hold's residual drift.
    """
    ratio = before["vtr"] / before["vreg"]
    step = (after["vtr"] - before["vtr"]) - ratio * (after["vreg"] - before["vreg"])
    returned = (after["vt"] - before["vt"]) - ratio * (after["vreg"] - before["vreg"])
    if not (math.isfinite(step) and math.isfinite(returned)) or abs(step) < 1e-3:
        raise ValueError(f"the reference step moved the reference by {step!r} V")
    return float(returned / step)


def cycle_mean(t, v, change, stop):
    """v averaged over one tank cycle, which removes the detector ripple."""
    if change < t[0] or stop > t[-1] * (1 + 1e-6):
        raise ValueError(f"[{change * 1e9:.2f}, {stop * 1e9:.2f}] ns lies outside the record")
    keep = (t >= change) & (t <= stop)
    t, v = t[keep], v[keep]
    if t.size < 10:
        raise ValueError(f"too few points in [{change * 1e9:.2f}, {stop * 1e9:.2f}] ns")
    if not (np.all(np.isfinite(v)) and np.all(np.diff(t) > 0)):
        raise ValueError("record is not finite or its time does not rise")
    kernel = max(1, int(round(1 / F_DESIGN / np.median(np.diff(t)))))
    if t.size < 10 * kernel:
        raise ValueError(f"fewer than ten cycles in [{change * 1e9:.2f}, {stop * 1e9:.2f}] ns")
    return t[kernel - 1:], np.convolve(v, np.ones(kernel) / kernel, mode="valid")


def exponential_fit(t, v):
    """Least-squares fit of v = final + amplitude exp(-(t - t[0]) / tau).

    For each tau the fit is linear in final and amplitude, so tau is found by a
    log-spaced scan and refined by golden section. Returns tau, final, amplitude
    and the rms residual.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10:
        raise ValueError("an exponential fit needs at least ten matching points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.diff(t) > 0)):
        raise ValueError("record is not finite or its time does not rise")
    x = t - t[0]
    span = x[-1]

    def solve(tau):
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
        residual = v - basis @ coefficients
        return float(np.sqrt(np.mean(residual ** 2))), coefficients

    taus = span * np.logspace(-2, 1, 61)
    errors = [solve(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, taus.size - 1):
        raise ValueError(f"no exponential between {taus[0] * 1e9:.3g} and {taus[-1] * 1e9:.3g} ns fits")

    low, high = math.log(taus[best - 1]), math.log(taus[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        a, b = high - golden * (high - low), low + golden * (high - low)
        if solve(math.exp(a))[0] < solve(math.exp(b))[0]:
            high = b
        else:
            low = a
    tau = math.exp(0.5 * (low + high))
    rms, (final, amplitude) = solve(tau)
    return tau, float(final), float(amplitude), rms


def trim_time_constant(t, vt, change, stop):
    """Time constant of the replica trough VT after the reference step, fitted as an exponential."""
    times, smooth = cycle_mean(t, vt, change + FIT_DELAY, stop)
    tau, final, amplitude, rms = exponential_fit(times, smooth)
    if abs(amplitude) < 1e-4:
        raise ValueError(f"VT moved {1e3 * amplitude:.3f} mV after the reference step")
    if rms > FIT_RESIDUAL * abs(amplitude):
        raise ValueError(f"VT is not an exponential after the reference step (rms {1e3 * rms:.3f} mV "
                         f"against a move of {1e3 * amplitude:.3f} mV)")
    if tau > stop - change - FIT_DELAY:
        raise ValueError(f"the fitted time constant {tau * 1e9:.1f} ns is longer than the record")
    return tau


def check_clear(bank_change, reference_change, tau, steps=("reference step", "bank step")):
    """Refuse a step that comes within CLEAR_TAUS time constants of the step before it."""
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"time constant {tau!r} is not positive")
    clear = (reference_change - bank_change) / tau
    if clear < CLEAR_TAUS:
        raise ValueError(f"the {steps[0]} comes {clear:.2f} time constants after the {steps[1]}, "
                         f"inside {CLEAR_TAUS}")
    return clear


def stillness(t, diff, tx, vreg, stop, span=STILL_SPAN):
    """Moves of TX, VREG (cycle means) and the swing (a share) over span before stop."""
    start = stop - span
    moves = {}
    for name, trace in (("tx", tx), ("vreg", vreg)):
        _, smooth = cycle_mean(t, trace, start, stop)
        moves[name] = float(np.ptp(smooth))
    _, swings = cycle_swings(t, diff, start, stop)
    moves["swing"] = float(np.ptp(swings) / np.mean(swings))
    return moves


def check_still(moves, where="before its first reading"):
    limits = {"tx": STILL_TX, "vreg": STILL_VREG, "swing": STILL_SWING}
    moving = [f"{name} {moves[name]:.4g} against {limit:g}" for name, limit in limits.items()
              if not moves[name] <= limit]
    if moving:
        raise ValueError(f"the oscillator still moves {where}: " + ", ".join(moving))


def figures(self_biased, fixed, data, states):
    """Row figures from the readings of both sessions."""
    sweep_readings = [r for r in self_biased if r["state"].fine != "mid" and not r["state"].settle]
    table = {}
    for reading in sweep_readings:
        key = (reading["state"].code, reading["state"].fine)
        if key in table:
            raise ValueError(f"code {key[0]} fine {key[1]} was read twice")
        table[key] = reading["f"]
    if {code for code, _ in table} != set(read_codes()) or len(table) != 2 * len(read_codes()):
        raise ValueError("the sweep does not read every code of the pairs at both fine ends")
    fixed_swings = [r["swing"] for r in fixed]
    fixed_read = sorted((r["state"].code, r["state"].fine) for r in fixed)
    if fixed_read != sorted((code, fine) for code in FIXED_CODES for fine in ("low", "high")):
        raise ValueError("the fixed-bias tail was not read at both fine ends of every code of FIXED_CODES")

    mid = [r for r in self_biased if r["state"].fine == "mid"]
    if [r["state"].prop for r in mid] != [0, 1, 0, 1, 0]:
        raise ValueError("the proportional unit was not toggled low, high, low, high, low")

    settle = [r for r in self_biased if r["state"].settle]
    if [(r["state"].supply, r["state"].inject) for r in settle] != [(0, 0), (0, 1), (1, 1)]:
        raise ValueError("the bank, reference and supply steps are missing")
    changes = [change for change, state in zip(change_times(states), states) if state.settle]
    ends = [end for end, state in zip(state_ends(states), states) if state.settle]
    t, diff = data["time"], data["outp"] - data["outn"]

    swings = [r["swing"] for r in sweep_readings]
    frequencies = [r["f"] for r in sweep_readings]
    swing_min, swing_max = measure.worst(swings, "min"), measure.worst(swings, "max")
    fixed_min, fixed_max = measure.worst(fixed_swings, "min"), measure.worst(fixed_swings, "max")
    fine_range = table[(MID_CODE, "high")] - table[(MID_CODE, "low")]
    checked = sweep_readings + mid + settle[:1]
    tau = trim_time_constant(t, data["vt"], changes[1], ends[1])
    # the supply step starts from a settled trim, and its held swing is still
    supply_clear = check_clear(changes[1], changes[2], tau, ("supply step", "reference step"))
    check_still(stillness(t, diff, data["tx"], data["vreg"], ends[2]), "at the end of the supply step's hold")
    return {
        "f_low_ghz":           measure.worst(frequencies, "min") / 1e9,
        "f_high_ghz":          measure.worst(frequencies, "max") / 1e9,
        "band_overlap_pct":    band_overlap(table),
        "swing_min_vpp":       swing_min,
        "swing_max_vpp":       swing_max,
        "swing_ratio":         swing_max / swing_min,
        "fixed_swing_min_vpp": fixed_min,
        "fixed_swing_max_vpp": fixed_max,
        "fixed_swing_ratio":   fixed_max / fixed_min,
        "prop_mhz":            proportional_step([r["f"] for r in mid]) / 1e6,
        "fine_unit_mhz":       fine_range / FINE_UNITS / 1e6,
        "trap_bias_pct":       100 * max(r["bias"] for r in self_biased + fixed),
        "trim_return":         returned_share(settle[0], settle[1]),
        "trim_tau_ns":         tau * 1e9,
        "trim_clear_taus":     check_clear(changes[0], changes[1], tau),
        "supply_clear_taus":   supply_clear,
        "tail_zero_share":     measure.worst([r["share"] for r in checked], "max"),
        "settle_bank_ns":      settling_time(t, diff, changes[0], ends[0]) * 1e9,
        "settle_supply_ns":    settling_time(t, diff, changes[2], ends[2]) * 1e9,
        "stress_max_v":        measure.worst([r["stress"] for r in checked + settle[1:]], "max"),
    }


# ============================================================================
# Main
# ============================================================================

# The bench's cells, as signoff/pistil.toml lists them, for runs outside signoff
BENCH_CELLS = ["osc_core", "osc_core_fixed", "osc_cbank", "osc_fbank_unit", "osc_prop",
               "div_cml2", "cml2cmos", "buf_cml", "ldo", "bias_beta"]


def settings(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(corner.CORNERS),
                        help="run outside signoff with a header written from the kit")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)

    if not args.corner:
        try:
            return corner.from_environment(["corner", "vdd", "temp", "dir", "header", "netlist"])
        except corner.CornerError as error:
            raise ValueError(str(error)) from None

    # The cells go inline, as signoff writes them, because level_files reads the
    # cells that the netlist itself defines
    cells = [corner.NETLISTS / f"{cell}.spice" for cell in BENCH_CELLS]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise ValueError(f"missing {', '.join(missing)} (make netlists)")
    run = corner.write_files(args.corner, args.dir or ROOT / "build" / "osc" / args.corner, cells=cells)
    run["netlist"].write_text("".join(path.read_text() for path in cells))
    return run


def main(argv=None):
    began = time.monotonic()
    env = settings(argv)
    work = Path(env["dir"]).resolve()
    includes = level_files(env["netlist"])

    with open(work / "osc.log", "w", buffering=1) as log:
        log.write(f"corner {env['corner']}, levels {' '.join(str(path) for path in includes)}\n")
        sessions = []
        for name, trim in (("osc", True), ("fixed", False)):
            folder = work / name
            folder.mkdir(exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            states = sweep(trim)
            stop = state_ends(states)[-1]
            log.write(f"{name}: {len(states)} states, {stop * 1e9:.1f} ns simulated\n")
            (folder / "osc.sp").write_text(deck(states, env, includes, trim))
            sessions.append((name, folder, stop))
        cpu = simulate(sessions, log)

        readings, data = {}, {}
        for name, trim in (("osc", True), ("fixed", False)):
            _, names = waves(trim)
            data[name] = measure.read_wrdata(work / name / "osc.txt", names)
            readings[name] = measure_states(data[name], name, sweep(trim), env["vdd"], log, trim)

        t = data["osc"]["time"]
        try:
            start = start_time(t, data["osc"]["outp"] - data["osc"]["outn"], START_SWING, START - WINDOW)
        except ValueError as error:
            raise ValueError(f"the self-biased oscillator did not start from rest: {error}") from None
        log.write(f"self-biased tank holds {START_SWING:g} Vpp from {start * 1e9:.3f} ns\n")

        # stillness ahead of the first reading
        for name in ("osc", "fixed"):
            record = data[name]
            first = state_ends(sweep(name == "osc"))[0]
            diff = record["outp"] - record["outn"]
            tx = record["tx"] if name == "osc" else np.zeros_like(diff)
            moves = stillness(record["time"], diff, tx, record["vreg"], first)
            log.write(f"{name}: over {STILL_SPAN * 1e9:.0f} ns before {first * 1e9:.0f} ns TX moves "
                      f"{1e3 * moves['tx']:.3f} mV, VREG {1e3 * moves['vreg']:.3f} mV, "
                      f"swing {100 * moves['swing']:.3f} %\n")
            check_still(moves)
            if name == "osc":
                still = moves

        values = figures(readings["osc"], readings["fixed"], data["osc"], sweep(True))
        values["start_ns"] = start * 1e9
        values["still_tx_mv"] = 1e3 * still["tx"]
        values["still_vreg_mv"] = 1e3 * still["vreg"]
        values["still_swing_pct"] = 100 * still["swing"]
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        values["cpu_s"] = usage.ru_utime + usage.ru_stime
        values["cpu_osc_s"] = cpu["osc"]
        values["cpu_fixed_s"] = cpu["fixed"]
        log.write(f"total {time.monotonic() - began:.0f} s\n")

    # The gain is printed only while the share reads below 1. Above it the hold's
    # residual drift exceeds de, and the row judges the share.
    share = values["trim_return"]
    if 0 < share < 1:
        values["trim_gain"] = share / (1 - share)
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
