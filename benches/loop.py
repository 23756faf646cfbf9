#!/usr/bin/env python3
# ============================================================================
# loop.py  closed-loop lock bench from preset codes
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


# ============================================================================
# Settings
# ============================================================================

STEP          = 2.5e-12     # 50 steps a cycle at 8 GHz, shared by every deck here
OSC_SETTLE    = 6e-9        # oscillator start and regulator settling before the first state
OSC_HOLD      = 7e-9        # one bank state; a switched plate settles with about 1.5 ns
FINE_HOLD     = 2.5e-9      # one fine state
OSC_WINDOW    = 1.5e-9      # measured tail of each state
EDGE          = 20e-12      # bank input edges in the preset run
PHASE_STEP    = 20e-12      # first loop edge this far past the detector's balance
REF_START     = 1e-9        # REF runs from here while the logic is held in reset
SETTLE        = 16e-9       # presets settle before the word is first trimmed
TRIMS         = 2           # word trims before the phase move
TRIM_CYCLES   = 2           # REF cycles from one pause to the next
LOOP_LENGTH   = 180e-9
# Lock holds when the phase error, averaged over one limit cycle, stays within 4 ps of its
# final mean for the last 80 ns. A 0.2 fine-unit frequency error would drift 4.8 ps in
# that time.
TOLERANCE     = 4e-12
HOLD          = 80e-9
# A loop still slewing can drift slowly enough to stay in tolerance, so lock also needs
# both decisions in the hold window, each in at least a quarter of the REF cycles
UP_SHARE      = (0.25, 0.75)
# Detector sweep: the divider edge steps through these offsets from the REF edge, one
# offset a REF cycle, after two cycles for the latch to start
SWEEP_OFFSETS = np.arange(-70e-12, 116e-12, 6e-12)
SWEEP_LEAD    = 2
FRAC_BITS     = 10
INT_MAX       = 30
FINE_UNITS    = 31
COARSE_BITS   = 6

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT      = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
COSIM    = ROOT / "build" / "cosim" / "pistil_cosim.so"

STDCELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# Analog tops with the same port order. Preset voltages are initial conditions on
# nodes inside the top, given relative to its instance name. The transistor top
# drives its banks through kit inverters, so it takes the bank codes active low.
TOPS = {
    "behav": {
        "file":       ROOT / "model" / "loop_behav.spice",
        "levels":     [],
        "subckt":     "pistil_behav",
        "presets":    {"ph": 8.0},
        "probes":     [],
        "detector":   False,
        "active_low": False,
    },
    "transistor": {
        "file":       ROOT / "spice" / "pistil_analog.spice",
        "levels":     sorted((ROOT / "spice").glob("*.spice")),
        "subckt":     "pistil_analog",
        "presets":    {},
        "probes":     ["vreg", "vk", "xldo.gp"],
        "detector":   True,
        "active_low": True,
    },
}

PORTS = (["VDD", "VSS", "EN", "REF", "RST_B"]
         + [f"B{bit}" for bit in range(COARSE_BITS)]
         + [f"T{unit}" for unit in range(30)]
         + ["DTH0", "DTH1", "CLK_LOG", "DEC0", "DEC1", "CKP", "CKN", "DIV32", "REFB"])

