#!/usr/bin/env python3
"""Loop bench"""

import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "pll_core.spice"

REF_HZ = 50e6
T_REF = 1.0 / REF_HZ
BETA_P = 0.30
BETA_I = 0.015
HOLD = 0.875
N_LOCK = 16
START_ERROR = 2.5e-9
SETTLE_CYCLES = 80
TRANSISTOR_START_ERROR = 0.5e-9
TRANSISTOR_CYCLES = 10
VVIRT_GUESS = 0.6
IP_BITS = 7
II_BITS = 6
# Band code with the current range as its top bit, in the ring's port order
BAND_BITS = 4
RANGE_HIGH = 8
BAND_TOLERANCE = 4 / 3

# Ring probe runs
BANDS_NS = 30
BANDS_FIRST = 3
TUNE_THREADS = 3
RING_SKIP = 4
RING_EDGES = 6
RING_SWING = 0.3
RING_TRIES = 4
RING_LONGEST_NS = 3000
RUN_MARGIN = 1.25
RUN_GROWTH = 1.5
RUN_BLIND = 3.0


class BenchError(RuntimeError):
    pass


def say(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.work = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"environment variable {missing} is not set") from None
        self.name = os.environ.get("SIGNOFF_CORNER", "unnamed")
        for path in (self.header, self.netlist, CORE):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        self.work.mkdir(parents=True, exist_ok=True)

    def preamble(self, title, core=True):
        lines = [
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
        ]
        if core:
            lines.append(f".include {CORE}")

        # Solve with KLU. At ss_cold the off pump switches leak 1e-27 A or less, and Sparse 1.3
        # loses the last gmin-free Newton step of the operating point, so ngspice falls back to
        # the transient op, which drops every .ic. None of these decks runs .noise, which KLU
        # breaks.
        lines += [
            ".option method=trap klu",
            "vsupply vdd 0 {vdd}",
            "vbench vbench 0 {vdd}",
        ]
        return lines


# ngspice runs of the bench and the time points they accepted
RUNS = measure.RunCount()
COMMANDS_OPEN = 0


def run_deck(corner, name, lines, outputs):
    """Write and run one ngspice deck; every named output must appear."""
    deck = corner.work / f"{name}.sp"
    log = corner.work / f"{name}.log"
    for output in outputs:
        (corner.work / output).unlink(missing_ok=True)

    # Ask for the accepted time points at the end, because a batch run with a
    # control block ignores .option acct
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise BenchError(f"{name}: the deck has no control block")
    lines = lines[:ends[-1]] + ["rusage accept"] + lines[ends[-1]:]
    transient = any(line.split()[0].lower() in ("tran", ".tran") for line in lines if line.split())
    deck.write_text("\n".join(lines + [".end", ""]))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.work,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for marker in reported_errors(text):
        raise BenchError(f"{name}: ngspice reported '{marker}', see {log}")
    if not operating_point_recovered(text):
        raise BenchError(f"{name}: ngspice reported a singular matrix that no gmin or source "
                         f"stepping recovered, see {log}")
    if transient_op_fallbacks(text, log) and presets_nodes(lines):
        raise BenchError(f"{name}: the operating point fell back to the transient op, which "
                         f"drops the deck's .ic presets, see {log}")
    for output in outputs:
        if not (corner.work / output).is_file():
            raise BenchError(f"{name}: no output {output}, see {log}")

    # Count the run
    try:
        RUNS.add(text, transient)
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None
    return text


def operating_point_recovered(text):
    """False when a singular-matrix warning is not followed by a completed stepping run.

    ngspice warns of a singular matrix while its first gmin stepping fails, and the
    operating point still stands when a later gmin or source stepping completes.
    """
    recovered = True
    for line in text.splitlines():
        if "singular matrix" in line:
            recovered = False
        elif "stepping completed" in line:
            recovered = True
    return recovered


def reported_errors(text):
    """Error markers of a run's log, less those inside an operating point search that
    failed before a later search completed.

    A gmin step can take a behavioural source out of range ('out of range for ^'),
    which fails that search alone, and the operating point of the later search stands.
    """
    found, failed, current = [], [], None
    for line in text.splitlines():
        if any(start in line for start, _, _ in OP_SEARCHES):
            current = []
        elif current is not None and any(success in line for _, success, _ in OP_SEARCHES):
            found += current
            failed, current = [], None
        elif current is not None and any(failure in line for _, _, failure in OP_SEARCHES):
            failed += current
            current = None
        for marker in ("Error:", "error:", "Timestep too small"):
            if marker in line:
                (current if current is not None and "out of range" in line else found).append(marker)
    return found + failed + (current or [])


