#!/usr/bin/env python3
"""Duty cycle of clkout behind the ring"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import numpy as np  # noqa: E402

TARGETS_MHZ = tuple(float(f) for f in os.environ.get("DUTY_TARGETS_MHZ", "400 800").split())
PRESET_NS = 20.0
SETTLE_NS = 500.0
WINDOW_CYCLES = 160
SEARCH_NS = 30.0
SEARCH_POINTS = 4
PRE_SEQUENCE_NS = 300.0
OE_LOW_NS = 8000.0
OE_CYCLES = 100
OE_TARGET_MHZ = float(os.environ.get("DUTY_OE_MHZ", "400"))


def log(text):
    print(f"duty: {text}", file=sys.stderr, flush=True)


def fail(text):
    log(f"error: {text}")
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("unset: " + " ".join(missing))
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(),
            float(os.environ["SIGNOFF_VDD"]))


def circuit(header, netlist, vdd, band, vci, pre_ns, oe_ns=0.0):
    """Ring, pva and their loads, with every input behind a kit inverter."""
    bits = [(band >> shift) & 1 for shift in (2, 1, 0)]
    pre_off = pre_ns * 1e-9
    lines = [
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        ".options num_threads=1",
        "",
        "* supply",
        "vdd vdd 0 {vdd}",
        "vpva vdd_pva 0 {vdd}",
        "vss vss 0 0",
        "",
        "* controls through kit poly and decoupled to vdd as C1 and C2 are",
        f"vcisrc vci_src 0 dc {vci:.5f}",
        "xrci vci_src vci vss sky130_fd_pr__res_high_po_0p35 l=3.5",
        "xcci vci vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
        f"vcpsrc vcp_src 0 dc {vdd / 2:.5f}",
        "xrcp vcp_src vcp vss sky130_fd_pr__res_high_po_0p35 l=3.5",
        "xccp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
        "",
        "* band code, pre and oe behind kit inverters",
    ]
    for name, bit in zip(("band2", "band1", "band0"), bits):
        lines.append(f"v{name}n {name}_n 0 dc {vdd * (1 - bit):.4f}")
        lines.append(f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1")
    if pre_ns > 0:
        lines.append(f"vpren pre_n 0 pwl(0 0 {pre_off:.4e} 0 {pre_off + 80e-12:.4e} {vdd:.4f})")
    else:
        lines.append(f"vpren pre_n 0 dc {vdd:.4f}")
    lines += [
        "xpre pre_n vss vss vdd vdd pre sky130_fd_sc_hd__inv_1",
        f"voen oe_n 0 pwl(0 {vdd:.4f} {oe_ns * 1e-9:.4e} {vdd:.4f} {oe_ns * 1e-9 + 80e-12:.4e} 0)"
        if oe_ns > 0 else "voen oe_n 0 dc 0",
        "xoe oe_n vss vss vdd vdd oe sky130_fd_sc_hd__inv_1",
        "",
        "* blocks",
        "xring vdd vss vci vcp band2 band1 band0 tap ring",
        "xpva vdd_pva vss tap pre oe clkout clkfb pva",
        "",
        "* wire on the tap and the loads of both outputs",
        "xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6",
        "xclkbuf clkout vss vss vdd vdd clkbuf_out sky130_fd_sc_hd__clkbuf_16",
        "xcout clkout vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3",
        "xfb1 clkfb vss vss vdd vdd fb_n1 sky130_fd_sc_hd__inv_1",
        "xfb2 clkfb vss vss vdd vdd fb_n2 sky130_fd_sc_hd__inv_1",
        "xcfb clkfb vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1",
    ]
    return lines


def run(deck, work):
    """Run one deck and fail on any simulator error."""
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        fail(f"{deck.name} failed (exit {result.returncode}): {' | '.join(bad[:3])}; see {log_path}")


def tap_frequency(path):
    data = measure.read_wrdata(path)
    t, v = data["time"], data["v(tap)"]
    late = t > t[-1] / 3
    level = 0.5 * (v[late].max() + v[late].min())
    if v[late].max() - v[late].min() < 0.3:
        raise measure.MeasureError(f"{path.name}: tap does not swing")
    return measure.frequency_hz(t[late], v[late], level) / 1e6


def search(header, netlist, work, vdd, corner, targets):
    """Pick a band for each target at mid control, then interpolate vci in it."""
    lines = [f"duty band search, {corner}"] + circuit(header, netlist, vdd, 0, vdd / 2, 0)
    lines += [".save v(tap)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12"]
    for band in range(8):
        bits = [(band >> shift) & 1 for shift in (2, 1, 0)]
        for name, bit in zip(("band2", "band1", "band0"), bits):
            lines.append(f"alter v{name}n dc={vdd * (1 - bit):.4f}")
        lines += [f"tran 10p {SEARCH_NS}n", f"wrdata band{band}.txt v(tap)", "destroy all"]
    lines += [".endc", ".end"]
    deck = work / "search_band.sp"
    deck.write_text("\n".join(lines) + "\n")
    log("band search at vci = vdd/2")
    run(deck, work)
    mid = {}
    for band in range(8):
        try:
            mid[band] = tap_frequency(work / f"band{band}.txt")
        except measure.MeasureError as error:
            log(f"  band {band} skipped: {error}")
    if not mid:
        raise measure.MeasureError("no band oscillates at vci = vdd/2")
    log("band frequencies at vci = vdd/2 (MHz): " + " ".join(f"{b}:{f:.0f}" for b, f in mid.items()))

    # interpolate log f against vci over the usable range of the chosen band
    settings = []
    for target in targets:
        band = min(mid, key=lambda b: abs(math.log(mid[b] / target)))
        low, high = 0.45, vdd - 0.45
        levels = [low + (high - low) * k / (SEARCH_POINTS - 1) for k in range(SEARCH_POINTS)]
        lines = [f"duty vci search, {corner}, {target:.0f} MHz"] + circuit(header, netlist, vdd, band, levels[0], 0)
        lines += [".save v(tap)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=12"]
        for index, level in enumerate(levels):
            lines += [f"alter vcisrc dc={level:.5f}", f"tran 10p {SEARCH_NS}n",
                      f"wrdata vci{target:.0f}_{index}.txt v(tap)", "destroy all"]
        lines += [".endc", ".end"]
        deck = work / f"search_vci_{target:.0f}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log(f"vci sweep in band {band} for {target:.0f} MHz")
        run(deck, work)
        # drop points where the ring is too slow to show three edges in the run
        points = []
        for index, level in enumerate(levels):
            try:
                points.append((level, tap_frequency(work / f"vci{target:.0f}_{index}.txt")))
            except measure.MeasureError as error:
                log(f"  vci = {level:.3f} V skipped: {error}")
        if len(points) < 2:
            raise measure.MeasureError(f"band {band} oscillates at fewer than two vci points")
        levels, freqs = [p[0] for p in points], [p[1] for p in points]
        log("  " + " ".join(f"{v:.3f}V:{f:.0f}" for v, f in zip(levels, freqs)))
        vci = None
        for (v0, f0), (v1, f1) in zip(zip(levels, freqs), zip(levels[1:], freqs[1:])):
            if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
                vci = v0 + (v1 - v0) * math.log(target / f0) / math.log(f1 / f0)
                break
        if vci is None:
            edge = min(range(len(levels)), key=lambda k: abs(math.log(freqs[k] / target)))
            vci = levels[edge]
            log(f"  {target:.0f} MHz is outside band {band}; using vci = {vci:.3f} V")
        settings.append((target, band, vci))
    return settings


def duty_run(header, netlist, work, vdd, corner, target, band, vci):
    period_ns = 1e3 / target
    stop_ns = PRESET_NS + SETTLE_NS + WINDOW_CYCLES * period_ns
    step_ps = period_ns * 1e3 / 60
    lines = [f"duty at {target:.0f} MHz, {corner}"] + circuit(header, netlist, vdd, band, vci, PRESET_NS)
    lines += [".save v(clkout) v(clkfb) v(xpva.vb) v(xpva.u) i(vpva)", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {step_ps:.2f}p {stop_ns:.1f}n 0 {step_ps:.2f}p",
              f"wrdata duty{target:.0f}.txt v(clkout) v(clkfb) v(xpva.vb) v(xpva.u) i(vpva)", ".endc", ".end"]
    deck = work / f"duty_{target:.0f}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log(f"{target:.0f} MHz: band {band}, vci = {vci:.3f} V, {stop_ns:.0f} ns")
    run(deck, work)

    data = measure.read_wrdata(work / f"duty{target:.0f}.txt")
    t = data["time"]
    start = (PRESET_NS + SETTLE_NS) * 1e-9
    window = t >= start
    if t[-1] < stop_ns * 1e-9 * 0.999:
        raise measure.MeasureError(f"run stopped at {t[-1]:.3e} s")
    level = vdd / 2
    duty = measure.duty_pct(t[window], data["v(clkout)"][window], level)
    freq = measure.frequency_hz(t[window], data["v(clkfb)"][window], level) / 1e6
    if abs(freq / target - 1) > 0.1:
        raise measure.MeasureError(f"ring ran at {freq:.0f} MHz for a {target:.0f} MHz target")
    rises = measure.crossings(t[window], data["v(clkout)"][window], level).size
    if rises < WINDOW_CYCLES * 0.7:
        raise measure.MeasureError(f"only {rises} clkout cycles in the window")
    vb = data["v(xpva.vb)"]
    drift = vb[window].max() - vb[window].min()
    current = data.get("i(vpva)", data.get("vpva#branch"))
    if current is None:
        raise measure.MeasureError("no pva supply current in the run")
    power = -measure.average_power_w(t, current, vdd, start, t[-1]) * 1e3
    log(f"  f = {freq:.1f} MHz, duty = {duty:.3f} %, pva {power:.2f} mW, vb = {vb[-1]:.3f} V (moves {drift * 1e3:.1f} mV in the window)")
    return duty


def oe_run(header, netlist, work, vdd, corner, target, band, vci):
    """Hold oe low for OE_LOW_NS after the preset, then count and time what follows."""
    period_ns = 1e3 / target
    oe_ns = PRE_SEQUENCE_NS + OE_LOW_NS
    stop_ns = oe_ns + (OE_CYCLES + 10) * period_ns
    step_ps = period_ns * 1e3 / 50
    lines = [f"pva oe release at {target:.0f} MHz, {corner}"]
    lines += circuit(header, netlist, vdd, band, vci, PRE_SEQUENCE_NS, oe_ns)
    lines += [".save v(clkout) v(clkfb) v(xpva.vb) v(xpva.en)", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {step_ps:.2f}p {stop_ns:.1f}n 0 {step_ps:.2f}p",
              "wrdata oe.txt v(clkout) v(clkfb) v(xpva.vb) v(xpva.en)", ".endc", ".end"]
    deck = work / "oe.sp"
    deck.write_text("\n".join(lines) + "\n")
    log(f"oe low until {oe_ns:.0f} ns at {target:.0f} MHz: band {band}, vci = {vci:.3f} V")
    run(deck, work)

    data = measure.read_wrdata(work / "oe.txt")
    t = data["time"]
    if t[-1] < stop_ns * 1e-9 * 0.999:
        raise measure.MeasureError(f"run stopped at {t[-1]:.3e} s")
    level = vdd / 2
    release = oe_ns * 1e-9
    fb_edges = measure.crossings(t, data["v(clkfb)"], level)
    held = measure.count_between(fb_edges, PRE_SEQUENCE_NS * 1e-9, release)
    expected = (release - PRE_SEQUENCE_NS * 1e-9) * target * 1e6
    gaps = np.diff(fb_edges[fb_edges < release])
    if gaps.size < 2:
        raise measure.MeasureError("clkfb stopped while oe was low")
    out_rises = measure.crossings(t, data["v(clkout)"], level)
    out_falls = measure.crossings(t, data["v(clkout)"], level, rising=False)
    early = measure.count_between(out_rises, 50e-9, release)
    after = out_rises[out_rises >= release]
    if after.size < OE_CYCLES + 1:
        raise measure.MeasureError(f"only {after.size} clkout rises after oe")
    first_fall = out_falls[out_falls > after[0]][0]
    period = (after[OE_CYCLES] - after[0]) / OE_CYCLES
    first_pulse = 100.0 * (first_fall - after[0]) / period
    window = (t >= after[0]) & (t <= after[OE_CYCLES])
    duty = measure.duty_pct(t[window], data["v(clkout)"][window], level)
    vb = data["v(xpva.vb)"]
    log(f"  clkfb {held} rises while oe low ({expected:.0f} expected), longest gap {gaps.max() * 1e9:.3f} ns")
    log(f"  clkout: {early} rises before oe, first pulse {first_pulse:.2f} % of a period, "
        f"first rise {1e9 * (after[0] - release):.2f} ns after oe")
    log(f"  vb at release {np.interp(release, t, vb):.3f} V, at end {vb[-1]:.3f} V")
    print(f"oe_fb_rises = {held}")
    print(f"oe_fb_expected = {expected:.0f}")
    print(f"oe_fb_gap_max_ns = {gaps.max() * 1e9:.4f}")
    print(f"oe_clkout_rises_low = {early}")
    print(f"oe_first_pulse_pct = {first_pulse:.3f}")
    print(f"oe_duty_first_pct = {duty:.3f}")


def main():
    header, netlist, work, vdd = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    work.mkdir(parents=True, exist_ok=True)
    log(f"corner {corner}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, vdd {vdd} V")
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "oe":
            settings = search(header, netlist, work, vdd, corner, (OE_TARGET_MHZ,))
            oe_run(header, netlist, work, vdd, corner, *settings[0])
            return
        settings = search(header, netlist, work, vdd, corner, TARGETS_MHZ)
        duties = [duty_run(header, netlist, work, vdd, corner, *setting) for setting in settings]
        low = measure.worst(duties, "min")
        high = measure.worst(duties, "max")
    except measure.MeasureError as error:
        fail(str(error))
    print(f"min_pct = {low:.3f}")
    print(f"max_pct = {high:.3f}")


if __name__ == "__main__":
    main()
