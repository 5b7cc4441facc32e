"""Noise budget"""

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import measure
from benchlib.bench import BenchError, speaker
from benchlib.design import II_BITS, IP_BITS, N_LOCK, RANGE_HIGH, REF_HZ, T_REF
from benchlib.loop_math import bandwidth_hz, betas, hold_fraction, ring_gains, transfers
from benchlib.ring import RING_SWING, ring_fixture
from benchlib.spice import RUNS, code_nodes, run_deck

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Integration band and grid
F_LOW = 1e4
F_HIGH = 25e6
GRID_POINTS = 400
SPICE_SWEEP = "dec 5 1e3 1e9"
ALIASES = 20

# Ring kicks, in cycles of the ring at its lock point
KICKS = 24
VVIRT_KICKS = 4
KICK_SPACING = 8
KICK_SETTLE = 16
KICK_CHARGE = 2e-15
KICK_RISE = 2e-12
KICK_FLAT = 8e-12
SETTLED_EDGES = 2
STEPS_PER_CYCLE = 200
NOISE_PHASES = 20
STAGES = 5
HELD_NODES = ("xring.s1", "xring.s2", "xring.s3", "xring.s4", "tap", "xring.vvirt")

# Timing path of the detector and divider, in inverting stages. Each delay line is
# twelve clkdlybuf4s25_1 of four stages and two inv_1.
FLOP_STAGES = 4
RESET_STAGES = 2
LINE_STAGES = 50
DIVIDER_STAGES = 3

# Reference, assumed: a plain 50 MHz crystal oscillator's datasheet figure, because the
# reference comes from outside the design
REFERENCE_DBC_10KHZ = -140.0
REFERENCE_FLOOR_DBC = -150.0

# Noise transient, in cycles of the ring at its lock point, and its readout
TRANSIENT_CYCLES = 800
TRANSIENT_SETTLE = 40
WHITE_HOLDS = 50
FLICKER_CYCLES = 2
TRANSIENT_SEED = 7
STAGE_NODES = ("s1", "s2", "s3", "s4", "out")
TIMED_NODES = ("tap", "xring.s1", "xring.s2", "xring.s3", "xring.s4")
FIT_LOW = 2e6
FIT_HIGH = 25e6
AGREEMENT_DB = 3.0

# Phase noise of a single-ended ring of power P is at least 7.33 kT/P (f0/f)^2, after
# A. A. Abidi, Phase Noise and Jitter in CMOS Ring Oscillators, IEEE JSSC 41(8), 2006
RING_BOUND = 7.33

POINT_BUDGET = 150_000
TRANSIENT_POINT_LIMIT = 700_000
BW_TOLERANCE = 0.15
THREADS = 4
SOURCES = ("ring", "pumps", "bias", "detector", "reset", "reference")

DEVICE_PREFIX = re.compile(r"^onoise(\.[a-z]+\.|_[a-z]+\.)")

NOTE = ("ngspice has no periodic noise analysis and its devices are silent in transient, so this "
        "jitter is an estimate from .noise at held bias points and from the ring's measured "
        "impulse sensitivity")

say = speaker("noise")


# Band arithmetic
def band_grid():
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), GRID_POINTS)


def integrate(frequencies, density):
    """Integral of a one-sided density over its frequency grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise BenchError("integral: grid and density differ in shape or are too short")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise BenchError("integral: non-finite frequency or density")
    if np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise BenchError("integral: frequencies not rising or a negative density")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequencies)))


def rms_ps(frequencies, density):
    return math.sqrt(integrate(frequencies, density)) * 1e12


def on_grid(frequencies, spice_frequencies, density):
    """A density from a .noise sweep, interpolated in log-log onto the grid."""
    spice_frequencies = np.asarray(spice_frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if spice_frequencies[0] > frequencies[0] or spice_frequencies[-1] < frequencies[-1]:
        raise BenchError("a .noise sweep does not cover the integration band")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise BenchError("a .noise density is zero, negative or non-finite")
    return np.exp(np.interp(np.log(frequencies), np.log(spice_frequencies), np.log(density)))


def dbc(frequency_out, time_density):
    """Single-sideband phase noise of a clock from its time density in s^2/Hz."""
    return 10 * np.log10(0.5 * (2 * np.pi * frequency_out) ** 2 * np.asarray(time_density))


def reference_density(frequencies):
    """Timing density of the reference, s^2/Hz."""
    single = (10 ** (REFERENCE_FLOOR_DBC / 10)
              + 10 ** (REFERENCE_DBC_10KHZ / 10) * (1e4 / np.asarray(frequencies)) ** 2)
    return 2 * single / (2 * np.pi * REF_HZ) ** 2


# Sampled sources
def sampled_density(variance):
    """One-sided density of a white sequence at the reference rate, per unit squared per Hz."""
    if not (math.isfinite(variance) and variance >= 0):
        raise BenchError(f"sample variance {variance}")
    return 2 * variance * T_REF


def aliased(frequencies, spice_frequencies, density):
    """Density of a continuous source as the reference clock samples it, images folded in."""
    spice_frequencies = np.asarray(spice_frequencies, dtype=float)
    total = np.zeros(len(frequencies))
    for k in range(-ALIASES, ALIASES + 1):
        shifted = np.abs(np.asarray(frequencies) + k * REF_HZ)
        inside = (shifted >= spice_frequencies[0]) & (shifted <= spice_frequencies[-1])
        if k == 0 and not inside.all():
            raise BenchError("a .noise sweep does not cover the integration band")
        total[inside] += on_grid(shifted[inside], spice_frequencies, density) if inside.any() else 0
    return total


# .noise output
def read_noise(path):
    """Spectra of one .noise run written with 'wrdata ... all'.

    Returns frequency, the total output density (units^2/Hz), the total input-referred
    density, and each device's white and flicker parts of the output density.
    """
    data = measure.read_wrdata(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in data:
            raise measure.MeasureError(f"{path}: no {name} column")
    frequency = data["frequency"]
    if frequency.size < 5 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path}: the frequency column is not a sweep")
    # Device totals, whose parts carry a suffix after a dot (MOSFETs) or an underscore
    parts = {name for name in data if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = [name for name in parts
               if name.rsplit(".", 1)[0] not in parts and name.rsplit("_", 1)[0] not in parts]
    found = {}
    for name in devices:
        total = data[name] ** 2
        flicker = np.zeros_like(total)
        for suffix in (".1overf", "_1overf"):
            if name + suffix in data:
                flicker = data[name + suffix] ** 2
        key = DEVICE_PREFIX.sub("", name)
        if key in found:
            raise measure.MeasureError(f"{path}: device {key} listed twice")
        found[key] = {"white": np.maximum(total - flicker, 0.0), "flicker": flicker}
    output = data["onoise_spectrum"] ** 2
    if not found:
        raise measure.MeasureError(f"{path}: no device contributions")
    if np.any(output <= 0) or np.any(data["inoise_spectrum"] <= 0):
        raise measure.MeasureError(f"{path}: a zero noise spectrum")
    summed = sum(part["white"] + part["flicker"] for part in found.values())
    if np.any(np.abs(summed / output - 1) > 0.02):
        raise measure.MeasureError(f"{path}: the device contributions do not add up to the total")
    return {"frequency": frequency, "output": output, "input": data["inoise_spectrum"] ** 2,
            "devices": found}


def split(noise, prefix):
    """White and flicker output density of the devices under one instance path, and of the rest."""
    inside = {"white": 0.0, "flicker": 0.0}
    rest = {"white": 0.0, "flicker": 0.0}
    for name, part in noise["devices"].items():
        group = inside if name.startswith(prefix + ".") else rest
        group["white"] = group["white"] + part["white"]
        group["flicker"] = group["flicker"] + part["flicker"]
    return inside, rest


def noise_lines(lines):
    """A deck's lines with the solver option that .noise can use and no .ic presets.

    KLU breaks .noise in this ngspice, so these decks solve with Sparse.
    """
    options = [index for index, line in enumerate(lines) if line.startswith(".option ")]
    if len(options) != 1 or "klu" not in lines[options[0]].split():
        raise BenchError("noise deck: the preamble's option line changed shape")
    lines = list(lines)
    lines[options[0]] = " ".join(word for word in lines[options[0]].split() if word != "klu")
    return [line for line in lines if not line.startswith(".ic ")]


def noise_run(output, source, path):
    """One .noise sweep written whole, then cleared so the next one is noise1 again."""
    return [f"noise {output} {source} {SPICE_SWEEP} 1", "setplot noise1", f"wrdata {path} all",
            "destroy all"]


def sensed(node, level, name, ac=False):
    """Hold a node at a level and sense the current into the holding source as v(sense_name)."""
    return [f"vhold_{name} hold_{name} 0 dc {level:.6f}" + (" ac 1" if ac else ""),
            f"vsense_{name} {node} hold_{name} 0",
            f"hsense_{name} sense_{name} 0 vsense_{name} 1"]


# Ring
def ring_controls(lines, lock, vdd):
    """The ring fixture's control sources set to the lock point."""
    levels = {"vvci": f"dc {lock['vci']:.6f} ac 1", "vvcp": f"{vdd / 2:.6f}",
              "vrg": f"{vdd * (lock['code'] >> 3 & 1):.4f}"}
    levels.update({f"vb{bit}": f"{vdd * (lock['code'] >> bit & 1):.4f}" for bit in (2, 1, 0)})
    edited = []
    for line in lines:
        words = line.split()
        if words and words[0] in levels:
            line = " ".join(words[:3] + [levels.pop(words[0])])
        edited.append(line)
    if levels:
        raise BenchError(f"ring fixture: no source {', '.join(levels)}")
    return edited