CORNERS = {
    "tt":   {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 1.20, "temp": 27,  "fref": 250e6},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.14, "temp": 125, "fref": 255e6},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.26, "temp": -40, "fref": 245e6},
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
osdi {kit}/osdi/mosvar.osdi
"""


class BenchError(Exception):
    pass


# ============================================================================
# Setup
# ============================================================================

def settings():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="run outside signoff with a header written from the kit")
    parser.add_argument("--top", choices=sorted(TOPS),
                        default=os.environ.get("PISTIL_LOOP_TOP", "transistor"))
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    run = {"top": TOPS[args.top]}
    if args.corner:
        corner = CORNERS[args.corner]
        folder = Path(args.dir or ROOT / "build" / "loop" / args.corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(
            f".lib {KIT}/models/cornerMOSlv.lib {corner['mos']}\n"
            f".lib {KIT}/models/cornerRES.lib {corner['res']}\n"
            f".lib {KIT}/models/cornerCAP.lib {corner['cap']}\n"
            f".temp {corner['temp']}\n")
        netlist = folder / "netlist.spice"
        cells = [STDCELLS] + sorted((ROOT / "build" / "netlist").glob("*.spice"))
        netlist.write_text("".join(f".include {cell}\n" for cell in cells))
        run.update(vdd=corner["vdd"], fref=corner["fref"], dir=folder,
                   header=header, netlist=netlist)
    else:
        try:
            run.update(vdd=float(os.environ["SIGNOFF_VDD"]),
                       fref=float(os.environ["SIGNOFF_FREF"]),
                       dir=Path(os.environ["SIGNOFF_DIR"]).resolve(),
                       header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                       netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve())
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set (use --corner outside signoff)")

    for needed in (run["top"]["file"], COSIM, run["header"]):
        if not Path(needed).is_file():
            raise BenchError(f"missing {needed}")
    init = run["dir"] / ".spiceinit"
    if not init.exists():
        init.write_text(SPICEINIT.format(kit=KIT))
    return run


def includes(run):
    lines = [f".include {run['header']}"]
    if run["netlist"] is not None:
        lines.append(f".include {run['netlist']}")
    for level in dict.fromkeys(run["top"]["levels"] + [run["top"]["file"]]):
        lines.append(f".include {level}")
    return "\n".join(lines)


def top_instance(run):
    nodes = " ".join(port.lower() if port != "VSS" else "0" for port in PORTS)
    return f"XTOP {nodes} {run['top']['subckt']}"


def initial_conditions(run, voltages=None):
    """Preset voltages on nodes inside the top, relative to its instance."""
    values = dict(run["top"]["presets"])
    values.update(voltages or {})
    if not values:
        return ""
    return ".ic " + " ".join(f"v(xtop.{node})={value:g}" for node, value in values.items())


def tank_kick(run, vreg):
    """Split the tank around VREG so the oscillator does not wait on numerical noise."""
    if "vreg" not in run["top"]["probes"]:
        return {}
    return {"outp": vreg + 0.2, "outn": vreg - 0.2}


def simulate(run, name, deck, outputs):
    path = run["dir"] / f"{name}.spice"
    path.write_text(deck)
    log = run["dir"] / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run["dir"],
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise BenchError(f"ngspice failed on {name} (see {log})")
    for output in outputs:
        if not (run["dir"] / output).is_file() or (run["dir"] / output).stat().st_size == 0:
            raise BenchError(f"{name} wrote no {output} (see {log})")


# ============================================================================
# Stage a: oscillator presets
# ============================================================================

def oscillator_states():
    """Both fine ends at code 0, then one more coarse bit switched in at each state.

    A bit switched out recovers its plate bias through a resistor over several
    nanoseconds, whereas one switched in settles at once, so bits are only added.
    """
    states = [("fine_high", 0, FINE_UNITS), ("fine_low", 0, 0)]
    states += [(f"code{(2 << bit) - 1}", (2 << bit) - 1, 0) for bit in range(COARSE_BITS)]
    return states


def state_ends():
    """Fine states settle at once, coarse ones wait for their plates."""
    ends, now = [], OSC_SETTLE
    for name, code, _ in oscillator_states():
        now += OSC_HOLD if code else FINE_HOLD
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


def oscillator_deck(run):
    """The oscillator with the bank states stepped in one run.

    The transistor top is cut down to the blocks that load the tank or feed it
    (bias, regulator, CML divider with its converter and first TSPC stage, output
    buffer and serialiser load), which runs about three times faster than the whole
    top. The behavioural top is small, so it runs whole.
    """
    vdd = run["vdd"]
    states = oscillator_states()
    probes = run["top"]["probes"]

    if probes:
        circuit = [
            f"VDD vdd 0 {vdd}",
            f"VEN en 0 {vdd}",
            "XBIAS vdd en vref ib0 ib1 0 bias_beta",
            "XLDO vdd vref en vreg 0 ldo",
            "XOSC vreg outp outn vk " + " ".join(f"b{bit}" for bit in range(COARSE_BITS)),
            "+ " + " ".join(f"d{unit}" for unit in range(FINE_UNITS)) + " p vdd 0 osc",
            "XDIV outp outn divp divn ib0 vdd 0 div_cml2",
            "XCONV divp divn ck4g vdd 0 cml2cmos",
            "XTSPC ck4g half halfb vdd 0 div_tspc2",
            "XBUF outp outn ckp ckn ib1 vdd 0 buf_cml",
            *serialiser_load(run),
            "VP p 0 0",
        ]
        for bit in range(COARSE_BITS):
            levels = [(code >> bit) & 1 for _, code, _ in states]
            circuit.append(stepped_source(f"VB{bit}", f"b{bit}", levels, vdd))
        for unit in range(FINE_UNITS):
            levels = [int(unit < units) for _, _, units in states]
            circuit.append(stepped_source(f"VD{unit}", f"d{unit}", levels, vdd))
        kick = {"outp": 0.75 * vdd + 0.2, "outn": 0.75 * vdd - 0.2}
        circuit.append(".ic " + " ".join(f"v({node})={value:g}" for node, value in kick.items()))
    else:
        circuit = [f"VDD vdd 0 {vdd}", f"VEN en 0 {vdd}", "VREF ref 0 0", "VRST rst_b 0 0"]
        for bit in range(COARSE_BITS):
            levels = [(code >> bit) & 1 for _, code, _ in states]
            circuit.append(stepped_source(f"VB{bit}", f"b{bit}", levels, vdd))
        for unit in range(30):
            levels = [int(unit < min(units, 30)) for _, _, units in states]
            circuit.append(stepped_source(f"VT{unit}", f"t{unit}", levels, vdd))
        for name in ("dth0", "dth1"):
            levels = [int(units > 30) for _, _, units in states]
            circuit.append(stepped_source(f"V{name.upper()}", name, levels, vdd))
        circuit += [top_instance(run), initial_conditions(run)]

    saved = " ".join(f"v({node})" for node in probes)
    return "\n".join([
        "* pistil oscillator presets",
        includes(run),
        "",
        ".option klu",
        *circuit,
        "",
        ".control",
        "set wr_vecnames=0",
        f"tran {STEP:g} {state_ends()[-1]:g} 0 {STEP:g}",
        f"wrdata osc_states.txt v(ckp) v(ckn) {saved}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def find_presets(run):
    # The two short runs are independent, so they take two cores at once
    jobs = [("osc", oscillator_deck(run), ["osc_states.txt"])]
    if run["top"]["detector"]:
        jobs.append(("detector", detector_deck(run), ["detector_wave.txt"]))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        for job in [pool.submit(simulate, run, *job) for job in jobs]:
            job.result()

    probes = run["top"]["probes"]
    data = measure.read_wrdata(run["dir"] / "osc_states.txt", ["ckp", "ckn", *probes])
    differential = data["ckp"] - data["ckn"]

    freq, voltages = {}, {}
    for (name, code, _), end in zip(oscillator_states(), state_ends()):
        freq[name] = measure.frequency(data["time"], differential, 0.0, end - OSC_WINDOW, end)
        tail = (data["time"] > end - OSC_WINDOW) & (data["time"] <= end)
        voltages[code] = {node: float(np.mean(data[node][tail])) for node in probes}

    try:
        presets = fit_presets(freq, run["fref"])
    except ValueError as error:
        raise BenchError(str(error)) from None

    # Preset voltages from the measured state nearest in code
    nearest = min(voltages, key=lambda measured: abs(measured - presets["coarse"]))
    run["bias"] = voltages[nearest]

    presets["balance"] = 0.0
    if run["top"]["detector"]:
        sweep = measure.read_wrdata(run["dir"] / "detector_wave.txt", ["refb", "div", "up"])
        presets["balance"] = detector_balance(run, sweep)
    return presets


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
    fine = (freq["fine_high"] ** -2 - base) / FINE_UNITS
    level = [base] + [freq[f"code{(2 << bit) - 1}"] ** -2 for bit in range(COARSE_BITS)]
    bits = np.diff(level)
    if fine >= 0 or np.any(bits <= 0):
        raise ValueError("bank polarity is wrong: fine units must raise and coarse bits lower the frequency")

    target = (32 * fref) ** -2
    best = None
    for code in range(1 << COARSE_BITS):
        added = sum(bits[bit] for bit in range(COARSE_BITS) if (code >> bit) & 1)
        units = (target - base - added) / fine
        if best is None or abs(units - 15.5) < abs(best[1] - 15.5):
            best = (code, units)
    code, units = best
    if not 0 <= units <= INT_MAX + 0.99:
        raise ValueError(f"32 x f_ref is outside the fine range of the best band ({units:.2f} units)")

    word = int(round(units * (1 << FRAC_BITS)))
    word = min(max(word, 0), (INT_MAX << FRAC_BITS) | ((1 << FRAC_BITS) - 1))
    unit_hz = -0.5 * fine * (32 * fref) ** 3
    return {
        "coarse": code,
        "word": word,
        "units": units,
        "f_code0_ghz": freq["fine_low"] / 1e9,
        "fine_unit_mhz": unit_hz / 1e6,
    }


# ============================================================================
# Stage a2: detector balance
# ============================================================================

def detector_deck(run):
    """The detector alone, with the divider edge stepped past REF one cycle at a time.

    DIV and DIVB come from a TSPC halver like the last stage of the divider, with
    the div64 stage as its load. Its clock has two rising edges a REF cycle, and QB
    starts high, so DIV rises on the edge placed near REF.
    """
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    high = period / 2 - 50e-12
    cycles = SWEEP_LEAD + SWEEP_OFFSETS.size
    offsets = np.concatenate((np.full(SWEEP_LEAD, SWEEP_OFFSETS[0]), SWEEP_OFFSETS))
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        for half in (0, 1):
            rise = REF_START + 25e-12 + cycle * period + offset + half * period / 2
            points += [f"{rise - 20e-12:.6e} 0", f"{rise + 20e-12:.6e} {vdd:g}",
                       f"{rise + period / 4 - 20e-12:.6e} {vdd:g}", f"{rise + period / 4 + 20e-12:.6e} 0"]
    return "\n".join([
        "* pistil detector balance",
        includes(run),
        "",
        ".option klu",
        f"VDD vdd 0 {vdd}",
        f"VRST rst_b 0 {vdd}",
        f"VREFS ref_source 0 PULSE(0 {vdd} {REF_START:g} 50p 50p {high:g} {period:.9e})",
        "RREF ref_source ref 50",
        "XBBPD ref div divb rst_b up clk_log dec0 dec1 refb vdd 0 bbpd",
        "VSTEP step 0 PWL(" + " ".join(points) + ")",
        "XCKB stepb step vdd 0 sg13g2_inv_1",
        "XCK ck stepb vdd 0 sg13g2_inv_1",
        "XLAST ck div divb vdd 0 div_tspc2",
        "XLOAD div div64 div64b vdd 0 div_tspc2",
        f".ic v(xlast.qb)={vdd:g}",
        "",
        ".control",
        "set wr_vecnames=0",
        f"tran {STEP:g} {REF_START + cycles * period:.6e} 0 {STEP:g}",
        "wrdata detector_wave.txt v(refb) v(div) v(up)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def detector_balance(run, data):
    """div32 edge minus REF edge at which the detector's decision turns to UP."""
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    ref = edges(data, "refb", vdd)
    ref = ref[(ref > REF_START + (SWEEP_LEAD - 0.5) * period)]
    if ref.size < SWEEP_OFFSETS.size:
        raise BenchError(f"the detector sweep shows {ref.size} REF edges, {SWEEP_OFFSETS.size} needed")
    ref = ref[:SWEEP_OFFSETS.size]
    offsets = measure.phase_error(ref, edges(data, "div", vdd))
    if np.any(np.abs(offsets) > period / 4):
        raise BenchError("the detector sweep's divider edge is not beside the REF edge")
    # UP is read three quarters into each cycle, long after the latch has decided
    up = np.interp(ref + 0.75 * period, data["time"], data["up"]) > vdd / 2
    try:
        return measure.balance_point(offsets, up.astype(float))
    except ValueError as error:
        raise BenchError(f"detector sweep: {error}") from None


