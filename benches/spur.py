#!/usr/bin/env python3
"""Reference spurs in lock"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import benchlib.ring  # noqa: E402
from benchlib import blocks, measure  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402
from benchlib.blocks import edges_of, filter_caps, pump_currents, vcp_parasitic  # noqa: E402
from benchlib.design import HOLD, N_LOCK, REF_HZ, T_REF  # noqa: E402
from benchlib.loop_math import choose_codes  # noqa: E402
from benchlib.ring import tune  # noqa: E402
from benchlib.spice import Corner, run_command, run_deck  # noqa: E402

# Closed-loop run, counted in reference cycles after the first compare. A window that has not
# settled is run once more after the longer settling time.
SETTLE_CYCLES = (6, 14)
WINDOW_CYCLES = 8
SAMPLES_PER_CYCLE = 4000
RELTOL = 1e-4

# The window's halves must give the same tones within this, above the floor, and
# the phase error's cycle-pair means must stay within SETTLED_ERROR
SETTLED_DB = 1.0
FLOOR_DBC = -60.0
SETTLED_ERROR = 10e-12
LOCK_ERROR = 1e-9

# Open-loop run, from the compare at OPEN_FIRST reference periods
FREE_NS = 25
PLACE_REF_DELAY = 1e-9
OPEN_FIRST = 1
OPEN_CYCLES = 8
OPEN_SKIP = 2

PROBES = ["v(ref)", "v(fb)", "v(xcore.vci)", "v(xcore.vcp)", "v(xcore.xsrlf.c2a)",
          "v(xcore.xsrlf.c2b)", "v(xcore.vhalf)"]


def say(message):
    print(f"spur: {message}", file=sys.stderr, flush=True)


def core_deck(corner, name, codes, ring, stop, ref_delay, enable_at, probes, presets):
    """Behavioural core deck with reltol at 1e-4.

    At the default reltol, Newton stops within about 1 mV on vcp, which walks the
    phase error by up to 10 ps a cycle at ss_cold and smears the fref/2 tone.
    """
    lines = blocks.core_deck(corner, name, codes, ring, stop, ref_delay, enable_at, probes,
                             behavioural=True, presets=presets)
    control = lines.index(".control")
    return lines[:control] + [f".option reltol={RELTOL:g}"] + lines[control:]


# Open loop on the lock run's own draw
def open_ring(ring):
    """Oscillator held at exactly N fref, so fb is periodic and sets the phase error alone."""
    return {**ring, "k_i": 0.0, "k_p": 0.0, "f_hz": N_LOCK * REF_HZ}


def held_dumps(corner, ring):
    """Neither C2 preset, and each pump's dump node at its output's level.

    Left to the operating point with vcp preset, a dump follower can start stuck near
    the supply (hold_p at 1.46 V at ss_cold, seed 2) and take some 300 ns to recover,
    while its dump charge walks the standing error.
    """
    return {"c2a": None, "c2b": None, "hold_p": corner.vdd / 2, "hold_i": ring["vci"]}


def free_run(corner, codes, ring):
    """fb phase, reference buffer delay and the VDD/2 node, with the detector off.

    Neither C2 is preset, because the idle one's reset switch would pull the
    VDD/2 node toward the preset level at the operating point.
    """
    name = "free"
    lines = core_deck(corner, name, codes, open_ring(ring), FREE_NS * 1e-9, PLACE_REF_DELAY, 1.0,
                      ["v(ref)", "v(fb)", "v(xcore.vhalf)"], presets=held_dumps(corner, ring))
    run_deck(corner, name, lines, [f"{name}.txt"])
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    fb = edges_of(data, "v(fb)", corner.vdd, skip_before=T_REF / 2)
    ref = edges_of(data, "v(ref)", corner.vdd)
    if fb.size == 0 or ref.size == 0:
        raise BenchError(f"{name}: {fb.size} fb edges, {ref.size} reference edges")
    return {"fb_phase": float(fb[0] % T_REF), "buffer": float(ref[0] - PLACE_REF_DELAY),
            "vhalf": float(data["v(xcore.vhalf)"][0])}


def compares(data, vdd, first):
    ref = edges_of(data, "v(ref)", vdd, skip_before=first - 1e-9)
    fb = edges_of(data, "v(fb)", vdd, skip_before=first - T_REF / 2)
    return ref, measure.phase_errors(ref, fb, window=T_REF / 2)


def open_run(corner, codes, ring, free):
    """Net charge into C1 and mean vcp with fb aligned to the reference, in open loop."""
    name = "open"
    first = OPEN_FIRST * T_REF + free["fb_phase"]
    ref_delay = (first - free["buffer"]) % T_REF
    stop = first + (OPEN_CYCLES + 0.5) * T_REF
    lines = core_deck(corner, name, codes, open_ring(ring), stop, ref_delay, first - T_REF / 2,
                      ["v(ref)", "v(fb)", "v(xcore.vci)", "v(xcore.vcp)"],
                      presets=held_dumps(corner, ring))
    run_deck(corner, name, lines, [f"{name}.txt"])
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    ref, errors = compares(data, corner.vdd, first)
    if ref.size < OPEN_CYCLES:
        raise BenchError(f"{name}: only {ref.size} compares")

    # Read vci a nanosecond before each compare, clear of the pump pulses
    t = data["time"]
    used = ref[OPEN_SKIP:OPEN_CYCLES]
    held = np.array([measure.value_at(t, data["v(xcore.vci)"], edge - 1e-9) for edge in used])
    per_cycle = float(np.polyfit(np.arange(held.size), held, 1)[0])
    cycles = (used.size - 1) // 2 * 2
    return {
        "error": float(np.mean(errors[OPEN_SKIP:OPEN_CYCLES])),
        "vci_per_cycle": per_cycle,
        "vcp": measure.mean_over(t, data["v(xcore.vcp)"], used[0], used[0] + cycles * T_REF),
    }


def standing_error(error, charge, i_i):
    """Phase error, positive for fb late, at which the integral pump's charge nets to zero.

    charge is the net charge into C1 a cycle at error, and a late fb widens UP,
    which takes charge from C1 at the integral current.
    """
    if not (i_i > 0 and math.isfinite(charge) and math.isfinite(error)):
        raise BenchError(f"standing error from charge {charge} C, current {i_i} A")
    return error + charge / i_i


def steady_presets(corner, ring, caps, pumps, codes, free, opened):
    """Standing error, vci for N fref at the mean vcp that goes with it, and C2 at VDD/2."""
    i_i = codes["ii"] * pumps["i_i_per_code"]
    i_p = codes["ip"] * pumps["i_p_per_code"]
    error = standing_error(opened["error"], caps["c1"] * opened["vci_per_cycle"], i_i)

    # A later fb lowers vcp by the proportional step, and the vcp node carries a share onward
    carry = caps["vcp_parasitic"] / caps["c2"]
    step = i_p / (caps["c2"] + caps["vcp_parasitic"]) * (HOLD + carry)
    mean_vcp = opened["vcp"] - (error - opened["error"]) * step

    target = N_LOCK * REF_HZ
    shift = ring["f_hz"] - target - ring["k_p"] * (mean_vcp - corner.vdd / 2)
    vci = ring["vci"] + shift / ring["k_i"]
    presets = {"vci": vci, "vcp": free["vhalf"], "c2a": free["vhalf"], "c2b": free["vhalf"],
               "hold_p": free["vhalf"], "hold_i": vci}
    return error, mean_vcp, presets


def place_reference(corner, codes, ring, presets, error, buffer):
    """Reference delay and enable time that put fb error late at the first compare.

    The detector stays off, and the reference runs so that the C2 swaps move vcp
    as they will before the loop is enabled.
    """
    name = "place"
    lines = core_deck(corner, name, codes, ring, (OPEN_FIRST + 0.5) * T_REF, PLACE_REF_DELAY,
                      1.0, ["v(fb)"], presets)
    run_deck(corner, name, lines, [f"{name}.txt"])
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    fb = edges_of(data, "v(fb)", corner.vdd, skip_before=(OPEN_FIRST - 0.5) * T_REF)
    if fb.size == 0:
        raise BenchError(f"{name}: no fb edge near the first compare")
    first = fb[0] - error
    return first, (first - buffer) % T_REF, first - T_REF / 2


# Spectrum of the frequency deviation
def deviation_hz(vci, vcp, k_i, k_p):
    """Oscillator frequency less a constant, with both gains positive in Hz/V as fitted."""
    return -k_i * np.asarray(vci, dtype=float) - k_p * np.asarray(vcp, dtype=float)


def detrended(t, values, start, cycles):
    """values over whole reference cycles on a uniform grid, less a line through pair means."""
    if cycles < 2 or cycles % 2:
        raise BenchError(f"the window must hold an even number of cycles, not {cycles}")
    t = np.asarray(t, dtype=float)
    stop = start + cycles * T_REF
    if t.size < 2 or start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise BenchError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run")
    step = T_REF / SAMPLES_PER_CYCLE
    grid = start + step * np.arange(cycles * SAMPLES_PER_CYCLE)
    samples = np.interp(grid, t, np.asarray(values, dtype=float))
    if not np.all(np.isfinite(samples)):
        raise BenchError("non-finite value in the window")

    # A waveform of period 2 T has the same mean over every pair of cycles
    pairs = cycles // 2
    means = samples.reshape(pairs, -1).mean(axis=1)
    centres = grid.reshape(pairs, -1).mean(axis=1)
    if pairs > 1:
        slope, offset = np.polyfit(centres - start, means, 1)
    else:
        slope, offset = 0.0, means[0]
    return grid, samples - (offset + slope * (grid - start))


def tone(grid, samples, frequency):
    """Peak amplitude of one tone that fits a whole number of times into the grid."""
    phasor = np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
    return 2 * float(abs(phasor))


def sideband_dbc(peak_hz, frequency):
    """Sideband of a small phase modulation, beta = peak deviation over tone frequency."""
    beta = peak_hz / frequency
    if not (math.isfinite(beta) and beta > 0):
        raise BenchError(f"tone at {frequency / 1e6:g} MHz has deviation {peak_hz} Hz")
    return 20 * math.log10(beta / 2)


def spurs(t, vci, vcp, k_i, k_p, start, cycles):
    """Sidebands at fref and fref/2 from the ripple on vci and vcp over whole cycles."""
    grid, deviation = detrended(t, deviation_hz(vci, vcp, k_i, k_p), start, cycles)
    found = {}
    for key, frequency in (("fref", REF_HZ), ("half", REF_HZ / 2)):
        peak = tone(grid, deviation, frequency)
        found[f"{key}_hz"] = peak
        found[f"{key}_dbc"] = sideband_dbc(peak, frequency)
    found["largest_dbc"] = largest(found["fref_dbc"], found["half_dbc"])
    return found


def largest(*levels):
    if not levels or not all(math.isfinite(level) for level in levels):
        raise BenchError(f"spur levels {levels} are not all finite")
    return max(levels)


def ripple(t, values, start, cycles):
    """Peak-to-peak about the trend over the window."""
    _, rest = detrended(t, values, start, cycles)
    return float(rest.max() - rest.min())


def settled_by(t, vci, vcp, k_i, k_p, start, cycles):
    """Change of each tone between the window's halves in dB, the largest first and then
    the largest of those that stand above the floor in either half."""
    if cycles % 4:
        raise BenchError(f"the window's halves must hold even cycles, not {cycles // 2}")
    first = spurs(t, vci, vcp, k_i, k_p, start, cycles // 2)
    second = spurs(t, vci, vcp, k_i, k_p, start + cycles // 2 * T_REF, cycles // 2)
    changes = {key: abs(first[key] - second[key]) for key in ("fref_dbc", "half_dbc")}
    judged = [change for key, change in changes.items() if max(first[key], second[key]) > FLOOR_DBC]
    return max(changes.values()), max(judged, default=0.0), first, second


def analyse(path, k_i, k_p, start, cycles):
    """Spurs and ripple from one wrdata file of the closed-loop run."""
    data = measure.read_wrdata(path)
    for vector in ("v(xcore.vci)", "v(xcore.vcp)"):
        if vector not in data:
            raise BenchError(f"{path}: no {vector}")
    t, vci, vcp = data["time"], data["v(xcore.vci)"], data["v(xcore.vcp)"]
    found = spurs(t, vci, vcp, k_i, k_p, start, cycles)
    found["change_db"], found["judged_db"], found["first"], found["second"] = settled_by(
        t, vci, vcp, k_i, k_p, start, cycles)
    found["vcp_ripple_v"] = ripple(t, vcp, start, cycles)
    found["vci_ripple_v"] = ripple(t, vci, start, cycles)

    # Split the tones by path, to tell which node carries them
    zero = np.zeros_like(t)
    for name, alone in (("vcp", spurs(t, zero, vcp, 0.0, k_p, start, cycles)),
                        ("vci", spurs(t, vci, zero, k_i, 0.0, start, cycles))):
        found[f"{name}_fref_dbc"] = alone["fref_dbc"]
        found[f"{name}_half_dbc"] = alone["half_dbc"]
    return data, found


def error_pairs(errors):
    """Mean phase error of each pair of cycles, which takes out the alternation at fref/2."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4 or errors.size % 2:
        raise BenchError(f"{errors.size} compares do not make two or more pairs")
    return errors.reshape(-1, 2).mean(axis=1)


