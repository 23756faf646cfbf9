#!/usr/bin/env python3
# ============================================================================
# loop_model.py  oscillator fit and behavioural loop runs
# ============================================================================

import math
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

OSDI          = ROOT / "build" / "model" / "pistil_osc.osdi"
MODEL_LOGIC   = ROOT / "build" / "model" / "lib" / "pistil_model.so"
LOOP_LOGIC    = ROOT / "build" / "cosim" / "pistil_cosim.so"


# Oscillator fit: one continuous transistor run of bias, regulator, oscillator and its
# loads, read at each bank state once the frequency and the amplitude trim have settled
FIT_STEP      = 2.5e-12         # the transistor loop run's step, so agreement compares like with like

# Solver options of every transistor deck that serves the loop run. At reltol 2e-3 the
# whole deck takes about a fifth fewer Newton iterations than at 1e-3 and half the
# rejected steps, and the fit's code-0 frequency moved by 20 kHz at tt.
DECK_OPTIONS  = "klu reltol=2e-3"

FIT_WINDOW    = 1.25e-9         # one reading, about 10 tank cycles
FIT_SPAN      = 2               # windows between the two readings a slope is taken over
FIT_FREQ_SLOPE = 20e3 / 1e-9    # Hz/s
FIT_TRIM_SLOPE = 0.5e-3 / 1e-9  # V/s at TX
FIT_START_CAP = 240             # windows from the operating point
FIT_STATE_CAP = 80              # windows after each bank step
FIT_EDGE      = 20e-12
FIT_TRIM      = "xosc.xcore.tx"
BINARY_TOLERANCE = 0.05
FINE_UNITS    = 31
COARSE_BITS   = 6

# Model runs
MAX_STEP      = 50e-12          # 80 steps a REF cycle, 40 a tap cycle
# The cold start and the transfers only need the sign of the lag at each REF edge
# and the tap's count, so they run at 20 steps a REF cycle. Against 50 ps the
# bandwidths and the relock moved by under 3 % at every corner and the cold lock not
# at all, for a third of the CPU (notes/model-run-step.md).
LONG_STEP     = 200e-12
TAP_DIVIDE    = 16              # the oscillator hands the dividers f/16 from its phase
REF_EDGE      = 20.0            # tanh sharpness of the REF wave
LOGIC_DELAY   = 100e-12
FLOP_DELAY    = 100e-12
DETECT_DELAY  = 100e-12
GATE_DELAY    = 20e-12
# The oscillator's tap starts this long after en rises. It is the startup row's
# limit, so the cold start carries the slowest power-up that the row admits.
START_DELAY   = 2e-6
WORD_BITS     = 15
FRAC_BITS     = 10

# Settling run, shaped like the transistor loop run
SETTLE_LEAD   = 3               # REF cycles in reset before the pause
SETTLE_LENGTH = 200e-9
PHASE_STEP    = 20e-12
STEP_ACCURACY = 2e-12
SETTLE_WAVES  = ["lag", "delay", "dec1", "dec0", "clk", "count"]

# Jitter transfer: tones in MHz, each with its settling and measured spans
TONES_MHZ     = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 24.0, 32.0)
TONE_SETTLE   = 0.5e-6
TONE_MEASURE  = 1.0e-6
TONE_PERIODS  = 4
HIGH_PEAK     = 10e-12
LOW_PEAK      = 2e-12
GEAR_LOCK     = 1.0e-6          # high gear from presets before anything else
GEAR_SHIFT    = 2.0e-6          # low gear settles after the shift

# Cold start, steady low gear and relock in one run
COLD_LIMIT    = 30e-6
STEADY_DELAY  = 2e-6            # after first lock, for the shift to low gear
STEADY_SPAN   = 10e-6
RELOCK_STEP   = 500e-12
RELOCK_SPAN   = 5e-6
RESET_TIME    = 20e-9
SAMPLE_GRID   = 1e-9            # long runs are written on this grid
COLD_WAVES    = ["locked", "fail", "en", "lag", "delay", "count", "code", "gate"]

# Acquisition: the full logic in high gear without centring, written on the bus
# after reset, released off by the tank's own offset after band search
CONTROL_ADDRESS   = 0x0
CONTROL_HIGH_ONLY = 0x0007      # RUN, HIGH_ONLY, NO_CENTRE
WRITE_START       = 100e-9
WRITE_END         = 200e-9
PRESET_MID        = 15.5        # the sequencer's preset word after a search
# At the cold start's step the tt settling moved by 2 % against 50 ps, for half the CPU
ACQUIRE_STEP      = 200e-12
ACQUIRE_GRID      = 0.25e-9
ACQUIRE_HELD      = 32          # samples, two REF cycles, after the last band change
ACQUIRE_WAVES     = ["lag", "delay", "dec1", "dec0", "clk", "count", "code"]


# Clock pair of the serialiser's input latch and its wire, on a supply of its own
SERIALISER_LOAD = [
    "VSER vser 0 {vdd}",
    "XSERP vser ckp sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
    "XSERN vser ckn sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
    "ISER sertail 0 1m",
    "CWIREP ckp 0 40f",
    "CWIREN ckn 0 40f",
]


class BenchError(Exception):
    pass


# ============================================================================
# Circuit files
# ============================================================================

def subckt_ports(files):
    """Port lists of every .subckt in files and the files they include."""
    ports, seen, queue = {}, set(), [Path(name) for name in files]
    while queue:
        path = queue.pop()
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        lines = []
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            fields = line.split()
            if not fields:
                continue
            key = fields[0].lower()
            if key in (".include", ".inc") and len(fields) > 1:
                queue.append((path.parent / fields[1].strip("\"'")).resolve())
            elif key == ".subckt" and len(fields) > 1:
                ports[fields[1].lower()] = [field.upper() for field in fields[2:] if "=" not in field]
    return ports


def instance(name, cell, nets, ports):
    """Instance line that connects by port name, so a port added to a cell is seen."""
    if cell not in ports:
        raise BenchError(f"no subcircuit {cell} in the netlists")
    missing = [port for port in ports[cell] if port not in nets]
    if missing:
        raise BenchError(f"{cell} has ports that the fit deck does not know: {', '.join(missing)}")
    return f"{name} " + " ".join(nets[port] for port in ports[cell]) + f" {cell}"


# ============================================================================
# Oscillator fit
# ============================================================================

