#!/usr/bin/env python3
# ============================================================================
# osc.py  oscillator bench over every bank code
# ============================================================================

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Run settings
# ============================================================================

F_DESIGN      = 8e9
STEPS         = 100
TSTEP         = 1 / (STEPS * F_DESIGN)
START         = 40e-9      # regulator settling from the operating point, at MID_CODE

# Holds, each ending with its window. A switched-in coarse bit moves the frequency
# once its plates fall, 1 to 3 ns after the edge, and the amplitude loop then rings
# for 4 to 6 ns. Bits 4 and 5 also switch tail segments, which moves both
# regulators. These holds keep the swing drift across a window near 1 % at slow,
# where the loop rings longest. Holds that read within 0.5 MHz and 0.3 % of the
# settled state would take the sweep to over an hour a corner.
HOLD_IN       = (4.5e-9, 5e-9, 5.5e-9, 7.5e-9, 10e-9, 12.5e-9)       # by the bit switched in
HOLD_OUT      = (2.5e-9, 2.5e-9, 2.75e-9, 3.4e-9, 6.25e-9, 7.5e-9)   # by the bit switched out
HOLD_RAISE    = 2.5e-9     # fine bank raised
HOLD_LOWER    = 2.5e-9     # fine bank lowered
HOLD_PROP     = 1.5e-9     # P toggled
WINDOW        = 1.25e-9    # measured tail of each state
EDGE          = 20e-12     # bank bit edges
MID_CODE      = 32         # first trial of the band search
CODES         = 64
RANGE_STEP    = 8          # codes read at both fine ends: every eighth and the last
FINE_UNITS    = 31
SETTLE_LIMIT  = 0.02       # swing drift allowed across one window
START_SWING   = 0.6        # differential Vpp held from the start time on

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

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {KIT}/osdi/psp103.osdi
osdi {KIT}/osdi/psp103_nqs.osdi
osdi {KIT}/osdi/r3_cmc.osdi
osdi {KIT}/osdi/mosvar.osdi
"""


# ============================================================================
# Bank states
# ============================================================================

@dataclass(frozen=True)
class State:
    code: int
    fine: str           # "low" (every D at 0), "high" (every D at 1) or "mid"
    prop: int


FINE_LEVEL = {"low": 0, "mid": 16, "high": FINE_UNITS}


def range_codes():
    return set(range(0, CODES, RANGE_STEP)) | {CODES - 1}


def sweep():
    """The proportional toggles at MID_CODE, then every code at one fine end.

    The codes follow a Gray order from MID_CODE, so each code step moves one bank bit
    and each state follows a single change. Every code is read at the fine end the
    sweep is at, and the range codes at both, turning the fine bank over there. At
    the slow corner the regulators are still settling when the sweep starts, so the
    sweep begins in mid band and reaches the end codes, where the swing extremes lie,
    later.
    """
    states = [State(MID_CODE, "mid", level) for level in (0, 1, 0, 1, 0)]
    fine = "low"
    for index in range(CODES):
        code = MID_CODE ^ index ^ (index >> 1)
        states.append(State(code, fine, 0))
        if code in range_codes():
            fine = "high" if fine == "low" else "low"
            states.append(State(code, fine, 0))
    return states


def segments():
    """The states each oscillator is read in. Both share one deck and one sweep."""
    states = sweep()
    return [("osc", "osc", states), ("fixed", "osc_fixed", states)]


def hold(before, state):
    """Time from the change into state to the end of its window."""
    holds = []
    moved = before.code ^ state.code
    if moved:
        bit = moved.bit_length() - 1
        holds.append((HOLD_IN if (state.code >> bit) & 1 else HOLD_OUT)[bit])
    if FINE_LEVEL[state.fine] > FINE_LEVEL[before.fine]:
        holds.append(HOLD_RAISE)
    elif FINE_LEVEL[state.fine] < FINE_LEVEL[before.fine]:
        holds.append(HOLD_LOWER)
    if state.prop != before.prop:
        holds.append(HOLD_PROP)
    if not holds:
        raise ValueError(f"state {state} repeats the one before it")
    return max(holds)


def state_ends(states):
    """End of each state's window. The first state runs from t = 0 to START."""
    ends = [START]
    for before, state in zip(states, states[1:]):
        ends.append(ends[-1] + hold(before, state))
    return ends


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


