#!/usr/bin/env python3
# ============================================================================
# make_loop_cases.py  synthetic loop-run records for the lock tests
# ============================================================================

# Writes loop_*/loop_wave.txt in the column order of benches/loop.py (wrdata pairs
# of time and value) and the matching loop.log lines. Every waveform is piecewise
# linear, so the records hold only the corners of each edge.

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

VDD       = 1.2
PERIOD    = 4e-9
RELEASE   = 1e-9
EDGES     = 75
BALANCE   = 130e-12
LATE_BALANCE = 185e-12  # div32 lags REF so far that the record ends before its last edge
STEP      = 20e-12
RISE      = 40e-12
START     = 16.0        # integral word at release, units
TRIMMED   = 15.3        # word that holds the tank on target, units
SUPPLY    = -10e-3


def limit_cycle(count, peak=3e-12, length=6):
    phase = ((np.arange(count) + 2) % length) / length
    return peak * (4 * np.abs(phase - 0.5) - 1)


def settling(count, tau=5.0):
    return STEP * np.exp(-np.arange(count) / tau)


def ramp(count, slope=0.3e-12, start=10, centre=55):
    """A drift of slope a cycle that starts from zero and crosses zero at centre."""
    index = np.arange(count)
    return np.where(index >= start, slope * (index - centre),
                    slope * (start - centre) * index / start)


def integral(count, start=START, final=TRIMMED, tau=6.0):
    return final + (start - final) * np.exp(-np.arange(count) / tau)


SCENARIOS = {
    # name: (phase error of each REF edge, integral word of each REF cycle, notes)
    "locked":   lambda n: (BALANCE + settling(n) + limit_cycle(n), integral(n)),
    "all_dn":   lambda n: (BALANCE + STEP - 2e-12 * np.arange(n), integral(n)),
    "ramp":     lambda n: (BALANCE + settling(n) + limit_cycle(n, peak=4.5e-12) + ramp(n), integral(n)),
    "slip":     lambda n: (BALANCE + settling(n) + limit_cycle(n), integral(n)),
    "dead":     lambda n: (BALANCE + settling(n) + limit_cycle(n), np.full(n, START)),
    "late_end": lambda n: (LATE_BALANCE + settling(n) + limit_cycle(n), integral(n)),
}


def square(rises, width, end):
    """Corner points of pulses rising at rises, each width long."""
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + RISE, rise + width, rise + width + RISE]
        values += [0.0, VDD, VDD, 0.0]
    times.append(end)
    values.append(0.0)
    return np.array(times), np.array(values)


def held(starts, levels, end, initial):
    """Levels that change at starts and hold until the next change."""
    times, values = [0.0], [initial]
    for start, level in zip(starts, levels):
        times += [start, start + RISE]
        values += [values[-1], level]
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def record(name):
    errors, words = SCENARIOS[name](EDGES)
    ref = RELEASE + PERIOD / 2 + PERIOD * np.arange(EDGES)
    div = ref + errors
    if name == "slip":
        div = np.delete(div, 10)
    end = ref[-1] + PERIOD / 2 + 10e-12
    if name == "late_end":
        end = ref[-1] + 100e-12
        div = div[div < end]

    balance = LATE_BALANCE if name == "late_end" else BALANCE
    up = (errors > balance).astype(float) * VDD
    falls = ref + PERIOD / 2
    newer = held(falls, up, end, 0.0)
    older = held(falls[1:], up[:-1], end, 0.0)
    clock = square(ref[::2] + 100e-12, PERIOD, end)

    # Bank units, one value a clk_log cycle: the integral word, one unit more or
    # less when both decisions of the pair before the edge agree
    starts, units = [], []
    for index in range(2, EDGES, 2):
        pair = up[index - 2:index] > 0
        proportional = 1 if pair.all() else -1 if not pair.any() else 0
        starts.append(ref[index] + 300e-12)
        units.append(words[index] + proportional)
    bank = held(np.array(starts), np.array(units), end, START)

    columns = {
        "div32":   square(div, PERIOD / 2, end),
        "refb":    square(ref, PERIOD / 2 - 50e-12, end),
        "supply":  (np.array([0.0, end]), np.array([SUPPLY, SUPPLY])),
        "dec0":    older,
        "dec1":    newer,
        "clk_log": clock,
        "units":   bank,
        "vreg":    (np.array([0.0, end]), np.array([0.95, 0.95])),
        "vk":      (np.array([0.0, end]), np.array([0.45, 0.45])),
        "xosc.xcore.tx": (np.array([0.0, end]), np.array([0.60, 0.60])),
    }
    grid = np.unique(np.concatenate([times for times, _ in columns.values()]))
    grid = grid[grid <= end]
    table = []
    for times, values in columns.values():
        table += [grid, np.interp(grid, times, values)]
    return np.column_stack(table)


def main():
    for name in SCENARIOS:
        folder = HERE / f"loop_{name}"
        folder.mkdir(exist_ok=True)
        np.savetxt(folder / "loop_wave.txt", record(name), fmt="%.9e")
        (folder / "loop.log").write_text(
            "preset = 8.0001e+09\ntrimmed = 15.3\nword = 16384\nheld = 8.0017e+09\n"
            f"release = {RELEASE:.6e}\n")

    logs = {
        "no_release":  "preset = 8.0001e+09\ntrimmed = 15.3\nword = 16384\nheld = 8.0017e+09\n",
        "two_releases": "release = 1.0e-09\nrelease = 1.2e-09\n",
        "failed_meas": "tdiv                failed!\nmeasure tdiv failed\nrelease = 1.0e-09\n",
    }
    for name, text in logs.items():
        (HERE / f"log_{name}.log").write_text(text)


if __name__ == "__main__":
    main()
