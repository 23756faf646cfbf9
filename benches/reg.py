#!/usr/bin/env python3
# ============================================================================
# reg.py  bias and regulator bench over temperature
# ============================================================================

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402

# ============================================================================
# Settings
# ============================================================================

TEMP_LOW      = -40
TEMP_HIGH     = 125
TEMP_STEP     = 5
AC_TEMPS      = (-40, 27, 125)
CORE_LOAD     = 4e-3       # least core current while running
FULL_LOAD     = 6e-3       # largest core current
DROPOUT_VDD   = 1.14
FEEDBACK      = "FB"       # regulator node that the feedback pair's gate sits on
AC_START      = 1.0
AC_STOP       = 10e9
AC_POINTS     = 40         # a decade
NOISE_LOAD    = 5e-3       # core's mean current at mid code
NOISE_AT      = 1e6        # offset that the phase-noise row reads
NOISE_START   = 1e4
NOISE_STOP    = 1e8
NOISE_POINTS  = 10         # a decade, so NOISE_AT is a point

# The receiving blocks take each IBn in a diode-connected NMOS
DIODE_LOAD    = "sg13_lv_nmos w=10u l=1u ng=2"

KIT       = corner.KIT
CORNERS   = corner.CORNERS
SPICEINIT = corner.SPICEINIT


class BenchError(Exception):
    pass


# ============================================================================
# Setup
# ============================================================================

def settings(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="run outside signoff with a header written from the kit")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--vdd", type=float, help="supply for a crossing run outside signoff")
    parser.add_argument("--res", choices=["res_typ", "res_wcs", "res_bcs"],
                        help="resistor corner for a crossing run outside signoff")
    args = parser.parse_args(argv)
    if (args.vdd or args.res) and not args.corner:
        parser.error("--vdd and --res need --corner")

    try:
        if args.corner:
            folder = args.dir or ROOT / "build" / "ldo_bias" / args.corner
            override = {key: value for key, value in (("vdd", args.vdd), ("res", args.res)) if value}
            cells = [corner.NETLISTS / f"{cell}.spice" for cell in ("bias_beta", "ldo")]
            run = corner.write_files(args.corner, folder, corner=override, cells=cells)
        else:
            run = corner.from_environment(["vdd", "temp", "dir", "header", "netlist"])
    except corner.CornerError as error:
        raise BenchError(str(error)) from None

    for needed in (run["header"], run["netlist"]):
        if not needed.is_file():
            raise BenchError(f"missing {needed}")
    corner.write_spiceinit(run["dir"])
    return run


# ============================================================================
# Netlist handling
# ============================================================================

def netlist_text(path, seen=None):
    """The netlist with its .include files read in place."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if found:
            target = Path(found.group(1))
            target = target if target.is_absolute() else path.parent / target
            if target.is_file() and target.suffix != ".lib":
                lines.append(netlist_text(target, seen))
                continue
        lines.append(line)
    return "\n".join(lines)


def subcircuit(text, name):
    """The .subckt NAME ... .ends block, with continuation lines joined."""
    joined = re.sub(r"\n\s*\+", " ", text)
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", joined)
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return found.group(0)


def loop_break_copy(block, node=FEEDBACK):
    """The regulator with its loop broken at the feedback gate.

    The feedback transistor is the one MOS device whose gate sits on node. Its
    gate moves to BRK, which takes the DC of node through 1 MH and the AC of a
    new last port, INJECT, through 1 F. The copy is named <name>_break.
    """
    lines = block.splitlines()
    header = lines[0].split()
    if len(header) < 3 or header[0].lower() != ".subckt":
        raise BenchError("the regulator block does not start with a .subckt line")
    if any(word.upper() in ("BRK", "INJECT") for word in header[2:]):
        raise BenchError("the regulator already has a port BRK or INJECT")

    changed = 0
    body = []
    for line in lines[1:]:
        words = line.split()
        if (len(words) >= 6 and words[0][0] in "xXmM"
                and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5], re.IGNORECASE)
                and words[2].lower() == node.lower()):
            words[2] = "BRK"
            line = " ".join(words)
            changed += 1
        body.append(line)
    if changed != 1:
        raise BenchError(f"{changed} MOS gates sit on {node}, exactly one feedback gate expected")
    first = " ".join([header[0], header[1] + "_break"] + header[2:] + ["INJECT"])
    breaking = [f"LBREAK {node} BRK 1e6", "CBREAK BRK INJECT 1"]
    return "\n".join([first] + breaking + body)


# ============================================================================
# Measurements
# ============================================================================

def spread_pct(values):
    """Half the range over the mean of the extremes, so 2 means +-2 %."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("spread needs at least two finite values")
    high, low = values.max(), values.min()
    if low <= 0:
        raise ValueError("spread needs positive values")
    return 100 * (high - low) / (high + low)