# Operating point searches in the order ngspice tries them, with their outcomes
OP_SEARCHES = (
    ("Starting dynamic gmin stepping", "Dynamic gmin stepping completed",
     "Dynamic gmin stepping failed"),
    ("Starting spice3 gmin stepping", "spice3 gmin stepping completed",
     "spice3 gmin stepping failed"),
    ("Starting true gmin stepping", "True gmin stepping completed", "True gmin stepping failed"),
    ("Starting source stepping", "Source stepping completed", "source stepping failed"),
    ("Transient op started", "Transient op finished successfully", "Transient op failed"),
)


def transient_op_fallbacks(text, log="the log"):
    """Count the operating points that only ngspice's transient op found in a run's log.

    A search with no outcome, an outcome with no search, a search that a failed one
    can't lead to, or a failure that nothing follows leaves the operating point
    unknown, and is an error.
    """
    fallbacks, current, failed = 0, None, None
    for line in text.splitlines():
        for rank, (start, success, failure) in enumerate(OP_SEARCHES):
            if start in line:
                if current is not None:
                    raise BenchError(f"operating point: '{OP_SEARCHES[current][0]}' has no outcome "
                                     f"in {log}")
                if failed is not None and rank <= failed:
                    raise BenchError(f"operating point: '{start}' after '{OP_SEARCHES[failed][2]}' "
                                     f"in {log}")
                current, failed = rank, None
            elif success in line or failure in line:
                if current != rank:
                    raise BenchError(f"operating point: '{line.strip()}' without its search in {log}")
                if success in line:
                    fallbacks += rank == len(OP_SEARCHES) - 1
                    failed = None
                else:
                    failed = rank
                current = None
    if current is not None:
        raise BenchError(f"operating point: '{OP_SEARCHES[current][0]}' has no outcome in {log}")
    if failed is not None:
        raise BenchError(f"operating point: every search failed in {log}")
    return fallbacks


def presets_nodes(lines):
    return any(line.split()[0].lower() == ".ic" for line in lines if line.split())


def code_nodes(prefix, value, bits):
    """Tie each code bit to vdd or vss, most significant first."""
    if not 0 <= value < 2 ** bits:
        raise BenchError(f"{prefix} code {value} outside {bits} bits")
    return [("vdd" if value >> bit & 1 else "0") for bit in reversed(range(bits))]


