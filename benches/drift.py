#!/usr/bin/env python3
# ============================================================================
# drift.py  oscillator drift between the temperature ends
# ============================================================================

import argparse
import math
import re
import resource
import sys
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

ENDS           = {"cold": -40, "hot": 125}
FINE_UNITS     = loop.FINE_UNITS      # the word spans 0 to 31 units
F_DESIGN       = 8e9
STEPS          = 36                   # trap's bias is divided out of every state (notes/measure-drift-step.md)
STEP           = 1 / (STEPS * F_DESIGN)
EDGE_TAU       = 25e-12               # bank input RC, about 55 ps from 10 to 90 %
KICK           = "PULSE(0 2m 0 10p 10p 60p 1)"
VK_START       = 0.5
OSC_LEVEL      = ROOT / "spice" / "osc.spice"

# State settling
CYCLES         = 36                   # tank cycles a reading window
CHECK          = 1e-9                 # simulated time between checks
PASSES         = 2                    # checks in a row that a state must pass
EDGE_SKIP      = 1e-9                 # windows start this long after a bank edge
SLOPE_LIMIT    = 20e3 / 1e-9          # Hz/s
TRIM_LIMIT     = 0.1e-3 / 1e-9        # V/s on VT - VTR
SCRIPT_SHARE   = 0.9                  # the deck's own check runs this far inside both limits
TAU_BOUND      = 30e-9                # slowest trim time constant at any corner
HOLDS          = {"start":  (30e-9, 250e-9),    # least hold and cap
                  "fine":   (11e-9, 80e-9),
                  "coarse": (11e-9, 100e-9)}
PROGRESS_TICKS = 10                   # checks between progress lines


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


def state_hold(index, code):
    """Least hold and cap of a state, in simulated time."""
    if index == 0:
        return HOLDS["start"]
    return HOLDS["coarse"] if code else HOLDS["fine"]


def run_length():
    return sum(state_hold(index, code)[1] for index, (_, code, _) in enumerate(oscillator_states()))


def bank_levels(code, units):
    levels = {f"vb{bit}": (code >> bit) & 1 for bit in range(loop.COARSE_BITS)}
    levels.update({f"vd{unit}": int(unit < units) for unit in range(FINE_UNITS)})
    return levels


def bank_sources(vdd):
    """Bank inputs stepped by alter, each through an RC edge and a buffer."""
    _, code, units = oscillator_states()[0]
    lines = []
    for source, level in bank_levels(code, units).items():
        node = source[1:]
        lines += [f"{source} {node}_set 0 {level * vdd:g}",
                  f"R{source} {node}_set {node}_rc 1k",
                  f"C{source} {node}_rc 0 {EDGE_TAU / 1e3:g}",
                  f"E{source} {node} 0 {node}_rc 0 1"]
    return lines


def check_lines():
    """One settling check at the present stop, which updates passes.

    The windows end at the last rising crossing and are counted back by the
    period just read, because a measure that finds no crossing would stop the run.
    """
    frequency = SCRIPT_SHARE * SLOPE_LIMIT
    trim = SCRIPT_SHARE * TRIM_LIMIT
    crossing = "when v(ckp)=v(ckn)"
    windows = []
    for index, back in enumerate((2 * CYCLES, CYCLES)):
        windows += [
            f"let mark = cross2 - {back} * period - period / 2",
            f"meas tran cross{index} {crossing} rise=1 td=$&mark",
            f"meas tran width{index} trig v(tank) val=0 rise=1 td=$&mark "
            f"targ v(tank) val=0 rise={CYCLES + 1} td=$&mark",
        ]
    return [
        "let now = time[length(time) - 1]",
        f"meas tran cross2 {crossing} rise=LAST",
        "let mark = cross2 - 1.5e-9",
        f"meas tran probe0 {crossing} rise=1 td=$&mark",
        f"meas tran probe1 {crossing} rise=2 td=$&mark",
        "let period = probe1 - probe0",
        *windows,
        "let span = (cross2 - cross0) / 2",
        f"let slope = ({CYCLES} / width1 - {CYCLES} / width0) / span",
        "meas tran vt0 avg v(xosc.xcore.vt) from=$&cross0 to=$&cross1",
        "meas tran vt1 avg v(xosc.xcore.vt) from=$&cross1 to=$&cross2",
        "meas tran vtr0 avg v(xosc.xcore.vtr) from=$&cross0 to=$&cross1",
        "meas tran vtr1 avg v(xosc.xcore.vtr) from=$&cross1 to=$&cross2",
        "let trim = ((vt1 - vtr1) - (vt0 - vtr0)) / span",
        f"if abs(slope) < {frequency:.6e} & abs(trim) < {trim:.6e} & cross0 > since",
        "let passes = passes + 1",
        "else",
        "let passes = 0",
        "end",
        "echo check $&now $&slope $&trim $&passes",
        "let tick = tick + 1",
        f"if tick ge {PROGRESS_TICKS}",
        "let tick = 0",
        "let reached = floor(now * 1e9)",
        "echo progress $&reached ns",
        "end",
    ]


