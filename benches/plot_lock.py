#!/usr/bin/env python3
# ============================================================================
# plot_lock.py  lock transient plot from a loop run folder
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop     # noqa: E402
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder holding loop_wave.txt and loop.log")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--fref", type=float, default=250e6)
    parser.add_argument("--title", default="Whole transistor loop at tt, high gear, released off in phase and frequency")
    args = parser.parse_args()

    folder = Path(args.folder)
    release = loop.read_release(folder / "loop.log")
    data = loop.read_waves(folder)
    track = loop.phase_track(args.vdd, 1 / args.fref, data, release)

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot((track["ref"] - release) * 1e9, track["error"] * 1e12, ".", ms=3, color="0.6",
              label="each reference edge")
    axis.plot((track["times"] - release) * 1e9, track["averaged"] * 1e12, "-", color="C0",
              label=f"mean over {track['period']} edges")
    # final mean with the lock tolerance over the hold window
    end = (track["times"][-1] - release) * 1e9
    mean = track["offset"] * 1e12
    tolerance = loop.TOLERANCE * 1e12
    axis.fill_between([end - loop.HOLD * 1e9, end], mean - tolerance, mean + tolerance,
                      color="C2", alpha=0.2, lw=0, label="lock tolerance")
    axis.axhline(mean, color="0.3", lw=0.5)
    axis.set_xlabel("time after release (ns)")
    axis.set_ylabel("div32 minus REF (ps)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, ValueError, OSError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
