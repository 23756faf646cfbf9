#!/usr/bin/env python3
# ============================================================================
# osc_table.py  oscillator table for the logic testbench
# ============================================================================

import argparse
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner   # noqa: E402
import measure  # noqa: E402


# ============================================================================
# Settings
# ============================================================================

STEP        = 2.5e-12
START       = 20e-9         # bias, regulator and oscillator start, with the swing settled
HOLD_PROP   = 1.5e-9
HOLD_FINE   = 2.5e-9
HOLD_BIT    = (4.5e-9, 5e-9, 5.5e-9, 7.5e-9, 10e-9, 12.5e-9)   # by the bit switched in
WINDOW      = 1.25e-9
EDGE        = 20e-12
VDD         = 1.2
TEMP        = 27
FINE_UNITS  = 31
COARSE_BITS = 6

KIT      = corner.KIT
STDCELLS = corner.STDCELLS
LEAVES   = ["bias_beta", "ldo", "osc_core", "osc_cbank", "osc_fbank_unit", "osc_prop",
            "div_cml2", "cml2cmos", "div_tspc2", "buf_cml"]
LEVELS   = ["osc.spice", "osc_fbank.spice", "coil_pi.spice"]

SPICEINIT = corner.SPICEINIT

# Nets of the cut-down top, by cell and port. The bias currents follow the
# bias_beta port order: IB0 divider, IB1 buffer, IB2 regulator, IB3 oscillator.
NETS = {
    "bias_beta": {"VDD": "vdd", "EN": "en", "VREF": "vref", "VSS": "0",
                  "IB0": "ib0", "IB1": "ib1", "IB2": "ib2", "IB3": "ib3"},
    "ldo":       {"VDD": "vdd", "VREF": "vref", "EN": "en", "IB": "ib2", "VREG": "vreg", "VSS": "0"},
    "osc":       {"VREG": "vreg", "OUTP": "outp", "OUTN": "outn", "VK": "vk", "IB": "ib3",
                  "P": "p", "VDD": "vdd", "VSS": "0",
                  **{f"B{bit}": f"b{bit}" for bit in range(COARSE_BITS)},
                  **{f"D{unit}": f"d{unit}" for unit in range(FINE_UNITS)}},
    "div_cml2":  {"INP": "outp", "INN": "outn", "OUTP": "divp", "OUTN": "divn", "IB": "ib0",
                  "VDD": "vdd", "VSS": "0"},
    "cml2cmos":  {"INP": "divp", "INN": "divn", "OUT": "ck4g", "VDD": "vdd", "VSS": "0"},
    "div_tspc2": {"CK": "ck4g", "Q": "half", "QB": "halfb", "VDD": "vdd", "VSS": "0"},
    "buf_cml":   {"INP": "outp", "INN": "outn", "OUTP": "ckp", "OUTN": "ckn", "IB": "ib1",
                  "VDD": "vdd", "VSS": "0"},
}


# ============================================================================
# Deck
# ============================================================================

def states():
    """(name, code, fine units, prop): P toggled, both fine ends, then bits added.

    A coarse bit switched out recovers its plate bias slowly, so bits are only added
    and each bit's own step is the difference of two neighbouring states.
    """
    rows = [("start", 0, 0, 0), ("prop1", 0, 0, 1), ("prop2", 0, 0, 0),
            ("prop3", 0, 0, 1), ("prop4", 0, 0, 0),
            ("fine_high", 0, FINE_UNITS, 0), ("fine_low", 0, 0, 0)]
    rows += [(f"code{(2 << bit) - 1}", (2 << bit) - 1, 0, 0) for bit in range(COARSE_BITS)]
    return rows


def state_ends():
    ends = [START]
    for before, state in zip(states(), states()[1:]):
        if state[1] != before[1]:
            ends.append(ends[-1] + HOLD_BIT[(state[1] ^ before[1]).bit_length() - 1])
        elif state[2] != before[2]:
            ends.append(ends[-1] + HOLD_FINE)
        else:
            ends.append(ends[-1] + HOLD_PROP)
    return ends


def subckt_ports(paths):
    """Port list of every .subckt in the files, continuation lines included."""
    ports = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def instance(name, cell, ports):
    missing = [port for port in ports[cell] if port not in NETS[cell]]
    if missing:
        raise ValueError(f"{cell} has ports this deck does not wire: {' '.join(missing)}")
    return f"X{name} " + " ".join(NETS[cell][port] for port in ports[cell]) + f" {cell}"


def stepped_source(name, node, levels):
    points = [(0.0, levels[0])]
    for index, end in enumerate(state_ends()[:-1]):
        if levels[index + 1] != levels[index]:
            points += [(end, levels[index]), (end + EDGE, levels[index + 1])]
    values = " ".join(f"{time:.6e} {level * VDD:.4g}" for time, level in points)
    return f"{name} {node} 0 PWL({values})"