def fit_states():
    """Bank states of the fit run in order: (name, code, fine units, P, cap in windows).

    The run starts with every fine unit on and reads the fine bank at code 0 first,
    so the long settle from the operating point serves a reading. One more coarse
    bit is switched in at each later state, because a bit switched out recovers its
    plate bias over several nanoseconds. The proportional unit goes high then low
    at code 31, near mid band, so a steady drift cancels.
    """
    states = [("fine0", 0, FINE_UNITS, 0, FIT_START_CAP), ("code0", 0, 0, 0, FIT_STATE_CAP)]
    for bit in range(COARSE_BITS - 1):
        code = (2 << bit) - 1
        states.append((f"code{code}", code, 0, 0, FIT_STATE_CAP))
    states.append(("prop0", 31, 0, 1, FIT_STATE_CAP))
    states.append(("prop1", 31, 0, 0, FIT_STATE_CAP))
    states.append(("code63", 63, 0, 0, FIT_STATE_CAP))
    return states


def state_levels(state, vdd):
    """Source levels (V) of one state, by source name."""
    _, code, units, prop, _ = state
    levels = {"vp": prop * vdd}
    levels.update({f"vb{bit}": ((code >> bit) & 1) * vdd for bit in range(COARSE_BITS)})
    levels.update({f"vd{unit}": int(unit < units) * vdd for unit in range(FINE_UNITS)})
    return levels


def oscillator_circuit(run):
    """Bias, regulator and oscillator with the divider's first stages and the buffer.

    The bank inputs are left as nets b0..b5, d0..d30 and p for the caller's sources.
    """
    vdd = run["vdd"]
    files = [run["netlist"]] + sorted((ROOT / "spice").glob("*.spice"))
    ports = subckt_ports(files)
    nets = {"VDD": "vdd", "VSS": "0", "EN": "en", "VREF": "vref", "VREG": "vreg",
            "IB0": "ib0", "IB1": "ib1", "IB2": "ib2", "IB3": "ib3",
            "OUTP": "outp", "OUTN": "outn", "VK": "vk", "P": "p"}
    nets.update({f"B{bit}": f"b{bit}" for bit in range(COARSE_BITS)})
    nets.update({f"D{unit}": f"d{unit}" for unit in range(FINE_UNITS)})
    osc = dict(nets, IB="ib3")
    ldo = dict(nets, IB="ib2")
    divider = dict(nets, INP="outp", INN="outn", OUTP="divp", OUTN="divn", IB="ib0")
    converter = dict(nets, INP="divp", INN="divn", OUT="ck4g")
    halver = dict(nets, CK="ck4g", Q="half", QB="halfb")
    buffer = dict(nets, INP="outp", INN="outn", OUTP="ckp", OUTN="ckn", IB="ib1")

    circuit = [
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        instance("XBIAS", "bias_beta", nets, ports),
        instance("XLDO", "ldo", ldo, ports),
        instance("XOSC", "osc", osc, ports),
        instance("XDIV", "div_cml2", divider, ports),
        instance("XCONV", "cml2cmos", converter, ports),
        instance("XTSPC", "div_tspc2", halver, ports),
        instance("XBUF", "buf_cml", buffer, ports),
        *[line.format(vdd=vdd) for line in SERIALISER_LOAD],
    ]
    # A charge on the tank starts it. An initial condition across the tank would set
    # about 40 to 180 mA in the coil's DC path at the operating point, which rings the
    # tank far past its swing and pumps VREG up for tens of nanoseconds.
    circuit.append("IKICK outp outn PULSE(0 2m 100p 10p 10p 50p 1)")
    return circuit


def fit_deck(run, extra=()):
    """The oscillator circuit with its bank sources at the first fit state.

    The sources are PWL with four points, so that each later state can replace
    them with one edge of FIT_EDGE.
    """
    vdd = run["vdd"]
    circuit = oscillator_circuit(run)
    for source, level in state_levels(fit_states()[0], vdd).items():
        node = source[1:]
        circuit.append(f"{source.upper()} {node} 0 PWL(0 {level:.4g} 1 {level:.4g} 2 {level:.4g} "
                       f"3 {level:.4g})")
    circuit.append("BFITDIFF fitdiff 0 V = V(ckp) - V(ckn)")
    circuit += list(extra)
    return "\n".join([
        "* pistil oscillator fit for the loop model",
        f".include {run['header']}",
        f".include {run['netlist']}",
        *[f".include {level}" for level in sorted((ROOT / "spice").glob("*.spice"))],
        "",
        f".option {DECK_OPTIONS}",
        *circuit,
        ".end",
        "",
    ])


