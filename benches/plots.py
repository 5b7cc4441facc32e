#!/usr/bin/env python3
"""Datasheet plots

Writes doc/img/tuning.png from the vco bench, doc/img/lock_transient.png from the
lock bench and doc/img/phase_noise.png from the model bench at tt, all of the last
sign-off run.
"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import measure, noise  # noqa: E402
from benchlib.bench import ROOT, BenchError  # noqa: E402
from benchlib.spice import run_command  # noqa: E402

OUT = ROOT / "doc" / "img"


def tuning(runs):
    """Tap frequency against vci for every band, from the vco bench logs."""
    figure, axes = plt.subplots(figsize=(6.5, 4), dpi=100)
    styles = {"tt": "-", "ss_hot": "--", "ff_cold": ":", "ss_cold": "-."}
    for corner, style in styles.items():
        log = (runs / corner / "command.log").read_text()
        vdd = float(re.search(r"vdd ([0-9.]+) V", log).group(1))
        bands = [tuple(float(x) for x in match)
                 for match in re.findall(r"band \d: (\d+) / (\d+) / (\d+) MHz", log)]
        if len(bands) != 8:
            raise measure.MeasureError(f"{corner}: {len(bands)} bands in the vco log")
        vci = [vdd - 0.45, vdd / 2, 0.45]
        for code, frequencies in enumerate(bands):
            axes.plot(vci, frequencies, style, color=f"C{code}", marker=".",
                      label=f"band {code}" if corner == "tt" else None)

        # Mark the high range at mid control where the search takes it
        if corner == "ss_cold":
            high = [float(f) for f in re.findall(r"high range (\d+) MHz at mid control", log)]
            if len(high) != 8:
                raise measure.MeasureError(f"{corner}: {len(high)} high range bands in the vco log")
            for code, frequency in enumerate(high):
                axes.plot(vdd / 2, frequency, "x", color=f"C{code}",
                          label="high range, ss_cold" if code == 0 else None)
    axes.axhspan(400, 800, color="0.92")
    axes.set_xlabel("vci (V)")
    axes.set_ylabel("tap frequency (MHz)")
    axes.set_title("Tuning curves, extracted ring, vcp = VDD/2: tt solid, ss_hot dashed,\n"
                   "ff_cold dotted, ss_cold dash-dotted", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "tuning.png")


def lock_transient(run):
    """Control voltages and held capacitors of the lock bench's two runs at tt."""
    settle = measure.read_wrdata(run / "settle.txt")
    transistor = measure.read_wrdata(run / "transistor.txt")
    record = json.loads((run / "lock.json").read_text())
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 8.5), dpi=100)

    # Settling run
    t = settle["time"] * 1e9
    top.plot(t, settle["v(xcore.xsrlf.c2a)"], lw=0.5, label="C2A")
    top.plot(t, settle["v(xcore.xsrlf.c2b)"], lw=0.5, label="C2B")
    top.plot(t, settle["v(xcore.vci)"], lw=1.2, label="vci")
    top.set_title("Settling run, tt: behavioural oscillator and divider, other blocks on transistors",
                  fontsize=9)
    top.set_xlabel("time (ns)")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    top.grid(True, alpha=0.3)
    errors = np.array(record["settle_errors_ns"]) * 1e3
    middle.plot(range(len(errors)), errors, marker=".")
    middle.set_xlabel("reference cycle after release")
    middle.set_ylabel("fb - ref (ps)")
    middle.set_title("Settling run, phase error at the detector", fontsize=9)
    middle.grid(True, alpha=0.3)

    # Transistor run, a few cycles
    t = transistor["time"] * 1e9
    window = (t > t[-1] - 90) & (t < t[-1] - 10)
    bottom.plot(t[window], transistor["v(xcore.vcp)"][window], lw=3, alpha=0.35, color="C2",
                label="vcp")
    bottom.plot(t[window], transistor["v(xcore.xsrlf.c2a)"][window], lw=0.9, color="C0", label="C2A")
    bottom.plot(t[window], transistor["v(xcore.xsrlf.c2b)"][window], lw=0.9, ls="--", color="C1",
                label="C2B")
    bottom.set_title("Transistor run, tt: whole loop on transistors, last four reference cycles\n(the held C2 follows vcp, the idle one resets to VDD/2)",
                     fontsize=9)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lock_transient.png")


def phase_noise(run):
    """Closed-loop phase noise by source at 800 MHz, from the model bench's noise budget."""
    record = json.loads((run / "noise.json").read_text())
    frequencies = np.array(record["frequency_hz"])
    output = record["output_mhz"] * 1e6
    spectra = {name: np.array(values) for name, values in record["time_density_s2_per_hz"].items()}
    if not spectra or any(values.shape != frequencies.shape for values in spectra.values()):
        raise measure.MeasureError(f"{run / 'noise.json'}: spectra and frequencies differ in length")
    figure, axes = plt.subplots(figsize=(6.5, 4), dpi=100)
    for name, values in spectra.items():
        axes.semilogx(frequencies, noise.dbc(output, values), lw=1, label=name)
    axes.semilogx(frequencies, noise.dbc(output, sum(spectra.values())), color="k", lw=2,
                  label=f"total, {record['figures']['jitter_rms_ps']:.2f} ps rms")
    axes.semilogx(frequencies, noise.dbc(output, np.array(record["free_ring_s2_per_hz"])), "k:",
                  lw=1, label="ring, free-running")

    # Mark the starving devices' own noise through K_I and the noise transient
    closed = np.array(record["closed_form_s2_per_hz"])
    if closed.shape != frequencies.shape:
        raise measure.MeasureError(f"{run / 'noise.json'}: the closed form and frequencies differ "
                                   f"in length")
    axes.semilogx(frequencies, noise.dbc(output, closed), "k--", lw=0.8,
                  label="starving devices through K_I")
    transient = record["transient"]
    axes.plot([1e6], [transient["l1mhz_dbc"]], "kD", ms=5,
              label=f"noise transient, {transient['cycles']} cycles")
    axes.set_ylim(-160, -40)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Phase noise at {output / 1e6:.0f} MHz, N = 16, tt: model estimate from .noise "
                   f"and ISF, extracted ring,\nintegrated from 10 kHz to 25 MHz", fontsize=9)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "phase_noise.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    what = sys.argv[1:]
    source = ROOT / "build" / "signoff" / "pll"
    if "--from" in what:
        at = what.index("--from")
        if at + 1 >= len(what):
            raise BenchError("usage: plots.py [tuning] [lock] [phase_noise] "
                             "[--from SIGNOFF_RUN_FOLDER]")
        source = Path(what[at + 1]).resolve()
        del what[at:at + 2]
    what = what or ["tuning", "lock", "phase_noise"]
    if "tuning" in what:
        runs = source / "spec" / "vco"
        print(f"plots: tuning curves from {runs}", file=sys.stderr)
        tuning(runs)
    if "lock" in what:
        run = source / "spec" / "lock" / "tt"
        print(f"plots: lock transient from {run}", file=sys.stderr)
        lock_transient(run)
    if "phase_noise" in what:
        run = source / "spec" / "model" / "tt"
        print(f"plots: phase noise from {run}", file=sys.stderr)
        phase_noise(run)


if __name__ == "__main__":
    run_command(main, "plots", errors=(OSError,))