def deck(netlists, ports):
    rows = states()
    circuit = [
        f"VDD vdd 0 {VDD}",
        f"VEN en 0 {VDD}",
        instance("BIAS", "bias_beta", ports),
        instance("LDO", "ldo", ports),
        instance("OSC", "osc", ports),
        instance("DIV", "div_cml2", ports),
        instance("CONV", "cml2cmos", ports),
        instance("TSPC", "div_tspc2", ports),
        instance("BUF", "buf_cml", ports),
        f"VSER vser 0 {VDD}",
        "XSERP vser ckp sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "XSERN vser ckn sertail 0 sg13_lv_nmos w=10u l=0.13u ng=4",
        "ISER sertail 0 1m",
        "CWIREP ckp 0 40f",
        "CWIREN ckn 0 40f",
    ]
    circuit += [stepped_source(f"VB{bit}", f"b{bit}", [(code >> bit) & 1 for _, code, _, _ in rows])
                for bit in range(COARSE_BITS)]
    circuit += [stepped_source(f"VD{unit}", f"d{unit}", [int(unit < units) for _, _, units, _ in rows])
                for unit in range(FINE_UNITS)]
    circuit.append(stepped_source("VP", "p", [prop for _, _, _, prop in rows]))
    circuit.append(f".ic v(outp)={0.75 * VDD + 0.2:g} v(outn)={0.75 * VDD - 0.2:g}")

    return "\n".join([
        "* pistil oscillator table for the logic testbench",
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
        f".lib {KIT}/models/cornerRES.lib res_typ",
        f".lib {KIT}/models/cornerCAP.lib cap_typ",
        f".temp {TEMP}",
        *[f".include {path}" for path in netlists],
        "",
        ".option klu",
        *circuit,
        "",
        ".control",
        "set wr_vecnames=0",
        f"tran {STEP:g} {state_ends()[-1]:g} 0 {STEP:g}",
        "wrdata osc_table.txt v(ckp) v(ckn)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# ============================================================================
# Fit
# ============================================================================

def fit(freq):
    """1/f^2 terms (ns^2) of code 0, each coarse bit, one fine unit and the prop unit."""
    needed = ["fine_low", "fine_high"] + [f"code{(2 << bit) - 1}" for bit in range(COARSE_BITS)]
    needed += [f"prop{index}" for index in range(1, 5)] + ["start"]
    for name in needed:
        if name not in freq or not np.isfinite(freq[name]) or freq[name] <= 0:
            raise ValueError(f"state {name} has no frequency")

    inverse = {name: (value / 1e9) ** -2 for name, value in freq.items()}
    base = inverse["fine_low"]
    fine = (inverse["fine_high"] - base) / FINE_UNITS
    levels = [base] + [inverse[f"code{(2 << bit) - 1}"] for bit in range(COARSE_BITS)]
    bits = np.diff(levels)
    low = [inverse["start"], inverse["prop2"], inverse["prop4"]]
    high = [inverse["prop1"], inverse["prop3"]]
    prop = float(np.mean([h - 0.5 * (a + b) for h, a, b in zip(high, low, low[1:])]))
    if fine >= 0 or prop >= 0 or np.any(bits <= 0):
        raise ValueError("bank polarity is wrong: fine and prop units must raise and coarse bits lower the frequency")
    return {"base": base, "bits": [float(value) for value in bits], "fine": fine, "prop": prop}


def include_text(table, freq, source):
    lines = [
        "// ============================================================================",
        "// osc_table.svh  oscillator table fitted at tt",
        "// ============================================================================",
        "",
        "// Generated by tb/osc_table.py from one transistor run of the oscillator with",
        "// its bias, regulator, divider and buffer loads at tt (1.20 V, 27 C).",
        *textwrap.wrap(f"Netlists: {source}.", 96, initial_indent="// ", subsequent_indent="// "),
        "// Every term is a step of 1/f^2 in ns^2, which is linear in the tank capacitance.",
        "",
        f"localparam real OSC_BASE   = {table['base']:.9e};",
        "localparam real OSC_BIT [6] = '{" + ", ".join(f"{value:.9e}" for value in table["bits"]) + "};",
        f"localparam real OSC_FINE   = {table['fine']:.9e};",
        f"localparam real OSC_PROP   = {table['prop']:.9e};",
        "",
        "// Measured states (GHz)",
    ]
    lines += [f"//   {name:<10s} {value / 1e9:.6f}" for name, value in freq.items()]
    return "\n".join(lines) + "\n"


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=str(ROOT / "build" / "logic" / "osc_table"))
    parser.add_argument("--out", default=str(ROOT / "tb" / "osc_table.svh"))
    parser.add_argument("--source", default="the working tree's netlists",
                        help="words naming the netlists, written into the include")
    args = parser.parse_args()

    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    netlists = [STDCELLS] + [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in LEAVES]
    netlists += [ROOT / "spice" / level for level in LEVELS]
    for path in netlists:
        if not Path(path).is_file():
            sys.exit(f"osc_table: missing {path}")
    ports = subckt_ports(netlists)

    (folder / "osc_table.spice").write_text(deck(netlists, ports))
    with open(folder / "osc_table.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "osc_table.spice"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "osc_table.log").read_text(errors="replace")
    if result.returncode != 0 or "aborted" in text or "Timestep too small" in text:
        sys.exit(f"osc_table: ngspice failed (see {folder / 'osc_table.log'})")

    data = measure.read_wrdata(folder / "osc_table.txt", ["ckp", "ckn"])
    differential = data["ckp"] - data["ckn"]
    freq = {}
    for (name, _, _, _), end in zip(states(), state_ends()):
        freq[name] = measure.frequency(data["time"], differential, 0.0, end - WINDOW, end)
    table = fit(freq)
    Path(args.out).write_text(include_text(table, freq, args.source))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
