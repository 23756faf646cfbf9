#!/usr/bin/env python3
# ============================================================================
# div_edges.py  edge and count figures of the div bench
# ============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

import measure

# ============================================================================
# Settings
# ============================================================================

F_IN          = 8.2e9
RECORD        = 110e-9
DEAD_FROM     = 10e-9      # dead chain counted once its supply ramp is over
SETTLE        = 3e-9       # chain start from its operating point
CML_BAND      = 0.05       # differential hysteresis band of a CML node, each side of zero
CMOS_BAND     = (0.3, 0.7) # hysteresis band of a CMOS node, as shares of VDD

DEAD_NODES = ("divp", "ck4g", "half1", "half2", "half3", "div32", "div64")
COUNT_NODES = ("tank", "ck4g", "div32", "div64")
RATIOS = {"div32": 32, "div64": 64}


# ============================================================================
# Edges
# ============================================================================

def hysteresis_edges(t, v, low, high):
    """Times at which v completes a swing from below low to above high or back.

    A node must cross the whole band to count, so ripple or a slow drift inside
    the band is no edge. The first edge needs the node to start outside the band
    on the other side. Each edge is timed where v leaves the band.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size != v.size or t.size < 2:
        raise ValueError("t and v must be one-dimensional and of equal length, 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v contains nan or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("times are not sorted")
    if not high > low:
        raise ValueError(f"band [{low:g}, {high:g}] is empty")

    edges, state = [], None
    for index in range(v.size):
        if v[index] >= high and state != "high":
            if state == "low":
                edges.append(t[index])
            state = "high"
        elif v[index] <= low and state != "low":
            if state == "high":
                edges.append(t[index])
            state = "low"
    return np.array(edges)


def rising_edges(t, v, level):
    return measure.crossings(t, v, level, "rise")


# ============================================================================
# Counting
# ============================================================================

def count_errors(edges, ratio, period, start, stop, settle=SETTLE):
    """Divider periods that are not ratio input periods over the record [start, stop].

    A period counts as wrong when it misses ratio x period by half an input
    period or more. The first period, and any that begins within settle of the
    start, come from the state the operating point left and are not judged.
    The first rising edge may take two divider periods after settle, because
    each halver may start high. A later first edge and a silence after the last
    edge add the periods they stand for, so a stalled divider never scores zero.
    """
    edges = np.asarray(edges, dtype=float)
    for name, value in (("ratio", ratio), ("period", period), ("start", start), ("stop", stop),
                        ("settle", settle)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    if ratio < 1 or period <= 0 or stop <= start or settle < 0:
        raise ValueError("ratio and period must be positive and the record not empty")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a one-dimensional finite array")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    if edges.size and (edges[0] < start or edges[-1] > stop):
        raise ValueError("an edge lies outside the record")

    target = ratio * period
    late = target + period / 2
    first_judged = start + settle
    if edges.size == 0:
        return max(1, int((stop - first_judged) // target))

    errors = 0
    judged = edges[:-1] >= first_judged
    judged[:1] = False
    errors += int(np.count_nonzero(np.abs(np.diff(edges)[judged] - target) >= period / 2))
    if edges[0] - first_judged > 2 * target:
        errors += int((edges[0] - first_judged) // target) - 1
    if stop - edges[-1] > late:
        errors += int((stop - edges[-1]) // target)
    return errors


# ============================================================================
# Run output
# ============================================================================

def supply():
    """VDD of the corner, which the CMOS edge band is scaled by."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not 0.5 < value < 2.0:
        raise ValueError(f"SIGNOFF_VDD {value} is not a supply")
    return value


def dead_figures(data, vdd):
    """Edges at every stage of the dead chain from DEAD_FROM to the record end."""
    t = data["time"]
    if t[-1] < RECORD * (1 - 1e-6):
        raise ValueError(f"the dead-tank record stops at {t[-1] * 1e9:.2f} ns")
    keep = t >= DEAD_FROM
    counts = {}
    for node in DEAD_NODES:
        if node == "divp":
            low, high = -CML_BAND, CML_BAND
        else:
            low, high = CMOS_BAND[0] * vdd, CMOS_BAND[1] * vdd
        counts[node] = hysteresis_edges(t[keep], data[node][keep], low, high).size
    return counts


def drive_vpp(data):
    """Differential peak-to-peak drive at the divider pins once the chain has settled."""
    t, tank = data["time"], data["tank"]
    kept = tank[t >= SETTLE]
    if kept.size < 2:
        raise ValueError("no drive record after the settling time")
    return float(kept.max() - kept.min())


def count_figures(data, vdd, record="count"):
    t = data["time"]
    if t[-1] < RECORD * (1 - 1e-6):
        raise ValueError(f"the {record} record stops at {t[-1] * 1e9:.2f} ns")
    tank = rising_edges(t, data["tank"], 0.0)
    if tank.size < 10:
        raise ValueError(f"{tank.size} tank edges in the record")
    period = (tank[-1] - tank[0]) / (tank.size - 1)
    if abs(period * F_IN - 1) > 1e-3:
        raise ValueError(f"tank period {period * 1e12:.2f} ps is not the drive's")

    results = {}
    for node, ratio in RATIOS.items():
        edges = rising_edges(t, data[node], vdd / 2)
        results[node] = (count_errors(edges, ratio, period, t[0], t[-1]), edges)
    return results


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = supply()

    dead = measure.read_wrdata(work / "div_dead.txt", DEAD_NODES)
    count = measure.read_wrdata(work / "div_count.txt", COUNT_NODES)
    floor = measure.read_wrdata(work / "div_floor.txt", COUNT_NODES)

    edges = dead_figures(dead, vdd)
    for node, number in edges.items():
        print(f"dead-tank edges at {node}: {number}", file=sys.stderr)
    results = {}
    for record, data in (("count", count), ("floor", floor)):
        results[record] = count_figures(data, vdd, record)
        print(f"{record}: drive {drive_vpp(data):.3f} Vpp at the divider pins", file=sys.stderr)
        for node, (errors, found) in results[record].items():
            periods = np.diff(found) * F_IN
            shown = f"{periods.min():.3f} to {periods.max():.3f}" if periods.size else "none"
            print(f"{record} {node}: {found.size} rising edges, periods {shown} input periods, "
                  f"{errors} wrong", file=sys.stderr)

    print(f"free_edges = {sum(edges.values())}")
    print(f"count_errors = {sum(errors for errors, _ in results['count'].values())}")
    print(f"div32_edges = {results['count']['div32'][1].size}")
    print(f"div64_edges = {results['count']['div64'][1].size}")
    print(f"floor_errors = {sum(errors for errors, _ in results['floor'].values())}")
    print(f"floor_drive_vpp = {drive_vpp(floor):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        sys.exit(1)