# Oscillator at the corner
def ring_fixture(corner, title):
    """Ring loaded by the pva and its next stages, up to the start of the control block."""
    lines = corner.preamble(title, core=False)
    lines += [
        "xring rvdd 0 vci vcp rg b2 b1 b0 tap ring",
        "xpva rvdd 0 tap 0 rvdd clkout clkfb pva",
        "xdivin1 clkfb 0 0 rvdd rvdd div_in1 sky130_fd_sc_hd__inv_2",
        "xdivin2 clkfb 0 0 rvdd rvdd div_in2 sky130_fd_sc_hd__inv_2",
        "xload clkout 0 0 vbench vbench clkbuf_in sky130_fd_sc_hd__clkbuf_16",
        "xcl clkout 0 sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6 MF=1",
        "xw_tap tap 0 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1",
        "vrvdd rvdd 0 {vdd}",
        "vvci vci 0 0.9",
        "vvcp vcp 0 0.9",
        "vrg rg 0 0",
        "vb2 b2 0 0",
        "vb1 b1 0 0",
        "vb0 b0 0 0",
        f".ic v(xring.s1)=0 v(xring.vvirt)={VVIRT_GUESS * corner.vdd:.3f}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    return lines


def longer_run_ns(edges, stop_ns, needed):
    """Length of a rerun that gives needed rising edges, from the edges (s) of a run of stop_ns.

    The rerun keeps the start-up before the first edge and adds the periods seen, with a
    margin. With fewer than two edges there is no period to go by, so it is RUN_BLIND times
    longer. It is never less than RUN_GROWTH times the run it follows.
    """
    edges = np.asarray(edges, dtype=float)
    if not (math.isfinite(stop_ns) and stop_ns > 0) or needed < 2:
        raise BenchError(f"rerun length: bad run length {stop_ns} ns or edge count {needed}")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise BenchError("rerun length: edges are not a list of times")
    if edges.size and (edges[0] < 0 or edges[-1] > stop_ns * 1.001e-9 or np.any(np.diff(edges) <= 0)):
        raise BenchError("rerun length: edges are not rising times inside the run")
    if edges.size < 2:
        return RUN_BLIND * stop_ns
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    length = (edges[0] + RUN_MARGIN * (needed - 1) * period) * 1e9
    return max(length, RUN_GROWTH * stop_ns)


def ring_deck(corner, name, points, stop_ns=40):
    """Ring loaded by pva; one transient for each point, rerun longer where it gives too few edges.

    A point is a dict of the ring's controls (band, vci, vcp, vdd). The frequencies come back
    in the order of the points, and corner.last_vvirt holds each point's virtual supply.
    """
    def levels(point):
        yield "vrvdd", point["vdd"]
        yield "vvci", point["vci"]
        yield "vvcp", point["vcp"]
        for bit in (2, 1, 0):
            yield f"vb{bit}", point["vdd"] * (point["band"] >> bit & 1)
        yield "vrg", point["vdd"] * (point["band"] >> 3 & 1)

    def describe(point):
        return ", ".join(f"{key} {value:g}" for key, value in point.items())

    needed = RING_SKIP + RING_EDGES
    frequencies, vvirt = [None] * len(points), [None] * len(points)
    stops = dict.fromkeys(range(len(points)), float(stop_ns))
    for attempt in range(RING_TRIES):
        deck = name if attempt == 0 else f"{name}_longer{attempt}"
        lines = ring_fixture(corner, f"ring tuning {deck}")
        for index, stop in stops.items():
            lines += [f"alter {source} dc = {level}" for source, level in levels(points[index])]
            lines += [
                f"tran 20p {stop:.1f}n 0 20p",
                f"wrdata {deck}_{index}.txt v(tap) v(xring.vvirt)",
                "destroy all",
            ]
        lines += [".endc"]
        run_deck(corner, deck, lines, [f"{deck}_{index}.txt" for index in stops])

        # Count each run's edges, and size a rerun for those with too few
        longer = {}
        for index in stops:
            data = measure.read_wrdata(corner.work / f"{deck}_{index}.txt")
            t, tap = data["time"], data["v(tap)"]
            level = 0.5 * (tap.max() + tap.min())
            swings = tap.max() - tap.min() >= RING_SWING
            edges = measure.crossings(t, tap, level) if swings else np.array([])
            if edges.size < needed:
                longer[index] = longer_run_ns(edges, t[-1] * 1e9, needed)
                continue
            frequencies[index] = measure.frequency_hz(t, tap, level, skip=RING_SKIP)
            vvirt[index] = measure.mean_over(t, data["v(xring.vvirt)"], t[-1] / 2, t[-1])
        if not longer:
            corner.last_vvirt = vvirt
            return frequencies
        if attempt == RING_TRIES - 1:
            break

        # A ring this slow is broken, and its rerun would only eat the bench's time
        slow = [index for index, stop in longer.items() if stop > RING_LONGEST_NS]
        if slow:
            raise BenchError(f"{deck}: {len(slow)} runs would need more than {RING_LONGEST_NS} ns "
                             f"for {needed} edges: " + "; ".join(describe(points[i]) for i in slow))
        say(f"{deck}: {len(longer)} of {len(stops)} runs gave fewer than {needed} edges, "
            f"rerun at " + ", ".join(f"{stop:.0f}" for stop in longer.values()) + " ns")
        stops = longer
    raise BenchError(f"{name}: fewer than {needed} edges after {RING_TRIES} runs: "
                     + "; ".join(describe(points[i]) for i in longer))


def ring_points(corner, name, points, stop_ns=40):
    """Frequencies of points that need no virtual supply level, each in its own deck, side by side."""
    with ThreadPoolExecutor(TUNE_THREADS) as pool:
        jobs = [pool.submit(ring_deck, corner, f"{name}{index}", [point], stop_ns)
                for index, point in enumerate(points)]
        return [job.result()[0] for job in jobs]


def tune(corner, target_hz):
    """Band nearest the target in ratio at mid control, then vci for the target."""
    half = corner.vdd / 2

    def at(band, vci, **changes):
        return {"band": band, "vci": vci, "vcp": half, "vdd": corner.vdd, **changes}

    # Probe the fastest bands of a range with a short run, and the slower ones
    # only while every band so far runs above the target, since the nearest band
    # in ratio is the last one above the target or the first one below it
    def probe(first, name):
        found = ring_points(corner, name, [at(first + band, half) for band in range(BANDS_FIRST)],
                            stop_ns=BANDS_NS)
        if found[-1] > target_hz:
            found += ring_points(corner, f"{name}_slow",
                                 [at(first + band, half) for band in range(BANDS_FIRST, 8)],
                                 stop_ns=BANDS_NS)
        return found

    mid = probe(0, "bands")
    say("band frequencies at VDD/2: " + ", ".join(f"{f / 1e6:.0f}" for f in mid) + " MHz")
    codes = dict(enumerate(mid))

    # Take the high current range, as the band search does, only where the
    # fastest low band falls short of the target by more than its tolerance
    if target_hz / mid[0] > BAND_TOLERANCE:
        high_range = probe(RANGE_HIGH, "high_bands")
        say("high range at VDD/2: " + ", ".join(f"{f / 1e6:.0f}" for f in high_range) + " MHz")
        codes.update({RANGE_HIGH + band: f for band, f in enumerate(high_range)})
    band = min(codes, key=lambda code: abs(math.log(codes[code] / target_hz)))

    # Secant search on vci in the chosen band
    low, high = 0.45, corner.vdd - 0.45
    f_low, f_high = ring_points(corner, "ends", [at(band, low), at(band, high)])
    if not f_high < target_hz < f_low:
        raise BenchError(f"band {band} spans {f_high / 1e6:.0f} to {f_low / 1e6:.0f} MHz, "
                         f"not {target_hz / 1e6:.0f} MHz")
    x0, f0, x1, f1 = low, f_low, high, f_high
    vci = None
    for step in range(6):
        vci = x1 + (target_hz - f1) * (x1 - x0) / (f1 - f0)
        vci = min(max(vci, low), high)
        (frequency,) = ring_deck(corner, f"search{step}", [at(band, vci)])
        vvirt = corner.last_vvirt[0]
        x0, f0, x1, f1 = x1, f1, vci, frequency
        if abs(frequency / target_hz - 1) < 2e-3:
            break
    else:
        raise BenchError("vci search did not reach the target within 0.2 %")

    # Gains about the lock point
    dv = 0.02
    f_ci, f_cp, f_supply = ring_points(corner, "gains", [
        at(band, vci + dv),
        at(band, vci, vcp=half + dv),
        at(band, vci + dv, vcp=half + dv, vdd=corner.vdd + dv),
    ])
    k_i = (frequency - f_ci) / dv
    k_p = (frequency - f_cp) / dv
    sensitivity = ((f_supply - frequency) / frequency) / (dv / corner.vdd)
    return {"band": band, "vci": vci, "vvirt": vvirt, "f_hz": frequency, "k_i": k_i, "k_p": k_p,
            "supply_sensitivity": sensitivity, "f_mid": mid}


# Pumps and filter at the corner
def pump_currents(corner, ip_code, ii_code):
    """Proportional and integral currents, up and dn, into VDD/2."""
    half = corner.vdd / 2
    ip_bits = code_nodes("ip", ip_code, IP_BITS)
    ii_bits = code_nodes("ii", ii_code, II_BITS)
    lines = corner.preamble("pump currents", core=False)
    lines += [
        "xbias vdd 0 vdd 0 ibias vhalf bias",
        "xcp vdd 0 ibias up dn 0 0 " + " ".join(ip_bits + ii_bits) + " vci vcp cp",
        f"vvci vci 0 {half}",
        f"vvcp vcp 0 {half}",
        "vup up 0 0",
        "vdn dn 0 0",
        ".control",
        "set num_threads=1",
        "op",
        "echo pumps off $&i(vvci) $&i(vvcp)",
        "alter vup dc = {vdd}",
        "op",
        "echo pumps up $&i(vvci) $&i(vvcp)",
        "alter vup dc = 0",
        "alter vdn dc = {vdd}",
        "op",
        "echo pumps dn $&i(vvci) $&i(vvcp)",
        ".endc",
    ]
    text = run_deck(corner, "pumps", lines, [])
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "pumps":
            found[words[1]] = [float(word) for word in words[2:]]
    if sorted(found) != ["dn", "off", "up"] or not all(
            math.isfinite(value) for pair in found.values() for value in pair):
        raise BenchError("pump currents were not printed")
    (ci_off, cp_off), (ci_up, cp_up), (ci_dn, cp_dn) = found["off"], found["up"], found["dn"]
    # ngspice counts current into a source's positive node, so up (a sink) reads negative
    up_p, dn_p = cp_off - cp_up, cp_dn - cp_off
    i_p = 0.5 * (up_p + dn_p)
    i_i = 0.5 * ((ci_off - ci_up) + (ci_dn - ci_off))
    if i_p <= 0 or i_i <= 0:
        raise BenchError(f"pump currents have the wrong sign: I_P {i_p:.3e} A, I_I {i_i:.3e} A")
    return {"i_p_per_code": i_p / ip_code, "i_i_per_code": i_i / ii_code,
            "up_dn_mismatch_pct": 100 * (up_p - dn_p) / i_p}


def filter_caps(corner):
    """C1 at vci and the held C2 at vcp, from a 1 MHz small-signal run of srlf."""
    half = corner.vdd / 2
    lines = corner.preamble("filter capacitors", core=False)
    lines += [
        "xsrlf vdd 0 vci vcp vhalf 0 vdd 0 0 vdd srlf",
        f"vvhalf vhalf 0 {half}",
        f"vvci vci 0 dc {half} ac 1",
        f"vvcp vcp 0 dc {half} ac 0",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let c1 = abs(imag(i(vvci)))/(2*pi*1e6)",
        "echo caps c1 $&c1",
        "alter vvci ac = 0",
        "alter vvcp ac = 1",
        "ac lin 1 1meg 1meg",
        "let c2 = abs(imag(i(vvcp)))/(2*pi*1e6)",
        "echo caps c2 $&c2",
        ".endc",
    ]
    text = run_deck(corner, "caps", lines, [])
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "caps":
            found[words[1]] = float(words[2])
    if sorted(found) != ["c1", "c2"] or not all(value > 0 for value in found.values()):
        raise BenchError("filter capacitors were not printed")
    return found


def vcp_parasitic(corner, ring):
    """Capacitance on vcp beside the held C2, in all and of the ring's gates alone."""
    half = corner.vdd / 2
    band_bits = code_nodes("band", ring["band"], BAND_BITS)
    lines = corner.preamble("vcp parasitic", core=False)
    lines += [
        "xring vdd 0 vci vcp " + " ".join(band_bits) + " tap ring",
        "xbias vdd 0 vdd 0 ibias vhalf bias",
        "xcp vdd 0 ibias 0 0 0 0 " + " ".join(["0"] * (IP_BITS + II_BITS)) + " vci_pump vcp_pump cp",
        "xw_vcp vcp_pump 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
        f"vvci vci 0 {ring['vci']:.5f}",
        f"vvci_pump vci_pump 0 {ring['vci']:.5f}",
        f"vvcp vcp 0 dc {half} ac 1",
        f"vvcp_pump vcp_pump 0 dc {half} ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let ring = abs(imag(i(vvcp)))/(2*pi*1e6)",
        "let rest = abs(imag(i(vvcp_pump)))/(2*pi*1e6)",
        "echo vcp_parasitic $&ring $&rest",
        ".endc",
    ]
    text = run_deck(corner, "vcp_parasitic", lines, [])
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "vcp_parasitic":
            ring_part, rest = float(words[1]), float(words[2])
            if ring_part > 0 and rest > 0:
                return ring_part, ring_part + rest
    raise BenchError("vcp parasitic capacitance was not printed")


def choose_codes(ring, pumps, caps, n):
    """Pump codes that set beta_P and beta_I from the loop equations."""
    t2 = T_REF ** 2
    # The proportional charge spreads over the held C2 and everything else on vcp,
    # and the vcp node carries C_vcp / C2 of each step into the following cycles
    carry = caps["vcp_parasitic"] / caps["c2"]
    i_p = BETA_P * n * (caps["c2"] + caps["vcp_parasitic"]) / ((HOLD + carry) * ring["k_p"] * t2)
    i_i = BETA_I * n * caps["c1"] / (ring["k_i"] * t2)
    ip = int(round(i_p / pumps["i_p_per_code"]))
    ii = int(round(i_i / pumps["i_i_per_code"]))
    if not (1 <= ip < 2 ** IP_BITS and 1 <= ii < 2 ** II_BITS):
        raise BenchError(f"pump codes out of range: ip {ip}, ii {ii}")
    return ip, ii


# Closed loop
def behavioural_core(corner, ring, caps):
    """pll_core with ring, pva and divider replaced by the fitted behavioural model."""
    params = (f"f_lock={ring['f_hz']:.6e} vci_lock={ring['vci']:.5f} vcp_lock={corner.vdd / 2:.5f} "
              f"k_i={ring['k_i']:.5e} k_p={ring['k_p']:.5e} n={N_LOCK} high={corner.vdd} "
              f"c_vcp={caps['vcp_ring']:.4e}")
    lines = []
    for line in CORE.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("xring", "xpva"):
            continue
        if words and words[0] == "xdivider":
            line = f"xosc vdd vss vci vcp ring_out clkout clkfb fb fbq osc_div_behavioural {params}"
        lines.append(line)
    path = corner.work / "pll_core_behavioural.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def core_deck(corner, name, codes, ring, stop, ref_delay, enable_at, probes, behavioural=False,
              presets=None):
    """Core deck from ref to fb.

    presets gives vci, vcp, c2a, c2b or the pumps' dump nodes (hold_p, hold_i) a
    starting level, and None leaves it free.
    """
    band_bits = code_nodes("band", ring["band"], BAND_BITS)
    ip_bits = code_nodes("ip", codes["ip"], IP_BITS)
    ii_bits = code_nodes("ii", codes["ii"], II_BITS)
    nload_bits = code_nodes("nload", N_LOCK - 1, 4)
    edge = 80e-12
    half = corner.vdd / 2
    start = {"vci": ring["vci"], "vcp": half, "c2a": half, "c2b": half, **(presets or {})}
    preset_nodes = {"vci": "xcore.vci", "vcp": "xcore.vcp", "c2a": "xcore.xsrlf.c2a",
                    "c2b": "xcore.xsrlf.c2b", "hold_p": "xcore.xcp.hold_p",
                    "hold_i": "xcore.xcp.hold_i"}
    lines = corner.preamble(name, core=not behavioural)
    if behavioural:
        lines += [f".include {ROOT / 'benches' / 'behavioural.spice'}",
                  f".include {behavioural_core(corner, ring, codes['caps'])}"]
    lines += [
        # Reference and enable through kit buffers with real edges
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay:.4e} {edge:.1e} {edge:.1e} "
        f"{T_REF / 2 - edge:.4e} {T_REF:.4e})",
        "xrefbuf refsrc 0 0 vbench vbench ref sky130_fd_sc_hd__buf_4",
        f"vensrc ensrc 0 pwl(0 0 {enable_at:.4e} 0 {enable_at + edge:.4e} {{vdd}})",
        "xenbuf ensrc 0 0 vbench vbench pfd_en sky130_fd_sc_hd__buf_2",
        "xcore vdd 0 ref vdd 0 pfd_en vdd 0 0 0 vdd "
        + " ".join(band_bits + ip_bits + ii_bits + nload_bits)
        + " 0 0 clkout fb fbq wide pll_core",
        "xload clkout 0 0 vbench vbench clkbuf_in sky130_fd_sc_hd__clkbuf_16",
        "xcl clkout 0 sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6 MF=1",
        "xfbload fb 0 0 vbench vbench fb_in sky130_fd_sc_hd__inv_2",
        ".ic " + " ".join(f"v({preset_nodes[node]})={level:.5f}" for node, level in start.items()
                          if level is not None)
        + ("" if behavioural else f" v(xcore.xring.s1)=0 v(xcore.xring.vvirt)={ring['vvirt']:.4f}"),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 10p {stop:.4e} 0 {'200p' if behavioural else '20p'}",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc",
    ]
    return lines


