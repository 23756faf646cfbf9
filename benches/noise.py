#!/usr/bin/env python3
# ============================================================================
# noise.py  oscillator phase noise and random jitter estimate
# ============================================================================

import argparse
import json
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner                                   # noqa: E402
import loop_model                               # noqa: E402
import measure                                  # noqa: E402
from budget import isf, jitter, sources, transfer   # noqa: E402


# ============================================================================
# Settings
# ============================================================================

F_DESIGN      = 8e9
FAST_STEPS    = 50          # time steps a cycle in the kick run
SLOW_STEPS    = 20          # in the settle run and the settled copies, whose trap error cancels
MID_CODE      = 32
FINE_ON       = 16          # fine units switched in, D0 to D15
PROBE_UNIT    = 16          # the unit toggled for the fine step
FINE_UNITS    = 31

# Settle run
SETTLE_FIRST  = 110e-9      # first swing check
SETTLE_EVERY  = 10e-9
SETTLE_LAST   = 180e-9
SETTLE_MOVE   = 1e-3        # swing change over SETTLE_EVERY that ends the settle run
SETTLE_WINDOW = 2e-9        # the held nets are averaged over the settle run's last 2 ns

# Restart from the held nets. The holds pin the slow nets while the tank builds up
# again from its split, and fade out linearly over HOLD_RAMP.
HOLD_END      = 6e-9
HOLD_RAMP     = 2e-9
HOLD_SIEMENS  = 0.1
START         = 12e-9       # first kick after the restart
SWING_LATER   = 40e-9
SWING_SHARE   = 0.01        # swing allowed to move from the first kick to 40 ns later

# Kick run
SPACING       = 2.6e-9      # kick to kick
LEAD          = 0.35e-9     # the run stops this long before a kick to place it
KICK_SIGMA    = 2.5e-12     # Gaussian kick, no breakpoint
EXCLUDE       = 2.0e-9      # phase still settling after a kick, left out of the fit
GUARD         = 30e-12
KNOT_SPACING  = 6e-9        # baseline spline under the kicks
HOLD_UNIT     = 2.5e-9
WINDOW        = 1.0e-9      # measured tail of each hold

# Settled copies
SLOW_SIGMA    = 0.5e-9      # four cycles wide, so a kick takes the cycle's mean sensitivity
SLOW_SPACING  = 45e-9       # kick to reading
SLOW_WINDOW   = 4e-9        # settled tail read at the end of the copies run
FIT_FROM      = 15e-9       # the trim's pole is fitted from here after each kick
PUSH_STEP     = 20e-3       # VREG step for the supply pushing
STEP_EDGE     = 100e-12
START_SPLIT   = 0.1         # tank split that starts the oscillator

PHASES        = 32          # bias points through one cycle
OFFSET        = 1e6         # phase noise offset of the row
NOISE_POINTS  = 4           # .noise points a decade
NOISE_START   = 1e3
NOISE_STOP    = 1e10
WHITE_FROM    = 1e9         # device densities from here up are taken as white
# The reference buffer and the StrongARM are not simulated for noise. Their jitter is
# taken as a stated white 0.3 ps rms a decision, a pessimistic allowance for a chain
# of kit inverters and a latch.
DETECTOR_RMS  = 0.3e-12
# The loop model's transfer runs at 32 x fref, placed at code 32 with each coarse bit
# this many fine units wide, so that no other code reaches the target
MODEL_BAND    = 40
PROGRESS      = 60          # seconds between progress lines

# Kicks by node: count, charge, fold and Fourier terms. A fold of 2 marks a node that
# repeats every half cycle (tail and the detector's hold node), whose phases are taken
# modulo half a period. OUTN, GB and TSB are not kicked, because the core is symmetric
# and their sensitivity is that of OUTP, GA and TSA half a cycle later.
KICKS = {
    "outp": {"count": 12, "charge": 5e-15, "fold": 1, "harmonics": 3},
    "tail": {"count": 4,  "charge": 3e-15, "fold": 2, "harmonics": 1},
    "ga":   {"count": 4,  "charge": 3e-15, "fold": 1, "harmonics": 1},
    "vk":   {"count": 4,  "charge": 2e-15, "fold": 2, "harmonics": 1},
    "tsa":  {"count": 4,  "charge": 2e-15, "fold": 1, "harmonics": 1},
}

# Copies of the oscillator kicked once each, read against a still copy in the same
# deck once the trim loop has settled. Below the trim's bandwidth these replace the
# fast sensitivities, because the trim returns the swing that a slow source moves.
SETTLED = {"tx": 2e-15, "ga": 5e-15, "vk": 2e-15, "tsa": 2e-15, "vt": 3e-15, "vtr": 3e-15}
COPIES = ["still", *SETTLED, "push"]
COPY_STAGES = ["xdiv"]

# How every osc_core node gets its sensitivity
#   fast       kicked in the kick run alone
#   both       kicked in the kick run and in a settled copy
#   settled    in a settled copy alone, as the node acts through the trim amplifier only
#   mirror     the named node half a cycle later
#   negated    the trim amplifier's mirror returns a current into MD as the same
#              current drawn from TX
#   mean       the current into IB divides between MD and TX
#   quiet      supplies, and the segment sources S0 and S1, whose devices cascode their
#              switches (kicks at S1 gave a third of the tail's sensitivity)
NODES = {
    "outp": ("fast",),    "tail": ("fast",),
    "ga":   ("both",),    "vk":   ("both",),    "tsa":  ("both",),
    "tx":   ("settled",), "vt":   ("settled",), "vtr":  ("settled",),
    "outn": ("mirror", "outp"), "gb": ("mirror", "ga"), "tsb": ("mirror", "tsa"),
    "md":   ("negated", "tx"),
    "ib":   ("mean", "md", "tx"),
    "s0":   ("quiet",),   "s1":   ("quiet",),   "vreg": ("quiet",),   "vss":  ("quiet",),
}

# Slow nets held at the restart, besides every inner net of the bias and regulator
HELD_CORE = ["tx", "md", "vt", "vtr", "vk"]
HELD_TOP  = ["vreg", "vref", "ib0", "ib1", "ib2", "ib3"]

SERIALISER_TAIL = 1e-3
WIRE_LOAD       = 40e-15

KIT      = corner.KIT
CORNERS  = corner.CORNERS
SPICEINIT = corner.SPICEINIT

LEVELS = ["osc.spice", "osc_fbank.spice", "coil_pi.spice"]

# Divider stages in the kick run: cell, wiring, the output whose rising edge is timed,
# and how many such edges stand between the tank and div32 (the four TSPC halvers of
# div_tspc16 are taken as alike, the first of them being the one in the run)
STAGES = {
    "xdiv":  {"cell": "div_cml2", "output": "outp", "count": 1, "differential": True,
              "wiring": {"inp": "outp", "inn": "outn", "outp": "divp", "outn": "divn",
                         "ib": "ib0", "vdd": "vdd", "vss": "0"}},
    "xconv": {"cell": "cml2cmos", "output": "out", "count": 1, "differential": False,
              "wiring": {"inp": "divp", "inn": "divn", "out": "ck4g", "vdd": "vdd", "vss": "0"}},
    "xtspc": {"cell": "div_tspc2", "output": "q", "count": 4, "differential": False,
              "wiring": {"ck": "ck4g", "q": "half", "qb": "halfb", "vdd": "vdd", "vss": "0"}},
}
NOISY_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil"}
QUIET_MODELS = {"cap_cmim"}

FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|unknown subckt|could not find|no such command|"
                     r"singular matrix.*aborted|doAnalyses: .*failed")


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
    parser.add_argument("--plot", help="also draw the phase noise by source into this PNG")
    args = parser.parse_args(argv)

    try:
        if args.corner:
            run = corner.write_files(args.corner, args.dir or ROOT / "build" / "noise" / args.corner,
                                     cells=sorted(corner.NETLISTS.glob("*.spice")))
        else:
            run = corner.from_environment(["corner", "vdd", "temp", "fref", "dir", "header", "netlist"])
    except corner.CornerError as error:
        raise BenchError(str(error)) from None

    for needed in [run["header"], run["netlist"]] + [ROOT / "spice" / level for level in LEVELS]:
        if not Path(needed).is_file():
            raise BenchError(f"missing {needed}")
    # the loop model's oscillator and the loop's cosim library, each against its sources
    for built, origins in ((loop_model.OSDI, [ROOT / "model" / "pistil_osc.va"]),
                           (loop_model.LOOP_LOGIC, list((ROOT / "rtl").glob("*.sv")))):
        newest = max(origin.stat().st_mtime for origin in origins)
        if not built.is_file() or built.stat().st_mtime < newest:
            raise BenchError(f"{built} is missing or older than its sources (make model cosim)")
    corner.write_spiceinit(run["dir"])
    run["plot"] = Path(args.plot).resolve() if args.plot else None
    return run


# ============================================================================
# Netlist reading
# ============================================================================

def joined_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and .include files read in."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip("\"'"))
            target = target if target.is_absolute() else path.parent / target
            if target.is_file():
                lines += joined_lines(target, seen)
            continue
        lines.append(raw)
    return lines