def state_script(index, vdd, step):
    """Control lines that hold one state until it has settled or reached its cap."""
    states = oscillator_states()
    name, code, units = states[index]
    least, cap = state_hold(index, code)
    lines = [f"* state {name}"]
    if index == 0:
        lines += ["let now = 0", f"let since = {EDGE_SKIP:.6e}", f"let cap = {cap:.6e}",
                  f"stop when time > {least:.6e}",
                  f"tran {step:g} {run_length():.6e} 0 {step:g}"]
    else:
        before = bank_levels(*states[index - 1][1:])
        for source, level in bank_levels(code, units).items():
            if level != before[source]:
                lines.append(f"alter {source} dc = {level * vdd:g}")
        lines += [f"let since = now + {EDGE_SKIP:.6e}", f"let cap = now + {cap:.6e}",
                  f"let wake = now + {least:.6e}", "delete all", "stop when time > $&wake",
                  "resume"]
    lines += [
        "let passes = 0",
        "let done = 0",
        "while done = 0",
        *check_lines(),
        f"if passes ge {PASSES}",
        "let done = 1",
        "end",
        "if now ge cap",
        "let done = 1",
        "end",
        "if done = 0",
        f"let wake = now + {CHECK:.6e}",
        "delete all",
        "stop when time > $&wake",
        "resume",
        "end",
        "end",
        f"let end{index} = now",
        f"let passes{index} = passes",
        f"print end{index} passes{index}",
        f"echo state {name} done",
    ]
    return lines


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
    """The oscillator with its bias, regulator and loads, every bank state in one run.

    The divider chain stops after its first TSPC stage, and the bank inputs are
    driven from ideal sources, which halves the deck's time. The tank is started by a short
    current pulse across it. An initial condition across the tank would drive the
    coil's DC path with tens of milliamps at the operating point, and the regulator
    then takes over 40 ns to recover.
    """
    vdd = run["vdd"]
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
        "ETANK tank 0 ckp ckn 1",
        "VP p 0 0",
        f"IKICK outp outn {KICK}",
        f".ic v(vk)={VK_START:g}",
    ]
    circuit += bank_sources(vdd)

    saved = ["v(ckp)", "v(ckn)", "v(vreg)", "v(vk)", "v(xosc.xcore.vt)", "v(xosc.xcore.vtr)",
             "v(xosc.xcore.tx)"]
    script = []
    for index in range(len(oscillator_states())):
        script += state_script(index, vdd, run["step"])
    return "\n".join([
        "* pistil oscillator drift",
        loop.includes(run, top=False),
        "",
        ".option klu",
        *circuit,
        ".save " + " ".join(saved + ["v(tank)"]),
        "",
        ".control",
        "set wr_vecnames=0",
        "let tick = 0",
        *script,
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


def simulate_end(run, name):
    loop.simulate(run, "osc", oscillator_deck(run), ["osc_states.txt"],
                  progress=r"progress \d+ ns|state \S+ done")
    log = (run["dir"] / "osc.log").read_text(errors="replace")
    temps = {float(value) for value in re.findall(r"TEMP\s*=\s*(-?[\d.]+)", log)}
    if temps != {float(ENDS[name])}:
        raise loop.BenchError(f"the {name} run reports temperatures {sorted(temps)}, "
                              f"not {ENDS[name]} C")
    return log


def state_ends(log):
    """Simulated time at which each state was read, and whether it had settled by then."""
    ends = []
    for index, (name, code, _) in enumerate(oscillator_states()):
        end = loop.printed(log, f"end{index}")
        passes = loop.printed(log, f"passes{index}")
        if passes < PASSES:
            raise loop.BenchError(f"state {name} had not settled by its cap of "
                                  f"{state_hold(index, code)[1] * 1e9:.0f} ns")
        ends.append(end)
    if np.any(np.diff(ends) <= 0):
        raise loop.BenchError(f"the state ends are not in order: {ends}")
    return ends


def window_mean(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than 2 points in [{start:g}, {stop:g}]")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def state_reading(data, start, end):
    """Frequency over the last window of a state, with its drift and the trim's.

    The last two windows of CYCLES tank cycles each, ending at the last rising
    crossing before end, give the frequency's slope and that of VT - VTR.
    """
    differential = data["ckp"] - data["ckn"]
    edges = measure.crossings(data["time"], differential, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < 2 * CYCLES + 1:
        raise ValueError(f"{edges.size} tank cycles between {start * 1e9:.2f} and "
                         f"{end * 1e9:.2f} ns, {2 * CYCLES + 1} needed")
    first, middle, last = edges[-1 - 2 * CYCLES], edges[-1 - CYCLES], edges[-1]
    if first < start + EDGE_SKIP:
        raise ValueError(f"the state from {start * 1e9:.2f} ns ended before two windows had passed")
    span = (last - first) / 2
    early, late = CYCLES / (middle - first), CYCLES / (last - middle)
    error = data["vt"] - data["vtr"]
    trim = (window_mean(data["time"], error, middle, last)
            - window_mean(data["time"], error, first, middle)) / span
    return {
        "frequency": late,
        "slope": (late - early) / span,
        "trim_slope": trim,
        "vreg": window_mean(data["time"], data["vreg"], middle, last),
        "tx": window_mean(data["time"], data["tx"], middle, last),
    }


def check_settled(name, reading):
    """Refuse a reading whose frequency or trim error still moves."""
    if abs(reading["slope"]) > SLOPE_LIMIT:
        raise ValueError(f"state {name} still moves by {reading['slope'] * 1e-12:.1f} kHz/ns")
    if abs(reading["trim_slope"]) > TRIM_LIMIT:
        raise ValueError(f"the trim error in state {name} still moves by "
                         f"{reading['trim_slope'] * 1e-6:.3f} mV/ns")


def end_figures(folder, log):
    data = measure.read_wrdata(Path(folder) / "osc_states.txt",
                               ["ckp", "ckn", "vreg", "vk", "vt", "vtr", "tx"])
    readings, start = {}, 0.0
    for (name, _, _), end in zip(oscillator_states(), state_ends(log)):
        readings[name] = state_reading(data, start, end)
        check_settled(name, readings[name])
        start = end
    return readings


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

    # The ends run one after the other to keep the bench to one ngspice process
    logs = {name: simulate_end(end, name) for name, end in ends.items()}

    # Trap reads the tank low by 0.13 % at 50 steps a cycle, which would place the
    # word about 3 units off the silicon's, so each state is corrected before the fit.
    # The drift itself carries only the difference between the ends.
    readings, freq, read = {}, {}, {}
    for name, end in ends.items():
        readings[name] = end_figures(end["dir"], logs[name])
        read[name] = {state: value["frequency"] for state, value in readings[name].items()}
        freq[name] = trap_corrected(read[name], run["step"])
        print(f"drift: {name} states read at " + ", ".join(
            f"{state} {value['frequency'] / 1e9:.6f} GHz ({value['slope'] * 1e-12:+.1f} kHz/ns)"
            for state, value in readings[name].items()), file=sys.stderr, flush=True)

    warming = hold(freq["cold"], freq["hot"], run["fref"])
    cooling = hold(freq["hot"], freq["cold"], run["fref"])
    target = 32 * run["fref"]
    step_bias = [trap_bias(frequency_at(read[name], warming["code"], warming["units"]), run["step"])
                 for name in ("cold", "hot")]

    # Centring leaves the word at most half the largest band step from mid-range,
    # whatever the reference, so this margin holds for any placement
    step = max(largest_step_units(freq[name], target) for name in ENDS)
    drift_units = max(abs(warming["drift_units"]), abs(cooling["drift_units"]))

    # A trim settling with at most TAU_BOUND moves a reading no more than its
    # slope times TAU_BOUND after the reading
    values = [value for end in readings.values() for value in end.values()]
    worst_slope = max(abs(value["slope"]) for value in values)
    worst_trim = max(abs(value["trim_slope"]) for value in values)
    unit = min(fine_unit_hz(freq[name], target) for name in ENDS)
    drift_bound = worst_slope * TAU_BOUND / unit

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
        "vreg_cold_v":          readings["cold"]["code63"]["vreg"],
        "vreg_hot_v":           readings["hot"]["code63"]["vreg"],
        "worst_slope_khz_ns":   worst_slope * 1e-12,
        "worst_trim_slope_mv_ns": worst_trim * 1e-6,
        "reading_drift_bound_units": drift_bound,
        "cold_run_ns":          float(max(state_ends(logs["cold"]))) * 1e9,
        "hot_run_ns":           float(max(state_ends(logs["hot"]))) * 1e9,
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
