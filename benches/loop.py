#!/usr/bin/env python3
# ============================================================================
# loop.py  closed-loop lock bench on the transistor top
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner      # noqa: E402
import loop_model  # noqa: E402
import measure     # noqa: E402


# ============================================================================
# Settings
# ============================================================================

STEP            = 2.5e-12     # 50 steps a cycle at 8 GHz, shared by every deck here
REF_START       = 1e-9        # REF runs from here while the logic is held in reset
SETTLE          = 32e-9       # presets settle before the one word trim
TRIM_CYCLES     = 5           # REF cycles from the trim pause to the phase pause
FREQ_CYCLES     = 40          # tank cycles a held frequency is read over
LOOP_LENGTH     = 360e-9      # whole loop run after release, before the agreement step
LONG_LENGTH     = 480e-9      # the same with --whole at the corners that run two runs in CI
CHECK_CYCLES    = 10          # REF cycles after release that the run started in lock checks
# The model settles from a 20 ps step in 64 to 72 ns at the three corners, and the
# transistors at slow took 90 ns from 27 ps off their settled mean, so the step's
# record holds twice that and the hold
STEP_LENGTH     = 300e-9
PROGRESS_STEP   = 20e-9       # simulated time between progress lines

# Preset run: the oscillator circuit at the fit's band and word, read at PRESET_FIRST,
# moved to the word that the reading asks for, and read again at PRESET_LENGTH. At
# slow the tank moved by under 0.1 units after the first 5 ns of a 4-unit move, while
# the amplitude trim still settled, so each stretch is set by the slow nets' start.
PRESET_FIRST    = 50e-9
PRESET_LENGTH   = 100e-9
UNIT_SPAN       = 2           # least word move, in units, that the unit is measured over
# The preset run starts this far from the fit's word, toward mid range, so that its
# move to the target spans enough units to read the unit at the band
PRESET_SPAN     = 3
RELEASE_LEAD    = 0.2e-9      # least time from the phase pause to the release

# Start off the answer. Kp_hi and osc_prop hold about 0.53 units with the UP share
# inside UP_SHARE, so the floor lies above that, and the aim lies the loop_preset
# allowance (0.5 units of trim error) above the floor. Only the integral path can
# bring such a release in. The first REF edge lands PHASE_STEP from the detector's
# balance. Signs alternate between corners as (phase, frequency).
RELEASE_UNITS   = 1.1
LEAST_OFFSET    = 0.6
PHASE_STEP      = 20e-12
PHASE_ACCURACY  = 2e-12
START_SIGNS     = {"tt": (1, -1), "slow": (-1, 1), "fast": (1, 1)}

# The whole loop settles in about 100 to 190 ns from 0.5 to 1.5 units on the model,
# so its record of twice that plus the hold, with the presets, takes over 30
# CPU-minutes a corner at 0.22 simulated ns a CPU-second. At the other corners the
# two runs stand in for it: the model's settling run fitted at the corner, and
# CHECK_CYCLES REF cycles on transistors started in lock. --whole runs the whole
# loop at any corner.
WHOLE_CORNERS   = ("tt",)

# Lock holds when the phase error, averaged over one limit cycle, stays within
# TOLERANCE of its final mean for HOLD, drifts less than TOLERANCE over the hold by
# its fitted slope, sits within BALANCE_BOUND of the detector's balance, shows
# no slip, and both decisions each take at least a quarter of the REF cycles.
# The record after release must be at least twice the settling plus the hold.
TOLERANCE       = 4e-12
HOLD            = 80e-9
BALANCE_BOUND   = 10e-12
UP_SHARE        = (0.25, 0.75)
# The integral word must take back at least this share of the release offset. Ki_hi
# takes back about 1/e of it in 36 REF cycles, so over a hold that starts soon after
# release the share is well under one, and a dead path reads zero.
INTEGRAL_SHARE  = 0.15

# Detector sweep: the divider edge steps through these offsets from the REF edge, one
# offset a REF cycle, after two cycles for the latch to start
SWEEP_OFFSETS   = np.arange(-70e-12, 116e-12, 6e-12)
SWEEP_LEAD      = 2
FRAC_BITS       = 10
INT_MAX         = 30
FINE_UNITS      = 31
THERM_UNITS     = 30
COARSE_BITS     = 6

KIT      = corner.KIT
COSIM    = ROOT / "build" / "cosim" / "pistil_cosim.so"
STDCELLS = corner.STDCELLS
TOP      = ROOT / "spice" / "pistil_analog.spice"
LEVELS   = sorted((ROOT / "spice").glob("*.spice"))

# The top takes its bank codes active low, because each bank input is driven
# through one kit inverter.
PORTS = (["VDD", "VSS", "EN", "REF", "RST_B"]
         + [f"BN{bit}" for bit in range(COARSE_BITS)]
         + [f"TN{unit}" for unit in range(THERM_UNITS)]
         + ["DTH0", "DTH1", "CLK_LOG", "DEC0", "DEC1", "CKP", "CKN", "DIV32", "REFB", "GATE", "DIV64"])

PROBES = ["vreg", "vk", "xosc.xcore.tx"]
CORE_HELD = ["tx"]
# A 10 Gohm shunt on every node lets the operating point solve with the start values.
# Without it gmin and source stepping failed on the buffer's tail node at fast, and
# the transient fallback drops every .ic. It draws under 0.1 nA from any node.
SHUNT = 1e10
RESISTORS = ("rppd", "rhigh", "rsil")

CORNERS  = corner.CORNERS
SPICEINIT = corner.SPICEINIT

# ngspice writes these when a run goes wrong in a way that its exit code can miss.
# Its transient operating point is the fallback after gmin and source stepping
# fail, and it drops every .ic, so a preset start would silently be lost.
LOG_ERRORS = re.compile(r"(?im)^.*(\berror\b|simulation\(s\) aborted|timestep too small|"
                        r"transient op started).*$")


class BenchError(Exception):
    pass


# ============================================================================
# Setup
# ============================================================================

def settings(argv=None, environ=None):
    """Run settings from signoff's environment, or from --corner outside signoff.

    Under signoff the transistor top is the only top, whatever else the
    environment holds.
    """
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="run outside signoff with a header written from the kit")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--model", action="store_true",
                        help="stop after the oscillator fit and the model's runs (bench model)")
    parser.add_argument("--whole", action="store_true",
                        help="run the whole transistor loop at any corner (make lock-corners)")
    args = parser.parse_args(argv)

    try:
        if args.corner:
            run = corner.write_files(args.corner, args.dir or ROOT / "build" / "loop" / args.corner)
        else:
            run = corner.from_environment(["corner", "vdd", "fref", "dir", "header", "netlist"], environ)
    except corner.CornerError as error:
        raise BenchError(str(error)) from None

    run["slow_nodes"] = slow_nodes(run)
    if run["corner"] not in START_SIGNS:
        raise BenchError(f"no start signs for corner {run['corner']!r}")
    run["phase_sign"], run["frequency_sign"] = START_SIGNS[run["corner"]]
    run["model_only"] = args.model
    run["whole"] = args.whole or run["corner"] in WHOLE_CORNERS
    for needed in (TOP, COSIM, loop_model.OSDI, loop_model.MODEL_LOGIC, run["header"], run["netlist"]):
        if not Path(needed).is_file():
            raise BenchError(f"missing {needed}")
    check_fresh()
    corner.write_spiceinit(run["dir"])
    return run


