# ============================================================================
# measure.py  waveform measurements shared by the benches
# ============================================================================

import math
from pathlib import Path

import numpy as np


# ============================================================================
# Input checks
# ============================================================================

def _series(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a one-dimensional array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains nan or inf")
    return array


def _times(values, name, minimum=2):
    array = _series(values, name, minimum)
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name}: times are not sorted")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite ({value!r})")
    return number


def _pair(t, v, minimum=2):
    t = _times(t, "t", minimum)
    v = _series(v, "v", minimum)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but v has {v.size}")
    return t, v


def _window(t, v, start, stop):
    low = t[0] if start is None else _scalar(start, "start")
    high = t[-1] if stop is None else _scalar(stop, "stop")
    if high <= low:
        raise ValueError(f"empty window [{low:g}, {high:g}]")
    keep = (t >= low) & (t <= high)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than 2 points in window [{low:g}, {high:g}]")
    return t[keep], v[keep]


# ============================================================================
# Simulator output
# ============================================================================

def read_wrdata(path, names):
    """Read an ngspice wrdata file written as t v1 t v2 ... into a dict.

    The time axis of the first pair is returned under "time"; every pair
    must carry the same time axis.
    """
    if isinstance(names, str):
        raise ValueError("names must be a sequence of signal names, not one string")
    names = list(names)
    if not names:
        raise ValueError("no signal names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"signal names must be unique and not 'time': {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: text in a number column") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: contains nan or inf")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise ValueError(f"{path}: time column {column + 1} differs from column 1")
    _times(time, f"{path} time")

    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


# ============================================================================
# Edges and periods
# ============================================================================

def crossings(t, v, level, edge):
    """Linearly interpolated times where v crosses level on the given edge."""
    t, v = _pair(t, v)
    level = _scalar(level, "level")
    if edge == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    before, after = v[hits], v[hits + 1]
    fraction = (level - before) / (after - before)
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def frequency(t, v, level=0.0, start=None, stop=None):
    """Mean frequency (Hz) between the first and last rising crossings."""
    t, v = _pair(t, v)
    t, v = _window(t, v, start, stop)
    edges = crossings(t, v, level, "rise")
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings of {level:g} in the window, at least 3 needed")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("rising crossings span no time")
    return (edges.size - 1) / span


def swing_pp(t, v, start=None, stop=None):
    """Mean peak-to-peak of v per whole cycle in the window."""
    t, v = _pair(t, v)
    t, v = _window(t, v, start, stop)
    middle = 0.5 * (v.max() + v.min())
    edges = crossings(t, v, middle, "rise")
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings in the window, at least 3 needed")

    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = v[(t >= first) & (t <= last)]
        if cycle.size < 2:
            raise ValueError("a cycle holds fewer than 2 samples")
        swings.append(cycle.max() - cycle.min())
    return float(np.mean(swings))


# ============================================================================
# Phase and lock
# ============================================================================

def pair_edges(ref_edges, div_edges, period, start, end):
    """Pair each ref edge with the div edge within half a period of it.

    A ref edge with no such partner is dropped when the partner could lie outside
    the record [start, end], and counted as unpaired when it lies inside. Returns
    the kept ref edges, their div-minus-ref errors and the unpaired count.
    """
    ref = _times(ref_edges, "ref_edges", 1)
    div = _times(div_edges, "div_edges", 1)
    period = _scalar(period, "period")
    start = _scalar(start, "start")
    end = _scalar(end, "end")
    if period <= 0 or end <= start:
        raise ValueError("period must be positive and the record must not be empty")
    if ref[0] < start or ref[-1] > end:
        raise ValueError("a ref edge lies outside the record")

    half = period / 2
    right = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    left = np.clip(right - 1, 0, div.size - 1)
    nearer = np.where(np.abs(div[left] - ref) <= np.abs(div[right] - ref), left, right)
    error = div[nearer] - ref
    paired = np.abs(error) <= half
    inside = (ref - half >= start) & (ref + half <= end)
    unpaired = int(np.count_nonzero(~paired & inside))
    return ref[paired], error[paired], unpaired


def slips(error, period):
    """Steps of more than half a period between successive paired errors."""
    error = _series(error, "error", 1)
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError("period must be positive")
    return int(np.count_nonzero(np.abs(np.diff(error)) > period / 2))


def drift_slope(times, values):
    """Least-squares slope of values against times."""
    times = _times(times, "times", 2)
    values = _series(values, "values", 2)
    if times.size != values.size:
        raise ValueError(f"times has {times.size} entries but values has {values.size}")
    if times[-1] == times[0]:
        raise ValueError("times span no time")
    return float(np.polyfit(times - times[0], values, 1)[0])


def cycle_average(values, n):
    """Moving mean over n consecutive entries."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ValueError(f"n must be a positive integer, not {n!r}")
    values = _series(values, "values", n)
    sums = np.cumsum(np.concatenate(([0.0], values)))
    return (sums[n:] - sums[:-n]) / n


def lock_state(times, averaged_error, tolerance, hold):
    """Return (locked, settle_time, residual) for an averaged phase error."""
    times = _times(times, "times", 1)
    error = _series(averaged_error, "averaged_error", 1)
    if times.size != error.size:
        raise ValueError(f"times has {times.size} entries but averaged_error has {error.size}")
    tolerance = _scalar(tolerance, "tolerance")
    hold = _scalar(hold, "hold")
    if tolerance <= 0 or hold < 0:
        raise ValueError("tolerance must be positive and hold not negative")

    outside = np.nonzero(np.abs(error) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= times.size:
        return False, math.nan, math.nan

    settle_time = float(times[first])
    locked = bool(times[-1] - settle_time >= hold)
    residual = float(np.ptp(error[first:]))
    return locked, settle_time, residual


# ============================================================================
# Power and picking
# ============================================================================

def supply_power(t, i, vdd, start, stop):
    """Time-averaged vdd * i (W) over [start, stop]."""
    t, i = _pair(t, i)
    if np.ndim(vdd) == 0:
        vdd = np.full(t.size, _scalar(vdd, "vdd"))
    else:
        vdd = _series(vdd, "vdd", t.size)
        if vdd.size != t.size:
            raise ValueError(f"t has {t.size} points but vdd has {vdd.size}")
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window [{start:g}, {stop:g}] not inside the run [{t[0]:g}, {t[-1]:g}]")

    power = vdd * i
    inner = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inner], [stop]))
    samples = np.interp(grid, t, power)
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(energy / (stop - start))


def worst(values, pick):
    """Largest or smallest of values."""
    if pick not in ("max", "min"):
        raise ValueError(f"pick must be 'max' or 'min', not {pick!r}")
    values = _series(values, "values", 1)
    return float(values.max() if pick == "max" else values.min())


def balance_point(offsets, decisions, misses=0.1):
    """Offset where a bang-bang decision turns from 0 to 1 as the offset grows.

    The split with the fewest decisions on the wrong side is taken, so a lone
    metastable decision near balance does not move it. More than a share misses
    of wrong decisions means the detector does not follow the offset.
    """
    offsets = _series(offsets, "offsets", 4)
    decisions = _series(decisions, "decisions", 4)
    if offsets.size != decisions.size:
        raise ValueError(f"{offsets.size} offsets but {decisions.size} decisions")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(offsets, kind="stable")
    offsets, decisions = offsets[order], decisions[order]
    if np.all(decisions == decisions[0]):
        raise ValueError(f"every decision is {int(decisions[0])}, so balance is outside the offsets")

    # wrong decisions for a split ahead of index i: ones below it and zeros from it on
    ones_below = np.concatenate(([0], np.cumsum(decisions)))
    zeros_above = np.concatenate((np.cumsum((1 - decisions)[::-1])[::-1], [0]))
    wrong = ones_below + zeros_above
    splits = np.nonzero(wrong[1:-1] == wrong[1:-1].min())[0] + 1
    if wrong[splits[0]] > misses * offsets.size:
        raise ValueError(f"{int(wrong[splits[0]])} of {offsets.size} decisions disagree with any one balance")
    middles = 0.5 * (offsets[splits - 1] + offsets[splits])
    return float(np.mean(middles))


def share_high(t, v, level, at):
    """Share of the instants at where v is above level."""
    t, v = _pair(t, v)
    level = _scalar(level, "level")
    at = _times(at, "at", 1)
    if at[0] < t[0] or at[-1] > t[-1]:
        raise ValueError("an instant lies outside the waveform")
    return float(np.mean(np.interp(at, t, v) > level))