def subcircuits(paths):
    """name -> (ports, body lines) for every .subckt in the files."""
    found = {}
    for path in paths:
        current = None
        for line in joined_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                ports = [word for word in words[2:] if "=" not in word]
                current = (name, ports, [])
            elif keyword == ".ends" and current:
                found.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current:
                current[2].append(line)
    return found


def netlist_files(run):
    return [run["netlist"]] + [ROOT / "spice" / level for level in LEVELS]


def instance(name, subckt, library, nodes):
    """Instance line whose nodes follow the subcircuit's own port names."""
    if subckt not in library:
        raise BenchError(f"no subcircuit {subckt} in the netlists")
    ports = library[subckt][0]
    wiring = []
    for port in ports:
        key = port.lower()
        if key not in nodes:
            raise BenchError(f"{subckt} port {port} has no connection in the noise bench")
        wiring.append(nodes[key])
    return f"{name} {' '.join(wiring)} {subckt}"


def elements(body):
    """(name, nodes, model, parameters) for each instance line of a subcircuit body."""
    found = []
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        parameters = " ".join(word for word in words[1:] if "=" in word and not word.startswith("m="))
        found.append((words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(), parameters))
    return found


def core_devices(library):
    """Noisy kit devices of osc_core with their nodes named as ngspice names them."""
    osc_ports, osc_body = library["osc"]
    core = [item for item in elements(osc_body) if item[2] == "osc_core"]
    if len(core) != 1:
        raise BenchError("osc does not hold exactly one osc_core")
    core_name, core_nodes, _, _ = core[0]
    core_ports, core_body = library["osc_core"]
    if len(core_nodes) != len(core_ports):
        raise BenchError("osc_core instance and definition disagree on ports")

    top = oscillator_nodes()
    outer = {port.lower(): top.get(port.lower(), f"xosc.{port.lower()}") for port in osc_ports}
    local = {}
    for port, node in zip(core_ports, core_nodes):
        local[port.lower()] = outer.get(node, f"xosc.{node}")
    for line in core_body:
        words = line.split()
        if words and words[0][0] not in "xXcC*":
            raise BenchError(f"osc_core line {line.strip()!r} is neither a kit device nor a capacitor")
    devices = []
    for name, nodes, model, parameters in elements(core_body):
        if model in QUIET_MODELS:
            continue
        if model not in NOISY_MODELS:
            raise BenchError(f"osc_core device {name} is a {model}, whose noise the bench cannot place")
        for node in noise_nodes(model, nodes):
            if node not in NODES:
                raise BenchError(f"osc_core device {name} puts its noise on {node}, "
                                 f"whose sensitivity no rule gives")
        resolved = [local.get(node, f"xosc.{core_name}.{node}") for node in nodes]
        devices.append({"name": name, "model": model, "nodes": resolved, "parameters": parameters,
                        "local": nodes})
    if not devices:
        raise BenchError("osc_core holds no transistor or resistor")
    nodes = {node: f"xosc.{core_name}.{node}" for _, found, _, _ in elements(core_body) for node in found}
    nodes.update({port.lower(): local[port.lower()] for port in core_ports})
    return devices, nodes


def oscillator_nodes():
    """Top-level node of each osc port in the kick run."""
    nodes = {"vreg": "vreg", "outp": "outp", "outn": "outn", "vk": "vk", "ib": "ib3",
             "p": "p", "vdd": "vdd", "vss": "0"}
    nodes.update({f"b{bit}": f"b{bit}" for bit in range(6)})
    nodes.update({f"d{unit}": f"d{unit}" for unit in range(FINE_UNITS)})
    return nodes


def core_node(name, core_nodes):
    """ngspice name of an osc_core node given by its port or inner name."""
    if name not in core_nodes:
        raise BenchError(f"osc_core has no node {name}")
    return core_nodes[name]


# ============================================================================
# Kick run
# ============================================================================

def kick_plan():
    """(node, charge, phase in cycles) for every kick, nodes interleaved.

    Each node's kicks alternate in sign, so that the common offset of the stops is
    told apart from the mean of every node's sensitivity.
    """
    queues = {}
    for node, setting in KICKS.items():
        count, fold = setting["count"], setting["fold"]
        # phases spread over the node's own period, in an order that fills it evenly
        order = sorted(range(count), key=lambda index: (index * 0.6180339887) % 1)
        queues[node] = [(node, setting["charge"] * (1 if turn % 2 == 0 else -1),
                         (index + 0.5) / count / max(fold, 1)) for turn, index in enumerate(order)]
    plan = []
    while any(queues.values()):
        for node in KICKS:
            if queues[node]:
                plan.append(queues[node].pop(0))
    return plan


def toggles(count):
    """Times of the proportional and unit toggles that follow the kick run's kicks."""
    start = START + (count + 1) * SPACING
    times = {"prop_on": start, "prop_off": start + HOLD_UNIT}
    times["unit_on"] = times["prop_off"] + HOLD_UNIT
    times["unit_off"] = times["unit_on"] + HOLD_UNIT
    times["end"] = times["unit_off"] + HOLD_UNIT
    return times


def step_source(name, nodes, level, on, off=None):
    """PWL source at 0 that rises to level at on, and falls back at off if given."""
    points = f"0 0 {on:.6e} 0 {on + STEP_EDGE:.6e} {level:.6g}"
    if off is not None:
        points += f" {off:.6e} {level:.6g} {off + STEP_EDGE:.6e} 0"
    return f"{name} {nodes} pwl({points})"


def gaussian(name, node, charge, when, sigma=KICK_SIGMA):
    """Current kick of the given charge into node, centred at when (a node voltage or a time)."""
    return (f"{name} 0 {node} I = {charge} * exp(-0.5 * ((time - {when}) / {sigma:g})^2)"
            f" / {sigma * math.sqrt(2 * math.pi):.6e}")


def circuit_body(run, library, push=None, toggled=None, stages=None):
    """Bias, regulator and the oscillator at mid code with its loads, elements only.

    push is the time of the supply step, toggled holds the times of the proportional
    and unit toggles, and stages names the divider stages placed (all by default).
    """
    stages = list(STAGES) if stages is None else stages
    vdd = run["vdd"]
    nodes = {"vdd": "vdd", "vss": "0", "en": "en", "vref": "vref", "vreg": "vreg_ldo",
             "ib0": "ib0", "ib1": "ib1", "ib2": "ib2", "ib3": "ib3", "ib": "ib2"}
    supply = step_source("VPUSH", "vreg vreg_ldo", PUSH_STEP, push) if push else "VPUSH vreg vreg_ldo 0"
    if toggled:
        unit = step_source(f"VD{PROBE_UNIT}", f"d{PROBE_UNIT} 0", vdd, toggled["unit_on"], toggled["unit_off"])
        prop = step_source("VP", "p 0", vdd, toggled["prop_on"], toggled["prop_off"])
    else:
        unit, prop = f"VD{PROBE_UNIT} d{PROBE_UNIT} 0 0", "VP p 0 0"
    return [
        "* supply, bias and regulator",
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        instance("XBIAS", "bias_beta", library, nodes),
        instance("XLDO", "ldo", library, nodes),
        supply,
        "",
        "* oscillator at mid code with its loads",
        instance("XOSC", "osc", library, oscillator_nodes()),
        *(f"VB{bit} b{bit} 0 {vdd if (MID_CODE >> bit) & 1 else 0}" for bit in range(6)),
        *(f"VD{unit} d{unit} 0 {vdd if unit < FINE_ON else 0}" for unit in range(FINE_UNITS)
          if unit != PROBE_UNIT),
        unit,
        prop,
        *(instance(name.upper(), stage["cell"], library, stage["wiring"]) for name, stage in STAGES.items()
          if name in stages),
        instance("XBUF", "buf_cml", library, {"inp": "outp", "inn": "outn", "outp": "ckp", "outn": "ckn",
                                              "ib": "ib1", "vdd": "vdd", "vss": "0"}),
        f"VSER vser 0 {vdd}",
        "XSERP vser ckp sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "XSERN vser ckn sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        f"ISER sertail 0 {SERIALISER_TAIL:g}",
        f"CWIREP ckp 0 {WIRE_LOAD:g}",
        f"CWIREN ckn 0 {WIRE_LOAD:g}",
        "",
    ]


def includes(run, klu=True):
    return [f".include {run['header']}", f".include {run['netlist']}",
            *(f".include {ROOT / 'spice' / level}" for level in LEVELS), "",
            *([".option klu", ""] if klu else [])]


def split(run, suffix=None):
    """Initial split of the tank around the operating point's VREG."""
    if "common" not in run:
        return []
    # A split of 0.4 V stopped the start at 25 and 40 steps a cycle (time step too small).
    # The split sits on the operating point's VREG, because a common mode above it
    # shuts the pass device and the tank dies before VREG recovers.
    high, low = run["common"] + START_SPLIT / 2, run["common"] - START_SPLIT / 2
    return [f".ic v({flat('outp', suffix)})={high:.6f} v({flat('outn', suffix)})={low:.6f}"]


def circuit(run, library, push=None, toggled=None, holds=None):
    return [*includes(run), *circuit_body(run, library, push, toggled),
            *(hold_sources(holds) if holds else []), *split(run), ""]


