#!/usr/bin/env python3
"""Datasheet plots"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402

OUT = loop.ROOT / "doc" / "img"
VCI_POINTS = 5


def tuning(corner):
    """Tap frequency against vci for every band at vcp = VDD/2."""
    low, high = 0.45, corner.vdd - 0.45
    grid = np.linspace(low, high, VCI_POINTS)
    points = [(band, vci, corner.vdd / 2, corner.vdd) for band in range(8) for vci in grid]
    frequencies = np.array(loop.ring_deck(corner, "tuning", points)).reshape(8, VCI_POINTS)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in range(8):
        axes.plot(grid, frequencies[band] / 1e6, marker="o", label=f"band {band}")
    axes.axhspan(400, 800, color="0.9")
    axes.set_xlabel("vci (V)")
    axes.set_ylabel("tap frequency (MHz)")
    axes.set_title(f"Tuning curves, schematic, {corner.name}, vcp = VDD/2")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "tuning.png")
    return frequencies


def lock_transient(run):
    """Control voltages and held capacitors of a lock run."""
    data = measure.read_wrdata(run / "closedloop.txt")
    errors = json.loads((run / "lock.json").read_text())["errors_ns"]
    t = data["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), dpi=100, sharex=False)
    top.plot(t, data["v(xcore.xsrlf.c2a)"], lw=0.6, label="C2A")
    top.plot(t, data["v(xcore.xsrlf.c2b)"], lw=0.6, label="C2B")
    top.plot(t, data["v(xcore.vcp)"], lw=0.8, label="vcp")
    top.plot(t, data["v(xcore.vci)"], lw=1.2, label="vci")
    top.set_xlabel("time (ns)")
    top.set_ylabel("V")
    top.set_title("Transistor lock run, schematic, tt, N = 16")
    top.legend(fontsize=7, loc="upper right")
    top.grid(True, alpha=0.3)
    bottom.plot(range(len(errors)), np.array(errors) * 1e3, marker=".")
    bottom.set_xlabel("reference cycle after release")
    bottom.set_ylabel("fb - ref at detector (ps)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    what = sys.argv[1:] or ["tuning", "lock"]
    if "tuning" in what:
        print("plots: tuning curves", file=sys.stderr)
        tuning(loop.Corner())
    if "lock" in what:
        run = loop.ROOT / "build" / "local" / "tt" / "loop_lock"
        print(f"plots: lock transient from {run}", file=sys.stderr)
        lock_transient(run)


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)