def phase_margin(freq, gain):
    """Phase margin and crossover of a complex loop gain T(f).

    The loop gain is taken with the negative-feedback sign removed, so it is
    positive and real at low frequency. The phase is unwrapped from the lowest
    frequency. Every unity crossing counts and the worst margin is returned.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise ValueError("loop gain needs matching frequency and gain arrays of at least 3 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("loop gain contains nan or inf")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive and rising")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain at {freq[0]:g} Hz is {magnitude[0]:.3g}, not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise ValueError(f"loop gain phase at {freq[0]:g} Hz is {phase[0]:.0f} deg, "
                         "so the feedback sign is wrong")

    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise ValueError("the loop gain never falls below 1")
    margins = []
    for index in crossings:
        low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = low / (low - high)
        where = 10 ** (np.log10(freq[index]) + share * np.log10(freq[index + 1] / freq[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + angle, where))
    return min(margins)


def read_table(path, columns):
    """Rows of a wrdata file with every vector's scale column dropped.

    wrdata writes each vector as its scale followed by its value (real and
    imaginary parts for an AC vector), so columns gives the width of each
    vector's value.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ValueError(f"{path.name} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    width = sum(1 + count for count in columns)
    if data.shape[1] != width:
        raise ValueError(f"{path.name}: {data.shape[1]} columns, {width} expected")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: contains nan or inf")
    scale = data[:, 0]
    values, start = [], 0
    for count in columns:
        if not np.allclose(data[:, start], scale):
            raise ValueError(f"{path.name}: the vectors do not share one scale")
        values.append(data[:, start + 1:start + 1 + count])
        start += 1 + count
    return scale, values


