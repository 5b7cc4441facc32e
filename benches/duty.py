#!/usr/bin/env python3
"""Duty cycle of clkout behind the ring"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import benchlib.ring  # noqa: E402
from benchlib import measure, slots, spice  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402
from benchlib.design import RANGE_HIGH, REF_HZ  # noqa: E402
import numpy as np  # noqa: E402

DIVIDES = (16, 8)
FREQUENCY_GAP_PCT = 2.0
POINTS = {"fast": {"band": 1, "probe_ns": 30.0}, "slow": {"band": 5, "probe_ns": 60.0}}
PROBE_STEP_PS = 20.0
PROBE_EDGES = 6
PROBE_TRIES = 4
PROBE_LONGEST_NS = 3000.0
PROBE_SWING = 0.3
RUN_MARGIN = 1.25
RUN_GROWTH = 1.5
RUN_BLIND = 3.0
PRESET_NS = 20.0
SETTLE_NS = 300.0
SETTLE_RETRIES = 2
DUTY_RELTOL = 1e-4
WINDOW_CYCLES = 50
HALVES_LIMIT_PCT = 0.3
STEPS_PER_PERIOD = 50
PRE_SEQUENCE_NS = 300.0
OE_LOW_NS = 8000.0
OE_CYCLES = 100
OE_BAND = "slow"

# ngspice runs of the bench and the time points they accepted, the tuning's with them
RUNS = spice.RUNS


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


def control_bits(point):
    """Level of each digital control pin of the ring at a point, 0 or 1."""
    band = point["band"]
    return {"range": band >> 3 & 1, "band2": band >> 2 & 1, "band1": band >> 1 & 1, "band0": band & 1}


def circuit(header, netlist, vdd, point, vci, pre_ns, oe_ns=0.0):
    """Ring, pva and their loads, with every input behind a kit inverter."""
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
        "* blocks ahead of every other device, so that a mismatch sample draws the same ring",
        "* and pva as the tuning decks do",
        "xring vdd vss vci vcp range band2 band1 band0 tap ring",
        "xpva vdd_pva vss tap pre oe clkout clkfb pva",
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
    for name, bit in control_bits(point).items():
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
        "* wire on the tap and the loads of both outputs",
        "xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6",
        "xclkbuf clkout vss vss vdd vdd clkbuf_out sky130_fd_sc_hd__clkbuf_16",
        "xcout clkout vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3",
        "xfb1 clkfb vss vss vdd vdd fb_n1 sky130_fd_sc_hd__inv_1",
        "xfb2 clkfb vss vss vdd vdd fb_n2 sky130_fd_sc_hd__inv_1",
        "xcfb clkfb vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1",
    ]
    return lines


def simulator_errors(text):
    """Lines of an ngspice log that void its run, with the prompt of pipe mode taken off."""
    lines = [re.sub(r"^ngspice \d+ -> ", "", line) for line in text.splitlines()]
    return [line for line in lines
            if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
            or "timestep too small" in line.lower()]


def run(deck, work):
    """Run one deck, fail on any simulator error, count it and return its CPU seconds."""
    log_path = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as out, slots.slot():
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log_path.read_text(errors="replace")
    bad = simulator_errors(text)
    if result.returncode != 0 or bad:
        fail(f"{deck.name} failed (exit {result.returncode}): {' | '.join(bad[:3])}; see {log_path}")
    try:
        RUNS.add(text, transient=True)
    except measure.MeasureError as error:
        fail(f"{deck.name}: {error}; see {log_path}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


class Session:
    """One ngspice process in pipe mode, which can hold a transient and resume it."""

    def __init__(self, deck, work):
        self.deck = deck
        self.log_path = deck.with_suffix(".log")
        self.text = []
        self.steps = 0

        # The session holds one simulation slot from its start to its end
        self.slot = slots.slot()
        self.slot.__enter__()
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=work, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def send(self, commands):
        """Run commands, wait for them to end and fail on any simulator error."""
        self.steps += 1
        marker = f"duty-step-{self.steps}-done"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.abandon(f"{self.deck.name}: ngspice ended before its commands")
        for line in self.process.stdout:
            self.text.append(line)
            if line.strip() == marker:
                break
        else:
            self.abandon(f"{self.deck.name}: ngspice ended before its commands ended")
        text = "".join(self.text)
        self.log_path.write_text(text)
        bad = simulator_errors(text)
        if bad:
            self.abandon(f"{self.deck.name} failed: {' | '.join(bad[:3])}; see {self.log_path}")
        return text

    def points(self):
        """Time points accepted so far, from the last 'rusage accept' of the log."""
        return measure.accepted_points("".join(self.text), transient=True)

    def close(self):
        """Quit ngspice and count the session as one run."""
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.text.append(self.process.stdout.read())
        code = self.process.wait()
        self.release()
        text = "".join(self.text)
        self.log_path.write_text(text)
        if code != 0:
            fail(f"{self.deck.name}: ngspice exited with {code}; see {self.log_path}")
        try:
            RUNS.add(text, transient=True)
        except measure.MeasureError as error:
            fail(f"{self.deck.name}: {error}; see {self.log_path}")

    def release(self):
        if self.slot is not None:
            self.slot.__exit__(None, None, None)
            self.slot = None

    def abandon(self, text):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.release()
        self.log_path.write_text("".join(self.text))
        fail(text)


def print_runs():
    for line in spice.count_lines():
        print(line)


def transient(stop_ns, freq_mhz, vectors, data_name):
    step_ps = 1e6 / freq_mhz / STEPS_PER_PERIOD
    return [f".save {vectors}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", f"tran {step_ps:.2f}p {stop_ns:.1f}n 0 {step_ps:.2f}p",
            f"wrdata {data_name} {vectors}", "rusage accept", ".endc", ".end"]


def probe_run_ns(edges, stop_ns, needed):
    """Length of a probe rerun whose last two thirds hold needed rising edges.

    The period comes from the edges (s) of a run of stop_ns, with a margin. With fewer
    than two edges there is no period to go by, so the rerun is RUN_BLIND times longer.
    It is never less than RUN_GROWTH times the run it follows.
    """
    edges = np.asarray(edges, dtype=float)
    if not (math.isfinite(stop_ns) and stop_ns > 0) or needed < 2:
        raise measure.MeasureError(f"probe length: bad run length {stop_ns} ns or edge count {needed}")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError("probe length: edges are not a list of times")
    if edges.size and (edges[0] < 0 or edges[-1] > stop_ns * 1.001e-9 or np.any(np.diff(edges) <= 0)):
        raise measure.MeasureError("probe length: edges are not rising times inside the run")
    if edges.size < 2:
        return RUN_BLIND * stop_ns
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return max(1.5 * RUN_MARGIN * needed * period * 1e9, RUN_GROWTH * stop_ns)


def probe(header, netlist, work, vdd, corner):
    """Frequency of each point at mid control, to size the step and the window.

    Each point starts with a short run, and one that gives too few edges is run again,
    sized from the edges it gave.
    """
    stops = {name: point["probe_ns"] for name, point in POINTS.items()}
    freqs = {}
    for attempt in range(PROBE_TRIES):
        deck_name = "probe" if attempt == 0 else f"probe_longer{attempt}"
        lines = [f"duty band probe, {corner}"] + circuit(header, netlist, vdd, POINTS["fast"], vdd / 2, 0)
        lines += [".save v(tap)", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=12"]
        for name, stop in stops.items():
            lines += [f"alter v{pin}n dc={vdd * (1 - bit):.4f}"
                      for pin, bit in control_bits(POINTS[name]).items()]
            lines += [f"tran {PROBE_STEP_PS:.0f}p {stop:.0f}n 0 {PROBE_STEP_PS:.0f}p",
                      f"wrdata {deck_name}_{name}.txt v(tap)", "destroy all"]
        lines += ["rusage accept", ".endc", ".end"]
        deck = work / f"{deck_name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log(f"probe {', '.join(stops)} at vci = vcp = vdd/2 for "
            + ", ".join(f"{stop:.0f}" for stop in stops.values()) + " ns")
        cpu = run(deck, work)

        # Take the rate over the last two thirds of each run
        longer = {}
        for name in stops:
            data = measure.read_wrdata(work / f"{deck_name}_{name}.txt")
            t, v = data["time"], data["v(tap)"]
            late = t > t[-1] / 3
            level = 0.5 * (v[late].max() + v[late].min())
            swings = v[late].max() - v[late].min() >= PROBE_SWING
            if not swings or measure.crossings(t[late], v[late], level).size < PROBE_EDGES:
                edges = measure.crossings(t, v, level) if swings else np.array([])
                longer[name] = probe_run_ns(edges, t[-1] * 1e9, PROBE_EDGES)
                continue
            freqs[name] = measure.frequency_hz(t[late], v[late], level) / 1e6
        log(f"  {cpu:.0f} s CPU")
        if not longer:
            log("  " + ", ".join(f"{name} {freqs[name]:.0f} MHz" for name in POINTS))
            return freqs
        if attempt == PROBE_TRIES - 1:
            break

        # A ring this slow is broken, and its rerun would only eat the bench's time
        slow = [name for name, stop in longer.items() if stop > PROBE_LONGEST_NS]
        if slow:
            raise measure.MeasureError(f"probe of {', '.join(slow)} would need more than "
                                       f"{PROBE_LONGEST_NS:.0f} ns for {PROBE_EDGES} edges")
        log(f"  {', '.join(longer)}: fewer than {PROBE_EDGES} tap rises in the last two thirds")
        stops = longer
    raise measure.MeasureError(f"probe of {', '.join(longer)}: fewer than {PROBE_EDGES} tap rises "
                               f"after {PROBE_TRIES} runs")


def describe(point):
    """Name of a tuned point for the log: N, current range, band within it and vci."""
    code = point["band"]
    if not 0 <= code < 2 * RANGE_HIGH:
        raise measure.MeasureError(f"band code {code} outside the ring's {2 * RANGE_HIGH} codes")
    span = "high" if code >= RANGE_HIGH else "low"
    return f"N = {point['n']}, {span} range band {code % RANGE_HIGH} (code {code}), vci {point['vci']:.4f} V"


def frequency_gap_pct(run_hz, target_hz):
    """How far the duty deck's ring runs from the tuned target, in percent of the target."""
    if not (math.isfinite(run_hz) and math.isfinite(target_hz) and run_hz > 0 and target_hz > 0):
        raise measure.MeasureError(f"frequency gap: bad frequencies {run_hz} and {target_hz} Hz")
    return 100.0 * (run_hz / target_hz - 1)


