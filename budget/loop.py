# ============================================================================
# loop.py  linearised bang-bang loop in each gear
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Latencies in reference cycles after the decision's own cycle. The SR latch drives
# osc_prop at once. The logic sees a decision pair one clk_log cycle later and its
# filter and modulator registers add one more each.
PROP_DELAY_LOW  = 0
PROP_DELAY_HIGH = 2
INT_DELAY       = 3
CLK_LOG_CYCLES  = 2      # reference cycles a clk_log cycle


@dataclass(frozen=True)
class Gear:
    name: str
    prop_hz: float       # frequency step of the proportional action
    prop_delay: int
    prop_hold: int       # reference cycles a proportional step is held
    unit_hz: float       # fine unit
    ki: float            # fine units a decision


def filter_shifts(path):
    """KI_HI_SHIFT and KI_LO_SHIFT defaults of the loop filter."""
    text = Path(path).read_text()
    found = {}
    for name in ("KI_HI_SHIFT", "KI_LO_SHIFT"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise ValueError(f"{path}: no {name} parameter")
        found[name] = int(match.group(1))
    return found["KI_HI_SHIFT"], found["KI_LO_SHIFT"]


def gears(prop_hz, unit_hz, filter_path):
    for name, value in (("proportional step", prop_hz), ("fine unit", unit_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive frequency, got {value!r}")
    high_shift, low_shift = filter_shifts(filter_path)
    return [
        Gear("low", prop_hz, PROP_DELAY_LOW, 1, unit_hz, 2.0 ** -low_shift),
        Gear("high", unit_hz, PROP_DELAY_HIGH, CLK_LOG_CYCLES, unit_hz, 2.0 ** -high_shift),
    ]


# ============================================================================
# Transfers
# ============================================================================
#
#   G(z) = Kbb * (T/f0) * z^-1 / (1 - z^-1) * [ dfp z^-Dp (1 + ... + z^-(h-1)) / h
#                                               + dfu Ki z^-Di / (1 - z^-1) ]
#
# with Kbb = sqrt(2/pi) / sigma_e the bang-bang gain for a Gaussian phase error of rms
# sigma_e (s) at the decision. The jitter transfer is G/(1+G) and the error transfer,
# which shapes the oscillator and the modulator, is 1/(1+G).

def open_loop(gear, kbb, frequencies, fref, f0):
    z = np.exp(2j * math.pi * np.asarray(frequencies, dtype=float) / fref)
    hold = sum(z ** -index for index in range(gear.prop_hold)) / gear.prop_hold
    proportional = gear.prop_hz * z ** -gear.prop_delay * hold
    integral = gear.unit_hz * gear.ki * z ** -INT_DELAY / (1 - 1 / z)
    return kbb * (1 / fref) / f0 * (1 / z) / (1 - 1 / z) * (proportional + integral)


def transfers(gear, kbb, frequencies, fref, f0):
    gain = open_loop(gear, kbb, frequencies, fref, f0)
    return gain / (1 + gain), 1 / (1 + gain)


def bandwidth(gear, kbb, fref, f0):
    """-3 dB frequency of the jitter transfer, searched up to half the reference rate."""
    frequencies = np.logspace(3, math.log10(fref / 2), 2000)
    jitter, _ = transfers(gear, kbb, frequencies, fref, f0)
    below = np.nonzero(np.abs(jitter) < 1 / math.sqrt(2))[0]
    return float(frequencies[below[0]]) if below.size else fref / 2


def limit_cycle_rms(gear, fref, f0):
    """rms of the proportional limit cycle, a triangle of (delay + hold) steps peak-to-peak."""
    step = gear.prop_hz / f0 / fref
    return (gear.prop_delay + gear.prop_hold) * step / math.sqrt(12)


def decision_gain(sigma):
    if not (math.isfinite(sigma) and sigma > 0):
        raise ValueError(f"phase error rms {sigma!r} must be positive")
    return math.sqrt(2 / math.pi) / sigma
