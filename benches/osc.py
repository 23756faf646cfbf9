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
START         = 100e-9     # regulator settling from the operating point

# A coarse bit switched in settles over several ns and the amplitude loop rings
# after it, so the hold after a code step grows with the highest bit it moves.
HOLD_CODE     = (4e-9, 5e-9, 6e-9, 7.5e-9, 11e-9, 13e-9)   # by the highest bit a step moves
HOLD_FINE     = 2.5e-9     # state after a fine or proportional change only
HOLD_PROP     = 6e-9       # settling ahead of the proportional steps
WINDOW        = 1.25e-9    # measured tail of each state
EDGE          = 20e-12     # bank bit edges
MID_CODE      = 32         # first trial of the band search
FINE_UNITS    = 31
SETTLE_LIMIT  = 0.02       # swing drift allowed across one window
JOBS          = int(os.environ.get("OSC_JOBS", "4"))

SERIALISER_TAIL = 1e-3     # clock pair tail current of the serialiser input
WIRE_LOAD       = 40e-15   # serialiser clock wire per side
TSPC_INPUT      = 3e-15    # first TSPC stage on the cml2cmos output

LEVEL_CELLS = ["osc", "osc_fixed", "ldo", "bias_beta", "div_cml2", "cml2cmos", "buf_cml"]


# ============================================================================
# Bank states
# ============================================================================

@dataclass(frozen=True)
class State:
    code: int
    fine: str           # "low" (every D at 0), "high" (every D at 1) or "mid"
    prop: int
    hold: float = 0.0   # overrides the hold the change would get


def zigzag(codes):
    """Both fine ends of every code, turning so that only one input moves at a time."""
    states = []
    for index, code in enumerate(codes):
        ends = ("high", "low") if index % 2 == 0 else ("low", "high")
        states += [State(code, fine, 0) for fine in ends]
    return states


def alternate(codes):
    """One fine end a code, taking turns, so code 0 is seen high and code 63 low."""
    return [State(code, "high" if code % 2 == 0 else "low", 0) for code in codes]


def segments():
    lower, upper = range(0, MID_CODE), range(63, MID_CODE - 1, -1)
    prop = [State(MID_CODE, "mid", 0, HOLD_PROP)] + [State(MID_CODE, "mid", level) for level in (1, 0, 1, 0)]
    return [
        ("osc_lower",   "osc",       zigzag(lower)),
        ("osc_upper",   "osc",       zigzag(upper) + prop),
        ("fixed_lower", "osc_fixed", alternate(lower)),
        ("fixed_upper", "osc_fixed", alternate(upper)),
    ]


def state_ends(states):
    ends, now, before = [], START, None
    for state in states:
        if state.hold:
            now += state.hold
        elif before is None:
            now += HOLD_CODE[0]
        elif state.code != before.code:
            now += HOLD_CODE[(state.code ^ before.code).bit_length() - 1]
        else:
            now += HOLD_FINE
        ends.append(now)
        before = state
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


def deck(name, variant, states, environment, includes):
    vdd = environment["vdd"]
    control = "VK" if variant == "osc" else "VB"
    fine_a = [int(state.fine in ("high", "mid")) for state in states]
    fine_b = [int(state.fine == "high") for state in states]
    ends = state_ends(states)

    lines = [
        f"* osc bench {name} at {environment['corner']}",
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
        "* bias, regulator and oscillator",
        "XBIAS VDD EN VREF IB0 IB1 0 bias_beta",
        "XLDO VDD VREF EN VREG 0 ldo",
        f"XOSC VREG OUTP OUTN {control} B0 B1 B2 B3 B4 B5",
        "+ " + " ".join("DA" if unit < 16 else "DB" for unit in range(FINE_UNITS)),
        f"+ P VDD 0 {variant}",
    ]
    lines += [
        "",
        "* divider and buffer loads",
        "XDIV OUTP OUTN DIVP DIVN IB0 VDD 0 div_cml2",
        "XCONV DIVP DIVN CK4G VDD 0 cml2cmos",
        f"CTSPC CK4G 0 {TSPC_INPUT:g}",
        "XBUF OUTP OUTN CKP CKN IB1 VDD 0 buf_cml",
        "",
        "* serialiser clock input",
        "XSERP VDD CKP SERTAIL 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "XSERN VDD CKN SERTAIL 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        f"ISER SERTAIL 0 {SERIALISER_TAIL:g}",
        f"CWIREP CKP 0 {WIRE_LOAD:g}",
        f"CWIREN CKN 0 {WIRE_LOAD:g}",
        "",
        "* bank stimulus",
        *(pwl(f"VBANK{bit}", f"B{bit}", [(state.code >> bit) & 1 for state in states], ends, vdd)
          for bit in range(6)),
        pwl("VFINEA", "DA", fine_a, ends, vdd),
        pwl("VFINEB", "DB", fine_b, ends, vdd),
        pwl("VPROP", "P", [state.prop for state in states], ends, vdd),
        "",
        "* start-up kick",
        "IKICK OUTP 0 pulse(0 200u 10p 10p 10p 100p)",
        "",
        ".control",
        "save v(outp) v(outn) v(vreg)",
        f"tran {TSTEP:.6e} {ends[-1]:.6e} 0 {TSTEP:.6e}",
        f"wrdata {name}.txt v(outp) v(outn) v(vreg)",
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


def simulate(work, jobs, log):
    running, queue = {}, list(jobs)
    try:
        while queue or running:
            while queue and len(running) < max(1, JOBS):
                name = queue.pop(0)
                output = open(work / f"{name}.log", "w")
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=output,
                                           stderr=subprocess.STDOUT)
                running[name] = (process, output, time.monotonic())
            for name, (process, output, started) in list(running.items()):
                if process.poll() is None:
                    continue
                output.close()
                del running[name]
                log.write(f"{name}: ngspice exit {process.returncode} after {time.monotonic() - started:.0f} s\n")
                text = (work / f"{name}.log").read_text(errors="replace")
                if process.returncode != 0 or FAILURE.search(text) or not (work / f"{name}.txt").exists():
                    raise RuntimeError(f"ngspice segment {name} failed; see {work / (name + '.log')}")
            time.sleep(0.5)
    finally:
        for process, output, _ in running.values():
            process.kill()
            process.wait()
            output.close()


