#!/usr/bin/env python3
# ============================================================================
# dj.py  low-gear deterministic jitter on the transistor loop
# ============================================================================

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop        # noqa: E402
import loop_model  # noqa: E402
import measure     # noqa: E402


# ============================================================================
# Settings
# ============================================================================

STEP            = 0.625e-12   # 200 steps a cycle at 8 GHz, in every deck of this bench
FIRST_READ      = 30e-9       # the slow nets settle from the fit state before the first reading
READINGS        = 3           # tank readings with the logic held, the word moved after each
READ_CYCLES     = 10          # REF cycles from each reading to the next
PHASE_CYCLES    = 2           # REF cycles from the last reading to the phase pause
PROGRESS_STEP   = 10e-9
UNIT_SPAN       = 2           # least move, in units, that the first two readings take a slope over
# Later readings take the slope over the last two, where the word moved at least
# LOCAL_SPAN units, because the fine units differ by up to a third along the bank
LOCAL_SPAN      = 1

# The loop is released in high gear, which takes the rest of the word error back
# with Ki_hi (1/e in about 36 REF cycles), and is moved to its last low-gear stage
# at the first reversal of the decisions after HIGH_GEAR, so the phase starts low
# gear near the balance. Without a reversal in SWITCH_CYCLES it moves at the end of
# that window. LOW_LENGTH runs from the start of the window.
HIGH_GEAR       = 110e-9
SWITCH_CYCLES   = 8
LOW_LENGTH      = 120e-9

# The kept stretch starts at the second reversal of the decisions in low gear, and
# never sooner than LEAST_SKIP REF cycles after the move.
LEAST_SKIP      = 4
START_BOUND     = 0.5         # fine units between the released word and 32 x f_ref
UP_SHARE        = (0.1, 0.9)  # outside this the decisions run one way and lock is lost

WAVES = ["tankp", "tankn", "ckp", "ckn", "div32", "refb", "dec1", "dec0", "clk_log", "units"]

# CI form. The slow nets settle in a run of the loop deck at the fit's step with the
# logic held, because the fit's own deck lacks the divider chain and the detector and
# its TX ends about 30 mV from the loop deck's (0.55 against 0.58 V at slow), which
# drifts the tank by about 10 kHz/ns, several times what Ki_lo follows in low gear.
# The settle run stops by count once TX moves less than SETTLE_SLOPE.
SETTLE_STEP     = 2.5e-12
SETTLE_FIRST    = 40e-9       # first TX window ends here
SETTLE_WINDOWS  = 16          # most windows of WINDOW_CYCLES REF cycles
WINDOW_CYCLES   = 4
SETTLE_SLOPE    = 0.05e-3 / 1e-9  # V/s at TX, about 2 kHz/ns of tank drift at slow

# The jitter run holds the settled word, trims it once and releases the logic in
# its last low-gear stage at the detector's balance. It ends KEPT_CYCLES REF cycles
# after the kept stretch starts, and at the latest LOW_CYCLES after release.
TRIM_START      = 8e-9        # the tank's start-up transient is over by here
LOW_CYCLES      = 40
ONE_WAY_CYCLES  = 16          # a run whose decisions have not turned by here stops
KEPT_CYCLES     = 22
LEAST_KEPT      = 21          # REF edges, so at least 20 REF cycles
END_CYCLES      = 8           # the last decisions must hold both UP and DN
CI_START_BOUND  = 0.3         # fine units between the released word and 32 x f_ref
PHASE_BOUND     = 3e-12       # first REF edge from the balance

# The balance is found by a sweep at the fit's step in 6 ps bins, then by one at
# this bench's step in FINE_PITCH bins across FINE_SPAN either side of it
FINE_PITCH      = 1e-12
FINE_SPAN       = 6e-12

# The tank starts from a kick, and while it grows the trim's integrator sees a dead
# tank and pulls TX about 30 mV below its settled value within 2 ns, which then
# recovers with a time constant of about 25 ns at slow. TX is therefore held at its
# settled value through a switch until the tank has reached its swing.
TX_HOLD         = 5e-9

CI_WAVES = WAVES + ["tx", "vk", "vreg"]
SETTLE_WAVES = ["ckp", "ckn", "tx", "vk", "vreg"]


class BenchError(Exception):
    pass


# ============================================================================
# Presets
# ============================================================================

def fit_at_step(fit, step):
    """The model's fit moved from its own step to step, by trap's (wh)^2/12."""
    true = loop_model.trap_corrected(fit, fit["step"])
    # trap_corrected takes the bias at the fitted code-0 frequency, and so does this
    centre = 1e9 / math.sqrt(fit["base"])
    scale = (1 - (2 * math.pi * centre * step) ** 2 / 12) ** -2
    moved = dict(true)
    for key in ("base", "fine", "prop"):
        moved[key] = true[key] * scale
    moved["coarse"] = [value * scale for value in true["coarse"]]
    moved["step"] = step
    return moved


def start_presets(run, fit):
    """Band, first word, fine and proportional units from the fit, and the start voltages.

    The band comes from the fit moved to this bench's step. The word itself is
    read again in the loop run at this step, so the fit's word only starts it.
    """
    target = 32 * run["fref"]
    moved = fit_at_step(fit, STEP)
    presets = loop_model.presets_for(moved, run["fref"])
    fine, prop = loop_model.unit_hz(moved, target)
    presets.update({"first_units": int(round(presets["units"])), "fit_unit_hz": fine, "prop_hz": prop})
    codes = {state[0]: state[1] for state in loop_model.fit_states()}
    nearest = min(fit["nodes"], key=lambda name: abs(codes[name] - presets["coarse"]))
    run["bias"] = fit["nodes"][nearest]
    return presets


def detector_run(run):
    """The loop bench's detector sweep, at this bench's step."""
    # detector_deck reads the loop module's step
    loop.STEP = STEP
    loop.simulate(run, "detector", loop.detector_deck(run), ["detector_wave.txt"])
    sweep = measure.read_wrdata(run["dir"] / "detector_wave.txt", ["refb", "div", "up"])
    return loop.detector_balance(run, sweep)