# Closed loop at the standing error
def lock_run(corner, ring, codes, presets, error, buffer, settle, name="spur"):
    first, ref_delay, enable_at = place_reference(corner, codes, ring, presets, error, buffer)
    cycles = settle + WINDOW_CYCLES
    stop = first + cycles * T_REF + T_REF / 4
    say(f"closed loop from {first * 1e9:.1f} ns for {cycles} cycles, to {stop * 1e9:.0f} ns")
    lines = core_deck(corner, name, codes, ring, stop, ref_delay, enable_at, PROBES, presets)
    text = run_deck(corner, name, lines, [f"{name}.txt"])
    points = measure.accepted_points(text, transient=True)

    # Window of whole cycles at the end, opening at a compare
    start = first + settle * T_REF
    data, found = analyse(corner.work / f"{name}.txt", ring["k_i"], ring["k_p"], start,
                          WINDOW_CYCLES)
    _, errors = compares(data, corner.vdd, first)
    window = errors[settle:settle + WINDOW_CYCLES + 1]
    if window.size < WINDOW_CYCLES:
        raise BenchError(f"{name}: only {window.size} compares in the window")
    if np.max(np.abs(window)) > LOCK_ERROR:
        raise BenchError(f"{name}: the loop is not in lock, phase error up to "
                         f"{np.max(np.abs(window)) * 1e9:.2f} ns in the window")
    pairs = error_pairs(window[:WINDOW_CYCLES])
    found.update({
        "cycles": cycles, "settle": settle, "points": points, "errors": errors,
        "standing_error": float(np.mean(window)),
        "error_drift": float(pairs[-1] - pairs[0]),
        "error_span": float(pairs.max() - pairs.min()),
        "first_error": float(errors[0]),
        "vhalf": measure.mean_over(data["time"], data["v(xcore.vhalf)"], start,
                                   start + WINDOW_CYCLES * T_REF),
    })
    return found