def edges_of(data, node, vdd, skip_before=0.0):
    edges = measure.crossings(data["time"], data[node], vdd / 2, rising=True)
    return edges[edges >= skip_before]


def place_reference(corner, name, codes, ring, start_error, behavioural):
    """Reference delay and enable time that put fb start_error late at the first compare.

    A short run with the detector held off finds the free-running fb edges;
    pfd_en then rises half a period before the compared reference edge.
    """
    if behavioural:
        lines = core_deck(corner, name, codes, ring, 120e-9, 1.0, 1.0, ["v(fb)"], behavioural=True)
        run_deck(corner, name, lines, [f"{name}.txt"])
        data = measure.read_wrdata(corner.work / f"{name}.txt")
        skip = 60e-9
    else:
        lines = ring_divider_deck(corner, name, ring, 70e-9)
        run_deck(corner, name, lines, [f"{name}.txt"])
        data = measure.read_wrdata(corner.work / f"{name}.txt")
        skip = 40e-9
    fb = edges_of(data, "v(fb)", corner.vdd, skip_before=skip)
    if fb.size == 0:
        raise BenchError(f"{name}: no fb edge after {skip * 1e9:.0f} ns")
    first_compare = fb[0] - start_error
    return first_compare, first_compare % T_REF, first_compare - T_REF / 2