# ============================================================================
# Loop run
# ============================================================================

NAMES = ("first", "second", "third", "fourth")


def schedule(run):
    """Readings and the phase pause, each in a low half of REF, the switch window and the end."""
    period = 1.0 / run["fref"]
    cycles = int(np.ceil((FIRST_READ - loop.REF_START) / period))
    first = loop.REF_START + (cycles + 0.75) * period
    readings = first + READ_CYCLES * period * np.arange(READINGS)
    phase = readings[-1] + PHASE_CYCLES * period
    window = phase + np.ceil(HIGH_GEAR / period) * period
    checks = window + period * np.arange(SWITCH_CYCLES + 1)
    return readings, phase, checks, window + LOW_LENGTH


def reset_pulse(at):
    """A short reset release inside a pause, so the logic loads the new word."""
    return f" {at + 0.1e-9:.6e} 0 {at + 0.15e-9:.6e} {{vdd}} {at + 0.5e-9:.6e} {{vdd}} {at + 0.55e-9:.6e} 0"


def clipped_word(name, scale, top):
    """Control lines that set the vector word from name units, held inside the word's range."""
    return [f"let word = floor({name} * {scale} + 0.5)",
            "if word < 0", "let word = 0", "end",
            f"if word > {top}", f"let word = {top}", "end"]


def load_word(vdd, word_bits):
    """Control lines that drive the word sources from the vector word."""
    lines = []
    for bit in range(word_bits):
        lines += [f"let level = {vdd:g} * (floor(word / {1 << bit}) - 2 * floor(word / {2 << bit}))",
                  f"alter vword{bit} dc = $&level"]
    return lines


def read_tank(name, pause, target, vdd, prop_hz):
    """Held frequency before pause, moved to an even UP share.

    osc_prop follows UP while the logic is held, and in lock UP takes about half
    the cycles, so the reading is moved by the proportional unit to that share.
    """
    window = loop.FREQ_CYCLES / target + 0.5e-9
    return [
        *loop.held_frequency(f"{name}raw", pause, target),
        f"meas tran {name}up avg v(xtop.up) from={pause - window:.6e} to={pause:.6e}",
        f"let {name} = {name}raw + (0.5 - {name}up / {vdd:g}) * {prop_hz:.6e}",
        f"print {name}",
    ]


def gear_levels(vdd, at):
    """PWL points of the gear and skip_stages inputs, moving to low gear at at."""
    return (f"0 {vdd:g} {at + 0.1e-9:.6e} {vdd:g} {at + 0.15e-9:.6e} 0",
            f"0 0 {at + 0.1e-9:.6e} 0 {at + 0.15e-9:.6e} {vdd:g}")


def switch_control(vdd, checks, stop):
    """Control lines that move the loop to low gear at the first reversal of DEC1.

    Each check is one REF period after the last, so DEC1 holds one new decision
    at each. The sources already move at the window's end, where no reversal came.
    """
    lines = ["let switched = 0", f"let switchtime = {checks[-1]:.6e}"]
    for index, at in enumerate(checks):
        gear, skip = gear_levels(vdd, at)
        lines += ["delete all", f"stop when time > {at:.6e}", "resume",
                  f"echo progress {at * 1e9:.0f} ns of {stop * 1e9:.0f} ns",
                  f"meas tran decision{index} find v(dec1) at={at - 20e-12:.6e}"]
        if index == 0 or index == len(checks) - 1:
            continue
        lines += [
            "if switched < 0.5",
            f"if abs(decision{index} - decision{index - 1}) > {vdd / 2:g}",
            f"alter @vgear[pwl] = [ {gear} ]",
            f"alter @vskip[pwl] = [ {skip} ]",
            f"let switchtime = {at:.6e}",
            "let switched = 1",
            "end",
            "end",
        ]
    return lines + ["print switchtime", "print switched"]


