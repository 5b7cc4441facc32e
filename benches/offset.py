#!/usr/bin/env python3
"""Standing phase error of the detector, pumps and filter"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402

CYCLES = 12
SKIP = 2
OFFSETS = (0.0, 100e-12)
PULSE = 0.5e-9
EDGE = 80e-12
REF_DELAY = 5e-9


def front_deck(corner, name, codes, vci, fb_offset, detector=True):
    """Detector, pumps, filter, phases and bias, vci held at the lock point.

    With detector False the pumps take equal UP and DN pulses from matched
    kit buffers, and the detector's own width difference drops out.
    With fb_offset None the detector is held reset, which leaves leakage.
    """
    half = corner.vdd / 2
    ip_bits = loop.code_nodes("ip", codes["ip"], loop.IP_BITS)
    ii_bits = loop.code_nodes("ii", codes["ii"], loop.II_BITS)
    stop = REF_DELAY + (CYCLES + 0.5) * loop.T_REF
    period = loop.T_REF
    lines = corner.preamble(f"standing error {name}", core=False)

    # Reference and fb through kit gates, as in the settling run
    lines += [
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {REF_DELAY:.4e} {EDGE:.1e} {EDGE:.1e} "
        f"{period / 2 - EDGE:.4e} {period:.4e})",
        "xrefbuf refsrc 0 0 vbench vbench ref sky130_fd_sc_hd__buf_4",
        f"vfbsrc fbsrc 0 pulse(0 {{vdd}} {REF_DELAY + (fb_offset or 0):.4e} 60p 60p "
        f"{period / 2 - 60e-12:.4e} {period:.4e})",
        "xfb1 fbsrc 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_2",
        "xfb2 fb_b 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2",
        "xfbload fb 0 0 vbench vbench fb_in sky130_fd_sc_hd__inv_2",
        "xw_ref ref 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1",
        "xw_fb fb 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
    ]

    # Blocks under test
    enable = "vdd" if fb_offset is not None else "0"
    lines += [
        "xbias vdd 0 vdd 0 ibias vhalf bias",
        "xphases vdd 0 ref vdd 0 sa sb ra rb 0 phases",
        "xcp vdd 0 ibias up dn 0 0 " + " ".join(ip_bits + ii_bits) + " vci vcp cp",
        "xsrlf vdd 0 vci vcp vhalf 0 sa sb ra rb srlf",
        "xring vdd 0 vdd vcp 0 0 0 0 tap ring",
        "xw_up up 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1",
        "xw_dn dn 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1",
        "xw_vcp vcp 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
        f"vvci vci 0 {vci:.5f}",
    ]
    if detector:
        lines.append(f"xpfd vdd 0 ref fb {enable} up dn wide 0 pfd")
    else:
        # Equal pulses, each from a buf_2 as at the detector's outputs
        # Hold vcp at vhalf itself, so the C2 swaps move no charge through the probe
        lines += ["evcp vcp_hold 0 vhalf 0 1", "vvcp vcp vcp_hold 0"]
        start = REF_DELAY + 2.5e-9
        for pin in ("up", "dn"):
            lines += [
                f"v{pin}src {pin}src 0 pulse(0 {{vdd}} {start:.4e} {EDGE:.1e} {EDGE:.1e} "
                f"{PULSE - EDGE:.4e} {period:.4e})",
                f"x{pin}buf {pin}src 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2",
            ]
    lines += [
        f".ic v(vcp)={half:.4f} v(xsrlf.c2a)={half:.4f} v(xsrlf.c2b)={half:.4f}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 5p {stop:.4e} 0 20p",
        f"wrdata {name}.txt v(ref) v(fb) v(up) v(dn) i(vvci)" + ("" if detector else " i(vvcp)"),
        ".endc",
    ]
    return lines


def charge_per_cycle(data, ref_edges, probe="i(vvci)"):
    """Mean charge the pumps put into a held node over whole reference periods."""
    t = data["time"]
    start, stop = ref_edges[SKIP] - 1e-9, ref_edges[-1] - 1e-9
    if stop - start < 4 * loop.T_REF:
        raise measure.MeasureError("charge: fewer than four whole periods")
    grid = np.linspace(start, stop, 200001)
    # ngspice counts current into the source's positive node, which is the held node
    current = np.interp(grid, t, data[probe])
    return float(np.trapezoid(current, grid)) / ((stop - start) / loop.T_REF)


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
    ref = loop.edges_of(data, "v(ref)", corner.vdd)
    if ref.size < CYCLES - 1:
        raise measure.MeasureError(f"{name}: only {ref.size} reference edges")
    result = {"charge": charge_per_cycle(data, ref)}
    if "i(vvcp)" in data:
        result["charge_p"] = charge_per_cycle(data, ref, "i(vvcp)")
    if not widths:
        return result
    fb = loop.edges_of(data, "v(fb)", corner.vdd)
    result["error"] = float(np.mean(measure.phase_errors(ref[SKIP:], fb, loop.T_REF / 2)))
    start = ref[SKIP] - 1e-9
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
        raise loop.BenchError("standing error: the two runs have the same error")
    slope = (second["charge"] - first["charge"]) / span
    if slope >= 0:
        raise loop.BenchError(f"charge rises with a late fb ({slope:.3e} A): wrong sign")
    return first["error"] - first["charge"] / slope, slope


def main():
    corner = loop.Corner()
    target = loop.N_LOCK * loop.REF_HZ
    ring = loop.tune(corner, target)
    caps = loop.filter_caps(corner)
    caps["vcp_ring"], caps["vcp_parasitic"] = loop.vcp_parasitic(corner, ring)
    pumps = loop.pump_currents(corner, 40, 30)
    ip, ii = loop.choose_codes(ring, pumps, caps, loop.N_LOCK)
    codes = {"ip": ip, "ii": ii}
    i_i = ii * pumps["i_i_per_code"]
    loop.say(f"vci {ring['vci']:.4f} V, ip {ip}, ii {ii}, I_I {i_i * 1e6:.2f} uA, "
             f"up/dn mismatch {pumps['up_dn_mismatch_pct']:.2f} %")

    # Run the decks side by side, one thread each
    decks = {f"offset{k}": dict(fb_offset=offset) for k, offset in enumerate(OFFSETS)}
    decks["pulses"] = dict(fb_offset=0.0, detector=False)
    decks["leakage"] = dict(fb_offset=None)
    with ThreadPoolExecutor(len(decks)) as pool:
        jobs = {name: pool.submit(loop.run_deck, corner, name,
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
    loop.run_command(main, "offset")