def flat(net, suffix=None):
    """Flattened name of a top-level net or an inner net (xldo.vo) in a renamed copy."""
    if not suffix:
        return net
    if "." in net:
        head, rest = net.split(".", 1)
        return f"{head}_{suffix}.{rest}"
    return f"{net}_{suffix}"


def renamed(lines, suffix):
    """Element lines with every instance and net but ground given the copy's suffix."""
    result = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            result.append(line)
            continue
        kind = words[0][0].lower()
        if kind == "x":
            plain = [index for index, word in enumerate(words) if "=" not in word]
            count = len(plain) - 2
        elif kind in "vicrl":
            count = 2
        else:
            raise BenchError(f"cannot copy the line {line!r}")
        nodes = [word if word == "0" else f"{word}_{suffix}" for word in words[1:1 + count]]
        result.append(" ".join([f"{words[0]}_{suffix}", *nodes, *words[1 + count:]]))
    return result


def held_nets(library, core_nodes):
    """Nets pinned at the restart: the core's slow nets, the bias and regulator with their outputs."""
    nets = [core_node(node, core_nodes) for node in HELD_CORE] + list(HELD_TOP)
    for name, subckt in (("xbias", "bias_beta"), ("xldo", "ldo")):
        ports, body = library[subckt]
        outer = {port.lower() for port in ports} | {"0"}
        inner = set()
        for line in body:
            words = line.split()
            if not words or words[0][0] not in "xXcC":
                continue
            if words[0][0] in "xX":
                plain = [word for word in words[1:] if "=" not in word][:-1]
            else:
                plain = words[1:3]
            inner |= {node.lower() for node in plain if node.lower() not in outer}
        nets += [f"{name}.{node}" for node in sorted(inner)]
    return nets


def hold_sources(holds, suffix=None):
    """Conductances that pin each held net to its settled value, faded out by HOLD_END."""
    fade = f"max(0, min(1, ({HOLD_END:.6e} - time) / {HOLD_RAMP:.6e}))"
    lines = ["* held slow nets, released by the restart's HOLD_END"]
    for index, (net, value) in enumerate(holds.items()):
        node = flat(net, suffix)
        name = f"BH{index}" + (f"_{suffix}" if suffix else "")
        lines.append(f"{name} {node} 0 I = {HOLD_SIEMENS:g} * {fade} * (v({node}) - {value:.6f})")
    return lines + [""]


OP_LINE = re.compile(r"^v\(vreg\)\s*=\s*(\S+)\s*$", re.M)


def operating_vreg(run, library, log):
    """VREG at the operating point with the tank left free, for the tank's start."""
    deck = "\n".join([f"* noise bench operating point at {run['corner']}", *circuit(run, library),
                      ".control", "op", "print v(vreg)", "quit", ".endc", ".end"]) + "\n"
    text = simulate(run, "start", deck, [], log)
    found = OP_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the operating point printed {len(found)} values of VREG, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the operating point printed VREG = {found[0]!r}") from None
    if not 0.3 * run["vdd"] < value < run["vdd"]:
        raise BenchError(f"VREG at the operating point is {value:.3f} V")
    return value


# ============================================================================
# Settle run
# ============================================================================

