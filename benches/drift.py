#!/usr/bin/env python3
# ============================================================================
# drift.py  oscillator drift between the temperature ends
# ============================================================================

import argparse
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402


# ============================================================================
# Settings
# ============================================================================

ENDS          = {"cold": -40, "hot": 125}
FINE_UNITS    = loop.FINE_UNITS      # the word spans 0 to 31 units
F_DESIGN      = 8e9
STEPS         = 36                   # trap's bias is divided out of every state (notes/measure-drift-step.md)
STEP          = 1 / (STEPS * F_DESIGN)
EDGE          = 20e-12      # bank input edges
SETTLE        = 30e-9                # start and regulator settling before the first state
FINE_HOLD     = 4e-9
COARSE_HOLD   = 10e-9
WINDOW        = 3e-9                 # about one period of the amplitude loop's ringing
KICK          = "PULSE(0 2m 0 10p 10p 60p 1)"
VK_START      = 0.5
PROGRESS_STEP = 10e-9
OSC_LEVEL     = ROOT / "spice" / "osc.spice"


# ============================================================================
# Bank model
# ============================================================================


# ============================================================================
# Band and word fit
# ============================================================================

def oscillator_states():
    """Both fine ends at code 0, then one more coarse bit switched in at each state.

    A bit switched out recovers its plate bias through a resistor over several
    nanoseconds, whereas one switched in settles at once, so bits are only added.
    """
    states = [("fine_high", 0, loop.FINE_UNITS), ("fine_low", 0, 0)]
    states += [(f"code{(2 << bit) - 1}", (2 << bit) - 1, 0) for bit in range(loop.COARSE_BITS)]
    return states


