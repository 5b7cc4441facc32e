#!/usr/bin/env python3
"""Standing phase error of the detector, pumps and filter"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import measure  # noqa: E402
from benchlib.bench import BenchError, speaker  # noqa: E402
from benchlib.blocks import edges_of, filter_caps, pump_currents, vcp_parasitic  # noqa: E402
from benchlib.design import N_LOCK, REF_HZ, T_REF  # noqa: E402
from benchlib.front import (STANDING_CYCLES, STANDING_SKIP, charge_per_cycle,  # noqa: E402
                            front_deck)
from benchlib.loop_math import choose_codes  # noqa: E402
from benchlib.ring import tune  # noqa: E402
from benchlib.spice import Corner, run_command, run_deck  # noqa: E402

OFFSETS = (0.0, 100e-12)

say = speaker("loop")


def pulse_widths(data, node, level, start):
    rise = measure.crossings(data["time"], data[node], level, rising=True)
    fall = measure.crossings(data["time"], data[node], level, rising=False)
    widths = []
    for edge in rise[rise > start]:
        later = fall[fall > edge]
        if later.size:
            widths.append(later[0] - edge)
    if len(widths) < 3:
        raise measure.MeasureError(f"widths: only {len(widths)} pulses on {node}")
    return float(np.mean(widths))


def analyse(corner, name, widths=True):
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    ref = edges_of(data, "v(ref)", corner.vdd)
    if ref.size < STANDING_CYCLES - 1:
        raise measure.MeasureError(f"{name}: only {ref.size} reference edges")
    result = {"charge": charge_per_cycle(data, ref)}
    if "i(vvcp)" in data:
        result["charge_p"] = charge_per_cycle(data, ref, "i(vvcp)")
    if not widths:
        return result
    fb = edges_of(data, "v(fb)", corner.vdd)
    result["error"] = float(np.mean(measure.phase_errors(ref[STANDING_SKIP:], fb, T_REF / 2)))
    start = ref[STANDING_SKIP] - 1e-9
    for pin in ("up", "dn"):
        result[pin] = pulse_widths(data, f"v({pin})", corner.vdd / 2, start)
    return result


def standing_error(first, second):
    """Error at the detector where the net charge into C1 is zero, and the slope.

    Each run gives its mean error (positive when fb is late) and its charge per
    period; a late fb widens UP, which takes charge from C1.
    """
    span = second["error"] - first["error"]
    if abs(span) < 1e-12:
        raise BenchError("standing error: the two runs have the same error")
    slope = (second["charge"] - first["charge"]) / span
    if slope >= 0:
        raise BenchError(f"charge rises with a late fb ({slope:.3e} A): wrong sign")
    return first["error"] - first["charge"] / slope, slope


def main():
    corner = Corner()
    target = N_LOCK * REF_HZ
    ring = tune(corner, target)
    caps = filter_caps(corner)
    caps["vcp_ring"], caps["vcp_parasitic"] = vcp_parasitic(corner, ring)
    pumps = pump_currents(corner, 40, 30)
    ip, ii = choose_codes(ring, pumps, caps, N_LOCK)
    codes = {"ip": ip, "ii": ii}
    i_i = ii * pumps["i_i_per_code"]
    say(f"vci {ring['vci']:.4f} V, ip {ip}, ii {ii}, I_I {i_i * 1e6:.2f} uA, "
        f"up/dn mismatch {pumps['up_dn_mismatch_pct']:.2f} %")

    # Run the decks side by side, one thread each
    decks = {f"offset{k}": dict(fb_offset=offset) for k, offset in enumerate(OFFSETS)}
    decks["pulses"] = dict(fb_offset=0.0, detector=False)
    decks["leakage"] = dict(fb_offset=None)
    with ThreadPoolExecutor(len(decks)) as pool:
        jobs = {name: pool.submit(run_deck, corner, name,
                                  front_deck(corner, name, codes, ring["vci"], **options),
                                  [f"{name}.txt"])
                for name, options in decks.items()}
        for job in jobs.values():
            job.result()
    results = {name: analyse(corner, name, widths=name != "leakage") for name in decks}

    first = results["offset0"]
    standing, slope = standing_error(first, results["offset1"])
    detector = (first["up"] - first["dn"]) - first["error"]
    pumps_ps = results["pulses"]["charge"] / i_i
    leakage_ps = results["leakage"]["charge"] / i_i
    print(f"i_i_ua = {i_i * 1e6:.3f}")
    print(f"slope_ua = {-slope * 1e6:.3f}")
    print(f"standing_error_ps = {standing * 1e12:.1f}")
    print(f"detector_width_ps = {detector * 1e12:.1f}")
    print(f"pump_charge_fc = {results['pulses']['charge'] * 1e15:.3f}")
    print(f"pump_error_ps = {pumps_ps * 1e12:.1f}")
    i_p = ip * pumps["i_p_per_code"]
    print(f"proportional_charge_fc = {results['pulses']['charge_p'] * 1e15:.3f}")
    print(f"proportional_error_ps = {results['pulses']['charge_p'] / i_p * 1e12:.1f}")
    print(f"leakage_fc = {results['leakage']['charge'] * 1e15:.3f}")
    print(f"leakage_error_ps = {leakage_ps * 1e12:.1f}")
    print(f"up_dn_mismatch_pct = {pumps['up_dn_mismatch_pct']:.2f}")


if __name__ == "__main__":
    run_command(main, "offset")