# ============================================================================
# Measurement
# ============================================================================

def measure_states(path, states, log):
    data = measure.read_wrdata(path, ["outp", "outn", "vreg"])
    t, diff, vreg = data["time"], data["outp"] - data["outn"], data["vreg"]
    ends = state_ends(states)
    if t[-1] < ends[-1] * (1 - 1e-6):
        raise ValueError(f"{path} stops at {t[-1]:.4g} s, before its last state")

    results = []
    for state, stop in zip(states, ends):
        start = stop - WINDOW
        middle = stop - WINDOW / 2
        frequency = measure.frequency(t, diff, 0.0, start, stop)
        swing = measure.swing_pp(t, diff, start, stop)
        early = measure.swing_pp(t, diff, start, middle)
        late = measure.swing_pp(t, diff, middle, stop)
        drift = abs(late - early) / swing
        supply = float(np.mean(vreg[(t >= start) & (t <= stop)]))
        log.write(f"{path.stem} code {state.code:2d} fine {state.fine:4s} prop {state.prop}  "
                  f"f {frequency / 1e9:.6f} GHz  swing {swing:.4f} V  drift {100 * drift:.2f} %  "
                  f"VREG {supply:.4f} V\n")
        if drift > SETTLE_LIMIT:
            raise ValueError(f"{path.stem} code {state.code} fine {state.fine}: swing still moving "
                             f"({100 * drift:.1f} % across the window)")
        results.append((state, frequency, swing))
    return results


def band_overlap(table):
    """Least overlap of adjacent coarse bands, in percent of the wider band's fine range."""
    least = math.inf
    for code in range(63):
        low, high = table[(code, "low")], table[(code, "high")]
        below_low, below_high = table[(code + 1, "low")], table[(code + 1, "high")]
        span = max(high - low, below_high - below_low)
        if high <= low or below_high <= below_low:
            raise ValueError(f"fine bank does not raise the frequency at code {code} or {code + 1}")
        least = min(least, 100 * (below_high - low) / span)
    return least


def proportional_step(frequencies):
    """P high against the mean of its P low neighbours, which cancels a steady drift."""
    low, high = frequencies[0::2], frequencies[1::2]
    steps = [f - 0.5 * (before + after) for f, before, after in zip(high, low, low[1:])]
    return float(np.mean(steps))


def figures(results):
    self_biased = [item for name, variant, items in results if variant == "osc" for item in items]
    fixed = [item for name, variant, items in results if variant == "osc_fixed" for item in items]
    sweep = [(state, f, swing) for state, f, swing in self_biased if state.fine != "mid"]
    table = {(state.code, state.fine): f for state, f, _ in sweep}
    if len(table) != 128 or len(fixed) != 64:
        raise ValueError("the sweep does not hold both fine ends of every code in each variant")

    prop = [f for state, f, _ in self_biased if state.fine == "mid"]
    if len(prop) != 5:
        raise ValueError("the proportional unit was not measured")
    swings = [swing for _, _, swing in sweep]
    fixed_swings = [swing for _, _, swing in fixed]
    frequencies = [f for _, f, _ in sweep]

    swing_min, swing_max = measure.worst(swings, "min"), measure.worst(swings, "max")
    fixed_min, fixed_max = measure.worst(fixed_swings, "min"), measure.worst(fixed_swings, "max")
    fine_range = table[(MID_CODE, "high")] - table[(MID_CODE, "low")]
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
        "prop_mhz":            proportional_step(prop) / 1e6,
        "fine_unit_mhz":       fine_range / FINE_UNITS / 1e6,
        "trap_bias_pct":       100 * (2 * math.pi * F_DESIGN * TSTEP) ** 2 / 12,
    }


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
    found["vdd"] = float(found["vdd"])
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

    with open(work / "osc.log", "w") as log:
        log.write(f"corner {env['corner']}, levels {' '.join(str(path) for path in includes)}\n")
        plan = segments()
        for name, variant, states in plan:
            (work / f"{name}.sp").write_text(deck(name, variant, states, env, includes))
        simulate(work, [name for name, _, _ in plan], log)

        results = [(name, variant, measure_states(work / f"{name}.txt", states, log))
                   for name, variant, states in plan]
        values = figures(results)
        log.write(f"total {time.monotonic() - began:.0f} s\n")

    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