def pwl(name, node, levels, ends, vdd):
    """PWL source holding levels[i] (0 or 1) until ends[i]."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = ends[index - 1]
            points += [(edge, levels[index - 1] * vdd), (edge + EDGE, levels[index] * vdd)]
    values = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"{name} {node} 0 pwl({values})"


def noise_current(temperature):
    """rms thermal noise current of the tank loss over the trrandom bandwidth."""
    # 4kT/Rp = 4 x 1.38e-23 J/K x 300 K / 250 Ohm = 6.6e-23 A^2/Hz, x 1/(2 x 10 ps) = 50 GHz -> 1.8 uA rms
    density = 4 * BOLTZMANN * (temperature + 273.15) / TANK_LOSS
    return math.sqrt(density / (2 * NOISE_STEP))


def oscillator(name, variant):
    """One oscillator with its own bias, regulator, divider and buffer loads."""
    n = name.upper()
    control = "VK" if variant == "osc" else "VB"
    return [
        f"* {variant} with its bias, regulator and loads",
        f"XBIAS_{n} VDD EN {n}_VREF {n}_IB0 {n}_IB1 0 bias_beta",
        f"XLDO_{n} VDD {n}_VREF EN {n}_VREG 0 ldo",
        f"XOSC_{n} {n}_VREG {n}_OUTP {n}_OUTN {n}_{control} B0 B1 B2 B3 B4 B5",
        "+ " + " ".join("DA" if unit < 16 else "DB" for unit in range(FINE_UNITS)),
        f"+ P VDD 0 {variant}",
        f"XDIV_{n} {n}_OUTP {n}_OUTN {n}_DIVP {n}_DIVN {n}_IB0 VDD 0 div_cml2",
        f"XCONV_{n} {n}_DIVP {n}_DIVN {n}_CK4G VDD 0 cml2cmos",
        f"CTSPC_{n} {n}_CK4G 0 {TSPC_INPUT:g}",
        f"XBUF_{n} {n}_OUTP {n}_OUTN {n}_CKP {n}_CKN {n}_IB1 VDD 0 buf_cml",
        f"XSERP_{n} VDD {n}_CKP {n}_SERTAIL 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        f"XSERN_{n} VDD {n}_CKN {n}_SERTAIL 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        f"ISER_{n} {n}_SERTAIL 0 {SERIALISER_TAIL:g}",
        f"CWIREP_{n} {n}_CKP 0 {WIRE_LOAD:g}",
        f"CWIREN_{n} {n}_CKN 0 {WIRE_LOAD:g}",
        "",
    ]


def waves():
    """wrdata expressions and the names read_wrdata gives them."""
    expressions, names = [], []
    for name, _, _ in segments():
        expressions += [f"v({name}_outp)-v({name}_outn)", f"v({name}_vreg)"]
        names += [f"{name}_diff", f"{name}_vreg"]
    return expressions, names


def deck(states, environment, includes):
    vdd = environment["vdd"]
    fine_a = [int(state.fine in ("high", "mid")) for state in states]
    fine_b = [int(state.fine == "high") for state in states]
    ends = state_ends(states)
    sigma = noise_current(environment["temp"])
    expressions, _ = waves()
    saved = sorted({f"v({node})" for expression in expressions for node in re.findall(r"v\((\w+)\)", expression)})

    lines = [
        f"* osc bench at {environment['corner']}",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        *(f".include {path}" for path in includes),
        "",
        ".option klu",
        "",
        "* supply and enable",
        f"VDD VDD 0 {vdd}",
        f"VEN EN 0 {vdd}",
        "",
    ]
    for name, variant, _ in segments():
        lines += oscillator(name, variant)
    lines += [
        "* bank stimulus shared by both oscillators",
        *(pwl(f"VBANK{bit}", f"B{bit}", [(state.code >> bit) & 1 for state in states], ends, vdd)
          for bit in range(6)),
        pwl("VFINEA", "DA", fine_a, ends, vdd),
        pwl("VFINEB", "DB", fine_b, ends, vdd),
        pwl("VPROP", "P", [state.prop for state in states], ends, vdd),
        "",
        "* tank thermal noise, the only start-up stimulus",
        *(f"INOISE_{name.upper()} {name.upper()}_OUTP {name.upper()}_OUTN dc 0 "
          f"trrandom(2 {NOISE_STEP:.6e} 0 {sigma:.6e} 0)" for name, _, _ in segments()),
        "",
        # Every trrandom sample is a breakpoint, after which ngspice cuts the step to a
        # tenth, so the noise is switched off once the tanks run. delete all drops the
        # stop condition, which would otherwise halt the resumed run at once.
        ".control",
        f"setseed {NOISE_SEED}",
        f"save {' '.join(saved)}",
        f"stop when time > {NOISE_OFF:.6e}",
        f"tran {TSTEP:.6e} {ends[-1]:.6e} 0 {TSTEP:.6e}",
        *(f"alter @inoise_{name}[trrandom] = [ 2 1 0 0 0 ]" for name, _, _ in segments()),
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
                     r"unable to open|unknown subckt|could not find|no such command")


def simulate(work, log):
    began = time.monotonic()
    with open(work / "ngspice.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", "osc.sp"], cwd=work, stdout=output,
                                stderr=subprocess.STDOUT)
    log.write(f"ngspice exit {result.returncode} after {time.monotonic() - began:.0f} s\n")
    text = (work / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or FAILURE.search(text) or not (work / "osc.txt").exists():
        found = FAILURE.search(text)
        reason = f" ({found.group(0).strip()})" if found else ""
        raise RuntimeError(f"ngspice failed{reason}; see {work / 'ngspice.log'}")


# ============================================================================
# Measurement
# ============================================================================

def measure_states(t, diff, vreg, name, states, log):
    ends = state_ends(states)
    if t[-1] < ends[-1] * (1 - 1e-6):
        raise ValueError(f"the run stops at {t[-1]:.4g} s, before its last state")

    results = []
    for state, stop in zip(states, ends):
        start = stop - WINDOW
        middle = stop - WINDOW / 2
        frequency = measure.frequency(t, diff, 0.0, start, stop)
        creep = measure.frequency(t, diff, 0.0, middle, stop) - measure.frequency(t, diff, 0.0, start, middle)
        swing = measure.swing_pp(t, diff, start, stop)
        early = measure.swing_pp(t, diff, start, middle)
        late = measure.swing_pp(t, diff, middle, stop)
        drift = abs(late - early) / swing
        supply = float(np.mean(vreg[(t >= start) & (t <= stop)]))
        log.write(f"{name:5s} code {state.code:2d} fine {state.fine:4s} prop {state.prop}  "
                  f"f {frequency / 1e9:.6f} GHz  creep {creep / 1e6:+7.3f} MHz  swing {swing:.4f} V  "
                  f"drift {100 * drift:.2f} %  VREG {supply:.4f} V\n")
        if drift > SETTLE_LIMIT:
            raise ValueError(f"{name} code {state.code} fine {state.fine}: swing still moving "
                             f"({100 * drift:.1f} % across the window ending at {stop * 1e9:.2f} ns)")
        results.append((state, frequency, swing))
    return results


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


def complete_ends(table):
    """Both fine ends of every code, the missing end from the fine span interpolated in code.

    table holds (code, "low" or "high") frequencies, every code at one end at least
    and two codes or more at both.
    """
    both = sorted(code for code in range(CODES) if (code, "low") in table and (code, "high") in table)
    if len(both) < 2:
        raise ValueError("fewer than two codes were read at both fine ends")
    spans = []
    for code in both:
        span = table[(code, "high")] - table[(code, "low")]
        if not (math.isfinite(span) and span > 0):
            raise ValueError(f"fine bank does not raise the frequency at code {code}")
        spans.append(span)

    complete = {}
    for code in range(CODES):
        low, high = table.get((code, "low")), table.get((code, "high"))
        if low is None and high is None:
            raise ValueError(f"no frequency for code {code}")
        span = float(np.interp(code, both, spans))
        complete[(code, "low")] = low if low is not None else high - span
        complete[(code, "high")] = high if high is not None else low + span
    return complete


def band_overlap(table):
    """Least overlap of adjacent coarse bands, in percent of the wider band's fine range."""
    least = math.inf
    for code in range(CODES - 1):
        try:
            low, high = table[(code, "low")], table[(code, "high")]
            below_low, below_high = table[(code + 1, "low")], table[(code + 1, "high")]
        except KeyError as missing:
            raise ValueError(f"no frequency for code {missing.args[0][0]} fine {missing.args[0][1]}") from None
        values = np.array([low, high, below_low, below_high], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"frequency at code {code} or {code + 1} is not finite")
        span = max(high - low, below_high - below_low)
        if high <= low or below_high <= below_low:
            raise ValueError(f"fine bank does not raise the frequency at code {code} or {code + 1}")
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