SETTLE_LINE = re.compile(r"^settle\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def settle_deck(run, library, saved):
    """The bench's own start, run until the swing stops moving, at most to SETTLE_LAST."""
    step = 1 / (SLOW_STEPS * F_DESIGN)
    lines = [
        f"* noise bench settle run at {run['corner']}",
        *circuit(run, library),
        ".control",
        "set wr_vecnames=0",
        f"save {' '.join(saved)}",
        f"stop when time > {SETTLE_FIRST:.6e}",
        f"tran {step:.6e} {SETTLE_LAST:.6e} 0 {step:.6e}",
        f"let reach = {SETTLE_FIRST:.6e}",
        "let moved = 1",
        f"while moved > {SETTLE_MOVE:g}",
        "  let tank = v(outp) - v(outn)",
        f"  let nowfrom = reach - {WINDOW:.6e}",
        "  meas tran swingnow pp tank from=$&nowfrom to=$&reach",
        f"  let beforeto = reach - {SETTLE_EVERY:.6e}",
        f"  let beforefrom = beforeto - {WINDOW:.6e}",
        "  meas tran swingbefore pp tank from=$&beforefrom to=$&beforeto",
        "  let moved = abs(swingnow - swingbefore) / swingnow",
        "  echo settle $&reach $&swingnow $&moved",
        f"  if moved > {SETTLE_MOVE:g}",
        f"    if reach > {SETTLE_LAST - SETTLE_EVERY / 2:.6e}",
        "      break",
        "    end",
        f"    let reach = reach + {SETTLE_EVERY:.6e}",
        "    delete all",
        "    stop when time > $&reach",
        "    resume",
        "  end",
        "end",
        f"wrdata settle.txt {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_settle(text):
    """(time reached, swing, share moved) of each check the settle run printed."""
    checks = []
    for match in SETTLE_LINE.finditer(text):
        try:
            checks.append(tuple(float(match.group(number)) for number in (1, 2, 3)))
        except ValueError:
            raise BenchError(f"garbled settle line: {match.group(0)!r}") from None
    if not checks:
        raise BenchError("the settle run printed no swing check")
    reach, swing, moved = checks[-1]
    if not (math.isfinite(moved) and swing > 0):
        raise BenchError(f"the settle run's last check reads swing {swing} and move {moved}")
    if moved > SETTLE_MOVE:
        raise BenchError(f"the swing still moved by {100 * moved:.2f} % over the last "
                         f"{SETTLE_EVERY * 1e9:.0f} ns at {reach * 1e9:.0f} ns")
    return checks


def settled_holds(data, nets, stop):
    """Mean of every held net over the settle run's last window."""
    t = data["time"]
    inside = (t > stop - SETTLE_WINDOW) & (t <= stop)
    if np.count_nonzero(inside) < 2 * SLOW_STEPS:
        raise BenchError(f"the settle run holds too few points before {stop * 1e9:.1f} ns")
    holds = {}
    for net in nets:
        value = float(np.mean(data[f"v({net})"][inside]))
        if not math.isfinite(value):
            raise BenchError(f"held net {net} reads {value}")
        holds[net] = value
    return holds


# ============================================================================
# Restarted runs
# ============================================================================

def kick_deck(run, library, saved, holds):
    plan = kick_plan()
    times = toggles(len(plan))
    end = times["end"]
    lines = [
        f"* noise bench kick run at {run['corner']}",
        *circuit(run, library, toggled=times, holds=holds),
        "* charge kicks, placed by the control block",
        "VKT kt 0 -1",
        *(f"VKQ_{node} kq_{node} 0 0" for node in KICKS),
        *(gaussian(f"BK_{node}", core_node(node, run["core_ports"]), f"v(kq_{node})", "v(kt)")
          for node in KICKS),
        "",
        ".control",
        "set wr_vecnames=0",
        f"save {' '.join(saved)}",
        f"stop when time > {START - LEAD:.6e}",
        f"tran {1 / (FAST_STEPS * F_DESIGN):.6e} {end:.6e} 0 {1 / (FAST_STEPS * F_DESIGN):.6e}",
    ]

    # Each kick is placed from the last rising crossing and the period over the last
    # eight cycles, so it lands at its planned phase whatever the corner's frequency.
    for index, (node, charge, phase) in enumerate(plan):
        lines += [
            "let tank = v(outp) - v(outn)",
            "meas tran tlast when tank=0 rise=last",
            f"let tfrom = tlast - {8.5 * 1.1 / F_DESIGN:.6e}",
            "meas tran tprev when tank=0 rise=1 from=$&tfrom",
            f"let cycles = floor((tlast - tprev) * {F_DESIGN:.6e} + 0.5)",
            "let period = (tlast - tprev) / cycles",
            f"let tk = tlast + (2 + {phase:.6f}) * period",
            "alter vkt dc = $&tk",
            *(f"alter vkq_{other} dc = {charge if other == node else 0:.6e}" for other in KICKS),
            f"echo kick {index} {node} {charge:.6e} $&tk $&period",
            "delete all",
        ]
        if index + 1 < len(plan):
            lines.append(f"stop when time > {START + (index + 1) * SPACING - LEAD:.6e}")
        lines.append("resume")
    lines += [
        f"wrdata kick.txt {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", plan, times


def copies_times(settle_end=SETTLE_FIRST):
    """Kick and reading of the copies. A trim that needed a longer settle run is slower,
    so the reading waits as long again past SLOW_SPACING."""
    read = START + SLOW_SPACING + max(0.0, settle_end - SETTLE_FIRST)
    return {"kick": START, "read": read, "end": read + GUARD}


def copies_deck(run, library, holds, settle_end=SETTLE_FIRST):
    """Copies of the whole oscillator from the held nets: one still, one kicked at each
    SETTLED node and one with the supply step, all in one transient."""
    times = copies_times(settle_end)
    # The converter and the TSPC stage load the divider's output only, not the tank,
    # so the copies leave them out to save time.
    body = circuit_body(run, library, stages=COPY_STAGES)
    pushed = circuit_body(run, library, push=times["kick"], stages=COPY_STAGES)
    lines = [f"* noise bench settled copies at {run['corner']}", *includes(run)]
    saved = []
    for copy in COPIES:
        lines += [f"* copy {copy}", *renamed(pushed if copy == "push" else body, copy),
                  *hold_sources(holds, copy), *split(run, copy)]
        if copy in SETTLED:
            node = flat(core_node(copy, run["core_ports"]), copy)
            lines += [gaussian(f"BK_{copy}", node, f"{SETTLED[copy]:.6e}", f"{times['kick']:.6e}", SLOW_SIGMA), ""]
        saved += [f"v({flat('outp', copy)})", f"v({flat('outn', copy)})"]
    step = 1 / (SLOW_STEPS * F_DESIGN)
    lines += [
        ".control",
        "set wr_vecnames=0",
        f"save {' '.join(saved)}",
        f"tran {step:.6e} {times['end']:.6e} 0 {step:.6e}",
        f"wrdata copies.txt {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved, times


def simulate(run, name, deck, outputs, log):
    """One ngspice run. Its outputs are removed first, because the noise decks append."""
    outputs = [outputs] if isinstance(outputs, str) else list(outputs)
    for output in outputs:
        (run["dir"] / output).unlink(missing_ok=True)
    path = run["dir"] / f"{name}.sp"
    path.write_text(deck)
    began = time.monotonic()
    with open(run["dir"] / f"{name}.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run["dir"],
                                stdout=handle, stderr=subprocess.STDOUT)
    text = (run["dir"] / f"{name}.log").read_text(errors="replace")
    log(f"{name}: ngspice exit {result.returncode} after {time.monotonic() - began:.0f} s")
    found = FAILURE.search(text)
    reason = f" ({found.group(0).strip()})" if found else ""
    if result.returncode != 0 or found:
        raise BenchError(f"ngspice failed on {name}{reason}; see {run['dir'] / (name + '.log')}")
    for output in outputs:
        target = run["dir"] / output
        if not target.is_file() or target.stat().st_size == 0:
            raise BenchError(f"{name} wrote no {output}; see {run['dir'] / (name + '.log')}")
    return text


# ============================================================================
# Kick measurement
# ============================================================================

KICK_LINE = re.compile(r"^kick\s+(\d+)\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def read_kicks(text, plan):
    """Kick times that the control block printed, checked against the plan."""
    found = []
    for match in KICK_LINE.finditer(text):
        index, node = int(match.group(1)), match.group(2)
        try:
            charge, when, period = (float(match.group(number)) for number in (3, 4, 5))
        except ValueError:
            raise BenchError(f"garbled kick line: {match.group(0)!r}") from None
        found.append({"index": index, "node": node, "charge": charge, "time": when, "period": period})
    if [item["index"] for item in found] != list(range(len(plan))):
        raise BenchError(f"{len(found)} kicks were placed against {len(plan)} planned")
    for item, (node, charge, _) in zip(found, plan):
        if item["node"] != node or not math.isclose(item["charge"], charge, rel_tol=1e-4):
            raise BenchError(f"kick {item['index']} does not match its plan")
        if not (math.isfinite(item["time"]) and item["period"] > 0):
            raise BenchError(f"kick {item['index']} has no time or period")
    return found


def crossing_times(t, v):
    """Rising and falling zero crossings in time order, and the rising ones alone."""
    rising = measure.crossings(t, v, 0.0, "rise")
    falling = measure.crossings(t, v, 0.0, "fall")
    edges = np.sort(np.concatenate([rising, falling]))
    if edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise ValueError("the tank does not cross zero cleanly")
    return edges, rising


def kick_phase(rising, when):
    """Phase (cycles, 0 to 1) of a time against the rising crossings around it."""
    after = np.searchsorted(rising, when)
    if after == 0 or after >= rising.size:
        raise ValueError(f"no rising crossing on both sides of {when:.4g} s")
    before, next_edge = rising[after - 1], rising[after]
    return float((when - before) / (next_edge - before))


def kick_steps(edges, kick_times, exclude=EXCLUDE, guard=GUARD, knot_spacing=KNOT_SPACING):
    """Step in crossing time (s) after each kick, over a smooth baseline.

    Every crossing is modelled as a cubic spline in its index plus the steps of the
    kicks before it. Crossings from just before a kick until its phase has settled
    are left out. A positive step is a later crossing, so a phase lag.
    Returns the steps and the rms residual.
    """
    from scipy.interpolate import BSpline

    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= exclude):
        raise ValueError("kicks must be in time order and further apart than the settling")
    first = kick_times[0] - (kick_times[1] - kick_times[0] if kick_times.size > 1 else exclude)
    last = kick_times[-1] + exclude + 0.5e-9
    if edges[0] > first or edges[-1] < last:
        raise ValueError("the crossings do not cover every kick with its settling")

    index = np.arange(edges.size, dtype=float)
    keep = (edges >= first) & (edges <= last)
    for when in kick_times:
        keep &= ~((edges > when - guard) & (edges < when + exclude))
    if np.count_nonzero(keep) < 4 * kick_times.size:
        raise ValueError("too few crossings between the kicks")

    low, high = index[keep][0], index[keep][-1]
    period = np.median(np.diff(edges))
    pieces = max(1, int(round((edges[keep][-1] - edges[keep][0]) / knot_spacing)))
    inner = np.linspace(low, high, pieces + 1)
    knots = np.concatenate([[low] * 3, inner, [high] * 3])
    base = BSpline.design_matrix(index[keep], knots, 3).toarray()
    steps = np.stack([(edges[keep] > when).astype(float) for when in kick_times], axis=1)
    matrix = np.hstack([base, steps])
    # scale columns so that the index and the time span do not spoil the conditioning
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise ValueError("a kick has no crossing after its settling")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, edges[keep] / period, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the kick fit is singular")
    solution = solution / scale * period
    residual = edges[keep] - matrix @ solution
    return solution[base.shape[1]:], float(np.sqrt(np.mean(residual ** 2)))


def sensitivity_fits(kicks, steps, rising):
    """Fourier fit of the phase per charge (rad/C) against phase for every kicked node.

    All nodes are fitted together with one phase offset common to every kick, which
    takes up the small error that each stop and restart of the run leaves behind. The
    kicks alternate in sign, so the offset and the sensitivities are told apart.
    """
    columns, width_total = {}, 0
    for node, setting in KICKS.items():
        width = 1 + 2 * setting["harmonics"]
        columns[node] = (width_total, width)
        width_total += width
    rows, shifts = [], []
    samples = {node: [] for node in KICKS}
    for kick, step in zip(kicks, steps):
        if kick["node"] not in KICKS:
            raise BenchError(f"kick at unknown node {kick['node']}")
        setting = KICKS[kick["node"]]
        phase = kick_phase(rising, kick["time"])
        shift = -2 * math.pi * step / kick["period"]
        angle = 2 * math.pi * setting["fold"] * phase
        terms = [1.0]
        for order in range(1, setting["harmonics"] + 1):
            terms += [math.cos(order * angle), math.sin(order * angle)]
        first, width = columns[kick["node"]]
        row = np.zeros(width_total + 1)
        row[first:first + width] = np.array(terms) * kick["charge"]
        row[-1] = 1.0
        rows.append(row)
        shifts.append(shift)
        samples[kick["node"]].append((phase, shift / kick["charge"]))
    for node, setting in KICKS.items():
        if len(samples[node]) != setting["count"]:
            raise BenchError(f"{len(samples[node])} kicks measured at {node}, {setting['count']} planned")

    matrix = np.array(rows)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(matrix / scale) < matrix.shape[1]:
        raise BenchError("the kick phases cannot carry the planned Fourier terms")
    solution = np.linalg.lstsq(matrix / scale, np.array(shifts), rcond=None)[0] / scale
    fits = {}
    for node, setting in KICKS.items():
        first, width = columns[node]
        coefficients = solution[first:first + width]
        fits[node] = {"fit": (coefficients[0], coefficients[1::2], coefficients[2::2]),
                      "fold": setting["fold"],
                      "phases": [phase for phase, _ in samples[node]],
                      "values": [value for _, value in samples[node]]}
    return fits, float(solution[-1])


def twin_lag(active, still):
    """Crossing times of a copy less those of the still copy, on the still copy's times."""
    count = min(active.size, still.size)
    return still[:count], active[:count] - still[:count]


def tail_mean(at, lag, stop, width=SLOW_WINDOW):
    inside = (at > stop - width) & (at < stop - GUARD)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"too few crossings before {stop * 1e9:.2f} ns")
    return float(np.mean(lag[inside]))


def copy_sensitivities(rising, times, period):
    """Settled phase per charge (rad/C) of each kicked copy, read against the still copy.

    The trim's time constant is fitted to the TX copy, and every copy's phase is taken
    to its settled value along that pole. Returns the sensitivities, the time constant
    and, for each copy, the share of its step that the extrapolation added to the
    reading at times["read"].
    """
    at, lag = twin_lag(rising["tx"], rising["still"])
    tau = trim_time_constant(at, lag, times["kick"], times["read"])
    values, added = {}, {}
    for node, charge in SETTLED.items():
        at, lag = twin_lag(rising[node], rising["still"])
        before = tail_mean(at, lag, times["kick"] - 3 * SLOW_SIGMA, 2e-9)
        if abs(before) > 2e-15:
            raise ValueError(f"copy {node} and the still copy differ by {before * 1e15:.2f} fs before the kick")
        settled = pole_limit(at, lag, times["kick"], times["read"], tau) - before
        reading = tail_mean(at, lag, times["read"]) - before
        values[node] = -2 * math.pi * settled / period / charge
        added[node] = abs(settled - reading) / max(abs(settled), 1e-18)
    return values, tau, added


def pole_fit(at, lag, kick, stop, tau, fit_from):
    inside = (at > kick + fit_from) & (at < stop)
    if np.count_nonzero(inside) < 40:
        raise ValueError("too few crossings to fit the trim's pole")
    t, y = at[inside] - kick, lag[inside]
    matrix = np.stack([np.ones_like(t), np.exp(-t / tau)], axis=1)
    solution = np.linalg.lstsq(matrix, y, rcond=None)[0]
    return solution, float(np.sum((matrix @ solution - y) ** 2))


def pole_limit(at, lag, kick, stop, tau, fit_from=FIT_FROM):
    """Value that the phase approaches along a pole of time constant tau."""
    return float(pole_fit(at, lag, kick, stop, tau, fit_from)[0][0])


def trim_time_constant(at, lag, kick, stop, fit_from=FIT_FROM):
    """Time constant (s) of a single pole fitted to the phase after a kick at TX.

    The kick leaves TX off its level, which the trim returns, so the phase approaches
    its settled value as a + b exp(-(t - kick) / tau). The first FIT_FROM after the
    kick is left out, because the trim's second pole (VT) rings there.
    """
    candidates = np.geomspace(1e-9, 300e-9, 600)
    errors = [pole_fit(at, lag, kick, stop, tau, fit_from)[1] for tau in candidates]
    best = int(np.argmin(errors))
    if best in (0, candidates.size - 1):
        raise ValueError(f"the trim's time constant lies at the search's end ({candidates[best] * 1e9:.1f} ns)")
    return float(candidates[best])


def node_sensitivity(fits, settled, node, phases):
    """Fast sensitivity h(x) (rad/C) on phases in rad, and the trim's correction of its
    cycle mean below the trim's bandwidth (rad/C), for any osc_core node."""
    phases = np.asarray(phases, dtype=float)
    if node not in NODES:
        raise BenchError(f"no rule gives the sensitivity at {node}")
    rule = NODES[node]
    kind = rule[0]
    if kind in ("fast", "both"):
        if node not in fits:
            raise BenchError(f"{node} was not kicked")
        entry = fits[node]
        fast = isf.evaluate(entry["fit"], entry["fold"] * phases)
        if kind == "fast":
            return fast, 0.0
        if node not in settled:
            raise BenchError(f"{node} has no settled sensitivity")
        return fast, settled[node] - float(entry["fit"][0])
    if kind == "settled":
        if node not in settled:
            raise BenchError(f"{node} has no settled sensitivity")
        return np.zeros_like(phases), settled[node]
    if kind == "mirror":
        return node_sensitivity(fits, settled, rule[1], phases + math.pi)
    if kind == "negated":
        fast, correction = node_sensitivity(fits, settled, rule[1], phases)
        return -fast, -correction
    if kind == "mean":
        parts = [node_sensitivity(fits, settled, other, phases) for other in rule[1:]]
        return (sum(part[0] for part in parts) / len(parts),
                sum(part[1] for part in parts) / len(parts))
    if kind == "quiet":
        return np.zeros_like(phases), 0.0
    raise BenchError(f"unknown rule {kind} at {node}")


# ============================================================================
# Steps after the kicks
# ============================================================================

def hold_frequency(rising, stop):
    """Mean frequency over the window that ends at stop."""
    inside = rising[(rising >= stop - WINDOW) & (rising <= stop)]
    if inside.size < 4:
        raise ValueError(f"fewer than 4 rising crossings before {stop * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def step_gain(active, still, on, off):
    """Frequency moved by a step made at on and read at off, against the still twin."""
    def moved(stop):
        return hold_frequency(active, stop) - hold_frequency(still, stop)
    return moved(off) - moved(on)


def toggle_gain(rising, on, off, after):
    """Frequency moved by a toggle held from on to off, against the mean of both sides."""
    return hold_frequency(rising, off) - 0.5 * (hold_frequency(rising, on) + hold_frequency(rising, after))


# ============================================================================
# Bias points and device noise
# ============================================================================

def bias_times(rising, before):
    """PHASES instants through the last whole cycle that ends before the given time."""
    ends = rising[rising < before]
    if ends.size < 2:
        raise ValueError(f"no whole cycle before {before * 1e9:.2f} ns")
    start, stop = ends[-2], ends[-1]
    return start + (stop - start) * np.arange(PHASES) / PHASES


def bias_points(data, devices, times):
    """Terminal voltages of every device at every instant, as {device: array(phase, terminal)}."""
    points = {}
    for device in devices:
        columns = []
        for node in device["nodes"]:
            if node == "0":
                columns.append(np.zeros(times.size))
            elif f"v({node})" in data:
                columns.append(np.interp(times, data["time"], data[f"v({node})"]))
            else:
                raise BenchError(f"node {node} of {device['name']} was not saved")
        points[device["name"]] = np.stack(columns, axis=1)
    return points


def noise_command(output, source):
    return f"noise v({output}) {source} dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}"


def device_deck(run, devices, points):
    """Each core device alone with its terminals held at the cycle's bias points."""
    lines = [
        f"* noise bench device noise at {run['corner']}",
        f".include {run['header']}",
        f".include {run['netlist']}",
        "",
        "VNIN nin 0 dc 0 ac 1",
        "RNIN nin 0 1",
    ]
    for device in devices:
        name = device["name"]
        terminals = [f"n_{name}_{index}" for index in range(len(device["nodes"]))]
        first = points[name][0]
        lines += [f"V_{name}_{index} {terminal} 0 dc {first[index]:.6f}" for index, terminal in enumerate(terminals)]
        lines += [f"{name}_copy {' '.join(terminals)} {device['model']} {device['parameters']}",
                  f"H_{name} o_{name} 0 V_{name}_0 1"]
    lines += ["", ".control", "set wr_vecnames=0", "set appendwrite"]
    for phase in range(PHASES):
        for device in devices:
            name = device["name"]
            lines += [f"alter v_{name}_{index} dc = {points[name][phase][index]:.6f}"
                      for index in range(len(device["nodes"]))]
        for device in devices:
            lines += [noise_command(f"o_{device['name']}", "vnin"),
                      "setplot previous", "wrdata devices.txt onoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_frequencies():
    decades = math.log10(NOISE_STOP / NOISE_START)
    count = int(round(decades * NOISE_POINTS)) + 1
    return NOISE_START * 10 ** (np.arange(count) / NOISE_POINTS)


def read_spectra(path, count, frequencies=None):
    """count spectra written one after another, each as (frequency, density) rows."""
    frequencies = noise_frequencies() if frequencies is None else frequencies
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if table.shape != (count * frequencies.size, 2):
        raise BenchError(f"{path}: {table.shape[0]} rows, {count * frequencies.size} expected")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise BenchError(f"{path}: a density is negative, nan or inf")
    spectra = table[:, 1].reshape(count, frequencies.size)
    if not np.allclose(table[:, 0].reshape(count, frequencies.size), frequencies, rtol=1e-6):
        raise BenchError(f"{path}: frequencies differ from the noise command's")
    return spectra ** 2


def edge_frequencies():
    count = int(round(math.log10(NOISE_STOP / WHITE_FROM) * NOISE_POINTS)) + 1
    return WHITE_FROM * 10 ** (np.arange(count) / NOISE_POINTS)


def split_density(frequencies, density):
    """White level and the flicker that rises above it, from one current density."""
    high = frequencies >= WHITE_FROM
    if not np.any(high):
        raise ValueError("no noise point at or above the white band")
    white = float(np.min(density[high]))
    return white, np.clip(density - white, 0.0, None)


def tank_deck(run, library, vreg, current, frequency):
    """The tank without its core, and the bias and regulator with the core's current as load."""
    vdd = run["vdd"]
    osc_ports, osc_body = library["osc"]
    outer = {"outp": "tkp", "outn": "tkn", "vreg": "tvreg", "vdd": "vdd", "vss": "0", "p": "0", "vk": "tvk",
             "ib": "tib"}
    outer.update({f"b{bit}": "vdd" if (MID_CODE >> bit) & 1 else "0" for bit in range(6)})
    outer.update({f"d{unit}": "vdd" if unit < FINE_ON else "0" for unit in range(FINE_UNITS)})
    tank = []
    for name, nodes, model, parameters in elements(osc_body):
        if model.startswith("osc_core"):
            continue
        mapped = [outer.get(node, f"t_{node}") for node in nodes]
        tank.append(f"{name} {' '.join(mapped)} {model} {parameters}".rstrip())
    regulator = {"vdd": "vdd", "vss": "0", "en": "vdd", "vref": "rvref", "vreg": "rvreg",
                 "ib0": "rib0", "ib1": "rib1", "ib2": "rib2", "ib3": "rib3", "ib": "rib2"}
    lines = [
        f"* noise bench tank and regulator at {run['corner']}",
        f".include {run['header']}",
        f".include {run['netlist']}",
        *(f".include {ROOT / 'spice' / level}" for level in LEVELS),
        "",
        f"VDD vdd 0 {vdd}",
        "VNIN nin 0 dc 0 ac 1",
        "RNIN nin 0 1",
        "",
        "* tank without its core, held at the running VREG",
        f"VTREG tvreg 0 {vreg:.6f}",
        *tank,
        "ITANK tkp tkn dc 0 ac 1",
        "",
        "* bias and regulator with the core's mean current as load",
        instance("XRBIAS", "bias_beta", library, regulator),
        instance("XRLDO", "ldo", library, regulator),
        f"IRLOAD rvreg 0 dc {current:.6e}",
        *(f"RRIB{index} rib{index} 0 1e9" for index in (0, 1, 3)),
        "",
        ".control",
        "set wr_vecnames=0",
        "set appendwrite",
        "op",
        "print v(rvreg)",
        f"noise v(tkp,tkn) itank lin 2 {frequency:.6e} {frequency * 1.001:.6e}",
        "setplot previous", "wrdata tank.txt inoise_spectrum", "destroy all",
        noise_command("rvreg", "vnin"),
        "setplot previous", "wrdata vreg.txt onoise_spectrum", "destroy all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ============================================================================
# Divider edges
# ============================================================================
#
# Each timed edge takes the white current noise of the devices at its output over
# the time it spends crossing (McNeill's estimate):
#
#   sigma_t^2 = S * tau / (2 I^2),   tau = swing / (2 slew)
#
# with S the summed white density and I the net current into the node, both from the
# devices held at the node's voltages at the crossing.

def edge_devices(library):
    """Noisy devices whose current reaches each stage's output, with flattened nodes."""
    found = {}
    for name, stage in STAGES.items():
        ports, body = library[stage["cell"]]
        local = {port.lower(): stage["wiring"].get(port.lower()) for port in ports}
        devices = []
        for device, nodes, model, parameters in elements(body):
            if model not in NOISY_MODELS:
                continue
            ends = nodes[0::2][:2] if model.startswith("sg13") else nodes[:2]
            if stage["output"] not in ends:
                continue
            flat = [local.get(node) or f"{name}.{node}" for node in nodes]
            devices.append({"name": f"{name}_{device}", "model": model, "nodes": flat,
                            "parameters": parameters, "sense": nodes.index(stage["output"])})
        if not devices:
            raise BenchError(f"{stage['cell']} has no device at its output {stage['output']}")
        found[name] = devices
    return found


def edge_instant(t, v, level, before):
    """Last rising crossing of level before a time, with its slew (V/s) there."""
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[edges < before]
    if edges.size < 2:
        raise ValueError(f"fewer than two rising edges before {before * 1e9:.2f} ns")
    when = float(edges[-1])
    step = 0.5e-12
    slew = (np.interp(when + step, t, v) - np.interp(when - step, t, v)) / (2 * step)
    if not slew > 0:
        raise ValueError(f"no rising slew at {when * 1e9:.3f} ns")
    return when, float(slew)


def edge_deck(run, stages):
    """Each output device alone at its stage's crossing, with its current and noise."""
    lines = [f"* noise bench divider edges at {run['corner']}", f".include {run['header']}",
             f".include {run['netlist']}", "", "VNIN nin 0 dc 0 ac 1", "RNIN nin 0 1"]
    control = [".control", "set wr_vecnames=0", "set appendwrite", "op"]
    for stage in stages.values():
        for device in stage["devices"]:
            name = device["name"]
            terminals = [f"n_{name}_{index}" for index in range(len(device["nodes"]))]
            lines += [f"V_{name}_{index} {terminal} 0 dc {device['bias'][index]:.6f}"
                      for index, terminal in enumerate(terminals)]
            lines += [f"X{name} {' '.join(terminals)} {device['model']} {device['parameters']}",
                      f"H_{name} o_{name} 0 V_{name}_{device['sense']} 1"]
            control += [f"let current = i(v_{name}_{device['sense']})", f"echo current {name} $&current"]
    for stage in stages.values():
        for device in stage["devices"]:
            control += [f"noise v(o_{device['name']}) vnin dec {NOISE_POINTS} {WHITE_FROM:g} {NOISE_STOP:g}",
                        "setplot previous", "wrdata edges.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines + [""] + control + ["quit", ".endc", ".end"]) + "\n"


CURRENT_LINE = re.compile(r"^current\s+(\S+)\s+(\S+)\s*$", re.M)


def edge_jitter(stages, text, spectra):
    """rms jitter (s) of each stage's edge from the edge deck's currents and densities."""
    currents = {}
    for match in CURRENT_LINE.finditer(text):
        try:
            currents[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"garbled current line: {match.group(0)!r}") from None
    result, row = {}, 0
    for name, stage in stages.items():
        density, current = 0.0, 0.0
        for device in stage["devices"]:
            if device["name"] not in currents:
                raise BenchError(f"no current printed for {device['name']}")
            current += currents[device["name"]]
            density += float(np.min(spectra[row]))
            row += 1
        if current == 0:
            raise BenchError(f"no current charges the output of {name}")
        tau = stage["swing"] / (2 * stage["slew"])
        variance = density * tau / (2 * current ** 2)
        result[name] = math.sqrt(variance / 2 if STAGES[name]["differential"] else variance)
    return result


# ============================================================================
# Oscillator phase noise by source
# ============================================================================

GROUPS = {"pair": "cross-coupled pair", "tail": "tail and segments",
          "bias": "detector, trim amplifier and bias", "tank": "coil and banks",
          "regulator": "regulator through pushing"}


def device_group(device):
    """Group of a core device by the nodes its noise current flows between."""
    ends = set(noise_ends(device))
    if ends & {"outp", "outn"} and "tail" in ends:
        return "pair"
    if ends & {"tail", "s0", "s1"}:
        return "tail"
    return "bias"


def noise_nodes(model, nodes):
    """The two nodes a device's noise current flows between: drain and source, or both ends."""
    if model.startswith("sg13"):
        return nodes[0], nodes[2]
    return nodes[0], nodes[1]


def noise_ends(device):
    return noise_nodes(device["model"], device["local"])


def device_sensitivity(fits, settled, device, phases):
    """Fast sensitivity and trim correction across the two ends of a device's noise."""
    first, second = noise_ends(device)
    fast_first, correction_first = node_sensitivity(fits, settled, first, phases)
    fast_second, correction_second = node_sensitivity(fits, settled, second, phases)
    return fast_first - fast_second, correction_first - correction_second


def device_phase_noise(fits, settled, tau, device, spectra, frequencies, offsets):
    """L(f) (linear) of one device from its densities at every bias point (phase, frequency)."""
    phases = 2 * math.pi * np.arange(PHASES) / PHASES
    fast, correction = device_sensitivity(fits, settled, device, phases)
    whites, flickers = [], []
    for density in spectra:
        white, flicker = split_density(frequencies, density)
        whites.append(white)
        flickers.append(flicker)
    whites, flickers = np.array(whites), np.array(flickers)
    result = []
    for offset in offsets:
        at = np.array([np.exp(np.interp(math.log(offset), np.log(frequencies), np.log(np.maximum(row, 1e-300))))
                       for row in flickers])
        white, flicker = isf.trimmed_rates(fast, correction, whites, at, offset, tau)
        result.append(isf.phase_noise(white + flicker, offset))
    return np.array(result)


def oscillator_noise(fits, settled, tau, devices, device_spectra, tank_density, vreg_density, pushing, offsets):
    """L(f) (linear) of each group of sources, and of each core device alone."""
    frequencies = noise_frequencies()
    parts = {group: np.zeros(len(offsets)) for group in GROUPS}
    each = {}
    for index, device in enumerate(devices):
        each[device["name"]] = device_phase_noise(fits, settled, tau, device, device_spectra[:, index, :],
                                                  frequencies, offsets)
        parts[device_group(device)] += each[device["name"]]
    phases = 2 * math.pi * np.arange(isf.GRID) / isf.GRID
    h_tank = node_sensitivity(fits, settled, "outp", phases)[0] - node_sensitivity(fits, settled, "outn", phases)[0]
    rate = float(np.mean(h_tank ** 2)) * tank_density
    parts["tank"] = np.array([isf.phase_noise(rate, offset) for offset in offsets])
    supply = np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(vreg_density)))
    parts["regulator"] = isf.supply_phase_noise(pushing, supply, offsets)
    return parts, each


# ============================================================================
# Loop model's jitter transfer
# ============================================================================

def transfer_fit(fref, unit_hz, prop_hz):
    """Loop model parameters with this run's fine unit and proportional step at 32 x fref.

    Code 32 holds the target at mid fine range, and every other code lies more than
    the fine range away, so the model's presets take code 32.
    """
    for name, value in (("fine unit", unit_hz), ("proportional step", prop_hz)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"the {name} must be a positive frequency, not {value!r}")
    target = 32 * fref / 1e9
    slope = -2 * target ** -3 / 1e9             # 1/GHz^2 per Hz at the target
    fine, prop = slope * unit_hz, slope * prop_hz
    coarse = [-MODEL_BAND * fine * (1 << bit) for bit in range(6)]
    base = target ** -2 - coarse[5] - fine * 15.5
    return {"base": base, "coarse": coarse, "fine": fine, "prop": prop}


def model_transfers(run, figures, log):
    """Jitter transfer of the loop model in each gear, measured as bench model measures it."""
    fit = transfer_fit(run["fref"], figures["unit"], figures["prop"])
    presets = loop_model.presets_for(fit, run["fref"])
    model_run = {"vdd": run["vdd"], "fref": run["fref"], "dir": run["dir"]}
    results = {}
    for gear, peak in (("low", loop_model.LOW_PEAK), ("high", loop_model.HIGH_PEAK)):
        began = time.monotonic()
        try:
            results[gear] = loop_model.transfer_run(model_run, fit, presets, gear, peak,
                                                    name=f"transfer_{gear}")
        except loop_model.BenchError as error:
            raise BenchError(str(error)) from None
        log(f"transfer_{gear}: model bandwidth {results[gear]['bandwidth'] / 1e6:.2f} MHz "
            f"after {time.monotonic() - began:.0f} s")
    return results


# ============================================================================
# Main
# ============================================================================

def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


REACHED = re.compile(r"Reference value\s*:\s*(\S+)")


def waited(job, run, name, log, note=None):
    """Result of a running ngspice job, with the simulated time reached every PROGRESS seconds."""
    report = time.monotonic() + PROGRESS
    while not job.done():
        time.sleep(1)
        path = run["dir"] / f"{name}.log"
        if time.monotonic() > report and path.is_file():
            text = path.read_text(errors="replace")
            found = REACHED.findall(text)
            reached = f"{float(found[-1]) * 1e9:.1f} ns" if found else "the operating point"
            log(f"{name}: reached {reached}" + (f", {note(text)}" if note else ""))
            report += PROGRESS
    return job.result()


def swing_move(t, v, first, later, width):
    """Swing in the window that ends at later, against the one that ends at first, as a share."""
    before = measure.swing_pp(t, v, first - width, first - GUARD)
    after = measure.swing_pp(t, v, later - width, later - GUARD)
    return before, after / before - 1


def kick_swing_move(t, tank, kicks):
    """Swing move from the first kick to the first kick at least SWING_LATER after it."""
    times = [kick["time"] for kick in kicks]
    later = [when for when in times if when >= times[0] + SWING_LATER]
    if not later:
        raise BenchError(f"no kick lies {SWING_LATER * 1e9:.0f} ns after the first")
    return swing_move(t, tank, times[0], later[0], SPACING - EXCLUDE)


def measure_runs(run, library, devices, log):
    """Settle run, then the kick run and the settled copies two at a time, then the noise decks."""
    from concurrent.futures import ThreadPoolExecutor

    run["common"] = operating_vreg(run, library, log)
    log(f"VREG at the operating point {run['common']:.4f} V, the tank's start common mode")
    nets = held_nets(library, run["core_ports"])
    settle_saved = [f"v({net})" for net in nets] + ["v(outp)", "v(outn)"]
    edge_sets = edge_devices(library)
    saved_nodes = sorted({node for device in devices for node in device["nodes"] if node != "0"}
                         | {node for found in edge_sets.values() for device in found for node in device["nodes"]
                            if node != "0"}
                         | {"outp", "outn", "vreg", "vk"})
    saved = [f"v({node})" for node in saved_nodes] + ["i(vpush)"]
    figures = {}

    with ThreadPoolExecutor(max_workers=2) as pool:
        # settle run
        job = pool.submit(simulate, run, "settle", settle_deck(run, library, settle_saved), "settle.txt", log)
        text = waited(job, run, "settle", log)
        checks = read_settle(text)
        figures["settle"] = checks[-1][0]
        settle = measure.read_wrdata(run["dir"] / "settle.txt", settle_saved)
        if settle["time"][-1] < figures["settle"] * (1 - 1e-6):
            raise BenchError(f"the settle run's record stops at {settle['time'][-1]:.4g} s")
        holds = settled_holds(settle, nets, figures["settle"])
        figures["settle_swing"] = checks[-1][1]
        log(f"settle run: swing {checks[-1][1]:.4f} Vpp at {figures['settle'] * 1e9:.0f} ns, "
            f"moved {100 * checks[-1][2]:.3f} % over {SETTLE_EVERY * 1e9:.0f} ns; {len(holds)} nets held, "
            f"TX {holds[core_node('tx', run['core_ports'])]:.4f} V, VREG {holds['vreg']:.4f} V")

        # kick run and settled copies from the held nets
        deck, plan, toggled = kick_deck(run, library, saved, holds)
        end = toggled["end"]
        copies, copies_saved, times = copies_deck(run, library, holds, figures["settle"])
        log(f"kick run: {len(plan)} kicks, {end * 1e9:.0f} ns at {FAST_STEPS} steps a cycle; "
            f"{len(COPIES)} copies: {times['end'] * 1e9:.0f} ns at {SLOW_STEPS} steps a cycle")
        jobs = {"kick": pool.submit(simulate, run, "kick", deck, "kick.txt", log),
                "copies": pool.submit(simulate, run, "copies", copies, "copies.txt", log)}
        text = waited(jobs["kick"], run, "kick", log,
                      lambda log_text: f"{len(KICK_LINE.findall(log_text))} of {len(plan)} kicks placed")
        kicks = read_kicks(text, plan)
        data = measure.read_wrdata(run["dir"] / "kick.txt", saved)
        t = data["time"]
        if t[-1] < end * (1 - 1e-6):
            raise BenchError(f"the kick run stops at {t[-1]:.4g} s, before {end:.4g} s")
        tank = data["v(outp)"] - data["v(outn)"]
        edges, rising = crossing_times(t, tank)
        swing_first, move = kick_swing_move(t, tank, kicks)
        figures["swing_move"] = move
        log(f"kick run: swing {swing_first:.4f} Vpp at the first kick, {100 * move:+.3f} % "
            f"{SWING_LATER * 1e9:.0f} ns later")
        if abs(move) > SWING_SHARE:
            raise BenchError(f"the swing moved by {100 * move:+.2f} % from the first kick to "
                             f"{SWING_LATER * 1e9:.0f} ns later, over the {100 * SWING_SHARE:g} % allowed")
        steps, residual = kick_steps(edges, [kick["time"] for kick in kicks])
        fits, offset = sensitivity_fits(kicks, steps, rising)
        log(f"kick fit residual {residual * 1e15:.2f} fs rms, common offset {offset * 1e3:.3f} mrad")

        quiet_end = kicks[0]["time"] - GUARD
        window = (t >= quiet_end - WINDOW) & (t <= quiet_end)
        figures.update({
            "prop": toggle_gain(rising, toggled["prop_on"], toggled["prop_off"], toggled["unit_on"]),
            "unit": toggle_gain(rising, toggled["unit_on"], toggled["unit_off"], toggled["end"]),
            "f0": hold_frequency(rising, quiet_end),
            "swing": measure.swing_pp(t, tank, quiet_end - WINDOW, quiet_end),
            "vreg": float(np.mean(data["v(vreg)"][window])),
            # the regulator sources the core's current, which enters VPUSH at its minus node
            "current": abs(float(np.mean(data["i(vpush)"][window]))),
            "residual": residual,
            "offset": offset,
        })
        points = bias_points(data, devices, bias_times(rising, quiet_end))
        stages = {}
        for name, stage in STAGES.items():
            output = stage["wiring"][stage["output"]]
            wave = data[f"v({output})"]
            span = (t >= quiet_end - 2e-9) & (t <= quiet_end)
            level = 0.5 * (wave[span].max() + wave[span].min())
            when, slew = edge_instant(t, wave, level, quiet_end)
            found = [dict(device, bias=[0.0 if node == "0" else float(np.interp(when, t, data[f"v({node})"]))
                                        for node in device["nodes"]]) for device in edge_sets[name]]
            stages[name] = {"devices": found, "slew": slew, "swing": float(np.ptp(wave[span]))}
        figures["stages"] = stages
        noise_jobs = [pool.submit(simulate, run, "edges", edge_deck(run, stages), "edges.txt", log),
                      pool.submit(simulate, run, "devices", device_deck(run, devices, points), "devices.txt", log),
                      pool.submit(simulate, run, "tank",
                                  tank_deck(run, library, figures["vreg"], figures["current"], figures["f0"]),
                                  ["tank.txt", "vreg.txt"], log)]

        waited(jobs["copies"], run, "copies", log)
        wave = measure.read_wrdata(run["dir"] / "copies.txt", copies_saved)
        if wave["time"][-1] < times["end"] * (1 - 1e-6):
            raise BenchError(f"the copies run stops before {times['end']:.4g} s")
        rising_copies, tanks = {}, {}
        for copy in COPIES:
            tanks[copy] = wave[f"v({flat('outp', copy)})"] - wave[f"v({flat('outn', copy)})"]
            rising_copies[copy] = measure.crossings(wave["time"], tanks[copy], 0.0, "rise")
        swing_still, move = swing_move(wave["time"], tanks["still"], times["kick"], times["kick"] + SWING_LATER, WINDOW)
        figures["still_swing_move"] = move
        log(f"still copy: swing {swing_still:.4f} Vpp at the kick, {100 * move:+.3f} % {SWING_LATER * 1e9:.0f} ns later")
        if abs(move) > SWING_SHARE:
            raise BenchError(f"the still copy's swing moved by {100 * move:+.2f} % over {SWING_LATER * 1e9:.0f} ns")
        figures["copies"] = times
        still = rising_copies["still"]
        period = 1 / hold_frequency(still, times["kick"])
        settled, figures["tau"], moving = copy_sensitivities(rising_copies, times, period)
        figures["settled"] = settled
        figures["slow_moving"] = moving
        figures["pushing"] = step_gain(rising_copies["push"], still, times["kick"], times["read"]) / PUSH_STEP
        figures["push_moving"] = abs(step_gain(rising_copies["push"], still, times["read"] - SLOW_WINDOW,
                                               times["read"]) / PUSH_STEP / figures["pushing"])
        log("settled copies: " + ", ".join(f"{node} {value * 1e-12:+.3f} rad/pC ({100 * moving[node]:.1f} % by extrapolation)"
                                           for node, value in settled.items())
            + f"; trim time constant {figures['tau'] * 1e9:.1f} ns")
        figures["edges_log"] = noise_jobs[0].result()
        for job in noise_jobs[1:]:
            job.result()
    return fits, figures


def main(argv=None):
    began = time.monotonic()
    run = settings(argv)
    log_file = open(run["dir"] / "noise.log", "w", buffering=1)

    def log(message):
        line = f"[{time.monotonic() - began:6.0f} s] {message}"
        log_file.write(line + "\n")
        print(line, file=sys.stderr, flush=True)

    library = subcircuits(netlist_files(run))
    for needed in ("bias_beta", "ldo", "osc", "osc_core", "div_cml2", "cml2cmos", "div_tspc2", "buf_cml"):
        if needed not in library:
            raise BenchError(f"no subcircuit {needed} in {run['netlist']} or spice/")
    devices, core_ports = core_devices(library)
    run["core_ports"] = core_ports
    for node in list(KICKS) + list(SETTLED) + HELD_CORE:
        core_node(node, core_ports)
    log(f"corner {run['corner']}: {len(devices)} noisy devices in osc_core")

    fits, figures = measure_runs(run, library, devices, log)
    log(f"f0 {figures['f0'] / 1e9:.5f} GHz, swing {figures['swing']:.3f} Vpp, VREG {figures['vreg']:.4f} V, "
        f"pushing {figures['pushing'] / 1e6:.1f} MHz/V, prop {figures['prop'] / 1e6:.3f} MHz, "
        f"unit {figures['unit'] / 1e6:.3f} MHz")

    frequencies = noise_frequencies()
    device_spectra = read_spectra(run["dir"] / "devices.txt", PHASES * len(devices))
    device_spectra = device_spectra.reshape(PHASES, len(devices), frequencies.size)
    tank = np.loadtxt(run["dir"] / "tank.txt", ndmin=2)
    if tank.shape != (2, 2) or not np.all(np.isfinite(tank)) or tank[0, 1] <= 0:
        raise BenchError(f"{run['dir'] / 'tank.txt'}: expected two positive noise points")
    tank_density = float(tank[0, 1]) ** 2
    vreg_density = read_spectra(run["dir"] / "vreg.txt", 1)[0]

    offsets = frequencies[(frequencies >= jitter.LOWEST) & (frequencies <= 1e9)]
    offsets = np.unique(np.concatenate([offsets, [OFFSET]]))
    parts, each = oscillator_noise(fits, figures["settled"], figures["tau"], devices, device_spectra,
                                   tank_density, vreg_density,
                                   figures["pushing"], offsets)
    at = int(np.nonzero(offsets == OFFSET)[0][0])
    total = sum(parts.values())
    log("phase noise at 1 MHz by device: " + ", ".join(
        f"{name[1:].upper()} {isf.dbc(value[at]):.1f}" for name, value in
        sorted(each.items(), key=lambda item: -item[1][at]) if value[at] > 0))

    values = {"pn_1mhz_dbc": isf.dbc(total[at])}
    for group in GROUPS:
        values[f"pn_1mhz_{group}_dbc"] = isf.dbc(parts[group][at])

    stages = figures.pop("stages")
    edge_count = sum(len(stage["devices"]) for stage in stages.values())
    edge_spectra = read_spectra(run["dir"] / "edges.txt", edge_count, edge_frequencies())
    edges = edge_jitter(stages, figures.pop("edges_log"), edge_spectra)
    dividers = math.sqrt(sum(STAGES[name]["count"] * value ** 2 for name, value in edges.items()))
    for name, value in edges.items():
        values[f"edge_{name[1:]}_fs"] = value * 1e15
    values["dividers_fs"] = dividers * 1e15

    # Estimates only: ngspice devices are silent in transient
    log("phase noise: Hajimiri and Lee from the kicks' sensitivities and .noise at the cycle's bias points")
    log("random jitter: the loop model's jitter transfer in each gear from its tone runs, with this "
        "run's fine unit and proportional step; simulated: oscillator, regulator through pushing and "
        "dividers; stated: reference profile, modulator as uniform over one unit, and the reference "
        f"buffer and StrongARM as {DETECTOR_RMS * 1e12:g} ps rms a decision")
    measured = model_transfers(run, figures, log)
    oscillator = {group: (offsets, 10 * np.log10(parts[group])) for group in GROUPS}
    inputs = {"reference": lambda grid: sources.reference(grid, figures["f0"]),
              "dividers": lambda grid: sources.white(grid, dividers, run["fref"]),
              "detector": lambda grid: sources.white(grid, DETECTOR_RMS, run["fref"])}
    results = {}
    for name, found in measured.items():
        tones, response = transfer.measured(found["tones"], found["gains"], found["phases"])
        results[name] = jitter.locked_jitter(tones, response, figures["f0"], run["fref"], figures["unit"],
                                             oscillator, inputs)
        results[name]["bandwidth"] = found["bandwidth"]
        results[name]["tones"] = found
    # The row takes low gear, in which the loop stays once locked. High gear is printed
    # beside it.
    values["rj_rms_ps"] = results["low"]["total"] * 1e12
    for name, result in results.items():
        values[f"rj_rms_{name}_gear_ps"] = result["total"] * 1e12
        values[f"bw_{name}_gear_mhz"] = result["bandwidth"] / 1e6
        values[f"peaking_{name}_gear_db"] = result["peaking_db"]
        for part, value in result["parts"].items():
            values[f"rj_{name}_{part}_ps"] = value * 1e12

    grid = 2 * math.pi * np.arange(isf.GRID) / isf.GRID
    values.update({
        "f0_ghz": figures["f0"] / 1e9,
        "swing_vpp": figures["swing"],
        "pushing_mhz_per_v": figures["pushing"] / 1e6,
        "prop_mhz": figures["prop"] / 1e6,
        "unit_mhz": figures["unit"] / 1e6,
        "kick_residual_fs": figures["residual"] * 1e15,
        "isf_tank_rms_rad_per_pc": isf.rms(node_sensitivity(fits, figures["settled"], "outp", grid)[0]) * 1e-12,
        "trim_tau_ns": figures["tau"] * 1e9,
        "settle_ns": figures["settle"] * 1e9,
        "settled_read_ns": (figures["copies"]["read"] - figures["copies"]["kick"]) * 1e9,
        "swing_move_pct": 100 * figures["swing_move"],
        "still_swing_move_pct": 100 * figures["still_swing_move"],
        "settled_extrapolated_pct": 100 * max(figures["slow_moving"].values()),
        "push_unsettled_pct": 100 * figures["push_moving"],
    })
    for node, value in figures["settled"].items():
        values[f"isf_{node}_settled_rad_per_pc"] = value * 1e-12
    for node in ("ga", "vk", "tsa"):
        values[f"isf_{node}_mean_rad_per_pc"] = float(fits[node]["fit"][0]) * 1e-12
    (run["dir"] / "noise.json").write_text(json.dumps({
        "offsets": offsets.tolist(),
        "parts": {group: parts[group].tolist() for group in GROUPS},
        "devices": {name: value.tolist() for name, value in each.items()},
        "vreg_density": vreg_density.tolist(),
        "sensitivity": {node: {"phases": entry["phases"], "values": entry["values"]} for node, entry in fits.items()},
        "jitter": results,
        "figures": figures,
    }, indent=1))
    if run["plot"]:
        from budget import plot
        plot.phase_noise(offsets, parts, GROUPS, run["corner"], run["plot"])
        log(f"wrote {run['plot']}")

    values["cpu_s"] = cpu_seconds()
    log(f"done, {values['cpu_s']:.0f} CPU-seconds")
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