def dj_deck(run, presets):
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    high = period / 2 - 50e-12
    readings, phase, checks, stop = schedule(run)
    target = 32 * run["fref"]
    coarse, start = presets["coarse"], presets["first_units"]
    unit, prop_hz = presets["fit_unit_hz"], presets["prop_hz"]
    lead = presets["balance"]
    scale = 1 << loop.FRAC_BITS
    word_bits = loop.FRAC_BITS + 5
    top = (loop.INT_MAX + 1) * scale - 1

    # Logic input vector, top bit first: gear (bit 21) and skip_stages (bit 20) from
    # their own sources, spare bits low, then the word
    control = (["clk_d", "rst_n_d", "dec1_d", "dec0_d", "gear_d", "skip_d"] + ["zero_d"] * 5
               + [f"word{bit}_d" for bit in reversed(range(word_bits))])
    word = start * scale
    word_sources = [f"VWORD{bit} word{bit} 0 {vdd * ((word >> bit) & 1):g}" for bit in range(word_bits)]
    coarse_sources = [f"VBN{bit} bn{bit} 0 {0 if (coarse >> bit) & 1 else vdd:g}"
                      for bit in range(loop.COARSE_BITS)]
    gear, skip = gear_levels(vdd, checks[-1])

    base = f"0 {vdd} 10p {vdd} 20p 0"

    # First reading at the fit's word, then the nearest whole word
    reset = base + reset_pulse(readings[0]).format(vdd=vdd)
    trims = [
        *read_tank("first", readings[0], target, vdd, prop_hz),
        f"let moved = floor({start} + ({target:.9e} - first) / {unit:.6e} + 0.5)",
        "if moved < 0",
        "let moved = 0",
        "end",
        f"if moved > {loop.INT_MAX}",
        f"let moved = {loop.INT_MAX}",
        "end",
        f"let word = moved * {scale}",
        "print moved",
        *load_word(vdd, word_bits),
        f"alter @vrst[pwl] = [ {reset} 1 0 ]",
        "delete all",
        f"stop when time > {readings[1]:.6e}",
        "resume",
        # Second reading, then the word with its fraction. Where the word moved far
        # enough the two readings give the unit, otherwise the fit's unit serves.
        *read_tank("second", readings[1], target, vdd, prop_hz),
        f"let slope = {unit:.6e}",
        f"let span = abs(moved - {start})",
        f"if span >= {UNIT_SPAN}",
        f"let slope = (second - first) / (moved - {start})",
        "end",
        "print slope",
        "let estimate = moved + (" + f"{target:.9e} - second) / slope",
        "print estimate",
        *clipped_word("estimate", scale, top),
        "let secondwhole = moved",
    ]

    # Each later reading is taken at the whole word that the last one asked for and
    # sets the fraction again
    for index, at in enumerate(readings[1:], start=1):
        reset += reset_pulse(at).format(vdd=vdd)
        following = readings[index + 1] if index + 1 < READINGS else phase
        trims += [*load_word(vdd, word_bits),
                  f"alter @vrst[pwl] = [ {reset} 1 0 ]",
                  "delete all",
                  f"stop when time > {following:.6e}",
                  "resume"]
        if index + 1 < READINGS:
            before, name = NAMES[index], NAMES[index + 1]
            trims += [*read_tank(name, following, target, vdd, prop_hz),
                      f"let {name}whole = floor(word / {scale})",
                      f"if abs({name}whole - {before}whole) >= {LOCAL_SPAN}",
                      f"let slope = ({name} - {before}) / ({name}whole - {before}whole)",
                      "end",
                      f"let {name}slope = slope",
                      f"print {name}slope",
                      f"let {name}word = {name}whole + ({target:.9e} - {name}) / slope",
                      f"print {name}word",
                      *clipped_word(f"{name}word", scale, top)]
    trims.append("print word")

    # REF is placed as in the loop bench, with its first edge at the balance
    placement = [
        *read_tank("held", phase, target, vdd, prop_hz),
        *loop.ref_placement(vdd, period, phase, lead, "heldraw", reset),
    ]

    progress = []
    for mark in np.arange(phase + PROGRESS_STEP, checks[0], PROGRESS_STEP):
        progress += ["delete all", f"stop when time > {mark:.6e}", "resume",
                     f"echo progress {mark * 1e9:.0f} ns of {stop * 1e9:.0f} ns"]
    progress += switch_control(vdd, checks, stop)
    for mark in np.arange(checks[-1] + PROGRESS_STEP, stop, PROGRESS_STEP):
        progress += ["delete all", f"stop when time > {mark:.6e}", "resume",
                     f"echo progress {mark * 1e9:.0f} ns of {stop * 1e9:.0f} ns"]
    progress += ["delete all", "resume"]

    # Thermometer units on, from the active-low drives, plus the dither unit
    units = " + ".join([f"(v(tn{index}) lt {vdd / 2:g})" for index in range(loop.THERM_UNITS)]
                       + [f"(v(xtop.d30) gt {vdd / 2:g})"])
    saved = ["v(tankp)", "v(tankn)", "v(ckp)", "v(ckn)", "v(div32)", "v(refb)", "v(dec1)",
             "v(dec0)", "v(clk_log)", "v(ref_source)", "v(xtop.up)", "v(xtop.d30)"]
    saved += [f"v(tn{index})" for index in range(loop.THERM_UNITS)]
    return "\n".join([
        "* pistil low-gear jitter from presets at 200 steps a cycle",
        loop.includes(run),
        loop.top_copy("pistil_loop"),
        "",
        ".option klu",
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        f"VHI hi 0 {vdd}",
        f"VREFS ref_source 0 PULSE(0 {vdd} {loop.REF_START:g} 50p 50p {high:g} {period:g})",
        "RREF ref_source ref 50",
        f"VRST rst_b 0 PWL({base} 1 0)",
        f"VGATE gate 0 {vdd}",
        f"VGEAR gear 0 PWL({gear})",
        f"VSKIP skip 0 PWL({skip})",
        *word_sources,
        *coarse_sources,
        loop.top_instance("pistil_loop"),
        loop.tank_kick(),
        *loop.serialiser_load(vdd),
        loop.initial_conditions(run),
        "",
        *loop.logic_block(vdd, control, word_bits),
        "AGEAR [gear skip] [gear_d skip_d] logic_adc",
        ".save " + " ".join(saved),
        "",
        ".control",
        "set wr_vecnames=0",
        f"stop when time > {readings[0]:.6e}",
        f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
        *trims,
        *placement,
        *progress,
        f"let units = {units}",
        "wrdata dj_wave.txt " + " ".join(saved[:9]) + " units",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run_dj(run, presets):
    before = loop.cpu_seconds()
    loop.simulate(run, "dj", dj_deck(run, presets), ["dj_wave.txt"], progress=r"progress \d+ ns of \d+ ns")
    cpu = loop.cpu_seconds() - before
    log = (run["dir"] / "dj.log").read_text(errors="replace")
    later = [name + kind for name in NAMES[2:READINGS] for kind in ("", "slope", "word")]
    values = {name: loop.printed(log, name)
              for name in ["first", "moved", "second", "slope", "estimate", "word", "held", "heldup",
                           "release", "switchtime", "switched"] + later}
    _, phase, checks, stop = schedule(run)
    if not loop.RELEASE_LEAD * 0.99 < values["release"] - phase < loop.RELEASE_LEAD + 3 / run["fref"]:
        raise BenchError(f"release at {values['release']:g} s does not follow the pause at {phase:g} s")
    if not checks[0] < values["switchtime"] <= checks[-1]:
        raise BenchError(f"the move to low gear at {values['switchtime']:g} s is outside its window")
    data = measure.read_wrdata(run["dir"] / "dj_wave.txt", WAVES)
    values["cpu_s"] = cpu
    values["speed"] = stop * 1e9 / cpu if cpu > 0 else float("nan")
    return data, values


# ============================================================================
# Measurement
# ============================================================================

def tie(rise, fall, period):
    """Time-interval error of alternating crossings against an ideal clock of period.

    Both edges count, because the half-rate serialiser launches data on each.
    The ideal clock's phase is set so that the mean error is zero. Every gap
    must be half a period within a quarter, so a missing, extra or swapped
    crossing stops the measurement rather than shifting the count.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if not period > 0:
        raise ValueError("period must be positive")
    if rise.size < 2 or fall.size < 2:
        raise ValueError(f"{rise.size} rising and {fall.size} falling crossings, at least 2 of each needed")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("a crossing time is not finite")
    times = np.concatenate((rise, fall))
    kinds = np.concatenate((np.ones(rise.size), np.zeros(fall.size)))
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("rising and falling crossings do not alternate")
    gaps = np.diff(times)
    half = period / 2
    if np.any(np.abs(gaps - half) > half / 4):
        worst = gaps[np.argmax(np.abs(gaps - half))]
        raise ValueError(f"a crossing gap of {worst * 1e12:.2f} ps is not half of {period * 1e12:.2f} ps")
    error = times - half * np.arange(times.size)
    return times, error - error.mean()


def clock_tie(t, plus, minus, period, start, stop):
    """TIE of a differential clock's zero crossings between start and stop."""
    t = np.asarray(t, dtype=float)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 4:
        raise ValueError("the window holds fewer than 4 samples")
    differential = np.asarray(plus, dtype=float)[window] - np.asarray(minus, dtype=float)[window]
    rise = measure.crossings(t[window], differential, 0.0, "rise")
    fall = measure.crossings(t[window], differential, 0.0, "fall")
    return tie(rise, fall, period)


def edge_tie(edges, period):
    """TIE of one edge a period against an ideal clock, mean removed."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{edges.size} edges, at least 2 finite ones needed")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period) > period / 4):
        raise ValueError("an edge gap is not one period")
    error = edges - period * np.arange(edges.size)
    return error - error.mean()


def kept_start(ref, up, least=LEAST_SKIP):
    """Index of the first REF edge kept: the second reversal of the decisions.

    A loop started at the balance first runs one way while its phase and the
    proportional unit find their limit cycle. Two reversals mean it has turned
    both ways, and least keeps a few cycles out whatever the decisions do.
    """
    up = np.asarray(up, dtype=bool)
    if up.size != np.asarray(ref).size or up.size < least + 2:
        raise ValueError(f"{up.size} decisions for {np.asarray(ref).size} REF edges")
    reversals = np.nonzero(up[1:] != up[:-1])[0] + 1
    if reversals.size < 2:
        raise ValueError("the decisions reversed fewer than twice, so the loop never turned")
    return max(int(reversals[1]), least)


def dj_figures(run, presets, data, values):
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    clock = period / 32
    release = values["release"]
    switch = values["switchtime"]
    time = data["time"]
    end = time[-1]

    # Phase error at each buffered REF edge after release
    ref = loop.edges(data, "refb", vdd)
    ref = ref[(ref > release) & (ref + 0.75 * period < end)]
    ref, error, unpaired = measure.pair_edges(ref, loop.edges(data, "div32", vdd), period, release, end)
    slips = unpaired + measure.slips(error, period)
    # DEC1 holds each REF cycle's decision from the falling edge after it
    up = np.interp(ref + 0.75 * period, time, data["dec1"]) > vdd / 2

    # Low gear takes effect at the clk_log edge after the move
    low = ref > switch + period
    high = ~low
    low_ref, low_error, low_up = ref[low], error[low], up[low]
    if low_ref.size < LEAST_SKIP + 2:
        raise ValueError(f"only {low_ref.size} REF edges after the move to low gear")
    try:
        first = kept_start(low_ref, low_up)
    except ValueError as failure:
        raise ValueError(f"{failure} (phase error {low_error[0] * 1e12:.1f} to {low_error[-1] * 1e12:.1f} ps "
                         f"over {low_ref.size} REF cycles of low gear, UP share {np.mean(low_up):.2f})") from None
    begin = low_ref[first]
    kept_error = low_error[first:]
    up_share = float(np.mean(low_up[first:]))
    cycle = loop.limit_cycle_period(kept_error, longest=kept_error.size // 2)

    crossing, tank = clock_tie(time, data["tankp"], data["tankn"], clock, begin, end)
    _, buffered = clock_tie(time, data["ckp"], data["ckn"], clock, begin, end)
    divided = loop.edges(data, "div32", vdd)
    divided = edge_tie(divided[(divided >= begin) & (divided <= end)], period)

    # Integral word in high gear before the move, and the bank's mean over the kept stretch
    ticks, level = loop.integral_levels(data, vdd, period, release)
    last = (ticks < switch) & (ticks > switch - 16 * period)
    switch_word = float(np.mean(level[last])) if np.any(last) else float("nan")
    kept = time >= begin
    low_word = float(np.trapezoid(data["units"][kept], time[kept]) / (end - begin))

    # the unit at the released word, from the last two readings
    unit = values[f"{NAMES[READINGS - 1]}slope"]
    fraction = values["word"] / (1 << loop.FRAC_BITS) - math.floor(values["word"] / (1 << loop.FRAC_BITS))
    start_offset = (values["held"] - 32 * run["fref"]) / unit + fraction
    figures = {
        "dj_pp_ps": float(np.ptp(tank)) * 1e12,
        "dj_buffer_pp_ps": float(np.ptp(buffered)) * 1e12,
        "dj_div32_pp_ps": float(np.ptp(divided)) * 1e12,
        "dj_drift_ps": measure.drift_slope(crossing, tank) * (crossing[-1] - crossing[0]) * 1e12,
        "phase_pp_ps": float(np.ptp(kept_error)) * 1e12,
        "phase_from_balance_ps": (float(np.mean(kept_error)) - presets["balance"]) * 1e12,
        "limit_cycle_refs": cycle,
        "up_share": up_share,
        "high_up_share": float(np.mean(up[high][-16:])),
        "slips": slips,
        "high_gear_ns": (switch - release) * 1e9,
        "switched_on_reversal": int(values["switched"]),
        "switch_error_ps": (float(low_error[0]) - presets["balance"]) * 1e12,
        "switch_word_units": switch_word,
        "low_word_units": low_word,
        "skipped_ns": (begin - switch) * 1e9,
        "kept_ns": (end - begin) * 1e9,
        "start_error_ps": (float(error[0]) - presets["balance"]) * 1e12,
        "start_offset_units": start_offset,
        "released_word_units": values["word"] / (1 << loop.FRAC_BITS),
        "first_offset_units": (values["first"] - 32 * run["fref"]) / unit,
        **{f"{name}_offset_units": (values[name] - 32 * run["fref"]) / unit
           for name in NAMES[2:READINGS]},
        "moved_units": values["moved"],
        "fine_unit_mhz": unit / 1e6,
        "fit_unit_mhz": presets["fit_unit_hz"] / 1e6,
        "preset_coarse": presets["coarse"],
        "detector_balance_ps": presets["balance"] * 1e12,
        "deck_speed_ns_per_cpu_s": values["speed"],
        "dj_run_cpu_s": values["cpu_s"],
    }

    checks = {
        "no slip": slips == 0,
        "decisions mixed": UP_SHARE[0] <= up_share <= UP_SHARE[1],
        "started near lock": abs(start_offset) <= START_BOUND,
    }
    return figures, checks


# ============================================================================
# CI form: balance and settled start
# ============================================================================

def detector_sweep(run, name, offsets, step):
    """The loop bench's detector sweep over offsets (s) at step, and its balance."""
    # detector_deck and detector_balance read the loop module's step and offsets
    held = loop.STEP, loop.SWEEP_OFFSETS
    loop.STEP, loop.SWEEP_OFFSETS = step, np.asarray(offsets, dtype=float)
    wave = run["dir"] / "detector_wave.txt"
    try:
        # both sweeps write this file, and simulate only checks that it exists
        wave.unlink(missing_ok=True)
        loop.simulate(run, name, loop.detector_deck(run), ["detector_wave.txt"])
        data = measure.read_wrdata(wave, ["refb", "div", "up"])
        return data, loop.detector_balance(run, data)
    finally:
        loop.STEP, loop.SWEEP_OFFSETS = held


def sweep_delay(run, data, offsets):
    """Median measured divider-minus-REF offset less the programmed one."""
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    offsets = np.asarray(offsets, dtype=float)
    ref = loop.edges(data, "refb", vdd)
    ref = ref[ref > loop.REF_START + (loop.SWEEP_LEAD - 0.5) * period][:offsets.size]
    kept, measured, unpaired = measure.pair_edges(ref, loop.edges(data, "div", vdd), period,
                                                  data["time"][0], data["time"][-1])
    if unpaired or kept.size != offsets.size:
        raise BenchError(f"the detector sweep paired {kept.size} of {offsets.size} divider edges")
    return float(np.median(measured - offsets))


def fine_offsets(coarse_balance, delay):
    """Programmed offsets of the fine sweep, centred on the coarse balance."""
    centre = coarse_balance - delay
    count = int(round(FINE_SPAN / FINE_PITCH))
    return centre + FINE_PITCH * np.arange(-count, count + 1)


def balance_sweeps(run):
    """Balance from a coarse sweep at the fit's step and a fine one at this bench's."""
    coarse_offsets = loop.SWEEP_OFFSETS
    data, coarse = detector_sweep(run, "detector", coarse_offsets, SETTLE_STEP)
    offsets = fine_offsets(coarse, sweep_delay(run, data, coarse_offsets))
    _, fine = detector_sweep(run, "detector_fine", offsets, STEP)
    return coarse, fine


def ci_schedule(run):
    """Trim pause and phase pause, each in a low half of REF, and the latest end."""
    period = 1.0 / run["fref"]
    cycles = int(np.ceil((TRIM_START - loop.REF_START) / period))
    trim = loop.REF_START + (cycles + 0.75) * period
    phase = trim + PHASE_CYCLES * period
    return trim, phase, phase + loop.RELEASE_LEAD + (LOW_CYCLES + 4) * period


def ci_netlist(run, presets, word, reset):
    """The loop deck with the logic's word, held in reset by the PWL points reset.

    gear is low and skip_stages high throughout, so the filter leaves every reset
    in its last low-gear stage.
    """
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    high = period / 2 - 50e-12
    coarse = presets["coarse"]
    word_bits = loop.FRAC_BITS + 5
    control = (["clk_d", "rst_n_d", "dec1_d", "dec0_d", "gear_d", "skip_d"] + ["zero_d"] * 5
               + [f"word{bit}_d" for bit in reversed(range(word_bits))])
    return [
        loop.includes(run),
        loop.top_copy("pistil_loop"),
        "",
        ".option klu",
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        f"VHI hi 0 {vdd}",
        f"VREFS ref_source 0 PULSE(0 {vdd} {loop.REF_START:g} 50p 50p {high:g} {period:g})",
        "RREF ref_source ref 50",
        f"VRST rst_b 0 PWL({reset} 1 0)",
        f"VGATE gate 0 {vdd}",
        "VGEAR gear 0 0",
        f"VSKIP skip 0 {vdd}",
        *[f"VWORD{bit} word{bit} 0 {vdd * ((word >> bit) & 1):g}" for bit in range(word_bits)],
        *[f"VBN{bit} bn{bit} 0 {0 if (coarse >> bit) & 1 else vdd:g}" for bit in range(loop.COARSE_BITS)],
        loop.top_instance("pistil_loop"),
        loop.tank_kick(),
        *loop.serialiser_load(vdd),
        loop.initial_conditions(run),
        *tx_hold(run),
        "",
        *loop.logic_block(vdd, control, word_bits),
        "AGEAR [gear skip] [gear_d skip_d] logic_adc",
    ]


def tx_hold(run):
    """A switch that holds TX at its start value for TX_HOLD, where the start holds TX."""
    start = run.get("bias", {}).get("xosc.xcore.tx")
    if start is None or not TX_HOLD > 0:
        return []
    return [f"VTXHOLD txheld 0 {start:g}",
            f"VTXGATE txgate 0 PWL(0 1 {TX_HOLD:.6e} 1 {TX_HOLD + 10e-12:.6e} 0)",
            "STXHOLD xtop.xosc.xcore.tx txheld txgate 0 txswitch",
            ".model txswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]


def settle_windows(run):
    """End times of the settle run's TX windows, whole REF cycles apart."""
    period = 1.0 / run["fref"]
    first = loop.REF_START + np.ceil((SETTLE_FIRST - loop.REF_START) / period) * period
    return first + WINDOW_CYCLES * period * np.arange(SETTLE_WINDOWS)


def settle_deck(run, presets):
    """The loop deck at the fit's step, held at the start word until TX stops moving."""
    vdd = run["vdd"]
    target = 32 * run["fref"]
    period = 1.0 / run["fref"]
    window = WINDOW_CYCLES * period
    ends = settle_windows(run)
    word = presets["settle_units"] << loop.FRAC_BITS
    tx = "v(xtop.xosc.xcore.tx)"
    nodes = run["slow_nodes"]

    control = [f"meas tran tx0 avg {tx} from={ends[0] - window:.6e} to={ends[0]:.6e}",
               "let running = 1", f"let settletime = {ends[-1]:.6e}", "let previous = tx0",
               "let slope = 1"]
    for index, end in enumerate(ends[1:], start=1):
        control += [
            "if running > 0.5",
            "delete all", f"stop when time > {end:.6e}", "resume",
            f"echo progress {end * 1e9:.0f} ns of {ends[-1] * 1e9:.0f} ns",
            f"meas tran tx{index} avg {tx} from={end - window:.6e} to={end:.6e}",
            f"let slope = abs(tx{index} - previous) / {window:.6e}",
            f"let previous = tx{index}",
            f"if slope < {SETTLE_SLOPE:.6e}",
            "let running = 0",
            f"let settletime = {end:.6e}",
            "end",
            "end",
        ]
    # Slow nets over the last window, and the tank at the end
    frequency_window = loop.FREQ_CYCLES / target + 0.5e-9
    control += [
        "print running",
        "print settletime",
        "print slope",
        f"let from = settletime - {window:.6e}",
        f"let td = settletime - {frequency_window:.6e}",
        "meas tran settledfirst when v(ckp)=v(ckn) rise=1 td=$&td",
        f"meas tran settledlast when v(ckp)=v(ckn) rise={loop.FREQ_CYCLES + 1} td=$&td",
        f"let settled = {loop.FREQ_CYCLES} / (settledlast - settledfirst)",
        "print settled",
        *[f"meas tran node{index} avg v(xtop.{node}) from=$&from to=$&settletime"
          for index, node in enumerate(nodes)],
    ]
    saved = ["v(ckp)", "v(ckn)", tx, "v(xtop.vk)", "v(xtop.vreg)"]
    return "\n".join([
        "* pistil low-gear jitter, settle run with the logic held",
        *ci_netlist(run, presets, word, f"0 {vdd} 10p {vdd} 20p 0"),
        ".save " + " ".join(saved + [f"v(xtop.{node})" for node in nodes]),
        "",
        ".control",
        "set wr_vecnames=0",
        f"stop when time > {ends[0]:.6e}",
        f"tran {SETTLE_STEP:g} {ends[-1]:.6e} 0 {SETTLE_STEP:g}",
        *control,
        "wrdata settle_wave.txt " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run_settle(run, presets):
    """Settle the slow nets of the loop deck, and take them as the jitter run's start."""
    before = loop.cpu_seconds()
    loop.simulate(run, "settle", settle_deck(run, presets), ["settle_wave.txt"],
                  progress=r"progress \d+ ns of \d+ ns")
    cpu = loop.cpu_seconds() - before
    log = (run["dir"] / "settle.log").read_text(errors="replace")
    settle_time = loop.printed(log, "settletime")
    slope = loop.printed(log, "slope")
    if loop.printed(log, "running") > 0.5:
        raise BenchError(f"TX still moved {slope * 1e-6:.3f} mV/ns at the settle run's last window")
    run["bias"] = {node: loop.printed(log, f"node{index}") for index, node in enumerate(run["slow_nodes"])}
    data = measure.read_wrdata(run["dir"] / "settle_wave.txt", SETTLE_WAVES)
    return data, {"settle_ns": settle_time * 1e9, "settle_tx_mv_per_ns": slope * 1e-6,
                  "settled_ghz": loop.printed(log, "settled") / 1e9, "settle_cpu_s": cpu}


# ============================================================================
# CI form: jitter run
# ============================================================================

def low_gear_control(vdd, period):
    """Control lines that follow DEC1 after release and end the run once enough is kept.

    The decision of the k-th REF edge after release is read a cycle after the
    release time plus k periods. The run ends KEPT_CYCLES REF edges after the
    kept stretch starts, at the second reversal and at least LEAST_SKIP edges in,
    and after ONE_WAY_CYCLES where the decisions have not turned at all.
    """
    lines = ["let reversals = 0", "let running = 1", f"let endcycle = {LOW_CYCLES}"]
    for cycle in range(LOW_CYCLES):
        lines += [
            "if running > 0.5",
            f"let at = release + {(cycle + 1) * period - 20e-12:.6e}",
            "delete all", "stop when time > $&at", "resume",
            f"meas tran decision{cycle} find v(dec1) at=$&at",
        ]
        if cycle % 5 == 4:
            lines.append(f"echo progress {cycle + 1} REF cycles of low gear, at most {LOW_CYCLES}")
        if cycle > 0:
            lines += [
                f"if abs(decision{cycle} - decision{cycle - 1}) > {vdd / 2:g}",
                "let reversals = reversals + 1",
                "if reversals > 1.5",
                "if endcycle > " + f"{LOW_CYCLES - 0.5}",
                f"let endcycle = {max(cycle, LEAST_SKIP) + KEPT_CYCLES}",
                "end",
                "end",
                "end",
            ]
        if cycle == ONE_WAY_CYCLES - 1:
            lines += ["if reversals < 0.5", "let running = 0", "end"]
        lines += [f"if endcycle < {cycle + 0.5}", "let running = 0", "end", "end"]
    return lines + ["print reversals", "print endcycle"]


def ci_deck(run, presets):
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    trim, phase, stop = ci_schedule(run)
    target = 32 * run["fref"]
    settle = presets["settle_units"]
    unit, prop_hz = presets["fit_unit_hz"], presets["prop_hz"]
    scale = 1 << loop.FRAC_BITS
    word_bits = loop.FRAC_BITS + 5
    top = (loop.INT_MAX + 1) * scale - 1
    reset = f"0 {vdd} 10p {vdd} 20p 0" + reset_pulse(trim).format(vdd=vdd)

    # One trim at this step, from the settled whole word to the word with its fraction
    trims = [
        *read_tank("trim", trim, target, vdd, prop_hz),
        f"let trimmed = {settle} + ({target:.9e} - trim) / {unit:.6e}",
        "print trimmed",
        *clipped_word("trimmed", scale, top),
        "print word",
        *load_word(vdd, word_bits),
        f"alter @vrst[pwl] = [ {reset} 1 0 ]",
        "delete all",
        f"stop when time > {phase:.6e}",
        "resume",
        "echo progress trimmed",
        *read_tank("held", phase, target, vdd, prop_hz),
        *loop.ref_placement(vdd, period, phase, presets["balance"], "heldraw", reset),
        "echo progress released",
    ]

    units = " + ".join([f"(v(tn{index}) lt {vdd / 2:g})" for index in range(loop.THERM_UNITS)]
                       + [f"(v(xtop.d30) gt {vdd / 2:g})"])
    saved = ["v(tankp)", "v(tankn)", "v(ckp)", "v(ckn)", "v(div32)", "v(refb)", "v(dec1)",
             "v(dec0)", "v(clk_log)", "v(ref_source)", "v(xtop.up)", "v(xtop.d30)",
             "v(xtop.xosc.xcore.tx)", "v(xtop.vk)", "v(xtop.vreg)"]
    saved += [f"v(tn{index})" for index in range(loop.THERM_UNITS)]
    written = saved[:9] + ["units"] + saved[12:15]
    return "\n".join([
        "* pistil low-gear jitter from a settled start at 200 steps a cycle",
        *ci_netlist(run, presets, settle * scale, f"0 {vdd} 10p {vdd} 20p 0"),
        ".save " + " ".join(saved),
        "",
        ".control",
        "set wr_vecnames=0",
        f"stop when time > {trim:.6e}",
        f"tran {STEP:g} {stop:.6e} 0 {STEP:g}",
        *trims,
        *low_gear_control(vdd, period),
        f"let units = {units}",
        "wrdata dj_wave.txt " + " ".join(written),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run_ci(run, presets):
    before = loop.cpu_seconds()
    loop.simulate(run, "dj", ci_deck(run, presets), ["dj_wave.txt"],
                  progress=r"progress [^\n]+")
    cpu = loop.cpu_seconds() - before
    log = (run["dir"] / "dj.log").read_text(errors="replace")
    values = {name: loop.printed(log, name)
              for name in ["trim", "trimmed", "word", "held", "heldup", "release", "reversals", "endcycle"]}
    _, phase, _ = ci_schedule(run)
    if not loop.RELEASE_LEAD * 0.99 < values["release"] - phase < loop.RELEASE_LEAD + 3 / run["fref"]:
        raise BenchError(f"release at {values['release']:g} s does not follow the pause at {phase:g} s")
    data = measure.read_wrdata(run["dir"] / "dj_wave.txt", CI_WAVES)
    values["cpu_s"] = cpu
    values["speed"] = data["time"][-1] * 1e9 / cpu if cpu > 0 else float("nan")
    return data, values


# ============================================================================
# CI form: measurement
# ============================================================================

def swing(t, plus, minus, start, stop):
    """Peak-to-peak differential swing between start and stop."""
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 4:
        raise ValueError("the swing window holds fewer than 4 samples")
    return float(np.ptp(np.asarray(plus)[window] - np.asarray(minus)[window]))


def ci_figures(run, presets, data, values):
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    clock = period / 32
    target = 32 * run["fref"]
    release = values["release"]
    time = data["time"]
    end = time[-1]

    # Phase error and decision at each buffered REF edge after release
    ref = loop.edges(data, "refb", vdd)
    ref = ref[(ref > release) & (ref + 0.75 * period < end)]
    if ref.size < LEAST_SKIP + 2:
        raise ValueError(f"only {ref.size} REF edges after release")
    ref, error, unpaired = measure.pair_edges(ref, loop.edges(data, "div32", vdd), period, release, end)
    slips = unpaired + measure.slips(error, period)
    up = np.interp(ref + 0.75 * period, time, data["dec1"]) > vdd / 2

    try:
        first = kept_start(ref, up)
    except ValueError as failure:
        raise ValueError(f"{failure} (phase error {error[0] * 1e12:.1f} to {error[-1] * 1e12:.1f} ps "
                         f"over {ref.size} REF cycles of low gear, UP share {np.mean(up):.2f})") from None
    kept_error, kept_up = error[first:], up[first:]
    if kept_error.size < LEAST_KEPT:
        raise ValueError(f"{kept_error.size} REF edges kept, {LEAST_KEPT} needed")
    begin = ref[first]
    half = kept_up.size // 2
    cycle = loop.limit_cycle_period(kept_error, longest=kept_error.size // 2)

    crossing, tank = clock_tie(time, data["tankp"], data["tankn"], clock, begin, end)
    _, buffered = clock_tie(time, data["ckp"], data["ckn"], clock, begin, end)
    divided = loop.edges(data, "div32", vdd)
    divided = edge_tie(divided[(divided >= begin) & (divided <= end)], period)

    kept = time >= begin
    unit = presets["fit_unit_hz"]
    fraction = values["word"] / (1 << loop.FRAC_BITS) - math.floor(values["word"] / (1 << loop.FRAC_BITS))
    start_offset = (values["held"] - target) / unit + fraction
    start_error = float(error[0]) - presets["balance"]
    tx = np.interp([begin, end], time, data["tx"])
    figures = {
        "dj_pp_ps": float(np.ptp(tank)) * 1e12,
        "dj_buffer_pp_ps": float(np.ptp(buffered)) * 1e12,
        "dj_div32_pp_ps": float(np.ptp(divided)) * 1e12,
        "dj_drift_ps": measure.drift_slope(crossing, tank) * (crossing[-1] - crossing[0]) * 1e12,
        "phase_pp_ps": float(np.ptp(kept_error)) * 1e12,
        "phase_from_balance_ps": (float(np.mean(kept_error)) - presets["balance"]) * 1e12,
        "phase_end_from_balance_ps": (float(np.mean(kept_error[-END_CYCLES:])) - presets["balance"]) * 1e12,
        "limit_cycle_refs": cycle,
        "up_share": float(np.mean(kept_up)),
        "first_half_up_share": float(np.mean(kept_up[:half])),
        "end_up_share": float(np.mean(kept_up[-END_CYCLES:])),
        "slips": slips,
        "kept_refs": int(kept_error.size),
        "skipped_ns": (begin - release) * 1e9,
        "kept_ns": (end - begin) * 1e9,
        "start_error_ps": start_error * 1e12,
        "start_offset_units": start_offset,
        "trim_offset_units": (values["trim"] - target) / unit,
        "trimmed_units": values["trimmed"],
        "released_word_units": values["word"] / (1 << loop.FRAC_BITS),
        "low_word_units": float(np.trapezoid(data["units"][kept], time[kept]) / (end - begin)),
        "tx_kept_drift_mv": float(tx[1] - tx[0]) * 1e3,
        "swing_release_vpp": swing(time, data["tankp"], data["tankn"], release, release + 2e-9),
        "swing_end_vpp": swing(time, data["tankp"], data["tankn"], end - 2e-9, end),
        "fit_unit_mhz": unit / 1e6,
        "preset_coarse": presets["coarse"],
        "settle_units": presets["settle_units"],
        "detector_balance_ps": presets["balance"] * 1e12,
        "coarse_balance_ps": presets["coarse_balance"] * 1e12,
        "deck_speed_ns_per_cpu_s": values["speed"],
        "dj_run_cpu_s": values["cpu_s"],
    }

    checks = {
        "no slip": slips == 0,
        "decisions mixed": UP_SHARE[0] <= figures["up_share"] <= UP_SHARE[1],
        "kept stretch starts settled": UP_SHARE[0] <= figures["first_half_up_share"] <= UP_SHARE[1],
        "locked at the end": 0 < figures["end_up_share"] < 1,
        "started near lock": abs(start_offset) <= CI_START_BOUND and abs(start_error) <= PHASE_BOUND,
    }
    return figures, checks


def ci_bench(run):
    """Fit and balance, a settle run at the fit's step, then the jitter run."""
    started = loop.cpu_seconds()
    with ThreadPoolExecutor(max_workers=min(2, os.cpu_count() or 1)) as pool:
        balance = pool.submit(balance_sweeps, run)
        fit = pool.submit(loop.oscillator_fit, run)
        coarse_balance, balance = balance.result()
        fit = fit.result()
    preset_cpu = loop.cpu_seconds() - started
    presets = start_presets(run, fit)
    presets.update({"balance": balance, "coarse_balance": coarse_balance,
                    "settle_units": int(math.floor(presets["units"]))})
    print(f"dj bench: band {presets['coarse']}, settle word {presets['settle_units']} units, "
          f"balance {balance * 1e12:.2f} ps (coarse {coarse_balance * 1e12:.1f} ps)", file=sys.stderr)
    settle_data, settle = run_settle(run, presets)
    data, values = run_ci(run, presets)
    figures, checks = ci_figures(run, presets, data, values)
    tx = settle_data["tx"]
    figures.update(settle)
    figures.update({"settle_tx_start_v": float(tx[0]), "settle_tx_end_v": float(tx[-1]),
                    "fit_and_balance_cpu_s": preset_cpu})
    return figures, checks


# ============================================================================
# Main
# ============================================================================

def dj_bench(run):
    # The detector sweep and the oscillator fit are independent, so they share the cores
    with ThreadPoolExecutor(max_workers=min(2, os.cpu_count() or 1)) as pool:
        balance = pool.submit(detector_run, run)
        fit = pool.submit(loop.oscillator_fit, run)
        balance = balance.result()
        fit = fit.result()
    presets = start_presets(run, fit)
    presets["balance"] = balance
    print(f"dj bench: band {presets['coarse']}, first word {presets['first_units']} units, "
          f"balance {balance * 1e12:.1f} ps", file=sys.stderr)
    data, values = run_dj(run, presets)
    return dj_figures(run, presets, data, values)


def main(argv=None):
    started = loop.cpu_seconds()
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--long", action="store_true",
                        help="release in high gear and move to low gear later (make dj)")
    args, rest = parser.parse_known_args(argv)
    try:
        run = loop.settings(rest)
        figures, checks = dj_bench(run) if args.long else ci_bench(run)
    except (BenchError, loop.BenchError, loop_model.BenchError, ValueError) as error:
        print(f"dj bench failed: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = loop.cpu_seconds() - started
    passed = all(checks.values())
    # The CI form prints no jitter figure from a run that lost lock or never started near it
    if not passed and not args.long:
        print(f"dj bench: dj_pp_ps read {figures.pop('dj_pp_ps'):.3f} ps and is not given", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, met in checks.items():
        print(f"dj check {name}: {'met' if met else 'missed'}", file=sys.stderr)
    if not passed:
        print("dj bench failed: the loop left lock or never started near it", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
