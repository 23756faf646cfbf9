# ============================================================================
# plot.py  phase noise by source
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

GROUPS = {"pair": "cross-coupled pair", "tail": "tail and segments",
          "bias": "detector, trim amplifier and bias", "tank": "coil and banks",
          "regulator": "regulator through pushing"}


def phase_noise(offsets, parts, labels, corner, path, run=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = np.asarray(offsets, dtype=float)
    shown = (offsets >= 1e4) & (offsets <= 1e9)
    offsets = offsets[shown]
    parts = {name: np.asarray(value, dtype=float)[shown] for name, value in parts.items()}
    total = sum(parts.values())
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, value in parts.items():
        positive = value > 0
        axes.semilogx(offsets[positive], 10 * np.log10(value[positive]), label=labels.get(name, name),
                      lw=1.2)
    axes.semilogx(offsets, 10 * np.log10(total), "k--", lw=1.5, label="total")
    axes.axhline(-104, color="grey", ls=":", lw=1)
    axes.axvline(1e6, color="grey", ls=":", lw=1)
    axes.annotate("limit at 1 MHz", (1e6, -104), xytext=(1.3e6, -98), color="grey", fontsize=8)
    axes.set_xlim(offsets[0], offsets[-1])
    top = math.ceil(10 * np.log10(total.max()) / 10) * 10
    axes.set_ylim(top - 130, top)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    title = f"Oscillator phase noise by source, {corner}, schematic (estimate)"
    if run:
        title += f"\n{run}"
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source from a noise bench's noise.json")
    parser.add_argument("record", help="noise.json written by benches/noise.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the run named in the title")
    args = parser.parse_args(argv)
    record = json.loads(Path(args.record).read_text())
    missing = [group for group in GROUPS if group not in record.get("parts", {})]
    if "offsets" not in record or missing:
        raise SystemExit(f"{args.record} lacks offsets or parts {missing}")
    phase_noise(record["offsets"], {group: record["parts"][group] for group in GROUPS}, GROUPS,
                args.corner, args.output, args.run)


if __name__ == "__main__":
    sys.exit(main())
