#!/usr/bin/env python3
# ============================================================================
# loop.py  closed-loop lock bench from preset codes
# ============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


# ============================================================================
# Settings
# ============================================================================

STEP          = 2.5e-12     # 50 steps a cycle at 8 GHz, shared by every deck here
OSC_SETTLE    = 4e-9        # oscillator start and regulator settling before the first state
OSC_HOLD      = 3.5e-9      # one bank state; the plate bias settles with about 1.5 ns
OSC_WINDOW    = 1.5e-9      # measured tail of each state
EDGE          = 20e-12      # bank input edges in the preset run
PHASE_STEP    = 20e-12      # REF leads div32 by this much at the first loop edge
PRESET_STOP   = 14e-9
PRESET_EDGE   = 8e-9        # loop starts at the div32 edge nearest this time
LOOP_LENGTH   = 200e-9
# Lock holds when the phase error, averaged over one limit cycle, stays within 4 ps of its
# final mean for the last 200 ns. 200 ns is four limit cycles, and a 0.2 fine-unit frequency
# error would drift 11 ps in that time.
TOLERANCE     = 4e-12
HOLD          = 100e-9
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
        "probes":     {},
        "active_low": False,
    },
    "transistor": {
        "file":       ROOT / "spice" / "pistil_analog.spice",
        "levels":     sorted((ROOT / "spice").glob("*.spice")),
        "subckt":     "pistil_analog",
        "presets":    {},
        "probes":     {"vreg": "xtop.vreg", "vk": "xtop.vk"},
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
                        default=os.environ.get("PISTIL_LOOP_TOP", "behav"))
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
    states = [("fine_low", 0, 0), ("fine_high", 0, FINE_UNITS)]
    states += [(f"bit{bit}", 1 << bit, 0) for bit in range(COARSE_BITS)]
    return states


def state_ends():
    return [OSC_SETTLE + (index + 1) * OSC_HOLD for index in range(len(oscillator_states()))]


def stepped_source(name, node, levels, vdd):
    """PWL source holding levels[i] (0 or 1) through state i."""
    points = [(0.0, levels[0])]
    for index, end in enumerate(state_ends()[:-1]):
        if levels[index + 1] != levels[index]:
            points += [(end, levels[index]), (end + EDGE, levels[index + 1])]
    values = " ".join(f"{time:.6e} {level * vdd:.4g}" for time, level in points)
    return f"{name} {node} 0 PWL({values})"