def figures(results):
    readings = {variant: items for _, variant, items in results}
    if sorted(readings) != ["osc", "osc_fixed"] or len(results) != 2:
        raise ValueError("expected one reading of each oscillator")

    sweep = [(state, f, swing) for state, f, swing in readings["osc"] if state.fine != "mid"]
    table = {(state.code, state.fine): f for state, f, _ in sweep}
    if len(table) != len(sweep) or {code for code, _ in table} != set(range(CODES)):
        raise ValueError("the sweep does not read every code, each end at most once")
    if not all((code, end) in table for code in range_codes() for end in ("low", "high")):
        raise ValueError("a range code was not read at both fine ends")
    fixed_swings = [swing for state, _, swing in readings["osc_fixed"] if state.fine != "mid"]
    if {state.code for state, _, _ in readings["osc_fixed"]} != set(range(CODES)):
        raise ValueError("the fixed-bias tail was not read at every code")

    mid = [(state, f) for state, f, _ in readings["osc"] if state.fine == "mid"]
    if [state.prop for state, _ in mid] != [0, 1, 0, 1, 0]:
        raise ValueError("the proportional unit was not toggled low, high, low, high, low")
    swings = [swing for _, _, swing in sweep]
    frequencies = [f for _, f, _ in sweep]

    swing_min, swing_max = measure.worst(swings, "min"), measure.worst(swings, "max")
    fixed_min, fixed_max = measure.worst(fixed_swings, "min"), measure.worst(fixed_swings, "max")
    fine_range = table[(MID_CODE, "high")] - table[(MID_CODE, "low")]
    return {
        "f_low_ghz":           measure.worst(frequencies, "min") / 1e9,
        "f_high_ghz":          measure.worst(frequencies, "max") / 1e9,
        "band_overlap_pct":    band_overlap(complete_ends(table)),
        "swing_min_vpp":       swing_min,
        "swing_max_vpp":       swing_max,
        "swing_ratio":         swing_max / swing_min,
        "fixed_swing_min_vpp": fixed_min,
        "fixed_swing_max_vpp": fixed_max,
        "fixed_swing_ratio":   fixed_max / fixed_min,
        "prop_mhz":            proportional_step([f for _, f in mid]) / 1e6,
        "fine_unit_mhz":       fine_range / FINE_UNITS / 1e6,
        "trap_bias_pct":       100 * (2 * math.pi * F_DESIGN * TSTEP) ** 2 / 12,
    }