def fit_from_frequencies(freq):
    """Model parameters from the state frequencies, in 1/GHz^2 as pistil_osc takes them."""
    names = [state[0] for state in fit_states()]
    missing = [name for name in names if name not in freq]
    if missing:
        raise ValueError(f"fit states missing: {', '.join(missing)}")
    values = np.array([freq[name] for name in names], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a fit frequency is missing or not positive")

    def inverse(name):
        return (freq[name] / 1e9) ** -2

    base = inverse("code0")
    fine = (inverse("fine0") - base) / FINE_UNITS
    levels = [base] + [inverse(f"code{(2 << bit) - 1}") for bit in range(COARSE_BITS)]
    coarse = list(np.diff(levels))
    prop = inverse("prop0") - 0.5 * (inverse("code31") + inverse("prop1"))
    if fine >= 0 or prop >= 0 or min(coarse) <= 0:
        raise ValueError("bank polarity is wrong: fine and proportional units must raise the "
                         "frequency and coarse bits lower it")
    return {"base": base, "coarse": [float(value) for value in coarse], "fine": float(fine),
            "prop": float(prop)}


def binary_shares(coarse):
    """Each bit's step over 2^bit, as a share of the median of those."""
    steps = np.array([value / (1 << bit) for bit, value in enumerate(coarse)], dtype=float)
    if steps.size != COARSE_BITS or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise ValueError("binary check needs six positive coarse steps")
    return [float(value) for value in steps / np.median(steps)]


def check_binary(coarse, tolerance=BINARY_TOLERANCE):
    shares = binary_shares(coarse)
    off = [bit for bit, share in enumerate(shares) if abs(share - 1) > tolerance]
    if off:
        listed = ", ".join(f"bit{bit} {share:.3f}" for bit, share in enumerate(shares))
        raise ValueError(f"coarse bank is not binary within {tolerance:.0%} "
                         f"(step over 2^k against the median: {listed})")
    return shares



def fit_frequency(fit, code, units, prop=0):
    """Model frequency (Hz) at a code, a count of fine units and the proportional level."""
    level = fit["base"] + sum(fit["coarse"][bit] for bit in range(COARSE_BITS) if (code >> bit) & 1)
    level += fit["fine"] * units + fit["prop"] * prop
    return 1e9 / math.sqrt(level)


def unit_hz(fit, frequency):
    """One fine unit and the proportional unit, in Hz, near a frequency."""
    scale = -0.5 * (frequency / 1e9) ** 3 * 1e9
    return fit["fine"] * scale, fit["prop"] * scale


def trap_corrected(fit, step):
    """The fit moved to the oscillator's own frequency, undoing trap's (wh)^2/12."""
    # trap reads f as f (1 - (2 pi f h)^2 / 12), taken at code 0 for every code
    centre = 1e9 / math.sqrt(fit["base"])
    scale = (1 - (2 * math.pi * centre * step) ** 2 / 12) ** 2
    corrected = dict(fit)
    for key in ("base", "fine", "prop"):
        corrected[key] = fit[key] * scale
    corrected["coarse"] = [value * scale for value in fit["coarse"]]
    return corrected


# ============================================================================
# Fit readings
# ============================================================================

def window_slopes(windows):
    """Frequency (Hz/s) and trim (V/s) slopes at the last window, over FIT_SPAN windows.

    windows holds (start, frequency, trim) rows of one state in order. Returns None
    while the state has too few windows or an unread one in the span.
    """
    if len(windows) <= FIT_SPAN:
        return None
    first, last = windows[-1 - FIT_SPAN], windows[-1]
    values = np.array([first, last], dtype=float)
    if not np.all(np.isfinite(values)):
        return None
    span = last[0] - first[0]
    if span <= 0:
        raise ValueError("fit windows are not in time order")
    return (last[1] - first[1]) / span, (last[2] - first[2]) / span


def settled(windows):
    slopes = window_slopes(windows)
    return slopes is not None and abs(slopes[0]) <= FIT_FREQ_SLOPE and abs(slopes[1]) <= FIT_TRIM_SLOPE


def write_record(path, record):
    lines = ["# state window start_s frequency_hz trim_v"]
    for name, windows in record.items():
        for index, (start, frequency, trim) in enumerate(windows):
            lines.append(f"{name} {index} {start:.9e} {frequency:.9e} {trim:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """Windows of every fit state from a fit record, in state order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no fit record {path}")
    names = [state[0] for state in fit_states()]
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 5 or fields[0] not in names:
                raise ValueError
            index = int(fields[1])
            row = tuple(float(field) for field in fields[2:])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable fit record line: {line.strip()}") from None
        windows = record.setdefault(fields[0], [])
        if index != len(windows):
            raise ValueError(f"{path}:{number}: window {index} of {fields[0]} out of order")
        windows.append(row)
    missing = [name for name in names if name not in record]
    if missing:
        raise ValueError(f"{path}: fit states missing: {', '.join(missing)}")
    return {name: record[name] for name in names}


def settled_readings(record):
    """Each state's last window, refused unless frequency and trim had stopped moving."""
    readings = {}
    for name, windows in record.items():
        slopes = window_slopes(windows)
        if not settled(windows):
            shown = "unread" if slopes is None else \
                f"{slopes[0] * 1e-12:.1f} kHz/ns and {slopes[1] * 1e-6:.2f} mV/ns"
            raise ValueError(f"fit state {name} had not settled at its last window ({shown})")
        start, frequency, trim = windows[-1]
        readings[name] = {"frequency": frequency, "trim": trim, "end": start + FIT_WINDOW,
                          "freq_slope": slopes[0], "trim_slope": slopes[1], "windows": len(windows)}
    return readings


# ============================================================================
# Fit run
# ============================================================================

class Session:
    """ngspice in pipe mode, answering one block of commands at a time."""

    MARK = "@@fit-block-done"
    ERRORS = re.compile(r"(?i)\berror\b|simulation\(s\) aborted|timestep too small|transient op started")

    def __init__(self, folder, log):
        self.log = open(log, "w")
        # stdbuf keeps ngspice's output line by line, or the answer to a block
        # would wait in its buffer
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, lines):
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {self.MARK}\n")
        self.process.stdin.flush()
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.close()
                raise BenchError(f"ngspice stopped during the oscillator fit (see {self.log.name})")
            self.log.write(line)
            if line.strip() == self.MARK:
                return answer
            answer.append(line)

    def checked(self, lines):
        answer = self.send(lines)
        errors = [line.strip() for line in answer if self.ERRORS.search(line)]
        if errors:
            raise BenchError(f"ngspice failed in the oscillator fit: {errors[0]} (see {self.log.name})")
        return answer

    def cpu_seconds(self):
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def printed(answer, name):
    for line in answer:
        match = re.match(rf"\s*{name}\s*=\s*(\S+)", line)
        if match:
            return float(match.group(1))
    raise BenchError(f"ngspice printed no {name} in the oscillator fit")


def window_rises(frequency):
    """Rising crossings a window is read over at this frequency: about 85 % of its cycles."""
    return max(3, int(0.85 * frequency * FIT_WINDOW))


def read_window(session, start, end, estimate):
    """Frequency and TX mean over one window, or nan where the tank gave no edges.

    The count of rises comes from the last reading. Where the window holds fewer
    (the estimate came from the start-up's ringing, or a bank step moved the tank
    down), the window is read again over three rises and then over the count that
    reading gives, so that one high estimate can't leave every later window unread.
    """
    rises = window_rises(estimate)
    answer = span_answer(session, start, end, rises)
    if answer is None and rises > 3:
        rough = span_answer(session, start, end, 3)
        if rough is not None:
            rises = window_rises(2 / printed(rough, "fitspan"))
            answer = rough if rises == 3 else span_answer(session, start, end, rises)
    if answer is None:
        return math.nan, math.nan
    return (rises - 1) / printed(answer, "fitspan"), printed(answer, "fittrim")


def span_answer(session, start, end, rises):
    """ngspice's answer to the span of `rises` rising crossings and the TX mean, or None
    where the window holds fewer crossings."""
    # meas keeps seven digits, so the span is measured rather than two edge times,
    # which would leave the frequency in steps of about 90 kHz at 60 ns
    answer = session.send([
        f"meas tran fitspan trig v(fitdiff) val=0 rise=1 td={start:.9e} "
        f"targ v(fitdiff) val=0 rise={rises} td={start:.9e}",
        f"meas tran fittrim avg v({FIT_TRIM}) from={start:.9e} to={end:.9e}",
    ])
    # A failed meas keeps the value of the last window, so its line is the test
    if any("failed" in line for line in answer):
        return None
    for line in answer:
        if Session.ERRORS.search(line):
            raise BenchError(f"ngspice failed in the oscillator fit: {line.strip()}")
    return answer


def fit_run(run, deck, step, saved):
    """Step the banks through the fit states, reading each once it has settled."""
    folder = run["dir"]
    (folder / "model_fit.spice").write_text(deck)
    states = fit_states()
    length = sum(state[4] for state in states) * FIT_WINDOW + 10e-9
    vectors = " ".join(f"v({node})" for node in dict.fromkeys(["fitdiff", FIT_TRIM, *saved]))
    session = Session(folder, folder / "model_fit.log")
    record, nodes = {}, {}
    try:
        session.checked(["source model_fit.spice", "set numdgt=12", f"save {vectors}"])
        levels = state_levels(states[0], run["vdd"])
        start, estimate, first = 0.0, 8e9, True
        for index, state in enumerate(states):
            name, cap = state[0], state[4]
            if index:
                start += 2 * step
                moved = state_levels(state, run["vdd"])
                session.checked([
                    f"alter @{source}[pwl] = [ 0 {levels[source]:.4g} {start:.9e} {levels[source]:.4g} "
                    f"{start + FIT_EDGE:.9e} {level:.4g} {start + 1:.9e} {level:.4g} ]"
                    for source, level in moved.items() if level != levels[source]])
                levels = moved
            windows = record.setdefault(name, [])
            for count in range(cap):
                begin, end = start + count * FIT_WINDOW, start + (count + 1) * FIT_WINDOW
                run_to = [f"stop when time > {end:.9e}"]
                run_to += [f"tran {step:g} {length:.6e} 0 {step:g}"] if first else ["resume"]
                session.checked(["delete all", *run_to] if not first else run_to)
                first = False
                frequency, trim = read_window(session, begin, end, estimate)
                windows.append((begin, frequency, trim))
                if math.isfinite(frequency):
                    estimate = frequency
                if settled(windows):
                    break
            else:
                write_record(folder / "fit_record.txt", record)
                slopes = window_slopes(windows)
                shown = "no reading" if slopes is None else \
                    f"{slopes[0] * 1e-12:.1f} kHz/ns, TX {slopes[1] * 1e-6:.2f} mV/ns"
                raise BenchError(f"oscillator fit: {name} did not settle within {cap} windows "
                                 f"of {FIT_WINDOW * 1e9:g} ns ({shown}, see fit_record.txt)")
            start = end
            print(f"oscillator fit: {name} read at {end * 1e9:.1f} ns after {len(windows)} windows, "
                  f"{frequency / 1e9:.6f} GHz", file=sys.stderr, flush=True)
            if saved:
                answer = session.checked([f"meas tran fitnode{number} avg v({node}) from={begin:.9e} "
                                          f"to={end:.9e}" for number, node in enumerate(saved)])
                nodes[name] = {node: printed(answer, f"fitnode{number}") for number, node in enumerate(saved)}
        cpu = session.cpu_seconds()
    finally:
        session.close()
    write_record(folder / "fit_record.txt", record)
    return {"cpu": cpu, "simulated": start, "nodes": nodes}


def fit_oscillator(run, step=FIT_STEP, extra=(), saved=()):
    """Fit the model's oscillator at this corner from its own settled transistor run.

    extra holds more deck lines, and saved names nets whose mean over each state's
    reading comes back under fit["nodes"][state]. Fails where a state does not
    settle within its cap or the coarse bank is not binary.
    """
    deck = fit_deck(run, extra)
    result = fit_run(run, deck, step, saved)
    try:
        readings = settled_readings(read_record(run["dir"] / "fit_record.txt"))
        freq = {name: reading["frequency"] for name, reading in readings.items()}
        fit = fit_from_frequencies(freq)
        shares = binary_shares(fit["coarse"])
    except ValueError as error:
        raise BenchError(f"oscillator fit: {error}") from None

    fit.update({
        "freq": freq,
        "drift": max(abs(reading["freq_slope"]) for reading in readings.values()),
        "trim_drift": max(abs(reading["trim_slope"]) for reading in readings.values()),
        "step": step,
        "nodes": result["nodes"],
        "shares": shares,
    })
    figures = {f"fit_bit{bit}_binary": share for bit, share in enumerate(shares)}
    figures.update({
        "fit_drift_khz_per_ns": fit["drift"] * 1e-12,
        "fit_trim_drift_mv_per_ns": fit["trim_drift"] * 1e-6,
        "fit_sim_ns": result["simulated"] * 1e9,
        "fit_cpu_s": result["cpu"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    try:
        check_binary(fit["coarse"])
    except ValueError as error:
        raise BenchError(f"oscillator fit: {error}") from None
    return fit


# ============================================================================
# Model deck
# ============================================================================

def osc_model_line(fit, centre, offset=0.0):
    coarse = " ".join(f"coarse{bit}={fit['coarse'][bit]:.9e}" for bit in range(COARSE_BITS))
    return (f".model osc_fitted pistil_osc base={fit['base']:.9e} {coarse}\n"
            f"+ fine={fit['fine']:.9e} prop={fit['prop']:.9e} centre={centre:.9e} "
            f"offset={offset:.6e} vdd={{vdd}} tapdiv={TAP_DIVIDE}")


def model_deck(run, fit, *, logic, stop, delay, reset, phase, gear=None, presets=None,
               offset=0.0, before=(), after=(), waves=(), grid=None, output="model_wave.txt",
               step=MAX_STEP, write=None):
    """Behavioural loop around the fitted oscillator.

    logic is "loop" (the transistor loop's cosim top, with presets and a gear input)
    or "full" (pistil_logic). delay is the REF delay in ps as a B-source expression,
    reset the RST_B PWL points, and phase the oscillator's starting phase in cycles.
    before and after are control lines around the tran command, and grid, when
    given, is the spacing on which the waves are written to output. step is the
    largest time step. write, for the full logic, is (address, data, start, end):
    one register write held on the bus from start to end.
    """
    vdd, fref = run["vdd"], run["fref"]
    centre = 32 * fref
    lines = [
        "* pistil behavioural loop",
        f".param vdd={vdd}",
        "",
        "* reference and its phase",
        f"VHI hi 0 {vdd}",
        "VSHIFT shift 0 0",
        f"BDELAY delay 0 V = {delay} + V(shift)",
        f"BREF ref 0 V = {vdd / 2:g} * (1 + tanh({REF_EDGE:g} * sin(6.283185307179586 * "
        f"({fref:.9e} * time - {fref * 1e-12:.9e} * V(delay)))))",
        f"VRST rst_b 0 PWL({reset})",
        "",
        "* oscillator and detector",
        "NOSC b0 b1 b2 b3 b4 b5 count p ph tap osc_fitted",
        osc_model_line(fit, centre, offset),
        # div32 minus REF in ps, positive when the oscillator lags
        f"BLAG lag 0 V = -(V(ph) * {1e12 / centre:.9e} + V(delay))",
        # The detector sees the lag wrapped into one REF period, as div32 against REF
        f"BSIDE side 0 V = sin(6.283185307179586 * V(lag) * {fref * 1e-12:.9e})",
        "AREF [ref rst_b] [ref_d rst_n_d] logic_adc",
        "ALAG [side] [lag_d] sign_adc",
        "AREFN ref_d refn_d gate_inv",
        "ARST rst_n_d rst_d gate_inv",
        "ADET lag_d ref_d NULL NULL up_d upn_d detector",
        "ACLK clkn_d ref_d NULL rst_d clk_d clkn_d flop",
        "ANEW up_d refn_d NULL rst_d dec1_d dec1n_d flop",
        "AOLD dec1_d refn_d NULL rst_d dec0_d dec0n_d flop",
        "",
        "* dividers from the oscillator's tap",
        "ATAP [tap] [tap_d] logic_adc",
        "ADIV32 div32n_d running_d NULL NULL div32_d div32n_d flop_fast",
        "AGATE [gate_d div64_d] next64_d gate_xor",
        "ADIV64 next64_d div32_d NULL NULL div64_d div64n_d flop_fast",
        "",
        "* bank and proportional inputs",
        "BD30 d30 0 V = (V(clk) * V(dth0) + (V(hi) - V(clk)) * V(dth1)) / V(hi)",
    ]

    if logic == "loop":
        # The loop's cosim top leaves the coarse code to the bench's own sources
        coarse, word = presets["coarse"], presets["word"]
        spare = ["zero_d"] * COARSE_BITS
        constants = ["one_d" if (word >> bit) & 1 else "zero_d" for bit in reversed(range(WORD_BITS))]
        bank = ["dth1_d", "dth0_d"] + [f"t{unit}_d" for unit in reversed(range(30))]
        units = " + ".join(f"V(t{unit})" for unit in range(30))
        lines += [f"VB{bit} b{bit} 0 {vdd if (coarse >> bit) & 1 else 0:g}" for bit in range(COARSE_BITS)]
        lines += [
            f"VGEAR gear 0 PWL({gear})",
            "ACONST [hi 0 gear] [one_d zero_d gear_d] logic_adc",
            "ATAPON tap_d running_d gate_buf",
            "AGATEOFF zero_d gate_d gate_buf",
            f"ALOGIC [clk_d rst_n_d dec1_d dec0_d gear_d {' '.join(spare + constants)}]",
            f"+ [{' '.join(bank)}] loop_logic",
            f".model loop_logic d_cosim simulation=\"{LOOP_LOGIC}\" delay={LOGIC_DELAY:g}",
            "AOUT [" + " ".join(f"t{unit}_d" for unit in range(30)) + " dth0_d dth1_d up_d clk_d dec1_d dec0_d]",
            "+ [" + " ".join(f"t{unit}" for unit in range(30)) + " dth0 dth1 p clk dec1 dec0] logic_dac",
            f"BCOUNT count 0 V = ({units} + V(d30)) / V(hi)",
        ]
    elif logic == "full":
        # reg_addr[3:0], reg_wdata[15:0], reg_write, reg_read, top bit first
        bus = ["zero_d"] * 22
        if write:
            address, value, begin, end = write
            fields = [(address >> bit) & 1 for bit in reversed(range(4))]
            fields += [(value >> bit) & 1 for bit in reversed(range(16))]
            bus = ["one_d" if field else "zero_d" for field in fields] + ["write_d", "zero_d"]
            lines += [f"VWRITE write 0 PWL(0 0 {begin:.6e} 0 {begin + 20e-12:.6e} {vdd} "
                      f"{end:.6e} {vdd} {end + 20e-12:.6e} 0)",
                      "AWRITE [write] [write_d] logic_adc"]
        outputs = ["en_d", "gate_d"] + [f"b{bit}_d" for bit in reversed(range(COARSE_BITS))]
        outputs += [f"n{bit}_d" for bit in reversed(range(5))] + ["dth1_d", "dth0_d", "locked_d", "fail_d"]
        lines += [
            "ACONST [hi 0] [one_d zero_d] logic_adc",
            # The tap runs once the oscillator has had its start-up time after en
            "AEN en_d late_d start_delay",
            "ATAPON [tap_d late_d] running_d gate_and",
            f"ALOGIC [clk_d rst_n_d dec1_d dec0_d div64_d {' '.join(bus)}]",
            f"+ [{' '.join(outputs)}] full_logic",
            f".model full_logic d_cosim simulation=\"{MODEL_LOGIC}\" delay={LOGIC_DELAY:g}",
            "AOUT [" + " ".join(f"b{bit}_d" for bit in range(COARSE_BITS))
            + " " + " ".join(f"n{bit}_d" for bit in range(5))
            + " dth0_d dth1_d up_d clk_d locked_d fail_d en_d dec1_d dec0_d]",
            "+ [" + " ".join(f"b{bit}" for bit in range(COARSE_BITS))
            + " " + " ".join(f"n{bit}" for bit in range(5))
            + " dth0 dth1 p clk locked fail en dec1 dec0] logic_dac",
            "BCOUNT count 0 V = (V(n0) + 2 * V(n1) + 4 * V(n2) + 8 * V(n3) + 16 * V(n4) + V(d30)) / V(hi)",
            "BCODE code 0 V = (V(b0) + 2 * V(b1) + 4 * V(b2) + 8 * V(b3) + 16 * V(b4) + 32 * V(b5)) / V(hi)",
            "AGATEOUT [gate_d] [gate] logic_dac",
        ]
    else:
        raise ValueError(f"logic must be 'loop' or 'full', not {logic!r}")

    lines += [
        "",
        "* XSPICE models with explicit delays",
        f".model logic_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        ".model sign_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p",
        f".model logic_dac dac_bridge out_low=0 out_high={vdd:g} t_rise=20p t_fall=20p",
        f".model gate_inv d_inverter rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
        f".model gate_buf d_buffer rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
        f".model gate_and d_and rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
        f".model gate_xor d_xor rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
        f".model start_delay d_buffer rise_delay={START_DELAY:g} fall_delay={GATE_DELAY:g}",
        f".model detector d_dff clk_delay={DETECT_DELAY:g} set_delay={DETECT_DELAY:g} "
        f"reset_delay={DETECT_DELAY:g} rise_delay=1p fall_delay=1p",
        f".model flop d_dff clk_delay={FLOP_DELAY:g} set_delay={FLOP_DELAY:g} "
        f"reset_delay={FLOP_DELAY:g} rise_delay=1p fall_delay=1p",
        f".model flop_fast d_dff clk_delay={GATE_DELAY:g} rise_delay=1p fall_delay=1p",
        f".ic v(ph)={phase:.9e}",
        "",
        ".control",
        f"pre_osdi {OSDI}",
        "set wr_vecnames=0",
        *before,
        f"tran {grid or 10e-12:g} {stop:.6e} 0 {step:g}",
        *after,
        *([f"linearize {' '.join(waves)}"] if grid else []),
        f"wrdata {output} {' '.join(waves)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ============================================================================
# Runs
# ============================================================================

def simulate(run, name, deck, outputs, may_fail=()):
    """One ngspice run in the run folder; any error line fails it.

    may_fail names measures whose failure the deck handles itself.
    """
    path = run["dir"] / f"{name}.spice"
    path.write_text(deck)
    log = run["dir"] / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run["dir"],
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    text = "\n".join(line for line in text.splitlines()
                     if not any(re.search(rf"\b{measure_name}\b", line) for measure_name in may_fail))
    if result.returncode != 0 or re.search(
            r"(?im)^\s*error|simulation\(s\) aborted|timestep too small|measure.*failed|no such vector", text):
        raise BenchError(f"ngspice failed on {name} (see {log})")
    for output in outputs:
        found = run["dir"] / output
        if not found.is_file() or found.stat().st_size == 0:
            raise BenchError(f"{name} wrote no {output} (see {log})")


def presets_for(fit, fref):
    """Coarse code and word nearest mid fine range on the model's own fit."""
    target = (32 * fref / 1e9) ** -2
    best = None
    for code in range(1 << COARSE_BITS):
        level = fit["base"] + sum(fit["coarse"][bit] for bit in range(COARSE_BITS) if (code >> bit) & 1)
        units = (target - level) / fit["fine"]
        if best is None or abs(units - 15.5) < abs(best[1] - 15.5):
            best = (code, units)
    code, units = best
    if not 0 <= units <= 30.99:
        raise BenchError(f"32 x f_ref lies outside the fine range of the best band ({units:.2f} units)")
    return {"coarse": code, "word": int(round(units * (1 << FRAC_BITS))), "units": units}


def settling_run(run, fit, presets, phase_step=PHASE_STEP, start_offset_units=None,
                 name="model_settle", length=SETTLE_LENGTH):
    """High-gear settling on the model from the transistor loop run's start state.

    presets holds coarse, word and balance (s) as the loop bench found them. With
    start_offset_units the model starts that many fine units off 32 x fref at the
    full word, as the transistor run measured before its release. Returns the REF
    edge times after release and the div32-minus-REF errors there (s), offset by
    the balance so that both runs are scored by one definition, with the release.
    """
    fref = run["fref"]
    period = 1 / fref
    centre = 32 * fref
    offset = 0.0
    if start_offset_units is not None:
        units = presets["word"] / (1 << FRAC_BITS)
        model = fit_frequency(fit, presets["coarse"], units)
        offset = centre + start_offset_units * unit_hz(fit, centre)[0] - model

    # REF rises at whole cycles. The run pauses a quarter cycle before the first edge
    # after release and shifts REF so that the oscillator lags it by the step there.
    first = (SETTLE_LEAD + 1) * period
    pause = first - period / 4
    release = first - 0.4 * period
    stop = first + length
    start_phase = -phase_step * centre
    vdd = run["vdd"]
    before = [f"stop when time > {pause:.6e}"]
    after = [
        "let lagnow = v(lag)[length(v(lag)) - 1]",
        f"let shifted = lagnow - {phase_step * 1e12:.6f}",
        "alter vshift dc = $&shifted",
        "print shifted",
        "delete all",
        "resume",
    ]
    deck = model_deck(run, fit, logic="loop", stop=stop, delay="0",
                      reset=f"0 {vdd} 10p {vdd} 20p 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd} 1 {vdd}",
                      phase=start_phase, gear=f"0 {vdd} 1 {vdd}", presets=presets, offset=offset,
                      before=before, after=after, waves=[f"v({wave})" for wave in SETTLE_WAVES],
                      output=f"{name}_wave.txt")
    simulate(run, name, deck, [f"{name}_wave.txt"])
    data = measure.read_wrdata(run["dir"] / f"{name}_wave.txt", SETTLE_WAVES)
    edges = ref_edges(fref, data["time"], data["delay"], first - period / 2, stop)
    error = np.interp(edges, data["time"], data["lag"]) * 1e-12
    if edges.size < 8 or abs(error[0] - phase_step) > STEP_ACCURACY:
        raise BenchError(f"the model's first REF edge after release is not {phase_step * 1e12:g} ps "
                         f"from balance (see {name}.log)")
    return {"ref": edges, "error": error + presets.get("balance", 0.0), "release": release,
            "time": data["time"], "dec1": data["dec1"], "dec0": data["dec0"], "clk_log": data["clk"],
            "units": data["count"]}


def ref_edges(fref, times, delay_ps, start, stop):
    """Rising REF edges in [start, stop], where fref (t - delay) is a whole number."""
    times = np.asarray(times, dtype=float)
    phase = fref * (times - np.asarray(delay_ps, dtype=float) * 1e-12)
    whole = np.floor(phase)
    hits = np.nonzero(whole[1:] > whole[:-1])[0]
    targets = whole[hits + 1]
    fraction = (targets - phase[hits]) / (phase[hits + 1] - phase[hits])
    edges = times[hits] + fraction * (times[hits + 1] - times[hits])
    return edges[(edges >= start) & (edges <= stop)]


# ============================================================================
# Jitter transfer
# ============================================================================

def tone_plan(tones_mhz, start):
    """(frequency, start, measure from, end) of each tone, back to back."""
    plan, now = [], start
    for tone in tones_mhz:
        frequency = tone * 1e6
        periods = max(TONE_PERIODS, math.ceil(TONE_MEASURE * frequency))
        settle = math.ceil(TONE_SETTLE * frequency) / frequency
        end = now + settle + periods / frequency
        plan.append((frequency, now, now + settle, end))
        now = end
    return plan


def modulation(peak, plan):
    """REF delay in ps: a sine for each tone, zero at each tone's start and end."""
    terms = [f"(u(time - {begin:.9e}) - u(time - {end:.9e})) * "
             f"sin(6.283185307179586 * {frequency:.6e} * (time - {begin:.9e}))"
             for frequency, begin, _, end in plan]
    return f"{peak * 1e12:.6g} * (" + " + ".join(terms) + ")"


def tone(times, values, frequency):
    """Complex amplitude of a sine at frequency in values, with offset and slope removed."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size != values.size or times.size < 8:
        raise ValueError("tone needs at least 8 samples of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("tone input holds nan or inf")
    if frequency <= 0 or (times[-1] - times[0]) * frequency < 1:
        raise ValueError("tone needs at least one whole period in the record")
    angle = 2 * np.pi * frequency * times
    span = times - times[0]
    basis = np.column_stack([np.ones_like(times), span, np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(coefficients[2], coefficients[3])


def bandwidth(frequencies, gains):
    """-3 dB frequency: the highest crossing of 1/sqrt(2), interpolated on log axes.

    Returns the highest frequency when every gain is above the level, so a sweep
    that never falls reads at least its top, and fails when the first gain is below.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.size != gains.size or frequencies.size < 2:
        raise ValueError("bandwidth needs two or more frequencies with one gain each")
    if np.any(np.diff(frequencies) <= 0) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive and rising")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("gains must be positive and finite")
    level = 1 / math.sqrt(2)
    if gains[0] < level:
        raise ValueError(f"gain {gains[0]:.3f} at the lowest tone is already below -3 dB")
    above = np.nonzero(gains >= level)[0]
    last = above[-1]
    if last == gains.size - 1:
        return float(frequencies[-1])
    x0, x1 = np.log(frequencies[last]), np.log(frequencies[last + 1])
    y0, y1 = np.log(gains[last]), np.log(gains[last + 1])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def transfer_run(run, fit, presets, gear, peak, tones_mhz=TONES_MHZ, name=None):
    """Jitter transfer in one gear: gain at each tone and the -3 dB frequency."""
    name = name or f"model_bw_{gear}"
    vdd, fref = run["vdd"], run["fref"]
    centre = 32 * fref
    start = GEAR_LOCK + (GEAR_SHIFT if gear == "low" else 0.0)
    plan = tone_plan(tones_mhz, start)
    stop = plan[-1][3]
    gear_points = f"0 {vdd} 1 {vdd}" if gear == "high" else \
        f"0 {vdd} {GEAR_LOCK:.6e} {vdd} {GEAR_LOCK + 20e-12:.6e} 0 1 0"
    release = 0.6 / fref
    deck = model_deck(run, fit, logic="loop", stop=stop, delay=modulation(peak, plan),
                      reset=f"0 {vdd} 10p {vdd} 20p 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd} 1 {vdd}",
                      phase=0.0, gear=gear_points, presets=presets,
                      waves=["v(ph)", "v(delay)"], grid=0.25 / fref, output=f"{name}_wave.txt",
                      step=LONG_STEP)
    simulate(run, name, deck, [f"{name}_wave.txt"])
    data = measure.read_wrdata(run["dir"] / f"{name}_wave.txt", ["ph", "delay"])

    # The oscillator's edges move by -ph / f; REF's by the delay
    output = -data["ph"] / centre
    gains, phases = [], []
    for frequency, _, begin, end in plan:
        window = (data["time"] >= begin) & (data["time"] <= end)
        answer = tone(data["time"][window], output[window], frequency)
        stimulus = tone(data["time"][window], data["delay"][window] * 1e-12, frequency)
        gains.append(abs(answer) / abs(stimulus))
        phases.append(math.degrees(np.angle(answer / stimulus)))
    return {"tones": [plan_entry[0] for plan_entry in plan], "gains": gains, "phases": phases,
            "bandwidth": bandwidth([entry[0] for entry in plan], gains)}


# ============================================================================
# Cold start, steady low gear and relock
# ============================================================================

def cold_deck(run, fit, output):
    vdd, fref = run["vdd"], run["fref"]
    pause = COLD_LIMIT + 0.5e-6
    stop = pause + STEADY_DELAY + STEADY_SPAN + RELOCK_SPAN + 0.5e-6
    # The step follows the last lock before the pause, because the sequencer drops
    # lock once for a centring step
    before = [f"stop when time > {pause:.6e}"]
    after = [
        "let tlock = -1",
        f"meas tran tlock when v(locked)={vdd / 2:g} rise=last",
        "if tlock < 0",
        "  linearize " + " ".join(f"v({wave})" for wave in COLD_WAVES),
        f"  wrdata {output} " + " ".join(f"v({wave})" for wave in COLD_WAVES),
        "  quit",
        "end",
        f"let tstep = tlock + {STEADY_DELAY + STEADY_SPAN:.6e}",
        f"if tstep < {pause + 0.1e-6:.6e}",
        f"  let tstep = {pause + 0.1e-6:.6e}",
        "end",
        "let tramp = tstep + 20e-12",
        f"alter @vstep[pwl] = [ 0 0 $&tstep 0 $&tramp {RELOCK_STEP * 1e12:g} 1 {RELOCK_STEP * 1e12:g} ]",
        f"let tend = tstep + {RELOCK_SPAN + 0.1e-6:.6e}",
        "print tlock tstep tend",
        "delete all",
        "stop when time > $&tend",
        "resume",
    ]
    reset = f"0 0 {RESET_TIME:.6e} 0 {RESET_TIME + 20e-12:.6e} {vdd} 1 {vdd}"
    deck = model_deck(run, fit, logic="full", stop=stop, delay="V(step)", reset=reset, phase=0.0,
                      before=before, after=after,
                      waves=[f"v({wave})" for wave in COLD_WAVES], grid=SAMPLE_GRID, output=output,
                      step=LONG_STEP)
    deck = deck.replace("VSHIFT shift 0 0", "VSHIFT shift 0 0\nVSTEP step 0 PWL(0 0 1 0)")
    return deck, stop


def rising(times, values, level):
    return measure.crossings(times, values, level, "rise")


def falling(times, values, level):
    return measure.crossings(times, values, level, "fall")


def cold_figures(times, locked, fail, delay, vdd, reset=RESET_TIME):
    """Cold lock time, lock losses over the steady span and relock time (s).

    The cold lock is the first rise of locked that holds for STEADY_DELAY, because
    the sequencer drops lock again for a centring step.
    """
    level = vdd / 2
    rises = rising(times, locked, level)
    falls = falling(times, locked, level)
    held = [rise for rise in rises
            if not np.any((falls > rise) & (falls < rise + STEADY_DELAY)) and times[-1] >= rise + STEADY_DELAY]
    figures = {"cold_locked": int(bool(held) and held[0] <= reset + COLD_LIMIT),
               "failed": int(np.any(np.asarray(fail) > level))}
    if not held:
        return figures
    first = float(held[0])
    figures["cold_lock"] = first - reset

    steps = rising(times, delay, 0.5 * RELOCK_STEP * 1e12)
    step = float(steps[0]) if steps.size else math.inf
    begin, end = first + STEADY_DELAY, min(first + STEADY_DELAY + STEADY_SPAN, step)
    if end - begin < STEADY_SPAN * 0.999 or times[-1] < begin + STEADY_SPAN:
        return figures
    figures["lock_losses"] = int(np.count_nonzero((falls > begin) & (falls <= end)))

    if not math.isfinite(step):
        return figures
    after = falls[falls > step]
    if after.size == 0:
        return figures
    back = rises[rises > after[0]]
    if back.size:
        figures["relock"] = float(back[0]) - step
    return figures


def cold_run(run, fit, name="model_cold"):
    deck, _ = cold_deck(run, fit, f"{name}_wave.txt")
    simulate(run, name, deck, [f"{name}_wave.txt"], may_fail=["tlock"])
    data = measure.read_wrdata(run["dir"] / f"{name}_wave.txt", COLD_WAVES)
    # The run stops at the pause when it never locked, and otherwise once the relock
    # span is over, and linearize pads the rest with zeros
    end = re.search(r"(?m)^tend\s*=\s*(\S+)", (run["dir"] / f"{name}.log").read_text(errors="replace"))
    kept = data["time"] <= (float(end.group(1)) if end else COLD_LIMIT + 0.5e-6)
    data = {key: value[kept] for key, value in data.items()}
    return cold_figures(data["time"], data["locked"], data["fail"], data["delay"], run["vdd"])


# ============================================================================
# Acquisition after band search
# ============================================================================

def acquire_deck(run, fit, offset, output):
    """The full logic from cold in high gear with no centring, the tank moved by offset (Hz)."""
    vdd = run["vdd"]
    reset = f"0 0 {RESET_TIME:.6e} 0 {RESET_TIME + 20e-12:.6e} {vdd} 1 {vdd}"
    write = (CONTROL_ADDRESS, CONTROL_HIGH_ONLY, RESET_TIME + WRITE_START, RESET_TIME + WRITE_END)
    return model_deck(run, fit, logic="full", stop=COLD_LIMIT, delay="0", reset=reset, phase=0.0,
                      offset=offset, waves=[f"v({wave})" for wave in ACQUIRE_WAVES], grid=ACQUIRE_GRID,
                      output=output, write=write, step=ACQUIRE_STEP)


def acquire_release(times, code, units):
    """The filter's release after the last band change: the bank's first move off its preset.

    The sequencer holds the filter at its preset word through the search, so the
    bank shows that word alone until the first decision pair moves it.
    """
    moves = np.nonzero(np.abs(np.diff(code)) > 0.5)[0]
    after = times > (times[moves[-1] + 1] if moves.size else times[0])
    held = float(np.mean(units[after][:ACQUIRE_HELD]))
    moved = np.nonzero(after & (np.abs(units - held) > 0.75))[0]
    if np.count_nonzero(after) < ACQUIRE_HELD or moved.size == 0:
        raise BenchError("the filter never left its preset word after the band search")
    return float(times[moved[0]]), float(held), int(round(float(np.median(code[after]))))


def acquire_run(run, fit, sign, units, name="model_acquire"):
    """Band search, then high-gear acquisition from the preset word units off the target.

    The tank is moved so that the preset word of the band nearest mid range lies
    units fine units off 32 x f_ref with the sign given. Returns the record in the
    form of a settling run's, with the release offset that the chosen band gives.
    """
    fref = run["fref"]
    centre = 32 * fref
    presets = presets_for(fit, fref)
    unit = unit_hz(fit, centre)[0]
    offset = centre + sign * units * unit - fit_frequency(fit, presets["coarse"], PRESET_MID)
    simulate(run, name, acquire_deck(run, fit, offset, f"{name}_wave.txt"), [f"{name}_wave.txt"])
    data = measure.read_wrdata(run["dir"] / f"{name}_wave.txt", ACQUIRE_WAVES)
    release, held, chosen = acquire_release(data["time"], np.round(data["code"]), data["count"])
    release_offset = (fit_frequency(fit, chosen, held) + offset - centre) / unit
    edges = ref_edges(fref, data["time"], data["delay"], release, data["time"][-1] - 1 / fref)
    error = np.interp(edges, data["time"], data["lag"]) * 1e-12
    print(f"model acquisition: band {chosen}, released {release * 1e6:.3f} us at {release_offset:+.2f} "
          f"units", file=sys.stderr)
    return {"ref": edges, "error": error, "release": release, "time": data["time"],
            "dec1": data["dec1"], "dec0": data["dec0"], "clk_log": data["clk"], "units": data["count"],
            "start_units": held, "release_offset_units": release_offset, "coarse": chosen}


# ============================================================================
# Model bench figures
# ============================================================================

def model_figures(run, fit):
    """The model bench's runs, two at a time, and their figures."""
    centre = 32 * run["fref"]
    model_fit = trap_corrected(fit, fit["step"])
    presets = presets_for(model_fit, run["fref"])
    jobs = {
        "cold": lambda: cold_run(run, model_fit),
        "high": lambda: transfer_run(run, model_fit, presets, "high", HIGH_PEAK),
        "low": lambda: transfer_run(run, model_fit, presets, "low", LOW_PEAK),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        results = {}
        for key, future in futures.items():
            results[key] = future.result()
            print(f"model bench: {key} run done", file=sys.stderr)

    fine, prop = unit_hz(model_fit, centre)
    figures = {
        "fit_f_code0_ghz": fit_frequency(fit, 0, 0) / 1e9,
        "fit_f_code63_ghz": fit_frequency(fit, 63, 0) / 1e9,
        "fit_fine_mhz": fine / 1e6,
        "fit_prop_mhz": prop / 1e6,
        "preset_coarse": presets["coarse"],
        "bw_high_mhz": results["high"]["bandwidth"] / 1e6,
        "bw_low_mhz": results["low"]["bandwidth"] / 1e6,
    }
    for gear in ("high", "low"):
        for frequency, gain in zip(results[gear]["tones"], results[gear]["gains"]):
            figures[f"gain_{gear}_{frequency / 1e6:g}mhz_db"] = 20 * math.log10(gain)
    cold = results["cold"]
    figures["cold_locked"] = cold["cold_locked"]
    figures["search_failed"] = cold["failed"]
    if "cold_lock" in cold:
        figures["cold_lock_us"] = cold["cold_lock"] * 1e6
    if "lock_losses" in cold:
        figures["lock_losses"] = cold["lock_losses"]
    if "relock" in cold:
        figures["relock_us"] = cold["relock"] * 1e6
    return figures