def main():
    corner = Corner()
    target = N_LOCK * REF_HZ
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    say(f"corner {corner.name}, seed {seed}, target {target / 1e6:.0f} MHz")

    # Run the ring decks one at a time, because signoff runs the samples side by side
    benchlib.ring.TUNE_THREADS = 1

    # Lock point, filter and pumps as the lock bench finds them
    ring = tune(corner, target)
    caps = filter_caps(corner)
    caps["vcp_ring"], caps["vcp_parasitic"] = vcp_parasitic(corner, ring)
    pumps = pump_currents(corner, 40, 30)
    ip, ii = choose_codes(ring, pumps, caps, N_LOCK)
    codes = {"ip": ip, "ii": ii, "caps": caps}
    say(f"band {ring['band']}, vci {ring['vci']:.4f} V, K_I {ring['k_i'] / 1e6:.0f} MHz/V, "
        f"K_P {ring['k_p'] / 1e6:.0f} MHz/V, codes ip {ip}, ii {ii}")

    # Standing error and mean vcp from the open loop, on the same mismatch draw
    free = free_run(corner, codes, ring)
    opened = open_run(corner, codes, ring, free)
    error, mean_vcp, presets = steady_presets(corner, ring, caps, pumps, codes, free, opened)
    say(f"open loop at {opened['error'] * 1e12:.1f} ps: vci {opened['vci_per_cycle'] * 1e6:.2f} uV "
        f"a cycle, vcp {opened['vcp']:.5f} V; standing error {error * 1e12:.1f} ps, vcp "
        f"{mean_vcp:.5f} V, VDD/2 node {free['vhalf']:.5f} V, vci preset {presets['vci']:.5f} V")

    for attempt, settle in enumerate(SETTLE_CYCLES):
        found = lock_run(corner, ring, codes, presets, error, free["buffer"], settle,
                         "spur" if attempt == 0 else f"spur_settle{settle}")
        say(f"tones {found['fref_dbc']:.1f} dBc at fref, {found['half_dbc']:.1f} dBc at fref/2; "
            f"halves {found['first']['largest_dbc']:.1f} and {found['second']['largest_dbc']:.1f} dBc")
        if found["judged_db"] <= SETTLED_DB and found["error_span"] <= SETTLED_ERROR:
            break
        if attempt + 1 < len(SETTLE_CYCLES):
            say(f"the window after {settle} cycles has not settled (tones moved "
                f"{found['judged_db']:.2f} dB, error span {found['error_span'] * 1e12:.1f} ps), "
                f"so the closed loop runs again with {SETTLE_CYCLES[attempt + 1]} cycles to settle")
    if found["judged_db"] > SETTLED_DB:
        raise BenchError(
            f"the window has not settled: a tone moved {found['judged_db']:.2f} dB between its "
            f"halves (fref {found['first']['fref_dbc']:.1f} to {found['second']['fref_dbc']:.1f}, "
            f"fref/2 {found['first']['half_dbc']:.1f} to {found['second']['half_dbc']:.1f} dBc), "
            f"error drift {found['error_drift'] * 1e12:.1f} ps")
    if found["error_span"] > SETTLED_ERROR:
        pairs = ", ".join(f"{error * 1e12:.1f}" for error in error_pairs(
            found["errors"][found["settle"]:found["settle"] + WINDOW_CYCLES]))
        raise BenchError(
            f"the window has not settled: the phase error's cycle-pair means span "
            f"{found['error_span'] * 1e12:.1f} ps ({pairs} ps), more than "
            f"{SETTLED_ERROR * 1e12:.0f} ps")

    print(f"largest_dbc = {found['largest_dbc']:.2f}")
    print(f"spur_fref_dbc = {found['fref_dbc']:.2f}")
    print(f"spur_half_dbc = {found['half_dbc']:.2f}")
    for path in ("vcp", "vci"):
        print(f"{path}_fref_dbc = {found[f'{path}_fref_dbc']:.2f}")
        print(f"{path}_half_dbc = {found[f'{path}_half_dbc']:.2f}")
    print(f"deviation_fref_khz = {found['fref_hz'] / 1e3:.3f}")
    print(f"deviation_half_khz = {found['half_hz'] / 1e3:.3f}")
    print(f"tone_change_db = {found['judged_db']:.3f}")
    for key, name in (("fref_dbc", "fref"), ("half_dbc", "half")):
        print(f"{name}_change_db = {found['second'][key] - found['first'][key]:.3f}")
    print(f"standing_error_ps = {found['standing_error'] * 1e12:.2f}")
    print(f"preset_error_ps = {error * 1e12:.2f}")
    print(f"start_error_ps = {found['first_error'] * 1e12:.2f}")
    print(f"error_drift_ps = {found['error_drift'] * 1e12:.2f}")
    print(f"error_span_ps = {found['error_span'] * 1e12:.2f}")
    print(f"vcp_ripple_mv = {found['vcp_ripple_v'] * 1e3:.4f}")
    print(f"vci_ripple_mv = {found['vci_ripple_v'] * 1e3:.4f}")
    print(f"vhalf_offset_mv = {(found['vhalf'] - corner.vdd / 2) * 1e3:.3f}")
    print(f"open_error_ps = {opened['error'] * 1e12:.2f}")
    print(f"open_vci_uv_per_cycle = {opened['vci_per_cycle'] * 1e6:.3f}")
    print(f"band = {ring['band']}")
    print(f"ip_code = {ip}")
    print(f"ii_code = {ii}")
    print(f"ki_mhz_per_v = {ring['k_i'] / 1e6:.2f}")
    print(f"kp_mhz_per_v = {ring['k_p'] / 1e6:.2f}")
    print(f"loop_cycles = {found['cycles']}")
    print(f"loop_points = {found['points']}")


if __name__ == "__main__":
    run_command(main, "spur")