def duty_range(duties):
    """Lowest and highest duty (%) over the points of a sample, as the rows read them."""
    return measure.worst(duties, "min"), measure.worst(duties, "max")


def settle_times(target_mhz):
    """Start and stop (ns) of the window after each settling time, doubled on every retry."""
    window_ns = (WINDOW_CYCLES + 3) * 1e3 / target_mhz
    starts = [PRESET_NS + SETTLE_NS * 2 ** attempt for attempt in range(SETTLE_RETRIES + 1)]
    return [(start, start + window_ns) for start in starts]


def duty_window(data, vdd, name, point, start_ns, stop_ns):
    """Duty, halves, frequency, gap, pva power and vb swing over the window from start_ns."""
    t = data["time"]
    if t[-1] < stop_ns * 1e-9 * 0.999:
        raise measure.MeasureError(f"{name}: run stopped at {t[-1]:.3e} s")
    if t[-1] > stop_ns * 1e-9 * 1.001:
        raise measure.MeasureError(f"{name}: run went on to {t[-1]:.3e} s, past the window")
    level = vdd / 2
    window = t >= start_ns * 1e-9
    rises = measure.crossings(t[window], data["v(clkout)"][window], level)
    if rises.size < WINDOW_CYCLES:
        raise measure.MeasureError(f"{name}: only {rises.size} clkout rises in the window")

    # Measure duty over the whole window and over each half
    middle = rises[rises.size // 2]
    first = window & (t <= middle)
    second = t >= middle
    duty = measure.duty_pct(t[window], data["v(clkout)"][window], level)
    halves = [measure.duty_pct(t[part], data["v(clkout)"][part], level) for part in (first, second)]
    freq = measure.frequency_hz(t[window], data["v(clkfb)"][window], level) / 1e6
    gap = frequency_gap_pct(freq * 1e6, point["target_hz"])

    # Report supply and integrator state
    current = data.get("i(vpva)", data.get("vpva#branch"))
    if current is None:
        raise measure.MeasureError(f"{name}: no pva supply current in the run")
    power = -measure.average_power_w(t, current, vdd, start_ns * 1e-9, t[-1]) * 1e3
    vb = data["v(xpva.vb)"][window]
    return {"duty": duty, "halves": halves, "freq": freq, "gap": gap, "power": power,
            "vb_mv": (vb.max() - vb.min()) * 1e3, "cycles": rises.size - 1}


def settled_duty(header, netlist, work, vdd, corner, name, point):
    """Duty of clkout over WINDOW_CYCLES after the preset and the settling time, at a tuned point.

    A window whose duty still moves is read again after twice the settling time, at most
    SETTLE_RETRIES times.
    """
    target_mhz = point["target_hz"] / 1e6
    times = settle_times(target_mhz)
    lines = [f"duty at {describe(point)}, {corner}"]
    lines += circuit(header, netlist, vdd, point, point["vci"], PRESET_NS)

    # Tighten reltol, because at the default each cycle's duty scatters by about 0.2 points,
    # which stirs the duty loop into a wander that the settling check cannot tell from drift
    lines.append(f".option reltol={DUTY_RELTOL:g}")
    lines += [".save v(clkout) v(clkfb) v(xpva.vb) i(vpva)", ".end"]
    deck = work / f"duty_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log(f"{describe(point)}, vcp {vdd / 2:.3f} V, windows ending at "
        + ", ".join(f"{stop:.0f}" for _, stop in times) + " ns")

    # Run one transient to the last window's end and hold it after each window, so that a
    # retry goes on from where the last one stopped. The stepping up to each window is that
    # of a run which ends there, because the stop time only adds its own breakpoint.
    step_ps = 1e6 / target_mhz / STEPS_PER_PERIOD
    data_name = f"duty_{name}.txt"
    session = Session(deck, work)
    session.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"])
    for attempt, (start_ns, stop_ns) in enumerate(times):
        last = attempt == len(times) - 1
        hold = [] if last else [f"stop when time > {stop_ns:.3f}n"]
        if attempt == 0:
            go = hold + [f"tran {step_ps:.2f}p {times[-1][1]:.1f}n 0 {step_ps:.2f}p"]
        else:
            go = ["delete all"] + hold + ["resume"]
        session.send(go + [f"wrdata {data_name} v(clkout) v(clkfb) v(xpva.vb) i(vpva)", "rusage accept"])
        try:
            found = duty_window(measure.read_wrdata(work / data_name), vdd, name, point, start_ns, stop_ns)
        except measure.MeasureError as error:
            session.abandon(str(error))
        halves = found["halves"]
        log(f"  after {start_ns - PRESET_NS:.0f} ns: f = {found['freq']:.1f} MHz against {target_mhz:.0f} MHz "
            f"tuned ({found['gap']:+.2f} %), duty = {found['duty']:.3f} % over {found['cycles']} cycles "
            f"(halves {halves[0]:.3f} and {halves[1]:.3f}), pva {found['power']:.2f} mW, "
            f"vb moves {found['vb_mv']:.1f} mV, {session.points()} time points so far")
        if abs(halves[1] - halves[0]) <= HALVES_LIMIT_PCT:
            break
        if last:
            session.abandon(f"{name}: duty still moving, halves differ by {abs(halves[1] - halves[0]):.3f} "
                            f"points after {start_ns - PRESET_NS:.0f} ns")
        log(f"  duty still moving, halves differ by {abs(halves[1] - halves[0]):.3f} points; "
            f"going on to {times[attempt + 1][1]:.0f} ns")
    session.close()

    # The duty deck's tap wire and output loads differ from the tuning fixture's, which puts
    # it about 0.6 % below the target. Fail a gap of more than 2 %, because then the deck
    # is not at the code and vci that the tuning kept.
    if abs(found["gap"]) > FREQUENCY_GAP_PCT:
        raise measure.MeasureError(f"{name}: the ring ran at {found['freq']:.1f} MHz, {found['gap']:+.2f} % "
                                   f"from the tuned {target_mhz:.0f} MHz, so the deck is not at the tuned point")
    return found["duty"], found["freq"]