def density_at(freq, density, at):
    """Noise density at one frequency, interpolated on log scales."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("noise needs matching frequency and density arrays of at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("noise contains nan or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("noise frequencies must be positive and rising")
    if np.any(density <= 0):
        raise ValueError("noise density must be positive")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the noise run, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(10 ** np.interp(np.log10(at), np.log10(freq), np.log10(density)))


# ============================================================================
# Decks
# ============================================================================

def circuit(run, ldo="ldo", extra=""):
    return "\n".join([
        f".include {run['header']}",
        f".include {run['netlist']}",
        extra,
        f"VDD vdd 0 {run['vdd']}",
        f"VEN en 0 {run['vdd']}",
        "XBIAS vdd en vref ib0 ib1 ib2 ib3 0 bias_beta",
        f"XLDO vdd vref en ib2 vreg 0 {ldo}",
        f"XIB0 ib0 ib0 0 0 {DIODE_LOAD}",
        f"XIB1 ib1 ib1 0 0 {DIODE_LOAD}",
        f"XIB3 ib3 ib3 0 0 {DIODE_LOAD}",
        "ILOAD vreg 0 0",
    ])


def dc_deck(run):
    sweep = f"dc temp {TEMP_LOW} {TEMP_HIGH} {TEMP_STEP}"
    vectors = f"v(vref) v(vreg) i(vdd) v(xldo.{FEEDBACK.lower()})"
    return "\n".join([
        "* pistil regulator over temperature",
        circuit(run),
        "",
        ".control",
        "set wr_vecnames=0",
        sweep,
        f"wrdata dc_noload.txt {vectors}",
        f"alter iload dc={CORE_LOAD:g}",
        sweep,
        f"wrdata dc_core.txt {vectors}",
        f"alter iload dc={FULL_LOAD:g}",
        sweep,
        f"wrdata dc_full.txt {vectors}",
        f"alter vdd dc={DROPOUT_VDD:g}",
        f"alter ven dc={DROPOUT_VDD:g}",
        sweep,
        f"wrdata dc_dropout.txt {vectors}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def ac_cases():
    return [(temp, load) for temp in AC_TEMPS for load in (0.0, CORE_LOAD, FULL_LOAD)]


def ac_name(temp, load):
    return f"ac_{'m' if temp < 0 else ''}{abs(temp):g}c_{load * 1e3:g}ma.txt"


def ac_deck(run, block):
    """Loop gain from the feedback gate around to the feedback node."""
    steps = []
    for temp, load in ac_cases():
        steps += [f"option temp={temp}",
                  f"alter iload dc={load:g}",
                  f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                  f"let loop = -v(xldo.{FEEDBACK.lower()})/v(xldo.brk)",
                  f"wrdata {ac_name(temp, load)} loop"]
    return "\n".join([
        "* pistil regulator loop gain",
        circuit(run, "ldo_break", block).replace(
            "XLDO vdd vref en ib2 vreg 0 ldo_break", "XLDO vdd vref en ib2 vreg 0 inject ldo_break"),
        "VINJECT inject 0 dc 0 ac 1",
        "",
        ".control",
        "set wr_vecnames=0",
        *steps,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(run):
    """VREG noise with the core's mean current drawn from it."""
    return "\n".join([
        "* pistil regulator output noise",
        circuit(run),
        "VNIN nin 0 dc 0 ac 1",
        "RNIN nin 0 1",
        "",
        ".control",
        "set wr_vecnames=0",
        f"alter iload dc={NOISE_LOAD:g}",
        "op",
        "print v(vreg)",
        f"noise v(vreg) vnin dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def simulate(run, name, deck):
    path = run["dir"] / f"{name}.sp"
    path.write_text(deck)
    log = run["dir"] / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run["dir"],
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    # Gmin stepping may fail on the way to a solution that source stepping then
    # finds, so only a failure of the last resort counts.
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|too small|source stepping failed|no convergence"
                        r"|iteration limit|solution failed", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (see {log}): {bad[:1]}")


# ============================================================================
# Figures
# ============================================================================

def dc_figures(run):
    folder = run["dir"]
    sweeps = {}
    for name in ("noload", "core", "full", "dropout"):
        temps, (vref, vreg, idd, feedback) = read_table(folder / f"dc_{name}.txt", [1, 1, 1, 1])
        if temps[0] > TEMP_LOW + 0.5 or temps[-1] < TEMP_HIGH - 0.5:
            raise BenchError(f"the {name} sweep ran {temps[0]:g} to {temps[-1]:g} C")
        sweeps[name] = {"temp": temps, "vref": vref[:, 0], "vreg": vreg[:, 0],
                        "idd": idd[:, 0], "feedback": feedback[:, 0]}

    noload, core, full, dropout = (sweeps[name] for name in ("noload", "core", "full", "dropout"))
    here = int(np.argmin(np.abs(full["temp"] - run["temp"])))
    running = np.concatenate((core["vreg"], full["vreg"]))
    figures = {
        "vref_spread_pct":  spread_pct(full["vref"]),
        "vref_v":           full["vref"][here],
        "vreg_v":           full["vreg"][here],
        "vreg_core_v":      core["vreg"][here],
        "vreg_min_v":       running.min(),
        "vreg_max_v":       running.max(),
        "vreg_spread_pct":  spread_pct(running),
        "vreg_noload_max_v": noload["vreg"].max(),
    }

    # Dropout is read at full load. The amplifier's input error beside it shows
    # whether the pass device still regulates there.
    figures["dropout_mv"] = 1e3 * (DROPOUT_VDD - dropout["vreg"].max())
    figures["dropout_error_mv"] = 1e3 * np.max(np.abs(dropout["feedback"] - dropout["vref"]))

    # Supply current with no load, bleeder and IBn outputs included
    figures["quiescent_ua"] = -1e6 * noload["idd"][here]
    figures["power_uw"] = figures["quiescent_ua"] * run["vdd"]
    return figures


def ac_figures(run):
    log = (run["dir"] / "reg_ac.log").read_text(errors="replace")
    temps = sorted({float(value) for value in re.findall(r"TEMP\s*=\s*(-?[\d.]+)", log)})
    if temps != sorted(float(temp) for temp in AC_TEMPS):
        raise BenchError(f"the loop-gain runs report temperatures {temps}, not {list(AC_TEMPS)}")

    margins = []
    for temp, load in ac_cases():
        freq, (loop,) = read_table(run["dir"] / ac_name(temp, load), [2])
        try:
            margin, crossover = phase_margin(freq, loop[:, 0] + 1j * loop[:, 1])
        except ValueError as error:
            raise BenchError(f"loop gain at {temp} C and {load * 1e3:g} mA: {error}") from None
        margins.append((margin, crossover, temp, load))

    figures = {}
    for key, loads in (("noload", (0.0,)), ("fullload", (FULL_LOAD,)),
                       ("min", (0.0, CORE_LOAD, FULL_LOAD))):
        margin, crossover, temp, _ = min(item for item in margins if item[3] in loads)
        figures[f"pm_{key}_deg"] = margin
        figures[f"ugf_{key}_mhz"] = crossover / 1e6
        figures[f"pm_{key}_temp_c"] = temp
    return figures


def printed_level(text, name="v(vreg)"):
    """The one value that ngspice printed for name."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} printed values of {name}, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def noise_figures(run, running):
    """VREG noise at three offsets, once the noise run's VREG is checked against the DC sweeps.

    A current-source load lets DC analysis settle on a wrong solution, so VREG at the
    noise run's operating point must lie within 10 mV of the 4 to 6 mA sweeps at the
    run's temperature.
    """
    level = printed_level((run["dir"] / "reg_noise.log").read_text(errors="replace"))
    low, high = min(running), max(running)
    if not low - 0.01 <= level <= high + 0.01:
        raise BenchError(f"VREG is {level:.4f} V in the noise run, not {low:.4f} to {high:.4f} V")
    freq, (density,) = read_table(run["dir"] / "noise.txt", [1])
    density = density[:, 0]
    figures = {f"vreg_noise_{name}_nv": 1e9 * density_at(freq, density, at)
               for name, at in (("100khz", 1e5), ("1mhz", NOISE_AT), ("10mhz", 1e7))}
    figures["vreg_noise_run_v"] = level
    return figures


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    run = settings(argv)
    block = loop_break_copy(subcircuit(netlist_text(run["netlist"]), "ldo"))
    simulate(run, "reg_dc", dc_deck(run))
    simulate(run, "reg_ac", ac_deck(run, block))
    simulate(run, "reg_noise", noise_deck(run))

    values = dc_figures(run)
    values.update(ac_figures(run))
    values.update(noise_figures(run, (values["vreg_core_v"], values["vreg_v"])))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"reg bench failed: {error}", file=sys.stderr)
        sys.exit(1)