def ring_divider_deck(corner, name, ring, stop):
    """Ring, pva and divider free-running from the lock run's initial state."""
    band_bits = code_nodes("band", ring["band"], BAND_BITS)
    nload_bits = code_nodes("nload", N_LOCK - 1, 4)
    lines = corner.preamble(f"free-running fb {name}", core=False)
    lines += [
        "xring vdd 0 vci vcp " + " ".join(band_bits) + " ring_out ring",
        "xpva vdd 0 ring_out 0 vdd clkout clkfb pva",
        "xdivider vdd 0 clkfb " + " ".join(nload_bits) + " fb fbq divider",
        "xw_fbq fbq 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
        "xw_ring_out ring_out 0 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1",
        "xw_clkfb clkfb 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1",
        "xw_fb fb 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
        "xload clkout 0 0 vbench vbench clkbuf_in sky130_fd_sc_hd__clkbuf_16",
        "xcl clkout 0 sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6 MF=1",
        "xfbload fb 0 0 vbench vbench fb_in sky130_fd_sc_hd__inv_2",
        f"vvci vci 0 {ring['vci']:.5f}",
        f"vvcp vcp 0 {corner.vdd / 2:.5f}",
        f".ic v(xring.s1)=0 v(xring.vvirt)={ring['vvirt']:.4f}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 10p {stop:.4e} 0 20p",
        f"wrdata {name}.txt v(fb)",
        ".endc",
    ]
    return lines