def tuned_points(vdd):
    """Range, band and vci that the band search and the loop keep for each N, on this part.

    The tuning decks hold the same header, so a mismatch sample tunes its own ring, and
    the second N reuses the band runs of the first.
    """
    corner = spice.Corner()
    if abs(corner.vdd - vdd) > 1e-9:
        raise measure.MeasureError(f"tuning supply {corner.vdd} V differs from {vdd} V")
    points, table = [], None
    for n in DIVIDES:
        target = n * REF_HZ
        found = benchlib.ring.lock_point(corner, target, f"n{n}_", table)
        table = found["table"]
        point = {"n": n, "band": found["band"], "vci": found["vci"], "target_hz": target,
                 "tuned_hz": found["f_hz"]}
        log(f"tuned {describe(point)}: {found['f_hz'] / 1e6:.1f} MHz in the tuning deck")
        points.append(point)
    return points


def oe_run(header, netlist, work, vdd, corner, name, point, probe_mhz):
    """Hold oe low for OE_LOW_NS after the preset, then count and time what follows."""
    oe_ns = PRE_SEQUENCE_NS + OE_LOW_NS
    stop_ns = oe_ns + (OE_CYCLES + 10) * 1e3 / probe_mhz
    lines = [f"pva oe release in band {point['band']}, {corner}"]
    lines += circuit(header, netlist, vdd, point, vdd / 2, PRE_SEQUENCE_NS, oe_ns)
    lines += transient(stop_ns, probe_mhz, "v(clkout) v(clkfb) v(xpva.vb) v(xpva.en)", "oe.txt")
    deck = work / "oe.sp"
    deck.write_text("\n".join(lines) + "\n")
    log(f"oe low until {oe_ns:.0f} ns in the {name} band {point['band']} at vci = vcp = {vdd / 2:.3f} V")
    cpu = run(deck, work)

    data = measure.read_wrdata(work / "oe.txt")
    t = data["time"]
    if t[-1] < stop_ns * 1e-9 * 0.999:
        raise measure.MeasureError(f"run stopped at {t[-1]:.3e} s")
    level = vdd / 2
    release = oe_ns * 1e-9

    # Count clkfb while oe is low against its rate after release
    fb_edges = measure.crossings(t, data["v(clkfb)"], level)
    held = measure.count_between(fb_edges, PRE_SEQUENCE_NS * 1e-9, release)
    late = fb_edges[fb_edges >= release]
    if late.size < 3:
        raise measure.MeasureError("clkfb stopped after oe rose")
    freq = (late.size - 1) / (late[-1] - late[0])
    expected = (release - PRE_SEQUENCE_NS * 1e-9) * freq
    gaps = np.diff(fb_edges[fb_edges < release])
    if gaps.size < 2:
        raise measure.MeasureError("clkfb stopped while oe was low")

    # Time the first clkout pulses after release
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
    log(f"  clkfb {held} rises while oe low ({expected:.0f} expected at {freq / 1e6:.1f} MHz), "
        f"longest gap {gaps.max() * 1e9:.3f} ns")
    log(f"  clkout: {early} rises before oe, first pulse {first_pulse:.2f} % of a period, "
        f"first rise {1e9 * (after[0] - release):.2f} ns after oe")
    log(f"  vb at release {np.interp(release, t, vb):.3f} V, at end {vb[-1]:.3f} V, {cpu:.0f} s CPU")
    print(f"oe_f_mhz = {freq / 1e6:.1f}")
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
            freqs = probe(header, netlist, work, vdd, corner)
            oe_run(header, netlist, work, vdd, corner, OE_BAND, POINTS[OE_BAND], freqs[OE_BAND])
            print_runs()
            return

        # Tune one deck at a time, because signoff runs the samples side by side
        benchlib.ring.TUNE_THREADS = 1
        points = tuned_points(vdd)
        tuning_runs, tuning_points_count = RUNS.runs, RUNS.points
        log(f"tuning took {tuning_runs} ngspice runs and {tuning_points_count} accepted time points")

        # Duty at each tuned point
        results = []
        for point in points:
            duty, freq = settled_duty(header, netlist, work, vdd, corner, f"n{point['n']}", point)
            results.append((point, duty, freq))
        for point, duty, freq in results:
            log(f"{describe(point)}: {freq:.1f} MHz (target {point['target_hz'] / 1e6:.0f}), "
                f"duty {duty:.3f} %")
        low, high = duty_range([duty for _, duty, _ in results])
    except (measure.MeasureError, BenchError) as error:
        fail(str(error))
    print(f"min_pct = {low:.3f}")
    print(f"max_pct = {high:.3f}")
    for point, duty, freq in results:
        print(f"duty_n{point['n']}_pct = {duty:.3f}")
        print(f"f_n{point['n']}_mhz = {freq:.1f}")
        print(f"band_n{point['n']} = {point['band']}")
        print(f"vci_n{point['n']}_v = {point['vci']:.4f}")
    print(f"tuning_runs = {tuning_runs}")
    print(f"tuning_points = {tuning_points_count}")
    print_runs()


if __name__ == "__main__":
    main()