# ============================================================================
# Stage b: loop runs
# ============================================================================

def schedule(run):
    """Trim pauses and the phase pause, each in a low half of REF, and the run's end."""
    period = 1.0 / run["fref"]
    cycles = int(np.ceil((SETTLE - REF_START) / period))
    trims = [REF_START + (cycles + 0.75 + index * TRIM_CYCLES) * period for index in range(TRIMS)]
    phase = trims[-1] + TRIM_CYCLES * period
    return trims, phase, phase + 1e-9 + 2 * period + LOOP_LENGTH


def loop_deck(run, presets):
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    high = period / 2 - 50e-12
    trims, phase, stop = schedule(run)
    coarse, word = presets["coarse"], presets["word"]
    lead = presets["balance"] + PHASE_STEP
    word_bits = FRAC_BITS + 5
    word_max = (INT_MAX << FRAC_BITS) | ((1 << FRAC_BITS) - 1)
    target = 32 * run["fref"]
    unit = presets["fine_unit_mhz"] * 1e6

    # Logic input vector, top bit first. The word's bits come from sources that the
    # trim can alter.
    constants = ["one_d"]
    constants += ["one_d" if (coarse >> bit) & 1 else "zero_d" for bit in reversed(range(COARSE_BITS))]
    constants += [f"word{bit}_d" for bit in reversed(range(word_bits))]
    control = ["clk_d", "rst_n_d", "dec1_d", "dec0_d"] + constants
    word_sources = [f"VWORD{bit} word{bit} 0 {vdd * ((word >> bit) & 1):g}" for bit in range(word_bits)]
    word_nodes = " ".join(f"word{bit}" for bit in range(word_bits))
    word_digital = " ".join(f"word{bit}_d" for bit in range(word_bits))

    # Logic output vectors, status then bank, top bit first
    status = [f"b{bit}_d" for bit in reversed(range(COARSE_BITS))]
    status += [f"level{bit}_d" for bit in reversed(range(5))] + ["prop1_d", "prop0_d"]
    bank = ["dth1_d", "dth0_d"] + [f"t{unit}_d" for unit in reversed(range(30))]

    analog = ([f"b{bit}" for bit in range(COARSE_BITS)] + [f"t{unit}" for unit in range(30)]
              + ["dth0", "dth1"])
    low = run["top"]["active_low"]
    digital = [("~" if low and not name.startswith("dth") else "") + name + "_d" for name in analog]

    # Trims: at each trim pause the word is set from the frequency measured over the
    # last 40 cycles, and a short reset pulse loads it into the logic. Before release
    # the logic holds the integer part alone, with no dither. A second trim takes up
    # what the first left, from unequal units and slow drift.
    window = 40 / target + 0.5e-9
    reset_points = f"0 {vdd} 10p {vdd} 20p 0"
    trim_control = [f"let word = {word}"]
    for index, trim in enumerate(trims):
        pulse = [trim + 0.1e-9, trim + 0.15e-9, trim + 0.5e-9, trim + 0.55e-9]
        reset_points += (f" {pulse[0]:.6e} 0 {pulse[1]:.6e} {vdd}"
                         f" {pulse[2]:.6e} {vdd} {pulse[3]:.6e} 0")
        trim_control += [
            f"meas tran trimfirst when v(ckp)=v(ckn) rise=1 td={trim - window:.6e}",
            f"meas tran trimlast when v(ckp)=v(ckn) rise=41 td={trim - window:.6e}",
            "let trimmed = 40 / (trimlast - trimfirst)",
            f"let word = floor(floor(word / {1 << FRAC_BITS}) * {1 << FRAC_BITS}"
            f" - (trimmed - {target:.9e}) / {unit:.6e} * {1 << FRAC_BITS} + 0.5)",
            "if word < 0",
            "let word = 0",
            "end",
            f"if word > {word_max}",
            f"let word = {word_max}",
            "end",
        ]
        for bit in range(word_bits):
            trim_control += [f"let level = {vdd:g} * (floor(word / {1 << bit}) - 2 * floor(word / {2 << bit}))",
                             f"alter vword{bit} dc = $&level"]
        following = trims[index + 1] if index + 1 < len(trims) else phase
        trim_control += [
            f"alter @vrst[pwl] = [ {reset_points} 1 0 ]",
            "print word",
            "delete all",
            f"stop when time > {following:.6e}",
            "resume",
        ]

    return "\n".join([
        "* pistil closed loop from presets",
        includes(run),
        "",
        # KLU takes about 15 % off this deck's run time, and no noise analysis runs here
        ".option klu",
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        f"VHI hi 0 {vdd}",
        f"VREFS ref_source 0 PULSE(0 {vdd} {REF_START:g} 50p 50p {high:g} {period:g})",
        "RREF ref_source ref 50",
        # The first 10 ps with rst_n high give the logic a falling reset edge, so the
        # presets load at once rather than at the first clk_log edge.
        f"VRST rst_b 0 PWL(0 {vdd} 10p {vdd} 20p 0 1 0)",
        *word_sources,
        top_instance(run),
        *serialiser_load(run),
        initial_conditions(run, preset_voltages(run)),
        "",
        "* logic",
        "ACONST [hi 0] [one_d zero_d] logic_adc",
        "AIN [clk_log rst_b dec1 dec0] [clk_d rst_n_d dec1_d dec0_d] logic_adc",
        f"AWORD [{word_nodes}] [{word_digital}] logic_adc",
        f"ALOGIC [{' '.join(control)}]",
        f"+ [{' '.join(status)}",
        f"+ {' '.join(bank)}] logic",
        f"AOUT [{' '.join(digital)}] [{' '.join(analog)}] logic_dac",
        f".model logic d_cosim simulation=\"{COSIM}\" delay=100p",
        f".model logic_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        "rise_delay=1p fall_delay=1p",
        f".model logic_dac dac_bridge out_low=0 out_high={vdd:g} t_rise=20p t_fall=20p",
        "",
        # The run pauses twice in a low half of REF. At the first pause the word is
        # trimmed. At the second REF is moved so that its buffered edge leads the next
        # div32 edge by the detector's balance plus the phase step, and the reset is
        # released half a cycle before
        # that edge. REF stays low across the move, so no runt pulse reaches the detector.
        ".control",
        "set wr_vecnames=0",
        f"stop when time > {trims[0]:.6e}",
        f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
        *trim_control,
        f"meas tran tdiv when v(div32)={vdd / 2:g} rise=last",
        f"meas tran trefb when v(refb)={vdd / 2:g} rise=last",
        f"meas tran tsource when v(ref_source)={vdd / 2:g} rise=last",
        "let lag = trefb - tsource",
        f"let cycles = ceil(({phase:.6e} + 1e-9 + lag + {lead:.6e} - tdiv) / {period:.9e})",
        f"let first = tdiv + cycles * {period:.9e} - {lead:.6e}",
        "let delay = first - lag - 25e-12",
        f"let release = delay - {period / 2:.9e}",
        "let released = release + 50e-12",
        f"alter @vrefs[pulse] = [ 0 {vdd} $&delay 50p 50p {high:g} {period:.9e} ]",
        f"alter @vrst[pwl] = [ {reset_points} $&release 0 $&released {vdd} ]",
        "print release",
        "delete all",
        "resume",
        "wrdata loop_wave.txt v(div32) v(refb) i(vdd) v(ckp) v(ckn) v(dec0) v(dec1)"
        + "".join(f" v(xtop.{node})" for node in PROBE_WAVES if node in run["top"]["probes"]),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def preset_voltages(run):
    voltages = dict(run.get("bias", {}))
    if "vreg" in voltages:
        voltages.update(tank_kick(run, voltages["vreg"]))
    return voltages


def serialiser_load(run):
    """Clock pair of the serialiser's input latch and its wire, on a supply of its own."""
    if not run["top"]["probes"]:
        return []
    return [
        f"VSER vser 0 {run['vdd']}",
        "XSERP vser ckp sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "XSERN vser ckn sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "ISER sertail 0 1m",
        "CWIREP ckp 0 40f",
        "CWIREN ckn 0 40f",
    ]


WAVES = ["div32", "refb", "supply", "ckp", "ckn", "dec0", "dec1"]
PROBE_WAVES = ["vreg", "vk"]


def read_waves(folder):
    """The loop run's waves, with the regulator and tail nodes where the top has them."""
    path = Path(folder) / "loop_wave.txt"
    try:
        return measure.read_wrdata(path, WAVES + PROBE_WAVES)
    except ValueError:
        return measure.read_wrdata(path, WAVES)


def edges(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def read_release(path):
    """Release time that the loop run printed once it had moved REF into phase."""
    log = Path(path).read_text(errors="replace")
    if re.search(r"(?i)meas\S*\s.*failed|error: measure", log):
        raise BenchError(f"a measure of the pause failed, so REF was not moved into phase (see {path})")
    found = re.findall(r"(?m)^release\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"the loop run printed no single release time (see {path})")
    return float(found[0])


def run_loop(run, presets):
    simulate(run, "loop", loop_deck(run, presets), ["loop_wave.txt"])
    release = read_release(run["dir"] / "loop.log")
    data = read_waves(run["dir"])
    trims, phase, _ = schedule(run)
    if not 0 < release - phase < 2e-9 + 2 / run["fref"]:
        raise BenchError(f"release at {release:g} s does not follow the pause at {phase:g} s")
    found = re.findall(r"(?m)^word\s*=\s*(\S+)", (run["dir"] / "loop.log").read_text(errors="replace"))
    if len(found) != TRIMS:
        raise BenchError(f"the loop run printed {len(found)} trimmed words, not {TRIMS} (see loop.log)")
    trimmed = int(round(float(found[-1])))

    # Offsets in fine units. Before release the logic holds the integer part with no
    # dither, so the word's fraction is expected below the target.
    def offset(word, start, stop):
        found = measure.frequency(data["time"], data["ckp"] - data["ckn"], 0.0, start, stop)
        fraction = (word & ((1 << FRAC_BITS) - 1)) / (1 << FRAC_BITS)
        return (found - 32 * run["fref"]) / (presets["fine_unit_mhz"] * 1e6) + fraction

    presets["preset_error_units"] = offset(presets["word"], trims[0] - 5.5e-9, trims[0])
    presets["start_offset_units"] = offset(trimmed, phase - 5e-9, phase)
    presets["trimmed_word"] = trimmed
    return data, release


# ============================================================================
# Stage c: lock measurement
# ============================================================================

def limit_cycle_period(error, shortest=4, longest=32):
    """Lag of the strongest autocorrelation peak, in reference cycles."""
    longest = min(longest, error.size // 2)
    centred = error - error.mean()
    if longest < shortest or not np.any(centred):
        raise BenchError("too few or constant phase errors for the limit-cycle period")
    lags = np.arange(shortest, longest + 1)
    score = [np.dot(centred[:-lag], centred[lag:]) / (centred.size - lag) for lag in lags]
    return int(lags[int(np.argmax(score))])


def phase_track(vdd, data, release):
    """Phase error at each buffered REF edge after release, and its limit-cycle average."""
    ref = edges(data, "refb", vdd)
    div = edges(data, "div32", vdd)
    ref = ref[ref > release]
    error = measure.phase_error(ref, div)

    # Average over one limit cycle, measured on the second half of the run
    tail = error[ref > 0.5 * (ref[0] + ref[-1])]
    period = limit_cycle_period(tail)
    averaged = measure.cycle_average(error, period)
    times = ref[period - 1:]

    # Deviation from the steady mean, so a static detector offset is not taken as unlocked
    offset = float(np.mean(averaged[times > times[-1] - HOLD]))
    return {"ref": ref, "error": error, "tail": tail, "period": period,
            "times": times, "averaged": averaged, "offset": offset}


def lock_figures(run, data, release):
    vdd = run["vdd"]
    track = phase_track(vdd, data, release)
    locked, settle, residual = measure.lock_state(track["times"], track["averaged"] - track["offset"],
                                                  TOLERANCE, HOLD)

    # DEC1 holds each REF cycle's decision from the falling edge after it
    period = 1.0 / run["fref"]
    ref = track["ref"]
    instants = ref[(ref > ref[-1] - HOLD) & (ref + 0.75 * period < data["time"][-1])] + 0.75 * period
    up_share = measure.share_high(data["time"], data["dec1"], vdd / 2, instants)
    locked = locked and UP_SHARE[0] <= up_share <= UP_SHARE[1]

    figures = {
        "locked": int(locked),
        "up_share": up_share,
        "settle_ns": (settle - release) * 1e9,
        "residual_ps": residual * 1e12,
        "offset_ps": track["offset"] * 1e12,
        "start_error_ps": float(track["error"][0]) * 1e12,
        "limit_cycle_pp_ps": float(np.ptp(track["tail"])) * 1e12,
        "limit_cycle_refs": track["period"],
    }
    # Power over the locked stretch, or over the last hold window when unlocked
    start = settle if locked else data["time"][-1] - HOLD
    figures["power_mw"] = 1e3 * measure.supply_power(
        data["time"], -data["supply"], vdd, start, data["time"][-1])
    return figures


# ============================================================================
# Main
# ============================================================================

def main():
    try:
        run = settings()
        presets = find_presets(run)
        data, release = run_loop(run, presets)
        figures = lock_figures(run, data, release)
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    figures.update({
        "preset_coarse": presets["coarse"],
        "preset_word": presets["word"],
        "preset_units": presets["units"],
        "f_code0_ghz": presets["f_code0_ghz"],
        "fine_unit_mhz": presets["fine_unit_mhz"],
        "detector_balance_ps": presets["balance"] * 1e12,
        "trimmed_word": presets["trimmed_word"],
        "preset_error_units": presets["preset_error_units"],
        "start_offset_units": abs(presets["start_offset_units"]),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