def check_fresh():
    """Fail where a cosim library is older than the logic it was built from.

    A local run otherwise takes whatever library an earlier build left, as a
    model relock once did from logic three fixes old.
    """
    for library, sources in library_sources().items():
        newest = max(source.stat().st_mtime for source in sources)
        if library.stat().st_mtime < newest:
            raise BenchError(f"{library} is older than the logic sources (make cosim model)")


def library_sources():
    """Each cosim library with the sources that the Makefile builds it from."""
    rtl = ROOT / "rtl"
    cosim = [rtl / "loop_filter.sv", rtl / "sdm1.sv", rtl / "pistil_cosim.sv"]
    model = [source for source in rtl.glob("*.sv") if source.name != "pistil_cosim.sv"]
    return {COSIM: cosim, loop_model.MODEL_LOGIC: model + list((ROOT / "model").glob("*.sv"))}


def includes(run, top=True):
    lines = [f".include {run['header']}", f".include {run['netlist']}"]
    for level in LEVELS:
        if top or level != TOP:
            lines.append(f".include {level}")
    return "\n".join(lines)


def top_instance(subckt):
    nodes = " ".join(port.lower() if port != "VSS" else "0" for port in PORTS)
    return f"XTOP {nodes} tankp tankn {subckt}"


def top_copy(name):
    """The analog top under another name, with the tank brought out as two more ports."""
    text = TOP.read_text()
    match = re.search(r"(?ims)^\.subckt\s+pistil_analog\b(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"{TOP} holds no pistil_analog subcircuit")
    lines = re.sub(r"\n\+", " ", match.group(1)).splitlines()
    ports, body = lines[0], lines[1:]
    kept = [line for line in body if line.split() and not line.lstrip().startswith("*")]
    if not any(line.split()[0].lower() == "xosc" for line in kept):
        raise BenchError(f"{TOP} has no xosc instance")
    return "\n".join([f".subckt {name} {ports.strip()} OUTP OUTN", *kept, f".ends {name}"])


def tank_kick():
    """A 600 fC differential charge on the tank a little after the start.

    The tank starts near its swing, because the tail gates start from the preset
    run at their class-C bias and a smaller kick decays for 20 ns before the
    pull-up on VK restarts the tank. An initial condition across the tank would
    set a DC current of about 180 mA in the coil's 1.1 ohm halves at the
    operating point, and that current rings the tank far past its swing.
    """
    return "IKICK tankp tankn PULSE(0 12m 100p 10p 10p 50p 1)"


def internal_nodes(netlist, cell):
    """Nets inside one subcircuit of a netlist file that are not its ports."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"{netlist} holds no {cell} subcircuit")
    ports = {port.lower() for port in match.group(1).split() if "=" not in port}
    nets = set()
    for line in match.group(2).splitlines():
        fields = [field.lower() for field in line.split() if "=" not in field]
        if not fields or fields[0][0] in "*.":
            continue
        kind = fields[0][0]
        # A net between kit resistors alone holds no charge, and an .ic on it
        # stops ngspice with "out of memory", so only nets that touch another
        # device are taken.
        if kind == "x" and fields[-1] not in RESISTORS:
            nets.update(fields[1:-1])
        elif kind in "cl":
            nets.update(fields[1:3])
    return sorted(net for net in nets if net not in ports | {"0"})


def slow_nodes(run):
    """Nets of the bias, the regulator and the amplitude trim, named from the top.

    These hold the long time constants (the reference filter, the regulator's
    capacitors and the trim's integrator), so the loop run takes them from the
    preset run rather than waiting tens of nanoseconds for them to settle.
    """
    netlist = ROOT / "build" / "netlist"
    nodes = [f"xbias.{net}" for net in internal_nodes(netlist / "bias_beta.spice", "bias_beta")]
    nodes += [f"xldo.{net}" for net in internal_nodes(netlist / "ldo.spice", "ldo")]
    # Of the core only the trim's integrator is taken. The tail gates and the
    # detector's holds follow the tank within nanoseconds, and an .ic on them left
    # the operating point unsolvable at slow and fast, where ngspice then fell back
    # to a transient operating point that drops every .ic.
    nodes += [f"xosc.xcore.{net}" for net in CORE_HELD]
    return nodes + ["vref", "vreg", "vk"]


def xspice_parts(vdd):
    """A copy of the loop's logic with its bridges, driving nothing.

    The XSPICE parts force trtol to 1, so every deck that serves the loop run
    carries them and takes its time steps as the loop run does.
    """
    control = " ".join(["clk_x", "rst_x"] + ["rst_x"] * 24)
    bank = " ".join(f"bank{bit}_x" for bit in reversed(range(32)))
    analog = " ".join(f"bank{bit}_a" for bit in reversed(range(32)))
    return [
        "VXLOW xlow 0 0",
        "AXIN [xlow xlow] [clk_x rst_x] xspice_adc",
        f"AXLOGIC [{control}] [{bank}] xspice_logic",
        f"AXOUT [{bank}] [{analog}] xspice_dac",
        *[f"RX{bit} bank{bit}_a 0 1meg" for bit in range(32)],
        *bridge_models(vdd, "xspice"),
    ]


def bridge_models(vdd, prefix):
    return [
        f".model {prefix}_logic d_cosim simulation=\"{COSIM}\" delay=100p",
        f".model {prefix}_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        "rise_delay=1p fall_delay=1p",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={vdd:g} t_rise=20p t_fall=20p",
    ]


def serialiser_load(vdd):
    """Clock pair of the serialiser's input latch and its wire, on a supply of its own."""
    return [
        f"VSER vser 0 {vdd}",
        "XSERP vser ckp sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "XSERN vser ckn sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "ISER sertail 0 1m",
        "CWIREP ckp 0 40f",
        "CWIREN ckn 0 40f",
    ]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log_errors(text):
    """Lines of an ngspice log that report an error."""
    return [match.group(0).strip() for match in LOG_ERRORS.finditer(text)]


def simulate(run, name, deck, outputs, progress=None):
    """Run one deck in batch mode, echoing its progress lines while it runs."""
    path = run["dir"] / f"{name}.spice"
    path.write_text(deck)
    log = run["dir"] / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=run["dir"],
                                   stdout=handle, stderr=subprocess.STDOUT)
        shown = 0
        while process.poll() is None:
            time.sleep(5)
            if progress:
                found = re.findall(progress, log.read_text(errors="replace"))
                for line in found[shown:]:
                    print(f"{name}: {line} ({time.monotonic() - started:.0f} s)",
                          file=sys.stderr, flush=True)
                shown = len(found)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if process.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {process.returncode}"
        raise BenchError(f"ngspice failed on {name}: {first} (see {log})")
    for output in outputs:
        if not (run["dir"] / output).is_file() or (run["dir"] / output).stat().st_size == 0:
            raise BenchError(f"{name} wrote no {output} (see {log})")
    print(f"{name}: done in {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)


# ============================================================================
# Stage a: oscillator presets
# ============================================================================

def find_presets(run, fit):
    """Coarse code from the fit, then the word, fine unit and start voltages from the preset run."""
    target = 32 * run["fref"]
    presets = loop_model.presets_for(fit, run["fref"])
    presets["fit_units"] = presets["units"]
    presets["preset_start"] = preset_start_word(presets["units"])
    presets["fit_unit_mhz"] = loop_model.unit_hz(fit, target)[0] / 1e6
    presets["f_code0_ghz"] = loop_model.fit_frequency(fit, 0, 0) / 1e9
    codes = {state[0]: state[1] for state in loop_model.fit_states()}
    nearest = min(fit["nodes"], key=lambda name: abs(codes[name] - presets["coarse"]))

    simulate(run, "preset", preset_deck(run, presets, fit["nodes"][nearest]), [],
             progress=r"preset read \S+")
    log = (run["dir"] / "preset.log").read_text(errors="replace")
    presets.update(preset_word(presets, printed(log, "first"), printed(log, "second"),
                               printed(log, "moved"), target))
    run["bias"] = {node: printed(log, f"node{index}") for index, node in enumerate(run["slow_nodes"])}

    sweep = measure.read_wrdata(run["dir"] / "detector_wave.txt", ["refb", "div", "up"])
    presets["balance"] = detector_balance(run, sweep)
    return presets


def preset_start_word(units):
    """The preset run's first word, PRESET_SPAN units from the fit's toward mid range."""
    word = int(round(units))
    return word + PRESET_SPAN if word <= INT_MAX // 2 else word - PRESET_SPAN


def preset_word(presets, first, second, moved, target):
    """Word and fine unit from the preset run's two readings, by a secant.

    The fit's unit is the mean over all 31 units at code 0, away from the band.
    The two readings here are each settled at the band, so where the word moved
    at least UNIT_SPAN units between them their slope is the unit.
    """
    start = presets["preset_start"]
    unit = presets["fit_unit_mhz"] * 1e6
    if abs(moved - start) >= UNIT_SPAN:
        unit = (second - first) / (moved - start)
    if not unit > 0:
        raise BenchError(f"the preset run's word moved from {start} to {moved:g} units and the "
                         f"tank from {first:.6e} to {second:.6e} Hz, so no fine unit follows")
    units = moved + (target - second) / unit
    if not 0 <= units <= INT_MAX + 0.99:
        raise BenchError(f"the preset run puts 32 x f_ref at {units:.2f} units, outside the fine range")
    return {"units": units, "word": int(round(units)) << FRAC_BITS, "fine_unit_mhz": unit / 1e6,
            "preset_first_hz": first, "preset_second_hz": second, "preset_moved_units": moved}


def preset_deck(run, presets, start_nodes):
    """The fit's oscillator circuit held at the band and moved once in word.

    The slow nets start from the fit state nearest the band and end as the
    loop run's start. The XSPICE parts keep the steps of the loop run.
    """
    vdd = run["vdd"]
    target = 32 * run["fref"]
    start = presets["preset_start"]
    unit = presets["fit_unit_mhz"] * 1e6
    sources = [f"VB{bit} b{bit} 0 {vdd * ((presets['coarse'] >> bit) & 1):g}" for bit in range(COARSE_BITS)]
    sources += [f"VD{unit_index} d{unit_index} 0 {vdd * int(unit_index < start):g}"
                for unit_index in range(FINE_UNITS)]
    sources.append("VP p 0 0")
    window = 1.25e-9
    nodes = run["slow_nodes"]
    move = [
        *held_frequency("first", PRESET_FIRST, target),
        f"let moved = floor({start} + (({target:.9e} - first) / {unit:.6e}) + 0.5)",
        "if moved < 0",
        "let moved = 0",
        "end",
        f"if moved > {INT_MAX}",
        f"let moved = {INT_MAX}",
        "end",
        "print moved",
        "echo preset read first",
    ]
    for index in range(FINE_UNITS):
        move += [f"let level = {vdd:g} * ({index} lt moved)", f"alter vd{index} dc = $&level"]
    averages = [f"meas tran node{index} avg v({node}) from={PRESET_LENGTH - window:.6e} "
                f"to={PRESET_LENGTH:.6e}" for index, node in enumerate(nodes)]
    return "\n".join([
        "* pistil preset run at the loop's band",
        f".include {run['header']}",
        f".include {run['netlist']}",
        *[f".include {level}" for level in LEVELS if level != TOP],
        "",
        f".option {loop_model.DECK_OPTIONS} rshunt={SHUNT:g}",
        *loop_model.oscillator_circuit(run),
        *sources,
        *xspice_parts(vdd),
        ".ic " + " ".join(f"v({node})={value:g}" for node, value in start_nodes.items()),
        "",
        ".control",
        "set wr_vecnames=0",
        "save v(ckp) v(ckn) " + " ".join(f"v({node})" for node in nodes),
        f"stop when time > {PRESET_FIRST:.6e}",
        f"tran {STEP:g} {PRESET_LENGTH:.6e} 0 {STEP:g}",
        *move,
        "delete all",
        "resume",
        *held_frequency("second", PRESET_LENGTH, target),
        "echo preset read second",
        *averages,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def oscillator_fit(run):
    """The model's oscillator fit, with the loop run's XSPICE parts and slow nets."""
    return loop_model.fit_oscillator(run, extra=xspice_parts(run["vdd"]), saved=run["slow_nodes"])


# ============================================================================
# Stage a2: detector balance
# ============================================================================

def detector_deck(run):
    """The detector alone, with the divider edge stepped past REF one cycle at a time.

    DIV and DIVB come from a TSPC halver like the last stage of the divider, with
    the window gate and the div64 stage as its load. Its clock has two rising edges a REF cycle, and QB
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
        f".option {loop_model.DECK_OPTIONS}",
        f"VDD vdd 0 {vdd}",
        f"VRST rst_b 0 {vdd}",
        f"VREFS ref_source 0 PULSE(0 {vdd} {REF_START:g} 50p 50p {high:g} {period:.9e})",
        "RREF ref_source ref 50",
        "XBBPD ref div divb rst_b up clk_log dec0 dec1 refb vdd 0 bbpd",
        "VSTEP step 0 PWL(" + " ".join(points) + ")",
        "XCKB stepb step vdd 0 sg13g2_inv_1",
        "XCK ck stepb vdd 0 sg13g2_inv_1",
        "XLAST ck div divb vdd 0 div_tspc2",
        "XGATE gated div vdd vdd 0 sg13g2_and2_1",
        "XLOAD gated div64 div64b vdd 0 div_tspc2",
        f".ic v(divb)={vdd:g}",
        *xspice_parts(vdd),
        ".save v(refb) v(div) v(up)",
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
    kept, offsets, unpaired = measure.pair_edges(ref, edges(data, "div", vdd), period,
                                                 data["time"][0], data["time"][-1])
    if unpaired or kept.size != ref.size or np.any(np.abs(offsets) > period / 4):
        raise BenchError("the detector sweep's divider edge is not beside the REF edge")
    # UP is read three quarters into each cycle, long after the latch has decided
    up = np.interp(ref + 0.75 * period, data["time"], data["up"]) > vdd / 2
    try:
        return measure.balance_point(offsets, up.astype(float))
    except ValueError as error:
        raise BenchError(f"detector sweep: {error}") from None


# ============================================================================
# Stage b: loop run
# ============================================================================

def schedule(run, length=LOOP_LENGTH):
    """Trim pause and phase pause, each in a low half of REF, and the run's end."""
    period = 1.0 / run["fref"]
    cycles = int(np.ceil((SETTLE - REF_START) / period))
    trim = REF_START + (cycles + 0.75) * period
    phase = trim + TRIM_CYCLES * period
    return trim, phase, phase + RELEASE_LEAD + 3 * period + length


def held_frequency(name, pause, target):
    """Control lines that read the tank frequency over FREQ_CYCLES before pause."""
    window = FREQ_CYCLES / target + 0.5e-9
    return [
        f"meas tran {name}first when v(ckp)=v(ckn) rise=1 td={pause - window:.6e}",
        f"meas tran {name}last when v(ckp)=v(ckn) rise={FREQ_CYCLES + 1} td={pause - window:.6e}",
        f"let {name} = {FREQ_CYCLES} / ({name}last - {name}first)",
        f"print {name}",
    ]


def loop_deck(run, presets, length=LOOP_LENGTH, release_units=RELEASE_UNITS, tank=False, step_length=0.0):
    """The transistor loop from presets, released off, with a REF step after length when step_length."""
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    high = period / 2 - 50e-12
    trim, phase, step_mark = schedule(run, length)
    stop = schedule(run, length + step_length)[2]
    coarse, word = presets["coarse"], presets["word"]
    lead = presets["balance"] + run["phase_sign"] * PHASE_STEP
    word_bits = FRAC_BITS + 5
    target = 32 * run["fref"]
    unit = presets["fine_unit_mhz"] * 1e6
    scale = 1 << FRAC_BITS

    # Logic input vector, top bit first. Bit 20 (the low-gear start) and bits 19
    # to 15 are held low. The word's bits come from sources that the trim can alter.
    control = (["clk_d", "rst_n_d", "dec1_d", "dec0_d", "one_d"] + ["zero_d"] * COARSE_BITS
               + [f"word{bit}_d" for bit in reversed(range(word_bits))])
    word_sources = [f"VWORD{bit} word{bit} 0 {vdd * ((word >> bit) & 1):g}" for bit in range(word_bits)]
    coarse_sources = [f"VBN{bit} bn{bit} 0 {0 if (coarse >> bit) & 1 else vdd:g}"
                      for bit in range(COARSE_BITS)]

    # The trim reads the frequency with the logic holding the preset's integer
    # part, takes the word that would put the tank on target, and loads the word
    # release_units off it toward the corner's frequency sign. A short reset pulse
    # loads it. The phase pause reads the frequency again as the release offset,
    # with the word's integer part on the bank while the logic is held in reset.
    reset_points = f"0 {vdd} 10p {vdd} 20p 0"
    pulse = [trim + 0.1e-9, trim + 0.15e-9, trim + 0.5e-9, trim + 0.55e-9]
    reset_points += (f" {pulse[0]:.6e} 0 {pulse[1]:.6e} {vdd}"
                     f" {pulse[2]:.6e} {vdd} {pulse[3]:.6e} 0")
    trim_control = [
        *held_frequency("preset", trim, target),
        f"let trimmed = {word >> FRAC_BITS} - (preset - {target:.9e}) / {unit:.6e}",
        f"let word = floor((trimmed + {run['frequency_sign'] * release_units:g}) * {scale} + 0.5)",
        "if word < 0",
        "let word = 0",
        "end",
        f"if word > {(INT_MAX + 1) * scale - 1}",
        f"let word = {(INT_MAX + 1) * scale - 1}",
        "end",
        "print trimmed",
        "print word",
    ]
    for bit in range(word_bits):
        trim_control += [f"let level = {vdd:g} * (floor(word / {1 << bit}) - 2 * floor(word / {2 << bit}))",
                         f"alter vword{bit} dc = $&level"]
    trim_control += [
        f"alter @vrst[pwl] = [ {reset_points} 1 0 ]",
        "delete all",
        f"stop when time > {phase:.6e}",
        "resume",
    ]

    # The agreement step moves REF by the phase step in a low half of REF, so the
    # error steps by it at the next edge
    step = [
        f"let tstep = delay + (ceil(({step_mark:.6e} - delay) / {period:.9e}) + 0.75) * {period:.9e}",
        "delete all",
        "stop when time > $&tstep",
        "resume",
        f"let delay = delay - {run['phase_sign'] * PHASE_STEP:.6e}",
        f"alter @vrefs[pulse] = [ 0 {vdd} $&delay 50p 50p {high:g} {period:.9e} ]",
        "print tstep",
    ]

    # Progress stops after release, PROGRESS_STEP apart
    progress = []
    marks = list(np.arange(phase + PROGRESS_STEP, stop, PROGRESS_STEP))
    if step_length:
        marks = sorted(marks + [step_mark])
    for mark in marks:
        progress += ["delete all", f"stop when time > {mark:.6e}", "resume"]
        if step_length and mark == step_mark:
            progress += step
        else:
            progress += [f"echo progress {mark * 1e9:.0f} ns of {stop * 1e9:.0f} ns"]
    progress += ["delete all", "resume"]

    # Thermometer units on, from the active-low drives, plus the dither unit
    units = " + ".join([f"(v(tn{unit}) lt {vdd / 2:g})" for unit in range(THERM_UNITS)]
                       + [f"(v(xtop.d30) gt {vdd / 2:g})"])
    saved = (["v(div32)", "v(refb)", "v(ref_source)", "i(vdd)", "v(ckp)", "v(ckn)", "v(dec0)",
              "v(dec1)", "v(clk_log)", "v(xtop.d30)"]
             + [f"v(tn{unit})" for unit in range(THERM_UNITS)]
             + [f"v(xtop.{node})" for node in PROBES])

    return "\n".join([
        "* pistil closed loop from presets",
        includes(run),
        top_copy("pistil_loop"),
        "",
        # KLU takes about 15 % off this deck's run time, and no noise analysis runs here
        f".option {loop_model.DECK_OPTIONS} rshunt={SHUNT:g}",
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        f"VHI hi 0 {vdd}",
        f"VREFS ref_source 0 PULSE(0 {vdd} {REF_START:g} 50p 50p {high:g} {period:g})",
        "RREF ref_source ref 50",
        # The first 10 ps with rst_n high give the logic a falling reset edge, so the
        # presets load at once rather than at the first clk_log edge.
        f"VRST rst_b 0 PWL(0 {vdd} 10p {vdd} 20p 0 1 0)",
        # the band-search window stays open, so div64 loads div32 as in a count
        f"VGATE gate 0 {vdd}",
        *word_sources,
        *coarse_sources,
        top_instance("pistil_loop"),
        tank_kick(),
        *serialiser_load(vdd),
        initial_conditions(run),
        "",
        *logic_block(vdd, control, word_bits),
        ".save " + " ".join(saved),
        "",
        # The run pauses three times in a low half of REF. At the first pause the word
        # is trimmed. At the second REF is moved so that its buffered edge lands at the
        # detector's balance plus the signed phase step at the next div32 edge, from
        # the div32 period held there. At the third that edge is read back and the
        # next one placed, and the reset is released a quarter cycle before it. REF
        # stays low across each move, so no runt pulse reaches the detector.
        ".control",
        "set wr_vecnames=0",
        f"stop when time > {trim:.6e}",
        f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
        *trim_control,
        *held_frequency("held", phase, target),
        *ref_placement(vdd, period, phase, lead, "held", reset_points),
        *progress,
        f"let units = {units}",
        "wrdata loop_wave.txt v(div32) v(refb) i(vdd) v(dec0) v(dec1) v(clk_log) units"
        + "".join(f" v(xtop.{node})" for node in PROBES) + (" v(ckp) v(ckn)" if tank else ""),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def logic_block(vdd, control, word_bits):
    """The loop logic in d_cosim with its bridges, driving the bank inputs of the top."""
    word_nodes = " ".join(f"word{bit}" for bit in range(word_bits))
    word_digital = " ".join(f"word{bit}_d" for bit in range(word_bits))
    bank_digital = ["dth1_d", "dth0_d"] + [f"t{unit}_d" for unit in reversed(range(THERM_UNITS))]
    bank_analog = ["dth1", "dth0"] + [f"tn{unit}" for unit in reversed(range(THERM_UNITS))]
    bank_driven = [name if name.startswith("dth") else "~" + name for name in bank_digital]
    return [
        "* logic",
        "ACONST [hi 0] [one_d zero_d] logic_adc",
        "AIN [clk_log rst_b dec1 dec0] [clk_d rst_n_d dec1_d dec0_d] logic_adc",
        f"AWORD [{word_nodes}] [{word_digital}] logic_adc",
        f"ALOGIC [{' '.join(control)}]",
        f"+ [{' '.join(bank_digital)}] logic_logic",
        f"AOUT [{' '.join(bank_driven)}] [{' '.join(bank_analog)}] logic_dac",
        *bridge_models(vdd, "logic"),
    ]


def ref_placement(vdd, period, phase, lead, held, reset_points):
    """Control lines that place REF's edge lead before a div32 edge and release the reset.

    held names the tank frequency read at the phase pause. The detector's
    kickback moves the div32 edge that a REF edge lands on, so the first
    placement is read back and the next edge placed from it.
    """
    high = period / 2 - 50e-12
    reads = [
        f"meas tran tdiv when v(div32)={vdd / 2:g} rise=last",
        f"meas tran trefb when v(refb)={vdd / 2:g} rise=last",
        f"meas tran tsource when v(ref_source)={vdd / 2:g} rise=last",
        "let lag = trefb - tsource",
    ]
    return [
        *reads,
        f"let divperiod = 32 / {held}",
        # first placement, with the logic still in reset
        f"let cycles = ceil(({phase + RELEASE_LEAD + 25e-12:.6e} + lag + {lead:.6e} - tdiv) / divperiod)",
        f"let first = tdiv + cycles * divperiod - {lead:.6e}",
        "let delay = first - lag - 25e-12",
        f"alter @vrefs[pulse] = [ 0 {vdd} $&delay 50p 50p {high:g} {period:.9e} ]",
        f"let check = first + {period / 2 + RELEASE_LEAD:.6e}",
        "delete all",
        "stop when time > $&check",
        "resume",
        *reads,
        f"let delay = tdiv + divperiod - {lead:.6e} - lag - 25e-12",
        f"let release = delay + lag + 25e-12 - {period / 4:.9e}",
        "let released = release + 50e-12",
        f"alter @vrefs[pulse] = [ 0 {vdd} $&delay 50p 50p {high:g} {period:.9e} ]",
        f"alter @vrst[pwl] = [ {reset_points} $&release 0 $&released {vdd} ]",
        "print release",
    ]


def initial_conditions(run):
    """Slow nets at the values that the preset run's nearest state held."""
    values = dict(run.get("bias", {}))
    if not values:
        return ""
    return ".ic " + " ".join(f"v(xtop.{node})={value:g}" for node, value in values.items())


WAVES = ["div32", "refb", "supply", "dec0", "dec1", "clk_log", "units"] + PROBES
TANK_WAVES = WAVES + ["ckp", "ckn"]


def read_waves(folder, names=WAVES):
    return measure.read_wrdata(Path(folder) / "loop_wave.txt", names)


def edges(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def printed(log, name):
    """The single value that the control script printed under name."""
    if re.search(r"(?i)meas\S*\s.*failed|error: measure|measurement .* failed", log):
        raise BenchError("a measure of the loop run failed")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"the loop run printed {len(found)} values of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the loop run printed {name} = {found[0]!r}") from None


def read_release(path):
    """Release time that the loop run printed once it had moved REF into phase."""
    return printed(Path(path).read_text(errors="replace"), "release")


def run_loop(run, presets, length=LOOP_LENGTH, release_units=RELEASE_UNITS, tank=False, step_length=0.0):
    before = cpu_seconds()
    deck = loop_deck(run, presets, length, release_units, tank, step_length)
    simulate(run, "loop", deck, ["loop_wave.txt"], progress=r"progress \d+ ns of \d+ ns")
    cpu = cpu_seconds() - before
    log = (run["dir"] / "loop.log").read_text(errors="replace")
    release = printed(log, "release")
    _, phase, stop = schedule(run, length + step_length)
    if not RELEASE_LEAD * 0.99 < release - phase < RELEASE_LEAD + 3 / run["fref"]:
        raise BenchError(f"release at {release:g} s does not follow the pause at {phase:g} s")
    data = read_waves(run["dir"], TANK_WAVES if tank else WAVES)

    target = 32 * run["fref"]
    scale = 1 << FRAC_BITS
    preset_fraction = (presets["word"] % scale) / scale
    word = printed(log, "word")
    unit = loop_unit(printed(log, "preset"), printed(log, "held"), presets["word"] // scale, int(word) // scale,
                     presets["fine_unit_mhz"] * 1e6)
    presets["loop_unit_mhz"] = unit / 1e6
    # How far the presets missed, before the trim, and how far the trimmed word's
    # frequency lands from its aim, which is start_offset_units. While the logic
    # is held in reset the bank carries the word's integer part alone, and the
    # fraction is added to both readings.
    presets["preset_error_units"] = (printed(log, "preset") - target) / unit + preset_fraction
    presets["trimmed_units"] = printed(log, "trimmed")
    presets["start_units"] = word / scale
    presets["release_offset_units"] = (printed(log, "held") - target) / unit + (word % scale) / scale
    presets["deck_speed_ns_per_cpu_s"] = stop * 1e9 / cpu if cpu > 0 else float("nan")
    presets["loop_cpu_s"] = cpu
    return data, release


def loop_unit(first_hz, second_hz, first_units, second_units, fallback):
    """The fine unit from the loop run's own two held readings, where their words differ.

    At tt the preset run's secant read 3.3 MHz against the 2.39 MHz that the loop
    deck showed between the same words, so the loop deck's own readings set the
    unit that the release offset and the model's agreement run are taken in.
    """
    if first_units == second_units:
        return fallback
    unit = (first_hz - second_hz) / (first_units - second_units)
    if not unit > 0:
        raise BenchError(f"the loop run read {first_hz:.6e} Hz at {first_units} units and {second_hz:.6e} Hz "
                         f"at {second_units} units, so no fine unit follows")
    return unit


def check_release_offset(offset, sign):
    """The release offset must be at least LEAST_OFFSET units, with the corner's sign."""
    if offset * sign < LEAST_OFFSET:
        raise BenchError(f"the loop was released {offset:+.2f} fine units off, not at least "
                         f"{LEAST_OFFSET} units with sign {sign:+d}")


# ============================================================================
# Stage c: lock measurement
# ============================================================================

def limit_cycle_period(error, shortest=2, longest=32):
    """Shortest lag whose autocorrelation is within a tenth of the strongest, in REF cycles.

    Every multiple of the limit cycle scores about as high as the cycle itself, so
    the shortest of the near-equal peaks is taken.
    """
    longest = min(longest, error.size // 2)
    centred = error - error.mean()
    if longest < shortest or not np.any(centred):
        raise BenchError("too few or constant phase errors for the limit-cycle period")
    lags = np.arange(shortest, longest + 1)
    score = np.array([np.dot(centred[:-lag], centred[lag:]) / (centred.size - lag) for lag in lags])
    return int(lags[np.nonzero(score >= 0.9 * score.max())[0][0]])


def phase_track(vdd, period, data, release):
    """Phase error at each buffered REF edge after release, and its limit-cycle average."""
    ref = edges(data, "refb", vdd)
    ref = ref[ref > release]
    if ref.size < 8:
        raise BenchError(f"only {ref.size} REF edges after release")
    ref, error, unpaired = measure.pair_edges(ref, edges(data, "div32", vdd), period,
                                              release, data["time"][-1])
    return score_track(ref, error, unpaired + measure.slips(error, period))


def score_track(ref, error, slips=0, cycle=None):
    """Limit-cycle average of a phase-error record, for the transistor and model runs alike.

    cycle, when given, is the averaging span in REF cycles in place of the record's own.
    """
    if ref.size < 8:
        raise BenchError(f"only {ref.size} REF edges after release have a div32 edge beside them")

    # Average over one limit cycle, measured on the second half of the run
    tail = error[ref > 0.5 * (ref[0] + ref[-1])]
    cycle = cycle or limit_cycle_period(tail)
    averaged = measure.cycle_average(error, cycle)
    times = ref[cycle - 1:]

    # Deviation from the steady mean, so a static detector offset is not taken as unlocked
    offset = float(np.mean(averaged[times > times[-1] - HOLD]))
    return {"ref": ref, "error": error, "tail": tail, "period": cycle, "times": times,
            "averaged": averaged, "offset": offset, "slips": slips}


def settling(track, release):
    """Settling time after release by the lock tolerance, or nan where it never held."""
    locked, settle, _ = measure.lock_state(track["times"], track["averaged"] - track["offset"],
                                           TOLERANCE, HOLD)
    return (settle - release) if locked else float("nan")


def integral_levels(data, vdd, period, release):
    """Integral word in units at each clk_log cycle after release.

    The bank carries the integral word's integer part, the dither unit for its
    fraction and Kp_hi, one unit up or down where both decisions of the pair
    agree, so that unit is taken off by the pair read at the same edge. The
    dither unit's share over the cycle stands for the word's fraction.
    """
    clock = edges(data, "clk_log", vdd)
    clock = clock[(clock > release) & (clock + 2 * period < data["time"][-1])]
    if clock.size < 4:
        raise BenchError("too few clk_log edges after release for the integral word")
    newer = np.interp(clock - 50e-12, data["time"], data["dec1"]) > vdd / 2
    older = np.interp(clock - 50e-12, data["time"], data["dec0"]) > vdd / 2
    # The thermometer settles well inside the first half of the cycle, and the
    # dither unit takes each of its values for one REF period
    count = (np.interp(clock + 0.5 * period, data["time"], data["units"])
             + np.interp(clock + 1.5 * period, data["time"], data["units"])) / 2
    proportional = np.where(newer & older, 1.0, np.where(~newer & ~older, -1.0, 0.0))
    return clock, count - proportional


def lock_checks(vdd, period, track, data, release, balance, start_units, release_offset_units):
    """The bench's lock definition on one record, transistor or model.

    data holds time, dec1, dec0, clk_log and units on one time axis. Returns the
    checks by name, the figures and the settling instant (s).
    """
    locked, settle, residual = measure.lock_state(track["times"], track["averaged"] - track["offset"],
                                                  TOLERANCE, HOLD)
    end = data["time"][-1]
    hold = track["times"] > track["times"][-1] - HOLD

    # DEC1 holds each REF cycle's decision from the falling edge after it
    ref = track["ref"]
    instants = ref[(ref > ref[-1] - HOLD) & (ref + 0.75 * period < end)] + 0.75 * period
    up_share = measure.share_high(data["time"], data["dec1"], vdd / 2, instants)
    drift = measure.drift_slope(track["times"][hold], track["averaged"][hold]) * HOLD
    balance_offset = track["offset"] - balance
    record = end - release

    # Integral path: the word must take back the release offset
    clock, level = integral_levels(data, vdd, period, release)
    late = clock > end - HOLD
    held = float(np.mean(level[late])) if np.any(late) else float("nan")
    integral_move = (held - start_units) / -release_offset_units

    checks = {
        "settled and held":       locked,
        "decisions mixed":        UP_SHARE[0] <= up_share <= UP_SHARE[1],
        "no slip":                track["slips"] == 0,
        "drift within tolerance": abs(drift) <= TOLERANCE,
        "near the balance":       abs(balance_offset) <= BALANCE_BOUND,
        "record long enough":     locked and record >= 2 * (settle - release) + HOLD,
        "integral path acted":    np.isfinite(integral_move) and integral_move >= INTEGRAL_SHARE,
    }
    figures = {
        "locked": int(all(checks.values())),
        "up_share": up_share,
        "settle_ns": (settle - release) * 1e9,
        "residual_ps": residual * 1e12,
        "hold_drift_ps": drift * 1e12,
        "balance_offset_ps": balance_offset * 1e12,
        "slips": track["slips"],
        "integral_move": integral_move,
        "record_ns": record * 1e9,
        "offset_ps": track["offset"] * 1e12,
        "limit_cycle_pp_ps": float(np.ptp(track["tail"])) * 1e12,
        "limit_cycle_refs": track["period"],
    }
    return checks, figures, settle


def print_checks(title, checks):
    for name, passed in checks.items():
        print(f"{title} {name}: {'met' if passed else 'missed'}", file=sys.stderr)


def lock_figures(run, presets, data, release):
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    track = phase_track(vdd, period, data, release)

    first_error = float(track["error"][0])
    expected = presets["balance"] + run["phase_sign"] * PHASE_STEP
    if track["ref"][0] > release + period or abs(first_error - expected) > PHASE_ACCURACY:
        raise BenchError(f"the first REF edge after release landed {first_error * 1e12:.1f} ps, "
                         f"not {expected * 1e12:.1f} +- {PHASE_ACCURACY * 1e12:.0f} ps")

    checks, figures, settle = lock_checks(vdd, period, track, data, release, presets["balance"],
                                          presets["start_units"], presets["release_offset_units"])
    print_checks("lock check", checks)
    figures["start_error_ps"] = first_error * 1e12

    # Power over the locked stretch, or over the last hold window when unlocked
    end = data["time"][-1]
    begin = settle if figures["locked"] else end - HOLD
    figures["power_mw"] = 1e3 * measure.supply_power(data["time"], -data["supply"], vdd, begin, end)
    return figures


def model_track(period, record):
    """Limit-cycle track of a model record, its lag wrapped as the detector sees it."""
    error = record["error"]
    wrapped = np.mod(error + period / 2, period) - period / 2
    return score_track(record["ref"], wrapped, measure.slips(wrapped, period))


def model_lock_figures(run, record, balance, start_units, release_offset_units):
    """The bench's lock definition on a model settling record."""
    period = 1.0 / run["fref"]
    track = model_track(period, record)
    data = {"time": record["time"], "dec1": record["dec1"], "dec0": record["dec0"],
            "clk_log": record["clk_log"], "units": record["units"]}
    return lock_checks(run["vdd"], period, track, data, record["release"], balance,
                       start_units, release_offset_units)


def check_figures(run, presets, data, release):
    """Count and correction of the transistor run started in lock.

    Every div32 period after release must hold exactly 32 tank periods, and the
    loop must act against the phase step: the decisions of the first cycles, the
    bank and the phase error must all move toward the balance.
    """
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    ref = edges(data, "refb", vdd)
    ref = ref[ref > release]
    ref, error, unpaired = measure.pair_edges(ref, edges(data, "div32", vdd), period,
                                              release, data["time"][-1])
    if ref.size < CHECK_CYCLES:
        raise BenchError(f"only {ref.size} REF edges after release have a div32 edge beside them, "
                         f"{CHECK_CYCLES} needed")
    ref, error = ref[:CHECK_CYCLES], error[:CHECK_CYCLES]
    expected = presets["balance"] + run["phase_sign"] * PHASE_STEP
    if ref[0] > release + period or abs(error[0] - expected) > PHASE_ACCURACY:
        raise BenchError(f"the first REF edge after release landed {error[0] * 1e12:.1f} ps, "
                         f"not {expected * 1e12:.1f} +- {PHASE_ACCURACY * 1e12:.0f} ps")

    divider = edges(data, "div32", vdd)
    divider = divider[divider > release]
    tank = measure.crossings(data["time"], data["ckp"] - data["ckn"], 0.0, "rise")
    counts = [int(np.count_nonzero((tank >= start) & (tank < stop)))
              for start, stop in zip(divider[:-1], divider[1:])]
    if len(counts) < CHECK_CYCLES - 1:
        raise BenchError(f"only {len(counts)} whole div32 periods after release")

    # UP speeds the tank up, which is wanted while div32 lags beyond the balance
    lag = error[0] - presets["balance"]
    wanted = 1.0 if lag > 0 else 0.0
    early = ref[:4] + 0.75 * period
    agree = float(np.mean((np.interp(early, data["time"], data["dec1"]) > vdd / 2) == wanted))
    # the bank's mean over the second half against the released word, fraction included
    late = data["units"][(data["time"] > ref[CHECK_CYCLES // 2]) & (data["time"] <= ref[-1])]
    bank_move = (float(np.mean(late)) - presets["start_units"]) * (1 if wanted else -1)
    correction = -np.sign(lag) * (error[-1] - error[0])

    checks = {
        "count of 32 in every period": all(count == 32 for count in counts) and unpaired == 0,
        "first decisions against the step": agree >= 0.75,
        "bank moved against the step": bank_move > 0,
        "phase moved toward the balance": correction > 0,
    }
    for name, passed in checks.items():
        print(f"check in lock {name}: {'met' if passed else 'missed'}", file=sys.stderr)
    return {
        "check_passed": int(all(checks.values())),
        "count_errors": sum(count != 32 for count in counts),
        "decision_agreement": agree,
        "bank_move_units": bank_move,
        "correction_ps": correction * 1e12,
        "start_error_ps": float(error[0]) * 1e12,
    }


# ============================================================================
# Main
# ============================================================================

def model_bench(run):
    """Bench model: the oscillator fit, then the cold start, relock, transfers and acquisition."""
    fit = oscillator_fit(run)
    print("model bench: oscillator fit done", file=sys.stderr)
    figures = loop_model.model_figures(run, fit)
    figures.update(model_acquisition(run, loop_model.trap_corrected(fit, fit["step"])))
    return figures


def model_acquisition(run, fit):
    """The full logic's own acquisition after band search, judged by the bench's lock definition.

    The tank is moved so that the preset word lands RELEASE_UNITS off, beyond what
    Kp_hi and osc_prop hold, so only the integral path brings the loop in.
    """
    # A run that gives no release or none beyond Kp's reach reads unlocked, so that the
    # bench's other figures still print
    try:
        record = loop_model.acquire_run(run, fit, run["frequency_sign"], RELEASE_UNITS)
        checks, figures, _ = model_lock_figures(run, record, 0.0, record["start_units"],
                                                record["release_offset_units"])
    except (BenchError, loop_model.BenchError, ValueError) as error:
        print(f"acquisition read unlocked: {error}", file=sys.stderr)
        return {"acquire_locked": 0}
    checks["released beyond Kp's reach"] = (record["release_offset_units"] * run["frequency_sign"]
                                            >= LEAST_OFFSET)
    figures["locked"] = int(all(checks.values()))
    print_checks("acquisition lock check", checks)
    return {"acquire_locked": figures["locked"],
            "acquire_settle_ns": figures["settle_ns"],
            "acquire_offset_units": record["release_offset_units"],
            "acquire_integral_move": figures["integral_move"],
            "acquire_up_share": figures["up_share"],
            "acquire_slips": figures["slips"]}


def loop_bench(run):
    """Bench loop: presets, then the whole transistor loop or the two runs in its place."""
    # The detector sweep and the oscillator fit are independent, so they share the cores
    with ThreadPoolExecutor(max_workers=min(2, os.cpu_count() or 1)) as pool:
        detector = pool.submit(simulate, run, "detector", detector_deck(run), ["detector_wave.txt"])
        fit = pool.submit(oscillator_fit, run)
        detector.result()
        fit = fit.result()
    presets = find_presets(run, fit)
    figures = whole_loop(run, fit, presets) if run["whole"] else two_runs(run, fit, presets)
    figures["whole_loop"] = int(run["whole"])
    figures.update({
        "preset_coarse": presets["coarse"],
        "preset_word": presets["word"],
        "preset_units": float(presets["units"]),
        "f_code0_ghz": presets["f_code0_ghz"],
        "fine_unit_mhz": presets["fine_unit_mhz"],
        "loop_unit_mhz": presets["loop_unit_mhz"],
        "fit_unit_mhz": presets["fit_unit_mhz"],
        "fit_units": presets["fit_units"],
        "preset_moved_units": presets["preset_moved_units"],
        "preset_second_ghz": presets["preset_second_hz"] / 1e9,
        "detector_balance_ps": presets["balance"] * 1e12,
        "trimmed_units": presets["trimmed_units"],
        "start_units": presets["start_units"],
        "release_offset_units": presets["release_offset_units"],
        "preset_error_units": presets["preset_error_units"],
        "start_offset_units": abs(presets["release_offset_units"]
                                  - (presets["start_units"] - presets["trimmed_units"])),
        "deck_speed_ns_per_cpu_s": presets["deck_speed_ns_per_cpu_s"],
        "loop_cpu_s": presets["loop_cpu_s"],
    })
    return figures


def step_settling(track):
    """Settling after the step at the track's first REF edge (s), nan unless it held.

    The step's record must hold twice its settling plus the hold, as a release's must.
    """
    locked, settle, _ = measure.lock_state(track["times"], track["averaged"] - track["offset"],
                                           TOLERANCE, HOLD)
    first = track["ref"][0]
    if not locked or track["ref"][-1] - first < 2 * (settle - first) + HOLD:
        return float("nan")
    return settle - first


def agreement_fit(fit, presets):
    """The fit with its fine and proportional units scaled to the unit read at the band."""
    ratio = presets["loop_unit_mhz"] / presets["fit_unit_mhz"]
    return dict(fit, fine=fit["fine"] * ratio, prop=fit["prop"] * ratio)


def agreement(run, fit, presets, track, word_units, offset_units, figures, name="model_step"):
    """The model from the transistors' state at the step, and both settling times.

    word_units and offset_units give the model's word and its frequency there, in
    the unit read at the band. The model's step is the transistors' first error
    after the step against the mean that they settle to, because the loop holds
    its own balance some ps off the detector sweep's.
    """
    before = cpu_seconds()
    start = {"coarse": presets["coarse"], "word": int(round(word_units * (1 << FRAC_BITS))),
             "balance": track["offset"]}
    first_error = float(track["error"][0]) - track["offset"]
    record = loop_model.settling_run(run, agreement_fit(fit, presets), start, phase_step=first_error,
                                     start_offset_units=offset_units, length=STEP_LENGTH, name=name)
    model_cpu = cpu_seconds() - before
    # The model's limit cycle can beat over twice the transistors', and a longer mean
    # settles later, so both records are averaged over the transistors' cycle
    model_track = score_track(record["ref"], record["error"], cycle=track["period"])
    model_settle = step_settling(model_track)
    transistor_settle = step_settling(track)
    figures.update({
        "step_error_ps": first_error * 1e12,
        "step_settled_mean_ps": track["offset"] * 1e12,
        "step_cycle_refs": track["period"],
        "model_own_cycle_refs": limit_cycle_period(model_track["tail"]),
        "step_settle_ns": transistor_settle * 1e9,
        "model_settle_ns": model_settle * 1e9,
        "settle_err_pct": 100 * abs(model_settle - transistor_settle) / transistor_settle,
        "model_speed_ratio": ((record["ref"][-1] - record["release"]) * 1e9 / model_cpu)
                             / presets["deck_speed_ns_per_cpu_s"],
    })
    print(f"agreement: transistors settled from the step in {transistor_settle * 1e9:.1f} ns, "
          f"the model in {model_settle * 1e9:.1f} ns", file=sys.stderr)


def whole_loop(run, fit, presets):
    """The whole transistor loop released off, then a REF step once it holds, and the model's."""
    length = LOOP_LENGTH if run["corner"] in WHOLE_CORNERS else LONG_LENGTH
    data, release = run_loop(run, presets, length=length, step_length=STEP_LENGTH)
    check_release_offset(presets["release_offset_units"], run["frequency_sign"])
    log = (run["dir"] / "loop.log").read_text(errors="replace")
    step = printed(log, "tstep")
    before = {key: value[data["time"] <= step] for key, value in data.items()}
    figures = lock_figures(run, presets, before, release)

    # The model's word is the integral word held over the hold before the step, where
    # the transistors' mean frequency is on target
    vdd, period = run["vdd"], 1.0 / run["fref"]
    clock, level = integral_levels(before, vdd, period, release)
    word_units = float(np.mean(level[clock > step - HOLD]))
    track = phase_track(vdd, period, data, step)
    agreement(run, fit, presets, track, word_units, 0.0, figures)
    return figures


def two_runs(run, fit, presets):
    """The transistors started in lock and stepped, and the model released off at this corner.

    locked needs both: the model's settling run passes every lock check, and the
    transistor run shows the count and a correction of the right sign over its
    first CHECK_CYCLES. The transistor run's step gives the agreement figure.
    """
    data, release = run_loop(run, presets, length=STEP_LENGTH, release_units=0.0, tank=True)
    figures = check_figures(run, presets, data, release)
    vdd, period = run["vdd"], 1.0 / run["fref"]
    track = phase_track(vdd, period, data, release)
    agreement(run, fit, presets, track, presets["start_units"], presets["release_offset_units"], figures)

    # The model released beyond what Kp_hi and osc_prop hold, in the unit read at the band
    offset = run["frequency_sign"] * RELEASE_UNITS
    word = int(round((presets["trimmed_units"] + offset) * (1 << FRAC_BITS)))
    start = {"coarse": presets["coarse"], "word": word, "balance": presets["balance"]}
    record = loop_model.settling_run(run, agreement_fit(fit, presets), start,
                                     phase_step=run["phase_sign"] * PHASE_STEP,
                                     start_offset_units=offset, length=2 * LOOP_LENGTH)
    checks, model, _ = model_lock_figures(run, record, presets["balance"], word / (1 << FRAC_BITS), offset)
    print_checks("model lock check", checks)
    figures.update({
        "locked": int(model["locked"] == 1 and figures["check_passed"] == 1),
        "model_locked": model["locked"],
        "model_release_settle_ns": model["settle_ns"],
        "model_integral_move": model["integral_move"],
        "model_up_share": model["up_share"],
    })
    return figures


def main(argv=None):
    started = cpu_seconds()
    try:
        run = settings(argv)
        figures = model_bench(run) if run["model_only"] else loop_bench(run)
    except (BenchError, loop_model.BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