def oscillator_deck(run):
    """The whole top with its logic inputs stepped through the bank states in one run."""
    vdd = run["vdd"]
    low = run["top"]["active_low"]
    states = oscillator_states()
    sources = [f"VDD vdd 0 {vdd}", f"VEN en 0 {vdd}", "VREF ref 0 0", "VRST rst_b 0 0"]
    for bit in range(COARSE_BITS):
        levels = [int(((code >> bit) & 1) != low) for _, code, _ in states]
        sources.append(stepped_source(f"VB{bit}", f"b{bit}", levels, vdd))
    for unit in range(30):
        levels = [int((unit < min(units, 30)) != low) for _, _, units in states]
        sources.append(stepped_source(f"VT{unit}", f"t{unit}", levels, vdd))
    for name in ("dth0", "dth1"):
        levels = [int(units > 30) for _, _, units in states]
        sources.append(stepped_source(f"V{name.upper()}", name, levels, vdd))

    probes = run["top"]["probes"]
    saved = " ".join(f"v({node})" for node in probes.values())
    return "\n".join([
        "* pistil oscillator presets",
        includes(run),
        "",
        *sources,
        top_instance(run),
        initial_conditions(run, tank_kick(run, 0.75 * vdd)),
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
    simulate(run, "osc", oscillator_deck(run), ["osc_states.txt"])
    probes = list(run["top"]["probes"])
    data = measure.read_wrdata(run["dir"] / "osc_states.txt", ["ckp", "ckn", *probes])
    differential = data["ckp"] - data["ckn"]

    freq = {}
    for (name, _, _), end in zip(oscillator_states(), state_ends()):
        freq[name] = measure.frequency(data["time"], differential, 0.0, end - OSC_WINDOW, end)

    # Preset voltages for the loop run, from the end of the preset run
    tail = data["time"] > data["time"][-1] - OSC_WINDOW
    run["bias"] = {name: float(np.mean(data[name][tail])) for name in probes}

    # 1/f^2 is linear in the switched capacitance
    base = freq["fine_low"] ** -2
    fine = (freq["fine_high"] ** -2 - base) / FINE_UNITS
    bits = np.array([freq[f"bit{bit}"] ** -2 - base for bit in range(COARSE_BITS)])
    if fine >= 0 or np.any(bits <= 0):
        raise BenchError("bank polarity is wrong: fine units must raise and coarse bits lower the frequency")

    target = (32 * run["fref"]) ** -2
    best = None
    for code in range(1 << COARSE_BITS):
        added = sum(bits[bit] for bit in range(COARSE_BITS) if (code >> bit) & 1)
        units = (target - base - added) / fine
        if best is None or abs(units - 15.5) < abs(best[1] - 15.5):
            best = (code, units)
    code, units = best
    if not 0 <= units <= INT_MAX + 0.99:
        raise BenchError(f"32 x f_ref is outside the fine range of the best band ({units:.2f} units)")

    word = int(round(units * (1 << FRAC_BITS)))
    word = min(max(word, 0), (INT_MAX << FRAC_BITS) | ((1 << FRAC_BITS) - 1))
    unit_hz = -0.5 * fine * (32 * run["fref"]) ** 3
    return {
        "coarse": code,
        "word": word,
        "units": units,
        "f_code0_ghz": freq["fine_low"] / 1e9,
        "fine_unit_mhz": unit_hz / 1e6,
    }


# ============================================================================
# Stage b: loop runs
# ============================================================================

def loop_deck(run, presets, ref_delay, release, stop):
    vdd = run["vdd"]
    period = 1.0 / run["fref"]
    coarse, word = presets["coarse"], presets["word"]

    # Logic input vector, top bit first
    constants = ["one_d"]
    constants += ["one_d" if (coarse >> bit) & 1 else "zero_d" for bit in reversed(range(COARSE_BITS))]
    constants += ["one_d" if (word >> bit) & 1 else "zero_d"
                  for bit in reversed(range(FRAC_BITS + 5))]
    control = ["clk_d", "rst_n_d", "dec1_d", "dec0_d"] + constants

    # Logic output vectors, status then bank, top bit first
    status = [f"b{bit}_d" for bit in reversed(range(COARSE_BITS))]
    status += [f"level{bit}_d" for bit in reversed(range(5))] + ["prop1_d", "prop0_d"]
    bank = ["dth1_d", "dth0_d"] + [f"t{unit}_d" for unit in reversed(range(30))]

    analog = ([f"b{bit}" for bit in range(COARSE_BITS)] + [f"t{unit}" for unit in range(30)]
              + ["dth0", "dth1"])
    low = run["top"]["active_low"]
    digital = [("~" if low and not name.startswith("dth") else "") + name + "_d" for name in analog]

    if release is None:
        reset = f"VRST rst_b 0 PWL(0 {vdd} 10p {vdd} 20p 0)"
    else:
        reset = (f"VRST rst_b 0 PWL(0 {vdd} 10p {vdd} 20p 0 {release:g} 0 "
                 f"{release + 50e-12:g} {vdd})")

    return "\n".join([
        "* pistil closed loop from presets",
        includes(run),
        "",
        f"VDD vdd 0 {vdd}",
        f"VEN en 0 {vdd}",
        f"VHI hi 0 {vdd}",
        f"VREFS ref_source 0 PULSE(0 {vdd} {ref_delay:g} 50p 50p {period / 2 - 50e-12:g} {period:g})",
        "RREF ref_source ref 50",
        # The first 10 ps with rst_n high give the logic a falling reset edge, so the
        # presets load at once rather than at the first clk_log edge.
        reset,
        top_instance(run),
        *serialiser_load(run),
        initial_conditions(run, preset_voltages(run)),
        "",
        "* logic",
        "ACONST [hi 0] [one_d zero_d] logic_adc",
        "AIN [clk_log rst_b dec1 dec0] [clk_d rst_n_d dec1_d dec0_d] logic_adc",
        f"ALOGIC [{' '.join(control)}]",
        f"+ [{' '.join(status)}",
        f"+ {' '.join(bank)}] logic",
        f"AOUT [{' '.join(digital)}] [{' '.join(analog)}] logic_dac",
        f".model logic d_cosim simulation=\"{COSIM}\" delay=100p",
        f".model logic_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        "rise_delay=1p fall_delay=1p",
        f".model logic_dac dac_bridge out_low=0 out_high={vdd:g} t_rise=20p t_fall=20p",
        "",
        ".control",
        "set wr_vecnames=0",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "wrdata loop_wave.txt v(div32) v(refb) i(vdd) v(ckp) v(ckn)",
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


WAVES = ["div32", "refb", "supply", "ckp", "ckn"]


def edges(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def start_phase(run, presets):
    """REF delay and release time that put REF the phase step ahead of div32."""
    period = 1.0 / run["fref"]
    ref_delay = 2.5e-9
    simulate(run, "preset", loop_deck(run, presets, ref_delay, None, PRESET_STOP),
             ["loop_wave.txt"])
    data = measure.read_wrdata(run["dir"] / "loop_wave.txt", WAVES)
    div = edges(data, "div32", run["vdd"])
    ref = edges(data, "refb", run["vdd"])
    if div.size < 3 or ref.size < 3:
        raise BenchError("no divided clock or buffered REF in the preset run")

    # Start offset: the preset run holds the integer part with no dither, so the
    # fraction of the preset word is expected below the target
    window = data["time"] > PRESET_STOP - 6e-9
    found = measure.frequency(data["time"][window], (data["ckp"] - data["ckn"])[window], 0.0)
    fraction = (presets["word"] & ((1 << FRAC_BITS) - 1)) / (1 << FRAC_BITS)
    presets["start_offset_units"] = ((found - 32 * run["fref"]) / (presets["fine_unit_mhz"] * 1e6)
                                     + fraction)

    # Buffered REF lags the source by a fixed delay
    index = np.arange(ref.size)
    lag = float(np.median(ref - (ref_delay + 25e-12 + index * period)))
    target = div[np.argmin(np.abs(div - PRESET_EDGE))] - PHASE_STEP
    first = target - lag - 25e-12
    count = int(np.floor((first - 1e-9) / period))
    return first - count * period, first - period / 2


def run_loop(run, presets):
    ref_delay, release = start_phase(run, presets)
    stop = release + LOOP_LENGTH
    simulate(run, "loop", loop_deck(run, presets, ref_delay, release, stop), ["loop_wave.txt"])
    data = measure.read_wrdata(run["dir"] / "loop_wave.txt", WAVES)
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


def lock_figures(run, data, release):
    vdd = run["vdd"]
    ref = edges(data, "refb", vdd)
    div = edges(data, "div32", vdd)
    ref = ref[ref > release]
    error = measure.phase_error(ref, div)
    start_error = float(error[0])

    # Average over one limit cycle, measured on the second half of the run
    tail = error[ref > 0.5 * (ref[0] + ref[-1])]
    period = limit_cycle_period(tail)
    averaged = measure.cycle_average(error, period)
    times = ref[period - 1:]

    # Deviation from the steady mean, so a static detector offset is not taken as unlocked
    offset = float(np.mean(averaged[times > times[-1] - HOLD]))
    locked, settle, residual = measure.lock_state(times, averaged - offset, TOLERANCE, HOLD)

    figures = {
        "locked": int(locked),
        "settle_ns": (settle - release) * 1e9,
        "residual_ps": residual * 1e12,
        "offset_ps": offset * 1e12,
        "start_error_ps": start_error * 1e12,
        "limit_cycle_pp_ps": float(np.ptp(tail)) * 1e12,
        "limit_cycle_refs": period,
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
        "start_offset_units": abs(presets["start_offset_units"]),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