# ============================================================================
# Main
# ============================================================================

def environment():
    wanted = {"corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP",
              "dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    missing = [variable for variable in wanted.values() if not os.environ.get(variable)]
    if missing:
        raise ValueError(f"not set: {', '.join(missing)}")
    found = {key: os.environ[variable] for key, variable in wanted.items()}
    for key in ("vdd", "temp"):
        try:
            found[key] = float(found[key])
        except ValueError:
            raise ValueError(f"{wanted[key]} is not a number: {found[key]!r}") from None
    for key in ("header", "netlist"):
        found[key] = Path(found[key]).resolve()
        if not found[key].is_file():
            raise ValueError(f"{found[key]} does not exist")
    return found


def main():
    began = time.monotonic()
    env = environment()
    work = Path(env["dir"]).resolve()
    includes = level_files(env["netlist"])
    if not (work / ".spiceinit").exists():
        (work / ".spiceinit").write_text(SPICEINIT)

    with open(work / "osc.log", "w", buffering=1) as log:
        log.write(f"corner {env['corner']}, levels {' '.join(str(path) for path in includes)}\n")
        states = sweep()
        log.write(f"{len(states)} states, {state_ends(states)[-1] * 1e9:.1f} ns simulated\n")
        (work / "osc.sp").write_text(deck(states, env, includes))
        simulate(work, log)

        _, names = waves()
        data = measure.read_wrdata(work / "osc.txt", names)
        t = data["time"]
        try:
            start = start_time(t, data["osc_diff"], START_SWING, START - WINDOW)
        except ValueError as error:
            raise ValueError(f"the self-biased oscillator did not start from rest: {error}") from None
        log.write(f"self-biased tank holds {START_SWING:g} Vpp from {start * 1e9:.3f} ns\n")

        results = [(name, variant, measure_states(t, data[f"{name}_diff"], data[f"{name}_vreg"],
                                                  name, states, log))
                   for name, variant, states in segments()]
        values = figures(results)
        values["start_ns"] = start * 1e9
        log.write(f"total {time.monotonic() - began:.0f} s\n")

    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