def settling_run(corner, ring, codes):
    """Release the loop at N = 16 with fb late, behavioural oscillator and divider."""
    first, ref_delay, enable_at = place_reference(corner, "settle_place", codes, ring,
                                                  START_ERROR, behavioural=True)
    stop = first + SETTLE_CYCLES * T_REF + T_REF / 4
    say(f"settling run, behavioural oscillator and divider, to {stop * 1e9:.0f} ns")
    probes = ["v(ref)", "v(fb)", "v(xcore.vci)", "v(xcore.vcp)",
              "v(xcore.xsrlf.c2a)", "v(xcore.xsrlf.c2b)"]
    lines = core_deck(corner, "settle", codes, ring, stop, ref_delay, enable_at, probes,
                      behavioural=True)
    run_deck(corner, "settle", lines, ["settle.txt"])
    data = measure.read_wrdata(corner.work / "settle.txt")
    ref = edges_of(data, "v(ref)", corner.vdd, skip_before=first - 1e-9)
    fb = edges_of(data, "v(fb)", corner.vdd, skip_before=first - T_REF / 2)
    if ref.size < SETTLE_CYCLES - 1:
        raise BenchError(f"settling run: only {ref.size} reference edges after release")
    errors = measure.phase_errors(ref, fb, window=T_REF / 2)
    return {
        "errors": errors,
        "start_error_ns": errors[0] * 1e9,
        "residual_ps": float(np.max(np.abs(errors[-20:]))) * 1e12,
    }