def kick_times(period):
    """Centre of each kick, every kick a further 1/KICKS of a cycle into its cycle; the
    kicks into s1 come first, then those into vvirt."""
    start = KICK_SETTLE * period
    return np.array([start + k * (KICK_SPACING + 1 / KICKS) * period
                     for k in range(KICKS + VVIRT_KICKS)])


def kick_deck(corner, name, lock, period, charge):
    """The ring at its lock point with charge kicks into s1; charge 0 gives the plain run
    with the same breakpoints."""
    current = charge / (KICK_RISE + KICK_FLAT)
    times = kick_times(period)
    sources = []
    for node, centres in (("xring.s1", times[:KICKS]), ("xring.vvirt", times[KICKS:])):
        points = ["0 0"]
        for centre in centres:
            start = centre - KICK_FLAT / 2 - KICK_RISE
            points.append(f"{start:.6e} 0 {start + KICK_RISE:.6e} {current:.6e} "
                          f"{start + KICK_RISE + KICK_FLAT:.6e} {current:.6e} "
                          f"{start + 2 * KICK_RISE + KICK_FLAT:.6e} 0")
        sources.append(f"ikick_{node.split('.')[-1]} 0 {node} pwl({' '.join(points)})")
    stop = times[-1] + KICK_SPACING * period
    step = period / STEPS_PER_CYCLE
    lines = ring_controls(ring_fixture(corner, f"ring kicks {name}"), lock, corner.vdd)
    control = lines.index(".control")
    lines[control:control] = sources
    probes = " ".join(f"v({node})" for node in HELD_NODES)
    lines += [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata {name}.txt {probes}", ".endc"]
    return lines


def planned_points(period):
    """Time points that the plain and the kicked run will take at STEPS_PER_CYCLE."""
    return 2 * int(round((kick_times(period)[-1] / period + KICK_SPACING) * STEPS_PER_CYCLE))


def level_of(data):
    """Mid-swing of the tap over the second half of a run."""
    late = data["time"] >= data["time"][-1] / 2
    tap = data["v(tap)"][late]
    if tap.max() - tap.min() < RING_SWING:
        raise BenchError(f"ring kicks: the tap swings only {tap.max() - tap.min():.3f} V")
    return 0.5 * float(tap.max() + tap.min())


def kick_shifts(reference, kicked, kicks):
    """Phase in the cycle and timing shift of each kick, from the edges of the plain and
    the kicked run.

    A kick's shift is the mean edge displacement over the SETTLED_EDGES edges before the
    next kick (or the end) less that before the kick. Its phase is measured from the last
    plain edge before it, over that cycle.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if reference.size != kicked.size or reference.size < 3:
        raise measure.MeasureError(f"kicks: {reference.size} plain edges against {kicked.size} kicked")
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(kicked - reference) > 0.25 * period):
        raise measure.MeasureError("kicks: a kicked edge moved by more than a quarter period")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise measure.MeasureError("kicks: kick times are not rising")
    moved = kicked - reference
    ends = np.append(kicks[1:], reference[-1] + period / 2)

    def settled(before):
        index = np.nonzero(reference < before)[0]
        if index.size < SETTLED_EDGES:
            raise measure.MeasureError(f"kicks: fewer than {SETTLED_EDGES} edges before {before:.4e} s")
        return float(np.mean(moved[index[-SETTLED_EDGES:]]))

    phases, shifts = [], []
    for kick, end in zip(kicks, ends):
        earlier = reference[reference <= kick]
        later = reference[reference > kick]
        if earlier.size == 0 or later.size == 0:
            raise measure.MeasureError(f"kicks: kick at {kick:.4e} s lies outside the edges")
        between = np.count_nonzero((reference > kick) & (reference < end))
        if between < SETTLED_EDGES + 2:
            raise measure.MeasureError(f"kicks: only {between} edges after the kick at {kick:.4e} s")
        phases.append((kick - earlier[-1]) / (later[0] - earlier[-1]))
        shifts.append(settled(end) - settled(kick))
    return np.array(phases), np.array(shifts)


def periodic(phases, values, at):
    """Values at phases at, linear between samples and around the cycle."""
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(np.asarray(at) % 1.0, np.concatenate([x - 1, x, x + 1]),
                     np.concatenate([y, y, y]))


def held_voltages(data, level):
    """Ring node voltages at NOISE_PHASES points of the last whole cycle of the plain run."""
    edges = measure.crossings(data["time"], data["v(tap)"], level, rising=True)
    if edges.size < 3:
        raise BenchError("ring kicks: fewer than three tap edges in the plain run")
    start, end = edges[-2], edges[-1]
    times = start + (end - start) * np.arange(NOISE_PHASES) / NOISE_PHASES
    return [{node: measure.value_at(data["time"], data[f"v({node})"], t) for node in HELD_NODES}
            for t in times]


def ring_noise_deck(corner, lock, held):
    """s1's short-circuit noise current with every ring node held, one .noise per phase."""
    lines = noise_lines(ring_controls(ring_fixture(corner, "ring noise at held phases"),
                                      lock, corner.vdd))
    control = lines.index(".control")
    holds = sensed("xring.s1", held[0]["xring.s1"], "s1")
    holds += [f"vhold_{k} {node} 0 dc {held[0][node]:.6f}" for k, node in enumerate(HELD_NODES) if k]
    lines[control:control] = holds
    outputs = []
    for index, point in enumerate(held):
        lines.append(f"alter vhold_s1 dc = {point['xring.s1']:.6f}")
        lines += [f"alter vhold_{k} dc = {point[node]:.6f}" for k, node in enumerate(HELD_NODES) if k]
        outputs.append(f"ring_noise_{index}.txt")
        lines += noise_run("v(sense_s1)", "vvci", outputs[-1])
    lines.append(".endc")
    run_deck(corner, "ring_noise", lines, outputs)
    return [read_noise(corner.work / output) for output in outputs]


def starving_deck(corner, lock, vvirt):
    """Noise of the starving devices into a held vvirt, referred to vci.

    Every stage node is held at VDD, so the stage devices are off or send their noise
    to the stage node, and vvirt's sensed current holds only the starving paths.
    """
    lines = noise_lines(ring_controls(ring_fixture(corner, "starving devices' noise"),
                                      lock, corner.vdd))
    control = lines.index(".control")
    holds = sensed("xring.vvirt", vvirt, "vvirt")
    holds += [f"vhold_{k} {node} 0 dc {corner.vdd:.4f}" for k, node in enumerate(HELD_NODES[:-1])]
    lines[control:control] = holds
    lines += noise_run("v(sense_vvirt)", "vvci", "starving_noise.txt") + [".endc"]
    run_deck(corner, "starving_noise", lines, ["starving_noise.txt"])
    return read_noise(corner.work / "starving_noise.txt")


def vvirt_devices(netlist):
    """Transistors of the ring whose channel joins s1 to vvirt, lowercased."""
    found, inside = set(), False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "ring"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("x"):
            models = [k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if models and models[0] == 5 and {words[1], words[3]} == {"s1", "vvirt"}:
                found.add(words[0])
    if not found:
        raise BenchError(f"{netlist}: no ring device joins s1 to vvirt")
    return found


def stage_rate(frequencies, noise, phases, isf, isf_vvirt, joined):
    """Rate density (s^2/s^2/Hz) of one stage's timing from its held noise and s1's ISF.

    White parts are weighted by h^2 at each phase; each device's flicker part upconverts
    through the cycle mean of h times its own noise modulation. A device that joins s1 to
    vvirt takes its noise current out of vvirt as it puts it into s1, so its weight is
    h less vvirt's own response.
    """
    h = periodic(phases, isf, np.arange(NOISE_PHASES) / NOISE_PHASES)
    names = set(noise[0]["devices"])
    if any(set(point["devices"]) != names for point in noise):
        raise BenchError("ring noise: the phases list different devices")
    white = np.zeros(len(frequencies))
    flicker = np.zeros(len(frequencies))
    for name in names:
        parts = [point["devices"][name] for point in noise]
        spice = noise[0]["frequency"]
        w = np.array([np.interp(np.log(frequencies), np.log(spice), part["white"]) for part in parts])
        f = np.array([np.interp(np.log(frequencies), np.log(spice), part["flicker"]) for part in parts])
        instance = name.split(".")[1] if name.startswith("xring.") else None
        weight = h - isf_vvirt if instance in joined else h
        white += np.mean(weight[:, None] ** 2 * w, axis=0)
        flicker += np.mean(weight[:, None] * np.sqrt(f), axis=0) ** 2
    return white, flicker


def ring(corner, lock, pool):
    """Timing density of the free-running ring, and its ISF."""
    period = 1 / lock["f_hz"]
    runs = {name: pool.submit(run_deck, corner, name,
                              kick_deck(corner, name, lock, period, charge), [f"{name}.txt"])
            for name, charge in (("ring_plain", 0.0), ("ring_kicked", KICK_CHARGE))}
    for job in runs.values():
        job.result()
    plain = measure.read_wrdata(corner.work / "ring_plain.txt")
    kicked = measure.read_wrdata(corner.work / "ring_kicked.txt")
    level = level_of(plain)
    edges = [measure.crossings(data["time"], data["v(tap)"], level, rising=True)
             for data in (plain, kicked)]
    phases, shifts = kick_shifts(*edges, kick_times(period))
    phases, isf, isf_vvirt = phases[:KICKS], shifts[:KICKS] / KICK_CHARGE, shifts[KICKS:] / KICK_CHARGE
    if np.max(np.abs(isf)) == 0 or np.max(np.abs(isf_vvirt)) == 0:
        raise BenchError("ring kicks: no timing shift from the kicks")
    ring_period = float(np.median(np.diff(edges[0][-20:])))
    say(f"ISF of s1 from {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC: rms "
        f"{np.sqrt(np.mean(isf ** 2)):.3e} s/C, mean {np.mean(isf):.3e} s/C; vvirt from "
        f"{VVIRT_KICKS} kicks: {np.mean(isf_vvirt):.3e} s/C (spread {np.ptp(isf_vvirt):.1e}); "
        f"ring period {ring_period * 1e12:.2f} ps")

    # Hold the ring at each phase for its device noise, and vvirt at its mean for the starving paths
    held = held_voltages(plain, level)
    late = plain["time"] >= plain["time"][-1] - 10 * period
    vvirt = float(np.mean(plain["v(xring.vvirt)"][late]))
    noise_job = pool.submit(ring_noise_deck, corner, lock, held)
    starving = starving_deck(corner, lock, vvirt)
    transient = ring_transient(corner, lock, vvirt, starving, pool)
    noise = noise_job.result()
    frequencies = band_grid()
    white, flicker = stage_rate(frequencies, noise, phases, isf, float(np.mean(isf_vvirt)),
                                vvirt_devices(corner.netlist))
    stages = STAGES * (white + flicker) / (2 * np.pi * frequencies) ** 2
    vci_density = on_grid(frequencies, starving["frequency"], starving["input"])
    control = (lock["k_i"] / lock["f_hz"]) ** 2 * vci_density / (2 * np.pi * frequencies) ** 2

    # Check K_I against the same paths through vvirt's own kick response
    direct = float(np.mean(isf_vvirt)) ** 2 * on_grid(frequencies, starving["frequency"],
                                                      starving["output"])
    ratio = control * (2 * np.pi * frequencies) ** 2 / direct
    say(f"starving paths at vvirt {vvirt:.3f} V, through K_I over through vvirt's kick response "
        f"at 1 MHz: {float(np.interp(6, np.log10(frequencies), ratio)):.2f}")
    return {"stages": stages, "control": control, "phases": phases, "isf": isf,
            "isf_vvirt": isf_vvirt,
            "stage_white": STAGES * white, "stage_flicker": STAGES * flicker,
            "vci_density": vci_density, "vvirt": vvirt, "starving": starving,
            "transient": transient}


# Noise transient of the ring
def ring_subckt(netlist):
    """Lines of the ring's subcircuit in a netlist, continuation lines joined."""
    joined = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    starts = [k for k, line in enumerate(joined) if line.lower().split()[:2] == [".subckt", "ring"]]
    if len(starts) != 1:
        raise BenchError(f"{netlist}: {len(starts)} ring subcircuits")
    for end in range(starts[0], len(joined)):
        if joined[end].lower().split()[:1] == [".ends"]:
            return joined[starts[0]:end + 1]
    raise BenchError(f"{netlist}: the ring subcircuit has no .ends")


def stage_devices(subckt):
    """Transistors of the ring whose gate and channel both sit on stage nodes, by instance."""
    found = {}
    for line in subckt:
        words = line.split()
        lowered = [word.lower() for word in words]
        if not (lowered and lowered[0].startswith("x") and len(words) > 5
                and lowered[5].startswith("sky130_fd_pr__") and "fet" in lowered[5]):
            continue
        if lowered[2] in STAGE_NODES and (lowered[1] in STAGE_NODES or lowered[3] in STAGE_NODES):
            found[lowered[0]] = words
    kinds = [words[5].lower() for words in found.values()]
    if len(found) != 2 * STAGES or sum("pfet" in kind for kind in kinds) != STAGES:
        raise BenchError(f"ring: {len(found)} stage transistors, not {STAGES} of each kind")
    return found


def white_sigma(density, hold):
    """Standard deviation of a sample-and-hold sequence whose density is density below 1/hold."""
    if not (math.isfinite(density) and density >= 0 and hold > 0):
        raise BenchError(f"white source: density {density}, hold {hold}")
    return math.sqrt(density / (2 * hold))


def flicker_sequence(rng, count, step, spice_frequencies, density):
    """count samples, step apart, of a Gaussian sequence with the given one-sided density.

    The sequence is drawn twice as long as asked and cut, so that it is not periodic
    over the run; the density is taken from the .noise sweep between its points.
    """
    if count < 16 or step <= 0:
        raise BenchError(f"flicker sequence: {count} samples of {step} s")
    total = 2 * count
    frequencies = np.fft.rfftfreq(total, step)[1:]
    level = on_grid(frequencies, spice_frequencies, density)
    amplitude = np.sqrt(level * total / (4 * step))
    spectrum = np.zeros(total // 2 + 1, dtype=complex)
    spectrum[1:] = amplitude * (rng.standard_normal(frequencies.size)
                                + 1j * rng.standard_normal(frequencies.size))
    spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, total)[:count]


def pwl(step, samples, offset=0.0):
    """A PWL source's function, one sample every step from offset, on continuation lines."""
    pairs = [f"{offset + k * step:.12e} {value:.6e}" for k, value in enumerate(samples)]
    if offset > 0:
        pairs.insert(0, f"0 {samples[0]:.6e}")
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    rows[0] = "pwl(" + rows[0]
    rows[-1] += ")"
    return ["+ " + row for row in rows]


def noise_sources(name, plus, minus, sigma, hold, flicker, step):
    """A seeded white source in series with a 1/f one, from minus to plus."""
    middle = f"nw_{name}"
    lines = [f"vnw_{name} {middle} {minus} dc 0 trrandom(2 {hold:.12e} 0 {sigma:.6e} 0)",
             f"vnf_{name} {plus} {middle} dc 0"]
    # Place the flicker points half a hold off the white source's steps, because two
    # breakpoints a rounding error apart stop the run on a time step too small
    return lines + pwl(step, flicker, offset=hold / 2)


def noisy_ring(subckt, devices, sources):
    """The ring's subcircuit as ring_noisy, each stage transistor's gate behind its sources.

    sources maps an instance to a function of (plus, minus) that gives its source lines.
    """
    lines = [" ".join(["ring_noisy" if k == 1 else word for k, word in enumerate(subckt[0].split())])]
    for line in subckt[1:-1]:
        words = line.split()
        name = words[0].lower() if words else ""
        if name in devices:
            gate = f"g_{name}"
            lines += sources[name](gate, words[2])
            words = words[:2] + [gate] + words[3:]
        lines.append(" ".join(words))
    return lines + [subckt[-1]]


def stage_noise_deck(corner, devices, vvirt):
    """Gate-referred noise of each stage transistor alone, at the stage's switching point.

    A pair of the stage's own transistors with gate and drain joined finds the switching
    point from the virtual supply. Each copy then has its gate and its held, sensed drain
    at that level, so the input-referred noise of its sweep is its own.
    """
    lines = noise_lines(corner.preamble("stage transistors' noise at the switching point",
                                        core=False))
    lines.append(f"vrail rail 0 dc {vvirt:.6f}")
    pair = {}
    for name, words in sorted(devices.items()):
        pair.setdefault("pfet" if "pfet" in words[5].lower() else "nfet", words)
    lines += [f"xtrip_{kind} trip trip {'rail' if kind == 'pfet' else '0'} "
              f"{'rail' if kind == 'pfet' else '0'} " + " ".join(words[5:])
              for kind, words in sorted(pair.items())]
    outputs, runs = {}, ["op", "let trip = v(trip)", "echo stage_trip $&trip"]
    for k, (name, words) in enumerate(sorted(devices.items())):
        rail = "rail" if "pfet" in words[5].lower() else "0"
        lines += [f"xdut{k} drain{k} gate{k} {rail} {rail} " + " ".join(words[5:]),
                  f"vgate{k} gate{k} 0 dc {vvirt / 2:.6f} ac 1",
                  *sensed(f"drain{k}", vvirt / 2, f"d{k}")]
        runs += [f"alter vgate{k} dc = $&trip", f"alter vhold_d{k} dc = $&trip"]
        outputs[name] = f"stage_noise_{k}.txt"
    for k, name in enumerate(sorted(devices)):
        runs += noise_run(f"v(sense_d{k})", f"vgate{k}", outputs[name])
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", *runs,
              ".endc"]
    text = run_deck(corner, "stage_noise", lines, list(outputs.values()))
    trips = [line.split() for line in text.splitlines() if line.startswith("stage_trip ")]
    if len(trips) != 1 or len(trips[0]) != 2:
        raise BenchError("stage noise: the switching point was not printed")
    trip = float(trips[0][1])
    if not 0.2 * vvirt < trip < 0.8 * vvirt:
        raise BenchError(f"stage noise: switching point {trip:.3f} V from a {vvirt:.3f} V rail")
    found = {}
    for name, output in outputs.items():
        record = read_noise(corner.work / output)
        white, flicker = input_referred(record)
        found[name] = {"frequency": record["frequency"],
                       "white": white_level(record["frequency"], white),
                       "flicker": np.maximum(flicker, 1e-60)}
    return found, trip


def transient_lines(corner, lock, name, library, vci_sources, stop):
    """The ring fixture at the lock point on its own supply, with a noisy subcircuit and vci."""
    lines = ring_controls(ring_fixture(corner, f"ring with seeded noise sources, {name}"), lock,
                          corner.vdd)
    # ngspice keeps the first seed option that it reads, so this one goes ahead of the header's
    lines.insert(1, f".option seed={TRANSIENT_SEED}")
    lines.insert(lines.index(f".include {corner.netlist}") + 1, f".include {library}")
    edited = []
    for line in lines:
        words = line.split()
        if words[:1] == ["xring"]:
            line = " ".join(["xring", "ringvdd", *words[2:-1], "ring_noisy"])
            edited.append("vring ringvdd 0 {vdd}")
        elif words[:1] == ["vvci"]:
            edited += vci_sources("vci", "vci_held")
            line = f"vvci vci_held 0 dc {lock['vci']:.6f}"
        edited.append(line)
    time_step = 1 / lock["f_hz"] / STEPS_PER_CYCLE
    probes = " ".join(f"v({node})" for node in TIMED_NODES)
    return edited + [f"tran {time_step:.4e} {stop:.12e} 0 {time_step:.4e}",
                     f"wrdata {name}.txt {probes} i(vring)", ".endc"]


def ring_transient(corner, lock, vvirt, starving, pool):
    """The free-running ring at its lock point with seeded noise at every stage gate and at
    vci, and a quiet twin with the same sources at zero.

    Each stage transistor's gate sits behind a white source of its gate-referred density at
    the stage's switching point and a 1/f source of its gate-referred flicker, so its drain
    noise follows its own gm through the cycle. Flicker referred to the gate hardly moves
    with bias. White noise is taken at the switching point, where the stage's impulse
    sensitivity peaks, so it is overstated where a device is more strongly on and understated
    in triode, where the sensitivity is small. The starving paths stay near their DC bias all
    cycle, so their noise, referred to vci by .noise, rides on vci itself.
    """
    if os.environ.get("SIGNOFF_SEED"):
        raise BenchError("the noise transient runs on the nominal part only")
    period = 1 / lock["f_hz"]
    hold = period / WHITE_HOLDS
    step = period * FLICKER_CYCLES
    # End a quarter hold past the last cycle, off every breakpoint of the sources
    stop = (TRANSIENT_SETTLE + TRANSIENT_CYCLES) * period + hold / 4
    count = int(math.ceil(stop / step)) + 2
    planned = transient_points()
    if planned > TRANSIENT_POINT_LIMIT:
        raise BenchError(f"the noise transient would take about {planned} time points, more than "
                         f"{TRANSIENT_POINT_LIMIT}")
    subckt = ring_subckt(corner.netlist)
    devices = stage_devices(subckt)
    stage, trip = stage_noise_deck(corner, devices, vvirt)
    rng = np.random.default_rng(TRANSIENT_SEED)

    def sources(name, white, spice, flicker, quiet):
        sigma = 0.0 if quiet else white_sigma(white, hold)
        samples = np.zeros(count) if quiet else flicker_sequence(rng, count, step, spice, flicker)
        return lambda plus, minus: noise_sources(name, plus, minus, sigma, hold, samples, step)

    # Size the sources, the stage gates first and vci last, in a fixed order
    white_ci, flicker_ci = input_referred(starving)
    white_ci = white_level(starving["frequency"], white_ci)
    jobs = {}
    for name in ("noisy", "quiet"):
        gates = {device: sources(device, part["white"], part["frequency"], part["flicker"],
                                 name == "quiet")
                 for device, part in sorted(stage.items())}
        vci = sources("ci", white_ci, starving["frequency"], np.maximum(flicker_ci, 1e-60),
                      name == "quiet")
        library = corner.work / f"ring_{name}.spice"
        library.write_text("\n".join(noisy_ring(subckt, devices, gates)) + "\n")
        deck = f"transient_{name}"
        jobs[name] = pool.submit(run_deck, corner, deck,
                                 transient_lines(corner, lock, deck, library, vci, stop),
                                 [f"{deck}.txt"])
    texts = {name: job.result() for name, job in jobs.items()}
    runs = {name: measure.read_wrdata(corner.work / f"transient_{name}.txt") for name in jobs}
    errors, rate = twin_errors(runs["noisy"], runs["quiet"], TRANSIENT_SETTLE * period)
    frequencies, density = timing_density(errors, rate)
    level = walk_level(frequencies, density, FIT_LOW, FIT_HIGH, rate)
    halves = [walk_level(*timing_density(half, rate), FIT_LOW, FIT_HIGH, rate)
              for half in (errors[:errors.size // 2], errors[errors.size // 2:])]
    quiet = runs["quiet"]
    power = corner.vdd * measure.mean_over(quiet["time"], -quiet["i(vring)"],
                                           TRANSIENT_SETTLE * period, quiet["time"][-1])
    return {"level": level, "halves": halves, "rate": rate, "power_w": power, "trip": trip,
            "stage": stage, "bins": int(np.count_nonzero((frequencies >= FIT_LOW)
                                                          & (frequencies <= FIT_HIGH))),
            "white_ci": white_ci, "edges": errors.size, "frequencies": frequencies,
            "density": density,
            "points": sum(measure.accepted_points(text, True) for text in texts.values())}


def transient_points():
    """Time points that the noisy run and its twin will take together.

    Each hold of the white sources ends on a breakpoint, after which ngspice restarts
    from a tenth of its step, which costs about three more points a hold.
    """
    return 2 * (TRANSIENT_SETTLE + TRANSIENT_CYCLES) * (STEPS_PER_CYCLE + 3 * WHITE_HOLDS)


def twin_errors(noisy, quiet, start):
    """Timing error that the noise adds, cycle by cycle, from a noisy run and its quiet twin.

    Both runs take the same breakpoints, so the difference of their crossings holds the
    noise alone and not the ring's own slow settling. Every timed node's rising and
    falling crossings after start are paired by count, and their differences are averaged
    over the crossings of each cycle, which keeps the phase and averages out much of the
    noise that rides on each single edge. Returns the errors and the ring's frequency.
    """
    series, rate = [], None
    for node in TIMED_NODES:
        column = f"v({node})"
        for data in (noisy, quiet):
            if column not in data:
                raise measure.MeasureError(f"noise transient: no {column} in the run")
        late = quiet["time"] >= quiet["time"][-1] / 2
        swing = quiet[column][late]
        if swing.max() - swing.min() < RING_SWING:
            raise measure.MeasureError(f"noise transient: {node} swings only "
                                       f"{swing.max() - swing.min():.3f} V")
        level = 0.5 * float(swing.max() + swing.min())
        for rising in (True, False):
            pair = [measure.crossings(data["time"], data[column], level, rising) for data in
                    (noisy, quiet)]
            pair = [edges[edges > start] for edges in pair]
            count = min(edges.size for edges in pair)
            if count < 64 or abs(pair[0].size - pair[1].size) > 1:
                raise measure.MeasureError(f"noise transient: {pair[0].size} noisy against "
                                           f"{pair[1].size} quiet crossings of {node}")
            period = float(np.median(np.diff(pair[1])))
            moved = pair[0][:count] - pair[1][:count]
            if np.any(np.abs(moved) > 0.25 * period):
                raise measure.MeasureError(f"noise transient: a crossing of {node} moved by more "
                                           f"than a quarter period")
            series.append(moved)
            if node == TIMED_NODES[0] and rising:
                rate = (count - 1) / (pair[1][count - 1] - pair[1][0])
    length = min(moved.size for moved in series)
    return np.mean([moved[:length] for moved in series], axis=0), rate


def edge_density(edges, segments=1):
    """One-sided timing density (s^2/Hz) of a clock from its edge times.

    The timing error is what is left of the edges after a straight line in the edge
    count. Returns the frequencies, the density and the clock's frequency.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 64 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError(f"edge density: {edges.size} edges, or a non-finite one")
    periods = np.diff(edges)
    period = float(np.median(periods))
    if period <= 0 or np.any(np.abs(periods / period - 1) > 0.25):
        raise measure.MeasureError("edge density: a period strays by more than a quarter, so an "
                                   "edge is missing or extra")
    count = np.arange(edges.size)
    line = np.polyfit(count, edges, 1)
    return (*timing_density(edges - np.polyval(line, count), 1 / line[0], segments), 1 / line[0])


def timing_density(errors, rate, segments=1):
    """One-sided density (s^2/Hz) of a timing error sampled once a cycle at rate.

    Welch's estimate over half-overlapping Hann segments, each less its own straight line.
    The mean and the Nyquist bin are left out.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 64 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"timing density: {errors.size} errors, or a non-finite one")
    if not (math.isfinite(rate) and rate > 0) or segments < 1:
        raise measure.MeasureError(f"timing density: rate {rate}, {segments} segments")
    length = 2 * errors.size // (segments + 1)
    window = np.hanning(length)
    ramp = np.arange(length)
    spectra = []
    for start in range(0, errors.size - length + 1, length // 2):
        piece = errors[start:start + length]
        piece = piece - np.polyval(np.polyfit(ramp, piece, 1), ramp)
        spectra.append(np.abs(np.fft.rfft(piece * window)) ** 2)
    density = 2 * np.mean(spectra, axis=0) / (rate * np.sum(window ** 2))
    frequencies = np.fft.rfftfreq(length, 1 / rate)
    return frequencies[1:-1], density[1:-1]


def walk_level(frequencies, density, low, high, rate):
    """Level A (s^2 Hz) of a random walk of a clock's edges, density A / f^2, over a band.

    f^2 stands for (rate / pi)^2 sin^2(pi f / rate), exact for a walk sampled once a cycle.
    Each bin of the estimate scatters about its mean in proportion to it, so the level is
    the mean of density f^2 over the bins of the band.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.MeasureError("walk level: frequencies and density differ, or a bad density")
    inside = (frequencies >= low) & (frequencies <= high) & (frequencies < rate / 2)
    if np.count_nonzero(inside) < 8:
        raise measure.MeasureError(f"walk level: {np.count_nonzero(inside)} bins between "
                                   f"{low:.3g} and {high:.3g} Hz")
    folded = (rate / np.pi * np.sin(np.pi * frequencies[inside] / rate)) ** 2
    level = float(np.mean(density[inside] * folded))
    if level <= 0:
        raise measure.MeasureError("walk level: no noise in the band")
    return level


def walk_dbc(rate, level, offset):
    """L at an offset of a clock at rate whose edges walk with level A: A / f^2 in s^2/Hz."""
    if not (level > 0 and offset > 0):
        raise measure.MeasureError(f"walk: level {level}, offset {offset}")
    return float(dbc(rate, level / offset ** 2))


# Figures of merit
def figure_of_merit(l1mhz, f_hz, power_w):
    """Oscillator figure of merit in dB: L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW)."""
    if not (math.isfinite(l1mhz) and f_hz > 0 and power_w > 0):
        raise BenchError(f"figure of merit: L {l1mhz}, f0 {f_hz}, P {power_w}")
    return l1mhz - 20 * math.log10(f_hz / 1e6) + 10 * math.log10(power_w / 1e-3)


def ring_bound_dbc(f_hz, power_w, kelvin, offset=1e6):
    """L at an offset of the best single-ended ring of this frequency and power."""
    if not (f_hz > 0 and power_w > 0 and kelvin > 0 and offset > 0):
        raise BenchError(f"ring bound: f0 {f_hz}, P {power_w}, T {kelvin}, offset {offset}")
    return 10 * math.log10(RING_BOUND * BOLTZMANN * kelvin / power_w * (f_hz / offset) ** 2)


def closed_form_dbc(k_i, density, offset):
    """L of a ring from the noise on its control: K_I^2 S_vci / (2 f^2), K_I in Hz/V."""
    if not (math.isfinite(k_i) and k_i != 0 and math.isfinite(density) and density > 0
            and offset > 0):
        raise BenchError(f"closed form: K_I {k_i}, S_vci {density}, offset {offset}")
    return 10 * math.log10(k_i ** 2 * density / (2 * offset ** 2))


# Pumps, bias and VDD/2
def pump_deck(corner, lock, codes):
    """Both pumps with UP and DN on, vci and vcp held at the lock point and sensed."""
    lines = noise_lines(corner.preamble("pump noise, both switches on", core=False))
    lines += [
        "xbias vdd 0 vdd 0 ibias vhalf bias",
        "xcp vdd 0 ibias vdd vdd 0 0 " + " ".join(code_nodes("ip", codes["ip"], IP_BITS)
                                                 + code_nodes("ii", codes["ii"], II_BITS))
        + " vci vcp cp",
        "xw_vhalf vhalf 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
        *sensed("vci", lock["vci"], "ci", ac=True),
        *sensed("vcp", corner.vdd / 2, "cp", ac=True),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "echo pump_net $&i(vsense_ci) $&i(vsense_cp)",
        *noise_run("v(sense_ci)", "vhold_ci", "pump_ci.txt"),
        *noise_run("v(sense_cp)", "vhold_cp", "pump_cp.txt"),
        ".endc",
    ]
    text = run_deck(corner, "pump_noise", lines, ["pump_ci.txt", "pump_cp.txt"])
    nets = [line.split() for line in text.splitlines() if line.startswith("pump_net ")]
    if len(nets) != 1 or len(nets[0]) != 3:
        raise BenchError("pump noise: the net currents were not printed")
    return {"integral": read_noise(corner.work / "pump_ci.txt"),
            "proportional": read_noise(corner.work / "pump_cp.txt"),
            "net": [float(value) for value in nets[0][1:]]}


def vhalf_deck(corner, lock):
    """Noise of the VDD/2 node with C2A in reset, as in lock."""
    lines = noise_lines(corner.preamble("VDD/2 node noise", core=False))
    lines += [
        "xbias vdd 0 vdd 0 ibias vhalf bias",
        "xsrlf vdd 0 vci vcp vhalf 0 0 vdd vdd 0 srlf",
        "xw_vhalf vhalf 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
        f"vvci vci 0 dc {lock['vci']:.6f} ac 1",
        f"vvcp vcp 0 {corner.vdd / 2:.6f}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        *noise_run("v(vhalf)", "vvci", "vhalf_noise.txt"),
        ".endc",
    ]
    run_deck(corner, "vhalf_noise", lines, ["vhalf_noise.txt"])
    return read_noise(corner.work / "vhalf_noise.txt")


def gate_deck(corner):
    """Input-referred noise of a kit inv_1 held at its own switching point."""
    lines = noise_lines(corner.preamble("gate noise at the switching point", core=False))
    lines += [
        "xself trip 0 0 vdd vdd trip sky130_fd_sc_hd__inv_1",
        "xgate in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1",
        f"vin in 0 dc {corner.vdd / 2:.4f} ac 1",
        *sensed("out", corner.vdd / 2, "out"),
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "let trip = v(trip)",
        "echo gate_trip $&trip",
        "alter vin dc = $&trip",
        "alter vhold_out dc = $&trip",
        *noise_run("v(sense_out)", "vin", "gate_noise.txt"),
        ".endc",
    ]
    text = run_deck(corner, "gate_noise", lines, ["gate_noise.txt"])
    trips = [line.split() for line in text.splitlines() if line.startswith("gate_trip ")]
    if len(trips) != 1 or len(trips[0]) != 2:
        raise BenchError("gate noise: the switching point was not printed")
    trip = float(trips[0][1])
    if not 0.3 * corner.vdd < trip < 0.7 * corner.vdd:
        raise BenchError(f"gate noise: switching point {trip:.3f} V")
    return read_noise(corner.work / "gate_noise.txt"), trip


def input_referred(noise):
    """White and flicker input-referred density of a .noise run, from its device parts."""
    gain = noise["output"] / noise["input"]
    white = sum(part["white"] for part in noise["devices"].values()) / gain
    flicker = sum(part["flicker"] for part in noise["devices"].values()) / gain
    return white, flicker


def pump_timing(frequencies, noise, current, on_time):
    """Input timing density from one pump's held output noise, on for on_time a cycle.

    The pump's charge error a cycle is its noise current over the on-time, over the pump
    current. Flicker is slow against the on-time, so it scales with the on-time squared;
    white noise is taken flat up to 1 / (2 on_time), which overstates it where the pump's
    own noise rolls off sooner.
    """
    spice = noise["frequency"]
    flicker = on_grid(frequencies, spice, np.maximum(noise["flicker"], 1e-60))
    white = white_level(spice, noise["white"])
    return (on_time / current) ** 2 * flicker + white * on_time * T_REF / current ** 2


def white_level(spice, white):
    """Level of a white part, from its median over 1 to 100 MHz."""
    band = (spice >= 1e6) & (spice <= 1e8)
    if np.count_nonzero(band) < 3:
        raise BenchError("a .noise sweep has too few points between 1 and 100 MHz")
    return float(np.median(np.asarray(white)[band]))


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise BenchError("environment variable SIGNOFF_TEMP is not set") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is '{os.environ['SIGNOFF_TEMP']}'") from None


def ring_checks(corner, lock, oscillator, frequencies, free):
    """The ring's figures beside its noise transient, figure of merit and closed form.

    Returns the figures and the free-running ring's density, which takes the transient's
    level where the two differ at 1 MHz by more than AGREEMENT_DB.
    """
    f_hz = lock["f_hz"]

    def at(offset, density):
        return float(dbc(f_hz, np.exp(np.interp(math.log(offset), np.log(frequencies),
                                                np.log(density)))))

    # Set the budget's ring beside the transient's
    estimate = at(1e6, free)
    transient = oscillator["transient"]
    rate = transient["rate"]
    measured = walk_dbc(rate, transient["level"], 1e6)
    gap = measured - estimate
    say(f"noise transient of the extracted ring, {TRANSIENT_CYCLES} cycles with seeded noise "
        f"(seed {TRANSIENT_SEED}) against a quiet twin, {transient['points']} accepted time "
        f"points in 2 runs: its 1/f^2 level from {FIT_LOW / 1e6:.0f} to {FIT_HIGH / 1e6:.0f} MHz "
        f"({transient['bins']} bins) gives L(1 MHz) {measured:.1f} dBc/Hz (halves of the run "
        + " and ".join(f"{walk_dbc(rate, half, 1e6):.1f}" for half in transient["halves"])
        + f"), against the ISF estimate's {estimate:.1f} dBc/Hz ({gap:+.1f} dB)")
    used = estimate
    if abs(gap) > AGREEMENT_DB:
        used = measured
        free = free * 10 ** (gap / 10)
        say(f"the ISF estimate lies more than {AGREEMENT_DB:.0f} dB from the transient, which "
            f"holds each device's noise through the cycle, so the budget takes the "
            f"transient's L(1 MHz) and scales the ring's whole density by {gap:+.1f} dB")

    # Rate the ring against the bound of any single-ended ring of its power
    power = transient["power_w"]
    kelvin = temperature() + KELVIN
    fom = figure_of_merit(used, f_hz, power)
    bound = ring_bound_dbc(f_hz, power, kelvin)
    say(f"ring power {power * 1e3:.2f} mW at the lock point (the mean current of the ring's own "
        f"vdd pin, starving paths and stages, driving the tap, times VDD, in the quiet twin); "
        f"figure of merit {fom:.1f} dB; the {RING_BOUND} kT/P bound gives L(1 MHz) "
        f"{bound:.1f} dBc/Hz, {used - bound:+.1f} dB from the ring's")

    # Show the starving devices' flicker at low offsets through K_I
    starving = oscillator["starving"]
    spice = starving["frequency"]
    density = float(on_grid(np.array([1e5]), spice, starving["input"])[0])
    _, flicker_in = input_referred(starving)
    share = float(on_grid(np.array([1e5]), spice, np.maximum(flicker_in, 1e-60))[0]) / density
    closed = closed_form_dbc(lock["k_i"], density, 1e5)
    ring_100k = at(1e5, free)
    say(f"at 100 kHz: K_I^2 S_vci / (2 f^2) = {closed:.1f} dBc/Hz with K_I "
        f"{lock['k_i'] / 1e6:.0f} MHz/V and S_vci {math.sqrt(density) * 1e9:.2f} nV/rtHz "
        f"({share:.0%} of it flicker), against the budget's ring {ring_100k:.1f} dBc/Hz")
    if ring_100k < closed - 0.1:
        raise BenchError(f"the budget's ring at 100 kHz ({ring_100k:.1f} dBc/Hz) lies below "
                         f"the starving devices' own noise through K_I ({closed:.1f} dBc/Hz)")
    return {"ring_l1mhz_dbc": used, "ring_l1mhz_isf_dbc": estimate,
            "ring_l1mhz_transient_dbc": measured, "ring_power_mw": power * 1e3,
            "ring_fom_db": fom, "ring_bound_l1mhz_dbc": bound, "ring_l100khz_dbc": ring_100k,
            "ring_closed_form_100khz_dbc": closed}, free


def budget(corner, blocks, result):
    """Jitter figures of the locked loop at N = 16 and the model's lock point, at this corner."""
    say(NOTE)
    before = RUNS.points
    table, pumps, caps, timing = blocks["table"], blocks["pumps"], blocks["caps"], blocks["timing"]
    n = N_LOCK
    code = result["range"] * RANGE_HIGH + result["band"]
    f_hz, k_i, k_p = ring_gains(table, code, result["vci"], corner.vdd)
    lock = {"code": code, "vci": result["vci"], "f_hz": f_hz, "k_i": k_i, "k_p": k_p}
    say(f"lock point at N = {n}: code {code}, vci {result['vci']:.4f} V, {f_hz / 1e6:.1f} MHz, "
        f"K_I {k_i / 1e6:.0f} MHz/V, K_P {k_p / 1e6:.0f} MHz/V, ip {result['ip']}, ii {result['ii']}")

    # Build the loop transfer from the model's own constants
    hold = hold_fraction(timing)
    i_p = result["ip"] * pumps["i_p_per_code"]
    i_i = result["ii"] * pumps["i_i_per_code"]
    beta_p, beta_i = betas(n, i_p, i_i, k_p, k_i, caps, hold)
    landing = (timing["pfd_delay_ns"] + timing["cp_delay_ns"]) / (T_REF * 1e9)
    carry = caps["vcp_parasitic"] / (caps["c2"] + caps["vcp_parasitic"])
    frequencies = band_grid()
    wide = np.logspace(4, math.log10(0.5 / T_REF), 3000)
    bandwidth = bandwidth_hz(wide, transfers(wide, beta_p, beta_i, hold, landing, carry)["input"])
    say(f"loop: beta_P {beta_p:.3f}, beta_I {beta_i:.4f}, hold {hold:.3f}, landing {landing:.3f}, "
        f"carry {carry:.3f}; -3 dB at {bandwidth / 1e6:.2f} MHz against the model run's "
        f"{result['bw_mhz']:.2f} MHz")
    if abs(bandwidth / (result["bw_mhz"] * 1e6) - 1) > BW_TOLERANCE:
        raise BenchError(f"the noise loop's bandwidth {bandwidth / 1e6:.2f} MHz is more than "
                         f"{BW_TOLERANCE:.0%} from the model run's {result['bw_mhz']:.2f} MHz")
    paths = transfers(frequencies, beta_p, beta_i, hold, landing, carry)
    gain = {name: np.abs(value) ** 2 for name, value in paths.items()}

    # Check the ring runs' size before running them
    planned = planned_points(1 / f_hz)
    say(f"ring kicks: {planned} time points planned for the plain and the kicked run")
    if planned > POINT_BUDGET:
        raise BenchError(f"the ring kicks would take {planned} time points, more than "
                         f"{POINT_BUDGET}")

    # Run the decks, three at a time
    def other_blocks():
        return pump_deck(corner, lock, result), vhalf_deck(corner, lock), gate_deck(corner)

    with ThreadPoolExecutor(THREADS) as pool:
        others = pool.submit(other_blocks)
        oscillator = ring(corner, lock, pool)
        pump_noise, vhalf_noise, (gate_noise, trip) = others.result()

    # Shape the free-running ring by the loop
    def at_1mhz(density):
        return float(dbc(f_hz, np.interp(6.0, np.log10(frequencies), density)))

    free = oscillator["stages"] + oscillator["control"]
    l1mhz = at_1mhz(free)
    say(f"free-running ring at 1 MHz: {l1mhz:.1f} dBc/Hz (stages {at_1mhz(oscillator['stages']):.1f}, "
        f"starving paths through K_I {at_1mhz(oscillator['control']):.1f})")
    ring_figures, free = ring_checks(corner, lock, oscillator, frequencies, free)
    spectra = {"ring": free * gain["oscillator"]}

    # Refer both pumps to input timing, and the bias current's share of their noise apart
    on_time = (timing["pfd_reset_ns"] + abs(timing["pfd_width_offset_ns"])) * 1e-9
    pump_part, bias_part = {}, {}
    for path, current in (("integral", i_i), ("proportional", i_p)):
        bias, rest = split(pump_noise[path], "xbias")
        for store, part in ((pump_part, rest), (bias_part, bias)):
            group = {"frequency": pump_noise[path]["frequency"], **part}
            store[path] = pump_timing(frequencies, group, current, on_time) * gain[path]
    spectra["pumps"] = pump_part["integral"] + pump_part["proportional"]
    say(f"pumps on {on_time * 1e9:.3f} ns a cycle (reset overlap and width offset), I_I "
        f"{i_i * 1e6:.1f} uA, I_P {i_p * 1e6:.1f} uA, net held currents "
        + ", ".join(f"{value * 1e9:.2f} nA" for value in pump_noise["net"])
        + f"; integral pump {rms_ps(frequencies, pump_part['integral']):.2f} ps, proportional "
        f"{rms_ps(frequencies, pump_part['proportional']):.2f} ps")

    # Sample VDD/2 as the idle C2 does, acting through K_P like a held charge C2 v
    vhalf = aliased(frequencies, vhalf_noise["frequency"], vhalf_noise["output"])
    bias_current = bias_part["integral"] + bias_part["proportional"]
    spectra["bias"] = bias_current + (caps["c2"] / i_p) ** 2 * vhalf * gain["reset"]
    say(f"bias current through the pumps {rms_ps(frequencies, bias_current):.2f} ps, VDD/2 as "
        f"sampled {math.sqrt(integrate(frequencies, vhalf)) * 1e6:.0f} uV rms in the band")

    # Add the C2 reset's and the vcp node's kT/C, a fresh sample every cycle
    kt = BOLTZMANN * (temperature() + KELVIN)
    reset_variance = kt * (caps["c2"] + caps["vcp_parasitic"]) / i_p ** 2
    spectra["reset"] = sampled_density(reset_variance) * gain["reset"]

    # Estimate the detector, its delay lines and the divider's last stages as edge noise
    white_in, flicker_in = input_referred(gate_noise)
    spice = gate_noise["frequency"]
    gate_white = white_level(spice, white_in)
    stage_pfd = 2 * timing["pfd_delay_ns"] * 1e-9 / (FLOP_STAGES + LINE_STAGES)
    stage_div = 2 * blocks["delays"]["divider"] * 1e-9 / DIVIDER_STAGES

    def edge_variance(stage_time):
        return gate_white * stage_time / (2 * corner.vdd ** 2)

    white_edges = ((2 * FLOP_STAGES + 2 * RESET_STAGES + 4 * LINE_STAGES) * edge_variance(stage_pfd)
                   + DIVIDER_STAGES * edge_variance(stage_div))
    flicker_edges = (2 * FLOP_STAGES * (stage_pfd / corner.vdd) ** 2
                     + DIVIDER_STAGES * (stage_div / corner.vdd) ** 2)
    detector_in = (sampled_density(white_edges)
                   + flicker_edges * on_grid(frequencies, spice, np.maximum(flicker_in, 1e-60)))
    spectra["detector"] = detector_in * gain["input"]
    say(f"gates: switching point {trip:.3f} V, white {math.sqrt(gate_white) * 1e9:.1f} nV/rtHz at "
        f"the input, stage times {stage_pfd * 1e12:.0f} ps (detector) and {stage_div * 1e12:.0f} ps "
        f"(divider), white edge noise {math.sqrt(white_edges) * 1e15:.0f} fs rms a cycle")

    # Assume the reference
    spectra["reference"] = reference_density(frequencies) * gain["input"]
    say(f"reference: a plain 50 MHz crystal oscillator, {REFERENCE_DBC_10KHZ:.0f} dBc/Hz at 10 kHz "
        f"falling to a {REFERENCE_FLOOR_DBC:.0f} dBc/Hz floor, assumed, not simulated")

    # Integrate each source over the band
    jitter = {name: rms_ps(frequencies, spectra[name]) for name in SOURCES}
    total = sum(spectra[name] for name in SOURCES)
    without = sum(spectra[name] for name in SOURCES if name != "reference")
    figures = {"jitter_rms_ps": rms_ps(frequencies, total),
               "jitter_no_ref_ps": rms_ps(frequencies, without),
               **{f"jitter_{name}_ps": jitter[name] for name in SOURCES},
               **ring_figures}
    points = RUNS.points - before
    transient_count = oscillator["transient"]["points"]
    say("jitter 10 kHz to 25 MHz at " + f"{f_hz / 1e6:.0f} MHz: "
        + ", ".join(f"{name} {value:.2f} ps" for name, value in jitter.items())
        + f"; total {figures['jitter_rms_ps']:.2f} ps, {figures['jitter_no_ref_ps']:.2f} ps "
        f"without the reference; {points} accepted time points, {transient_count} of them in "
        f"the noise transient")
    if points - transient_count > POINT_BUDGET or transient_count > TRANSIENT_POINT_LIMIT:
        raise BenchError(f"the noise budget took {points - transient_count} accepted time points "
                         f"and its transient {transient_count}, more than {POINT_BUDGET} and "
                         f"{TRANSIENT_POINT_LIMIT}")

    (corner.work / "noise.json").write_text(json.dumps({
        "note": NOTE,
        "frequency_hz": frequencies.tolist(),
        "output_mhz": f_hz / 1e6,
        "time_density_s2_per_hz": {name: spectra[name].tolist() for name in SOURCES},
        "free_ring_s2_per_hz": free.tolist(),
        "closed_form_s2_per_hz": oscillator["control"].tolist(),
        "transient": {"l1mhz_dbc": ring_figures["ring_l1mhz_transient_dbc"],
                      "cycles": TRANSIENT_CYCLES, "seed": TRANSIENT_SEED},
        "ring_parts_s2_per_hz": {"stages": oscillator["stages"].tolist(),
                                 "control": oscillator["control"].tolist()},
        "isf": {"phase": oscillator["phases"].tolist(), "s_per_c": oscillator["isf"].tolist()},
        "loop": {"beta_p": beta_p, "beta_i": beta_i, "hold": hold, "landing": landing,
                 "carry": carry, "bw_mhz": bandwidth / 1e6, "model_bw_mhz": result["bw_mhz"],
                 "input_gain": gain["input"].tolist(), "oscillator_gain": gain["oscillator"].tolist()},
        "reference": {"dbc_10khz": REFERENCE_DBC_10KHZ, "floor_dbc": REFERENCE_FLOOR_DBC},
        "figures": figures,
        "accepted_points": points,
    }, indent=1))
    return figures