def fit_presets(freq, fref):
    """Coarse code and integral word that put the oscillator at 32 x fref.

    freq holds the frequencies of the states of oscillator_states(). The fine word
    is kept nearest mid-range, so the loop has room on both sides.
    """
    names = [name for name, _, _ in oscillator_states()]
    values = np.array([freq[name] for name in names], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a preset frequency is missing or not positive")

    # 1/f^2 is linear in the switched capacitance
    base = freq["fine_low"] ** -2
    fine = (freq["fine_high"] ** -2 - base) / loop.FINE_UNITS
    level = [base] + [freq[f"code{(2 << bit) - 1}"] ** -2 for bit in range(loop.COARSE_BITS)]
    bits = np.diff(level)
    if fine >= 0 or np.any(bits <= 0):
        raise ValueError("bank polarity is wrong: fine units must raise and coarse bits lower the frequency")

    target = (32 * fref) ** -2
    best = None
    for code in range(1 << loop.COARSE_BITS):
        added = sum(bits[bit] for bit in range(loop.COARSE_BITS) if (code >> bit) & 1)
        units = (target - base - added) / fine
        if best is None or abs(units - 15.5) < abs(best[1] - 15.5):
            best = (code, units)
    code, units = best
    if not 0 <= units <= loop.INT_MAX + 0.99:
        raise ValueError(f"32 x f_ref is outside the fine range of the best band ({units:.2f} units)")

    word = int(round(units * (1 << loop.FRAC_BITS)))
    word = min(max(word, 0), (loop.INT_MAX << loop.FRAC_BITS) | ((1 << loop.FRAC_BITS) - 1))
    unit_hz = -0.5 * fine * (32 * fref) ** 3
    return {
        "coarse": code,
        "word": word,
        "units": units,
        "f_code0_ghz": freq["fine_low"] / 1e9,
        "fine_unit_mhz": unit_hz / 1e6,
    }


def bank_model(freq):
    """1/f^2 at code 0 and no fine unit, per fine unit and per coarse bit.

    The same fit as fit_presets, from the same states.
    """
    names = [name for name, _, _ in oscillator_states()]
    values = np.array([freq.get(name, np.nan) for name in names], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a state frequency is missing or not positive")
    base = freq["fine_low"] ** -2
    fine = (freq["fine_high"] ** -2 - base) / FINE_UNITS
    level = [base] + [freq[f"code{(2 << bit) - 1}"] ** -2 for bit in range(loop.COARSE_BITS)]
    bits = np.diff(level)
    if fine >= 0 or np.any(bits <= 0):
        raise ValueError("bank polarity is wrong: fine units must raise and coarse bits lower the frequency")
    return base, fine, bits


def units_needed(freq, code, target):
    """Fine units that put the band at code on target."""
    base, fine, bits = bank_model(freq)
    added = sum(bits[bit] for bit in range(loop.COARSE_BITS) if (code >> bit) & 1)
    return (target ** -2 - base - added) / fine


def frequency_at(freq, code, units):
    base, fine, bits = bank_model(freq)
    added = sum(bits[bit] for bit in range(loop.COARSE_BITS) if (code >> bit) & 1)
    level = base + added + units * fine
    if level <= 0:
        raise ValueError("the bank model gives no frequency there")
    return level ** -0.5


def fine_unit_hz(freq, target):
    _, fine, _ = bank_model(freq)
    return -0.5 * fine * target ** 3


def hold(found, other, fref):
    """Band and word that the loop finds at one end, held at the other.

    Returns the code and word found, the word needed at the other end, the
    frequency that the held word gives there against the target, and how far
    the needed word stays inside 0 to FINE_UNITS.
    """
    target = 32 * fref
    presets = fit_presets(found, fref)
    code, units = presets["coarse"], presets["units"]
    if abs(units_needed(found, code, target) - units) > 1e-6:
        raise ValueError("the drift fit and fit_presets disagree")
    needed = units_needed(other, code, target)
    return {
        "code": code,
        "units": units,
        "needed": needed,
        "drift_hz": frequency_at(other, code, units) - target,
        "drift_units": units - needed,
        "margin": min(needed, FINE_UNITS - needed),
    }


# ============================================================================
# Runs
# ============================================================================

def end_header(header, temp):
    """The corner's header with its temperature replaced."""
    lines = [line for line in header.splitlines()
             if not re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
    return "\n".join(lines + [f".temp {temp:g}", ""])


def state_ends():
    ends, now = [], SETTLE
    for _, code, _ in oscillator_states():
        now += COARSE_HOLD if code else FINE_HOLD
        ends.append(now)
    return ends


def stepped_source(name, node, levels, vdd):
    """PWL source holding levels[i] (0 or 1) through state i."""
    points = [(0.0, levels[0])]
    for index, end in enumerate(state_ends()[:-1]):
        if levels[index + 1] != levels[index]:
            points += [(end, levels[index]), (end + EDGE, levels[index + 1])]
    values = " ".join(f"{time:.6e} {level * vdd:.4g}" for time, level in points)
    return f"{name} {node} 0 PWL({values})"


def progress(stop, step=STEP):
    """The one tran split into stretches that echo the simulated time."""
    run = f"tran {step:g} {stop:g} 0 {step:g}"
    marks = np.arange(PROGRESS_STEP, stop, PROGRESS_STEP)
    if not marks.size:
        return [run]
    steps = []
    for index, mark in enumerate(marks):
        steps += [f"stop when time > {mark:.6e}", run if index == 0 else "resume",
                  f"echo progress {mark * 1e9:.0f} ns of {stop * 1e9:.0f} ns", "delete all"]
    return steps + ["resume"]


def subcircuit_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not found:
        raise loop.BenchError(f"{path} defines no {name}")
    return found.group(1).split()


def oscillator_instance(ports):
    """The osc instance, with IB from bias_beta's IB3 where the level takes one."""
    nodes = {"VREG": "vreg", "OUTP": "outp", "OUTN": "outn", "VK": "vk", "IB": "ib3",
             "P": "p", "VDD": "vdd", "VSS": "0"}
    nodes.update({f"B{bit}": f"b{bit}" for bit in range(loop.COARSE_BITS)})
    nodes.update({f"D{unit}": f"d{unit}" for unit in range(FINE_UNITS)})
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise loop.BenchError(f"osc has ports that the drift bench does not know: {unknown}")
    return "XOSC " + " ".join(nodes[port.upper()] for port in ports) + " osc"


def oscillator_deck(run):
    """The oscillator with its bias, regulator and loads, bank states stepped in one run.

    The divider chain stops after its first TSPC stage, and the bank inputs are
    driven directly, which halves the deck's time. The tank is started by a short
    current pulse across it. An initial condition across the tank would drive the
    coil's DC path with tens of milliamps at the operating point, and the regulator
    then takes over 40 ns to recover.
    """
    vdd = run["vdd"]
    states = oscillator_states()
    circuit = [
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        "XBIAS vdd en vref ib0 ib1 ib2 ib3 0 bias_beta",
        "XLDO vdd vref en ib2 vreg 0 ldo",
        oscillator_instance(subcircuit_ports(OSC_LEVEL, "osc")),
        "XDIV outp outn divp divn ib0 vdd 0 div_cml2",
        "XCONV divp divn ck4g vdd 0 cml2cmos",
        "XTSPC ck4g half halfb vdd 0 div_tspc2",
        "XBUF outp outn ckp ckn ib1 vdd 0 buf_cml",
        *loop.serialiser_load(vdd),
        "VP p 0 0",
        f"IKICK outp outn {KICK}",
        f".ic v(vk)={VK_START:g}",
    ]
    for bit in range(loop.COARSE_BITS):
        levels = [(code >> bit) & 1 for _, code, _ in states]
        circuit.append(stepped_source(f"VB{bit}", f"b{bit}", levels, vdd))
    for unit in range(FINE_UNITS):
        levels = [int(unit < units) for _, _, units in states]
        circuit.append(stepped_source(f"VD{unit}", f"d{unit}", levels, vdd))

    saved = ["v(ckp)", "v(ckn)", "v(vreg)", "v(vk)"]
    return "\n".join([
        "* pistil oscillator drift",
        loop.includes(run, top=False),
        "",
        ".option klu",
        *circuit,
        ".save " + " ".join(saved),
        "",
        ".control",
        "set wr_vecnames=0",
        *progress(state_ends()[-1], run["step"]),
        "wrdata osc_states.txt " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def end_run(run, name, temp):
    folder = run["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((run["dir"] / ".spiceinit").read_text())
    header = folder / "header.spice"
    header.write_text(end_header(Path(run["header"]).read_text(), temp))
    return dict(run, dir=folder, header=header)


def simulate_end(run):
    loop.simulate(run, "osc", oscillator_deck(run), ["osc_states.txt"],
                  progress=r"progress \d+ ns of \d+ ns")
    log = (run["dir"] / "osc.log").read_text(errors="replace")
    temps = {float(value) for value in re.findall(r"TEMP\s*=\s*(-?[\d.]+)", log)}
    return temps


def end_figures(run):
    data = measure.read_wrdata(run["dir"] / "osc_states.txt", ["ckp", "ckn", "vreg", "vk"])
    differential = data["ckp"] - data["ckn"]
    freq, vreg = {}, {}
    for (name, _, _), end in zip(oscillator_states(), state_ends()):
        freq[name] = measure.frequency(data["time"], differential, 0.0, end - WINDOW, end)
        tail = (data["time"] > end - WINDOW) & (data["time"] <= end)
        vreg[name] = float(np.mean(data["vreg"][tail]))
    return freq, vreg


def largest_step_units(freq, target):
    """Largest frequency step between adjacent coarse codes, in fine units."""
    base, fine, bits = bank_model(freq)
    levels = [sum(bits[bit] for bit in range(loop.COARSE_BITS) if (code >> bit) & 1)
              for code in range(1 << loop.COARSE_BITS)]
    return float(np.max(np.abs(np.diff(levels))) / abs(fine))


def trap_bias(frequency, step):
    """Share by which trap reads an LC oscillator low."""
    return (2 * math.pi * frequency * step) ** 2 / 12


def trap_corrected(freq, step):
    return {state: value / (1 - trap_bias(value, step)) for state, value in freq.items()}


# ============================================================================
# Main
# ============================================================================

def settings(argv=None):
    """Run settings from signoff's environment, or from --corner outside signoff."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(loop.CORNERS),
                        help="run outside signoff with a header written from the kit")
    parser.add_argument("--steps", type=int, help="time steps a cycle at 8 GHz, outside signoff")
    args = parser.parse_args(argv)
    if args.steps and not args.corner:
        parser.error("--steps needs --corner")

    try:
        if args.corner:
            folder = ROOT / "build" / "ldo_bias" / "drift" / args.corner
            if args.steps:
                folder = folder.with_name(f"{args.corner}_{args.steps}")
            run = corner.write_files(args.corner, folder, cells=sorted(corner.NETLISTS.glob("*.spice")))
            run["step"] = 1 / (F_DESIGN * args.steps) if args.steps else STEP
        else:
            run = corner.from_environment(["vdd", "fref", "dir", "header", "netlist"])
            run["step"] = STEP
    except corner.CornerError as error:
        raise loop.BenchError(str(error)) from None

    for needed in (OSC_LEVEL, run["header"], run["netlist"]):
        if not Path(needed).is_file():
            raise loop.BenchError(f"missing {needed}")
    corner.write_spiceinit(run["dir"])
    return run


def main(argv=None):
    run = settings(argv)
    ends = {name: end_run(run, name, temp) for name, temp in ENDS.items()}

    with ThreadPoolExecutor(max_workers=len(ends)) as pool:
        jobs = {name: pool.submit(simulate_end, end) for name, end in ends.items()}
        for name, job in jobs.items():
            temps = job.result()
            print(f"drift: {name} run done", file=sys.stderr, flush=True)
            if temps != {float(ENDS[name])}:
                raise loop.BenchError(f"the {name} run reports temperatures {sorted(temps)}, "
                                      f"not {ENDS[name]} C")

    # Trap reads the tank low by 0.13 % at 50 steps a cycle, which would place the
    # word about 3 units off the silicon's, so each state is corrected before the fit.
    # The drift itself carries only the difference between the ends.
    freq, vreg, read = {}, {}, {}
    for name, end in ends.items():
        read[name], vreg[name] = end_figures(end)
        freq[name] = trap_corrected(read[name], run["step"])

    warming = hold(freq["cold"], freq["hot"], run["fref"])
    cooling = hold(freq["hot"], freq["cold"], run["fref"])
    target = 32 * run["fref"]
    step_bias = [trap_bias(frequency_at(read[name], warming["code"], warming["units"]), run["step"])
                 for name in ("cold", "hot")]

    # Centring leaves the word at most half the largest band step from mid-range,
    # whatever the reference, so this margin holds for any placement
    step = max(largest_step_units(freq[name], target) for name in ENDS)
    drift_units = max(abs(warming["drift_units"]), abs(cooling["drift_units"]))

    figures = {
        "margin_units":         min(warming["margin"], cooling["margin"]),
        "margin_any_placement_units": FINE_UNITS / 2 - step / 2 - drift_units,
        "largest_step_units":   step,
        "warming_margin_units": warming["margin"],
        "cooling_margin_units": cooling["margin"],
        "warming_code":         warming["code"],
        "warming_units":        warming["units"],
        "warming_needed_units": warming["needed"],
        "warming_drift_mhz":    warming["drift_hz"] / 1e6,
        "warming_drift_units":  warming["drift_units"],
        "cooling_code":         cooling["code"],
        "cooling_units":        cooling["units"],
        "cooling_needed_units": cooling["needed"],
        "cooling_drift_mhz":    cooling["drift_hz"] / 1e6,
        "cooling_drift_units":  cooling["drift_units"],
        "fine_unit_cold_mhz":   fine_unit_hz(freq["cold"], target) / 1e6,
        "fine_unit_hot_mhz":    fine_unit_hz(freq["hot"], target) / 1e6,
        "f_code0_cold_ghz":     freq["cold"]["fine_low"] / 1e9,
        "f_code0_hot_ghz":      freq["hot"]["fine_low"] / 1e9,
        "vreg_cold_v":          vreg["cold"]["code63"],
        "vreg_hot_v":           vreg["hot"]["code63"],
        "steps_per_cycle":      1 / (F_DESIGN * run["step"]),
        # Trap reads both ends low by nearly the same share, so the drift keeps it
        # only as the difference, given here in fine units.
        "trap_bias_diff_units": (step_bias[1] - step_bias[0]) * target
                                / fine_unit_hz(freq["hot"], target),
    }
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, ValueError, OSError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