def transistor_run(corner, ring, codes):
    """Ten reference cycles of the whole transistor loop, released near lock."""
    first, ref_delay, enable_at = place_reference(corner, "tran_place", codes, ring,
                                                  TRANSISTOR_START_ERROR, behavioural=False)
    stop = first + TRANSISTOR_CYCLES * T_REF + T_REF / 3
    say(f"transistor run to {stop * 1e9:.0f} ns")
    probes = ["v(ref)", "v(fb)", "v(xcore.clkfb)", "i(vsupply)", "v(xcore.vci)",
              "v(xcore.vcp)", "v(xcore.xsrlf.c2a)", "v(xcore.xsrlf.c2b)"]
    lines = core_deck(corner, "transistor", codes, ring, stop, ref_delay, enable_at, probes)
    run_deck(corner, "transistor", lines, ["transistor.txt"])
    data = measure.read_wrdata(corner.work / "transistor.txt")
    ref = edges_of(data, "v(ref)", corner.vdd, skip_before=first - 1e-9)
    fb = edges_of(data, "v(fb)", corner.vdd, skip_before=first - T_REF / 2)
    if ref.size < TRANSISTOR_CYCLES + 1:
        raise BenchError(f"transistor run: only {ref.size} reference edges after release")
    errors = measure.phase_errors(ref, fb, window=T_REF / 2)
    clkfb = edges_of(data, "v(xcore.clkfb)", corner.vdd)
    window = ref[0], ref[TRANSISTOR_CYCLES]
    cycles = measure.cycles_over(clkfb, ref[0], TRANSISTOR_CYCLES * T_REF)
    supply = -data["i(vsupply)"]
    power = measure.average_power_w(data["time"], supply, corner.vdd, *window)

    # Free-running drift of fb over one reference period, just before release
    before = clkfb[(clkfb > enable_at - 15e-9) & (clkfb < enable_at)]
    if before.size < 3:
        raise BenchError("transistor run: too few oscillator edges before release")
    drift = N_LOCK * float(np.mean(np.diff(before))) - T_REF
    return {
        "errors": errors,
        "transistor_start_error_ns": errors[0] * 1e9,
        "free_drift_ps": drift * 1e12,
        "count_error": abs(cycles - TRANSISTOR_CYCLES * N_LOCK),
        "correction_sign": correction_sign(errors, drift),
        "power_mw": power * 1e3,
    }


def correction_sign(errors, drift):
    """1 when the loop's first correction moves fb toward the reference, -1 when away.

    The correction is the change of the error beyond the free-running drift.
    """
    if len(errors) < 2 or errors[0] == 0:
        raise BenchError("correction sign needs a non-zero start error and a second compare")
    correction = errors[0] + drift - errors[1]
    return 1 if correction * np.sign(errors[0]) > 0 else -1


def timing_run(corner, ring, codes, stop=200e-9):
    """Accepted time points and CPU seconds of the whole transistor deck."""
    lines = core_deck(corner, "timing", codes, ring, stop, 1e-9, 2e-9, ["v(fb)"])
    lines.insert(-1, "rusage time")
    text = run_deck(corner, "timing", lines, ["timing.txt"])
    points = measure.accepted_points(text, transient=True)
    times = [line.split("=")[-1].strip() for line in text.splitlines()
             if line.strip().startswith("Total analysis time")]
    if len(times) != 1:
        raise BenchError(f"the timing run printed {len(times)} CPU times")
    try:
        cpu = float(times[0])
    except ValueError:
        raise BenchError(f"unreadable CPU time '{times[0]}' in the timing run") from None
    return points, cpu


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("lock", "model", "timing"):
        raise BenchError("usage: loop.py lock|model|timing")
    if mode == "model":
        import model
        model.run()
        return
    corner = Corner()

    target = N_LOCK * REF_HZ
    say(f"corner {corner.name}, target {target / 1e6:.0f} MHz")
    ring = tune(corner, target)
    say(f"band {ring['band']}, vci {ring['vci']:.4f} V, K_I {ring['k_i'] / 1e6:.0f} MHz/V, "
        f"K_P {ring['k_p'] / 1e6:.0f} MHz/V")
    caps = filter_caps(corner)
    caps["vcp_ring"], caps["vcp_parasitic"] = vcp_parasitic(corner, ring)
    pumps = pump_currents(corner, 40, 30)
    ip, ii = choose_codes(ring, pumps, caps, N_LOCK)
    say(f"C1 {caps['c1'] * 1e12:.2f} pF, C2 {caps['c2'] * 1e12:.3f} pF, codes ip {ip}, ii {ii}")
    if mode == "timing":
        points, cpu = timing_run(corner, ring, {"ip": ip, "ii": ii, "caps": caps})
        print(f"timing_points = {points}")
        print(f"timing_cpu_s = {cpu:.1f}")
        return

    # Run the settling run beside the transistor run and the model fit, which
    # together take less time, so that the bench holds two threads
    import model
    codes = {"ip": ip, "ii": ii, "caps": caps}

    def transistor_and_fit():
        return (transistor_run(corner, ring, codes),
                model.lock_parameters(corner, ring, caps, pumps, codes))

    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settling_run, corner, ring, codes)
        rest = pool.submit(transistor_and_fit)
        try:
            settle = settling.result()
            transistor, params = rest.result()
        except model.loop.BenchError as error:
            raise BenchError(str(error)) from None
    say(f"settling run: start {settle['start_error_ns']:.3f} ns, residual {settle['residual_ps']:.1f} ps")

    # Model's answer to the same step
    try:
        model_errors, agreement = model.lock_agreement(corner, params, ring, codes, settle["errors"])
    except model.loop.BenchError as error:
        raise BenchError(str(error)) from None
    say(f"model against the settling run: largest gap {agreement:.1f} % of the start error")

    (corner.work / "lock.json").write_text(json.dumps({
        "ring": {key: value for key, value in ring.items()},
        "caps": caps, "pumps": pumps, "ip": ip, "ii": ii,
        "settle_errors_ns": [float(e) * 1e9 for e in settle["errors"]],
        "transistor_errors_ns": [float(e) * 1e9 for e in transistor["errors"]],
        "model_errors_ns": [float(e) for e in model_errors],
    }, indent=1, default=float))
    print(f"band = {ring['band']}")
    print(f"ip_code = {ip}")
    print(f"ii_code = {ii}")
    print(f"ki_mhz_per_v = {ring['k_i'] / 1e6:.2f}")
    print(f"kp_mhz_per_v = {ring['k_p'] / 1e6:.2f}")
    print(f"c2_pf = {caps['c2'] * 1e12:.4g}")
    print(f"vcp_parasitic_pf = {caps['vcp_parasitic'] * 1e12:.4g}")
    print(f"start_error_ns = {settle['start_error_ns']:.4g}")
    print(f"residual_ps = {settle['residual_ps']:.4g}")
    print(f"transistor_start_error_ns = {transistor['transistor_start_error_ns']:.4g}")
    for figure in ("free_drift_ps", "count_error", "correction_sign", "power_mw"):
        print(f"{figure} = {transistor[figure]:.4g}")
    print(f"agreement_pct = {agreement:.4g}")


def run_command(main, name, errors=()):
    """Run a bench's main, then print its ngspice runs and their accepted time points.

    A bench or measurement error exits 1 with its message. Where one command runs
    inside another (loop.py model runs model.py's), the outer one prints the totals.
    """
    global COMMANDS_OPEN
    COMMANDS_OPEN += 1
    try:
        main()
    except (BenchError, measure.MeasureError, *errors) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        COMMANDS_OPEN -= 1
    if COMMANDS_OPEN == 0:
        for line in RUNS.lines():
            print(line)


if __name__ == "__main__":
    # Register this script as loop, because model.py imports loop and would
    # otherwise load a second copy whose runs this one does not count
    sys.modules["loop"] = sys.modules[__name__]
    run_command(main, "loop")
