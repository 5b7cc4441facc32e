"""Detector, phases and pumps at the front of the loop"""

import numpy as np

from benchlib import measure
from benchlib.bench import BenchError
from benchlib.blocks import edges_of
from benchlib.design import II_BITS, IP_BITS, T_REF
from benchlib.spice import code_nodes, run_deck

# Standing-error deck
STANDING_CYCLES = 12
STANDING_SKIP = 2
PULSE = 0.5e-9
EDGE = 80e-12
REF_DELAY = 5e-9

# Timing, pulse limit and overlap decks
FRONT_LATE = 1.0e-9
FRONT_CYCLES = 5
PULSE_CYCLES = 6
FRONT_SKIP = 2
LIMIT_ERROR = 12e-9
LIMIT_CYCLES = 4


def front_deck(corner, name, codes, vci, fb_offset, detector=True):
    """Detector, pumps, filter, phases and bias, vci held at the lock point.

    With detector False the pumps take equal UP and DN pulses from matched
    kit buffers, and the detector's own width difference drops out.
    With fb_offset None the detector is held reset, which leaves leakage.
    """
    half = corner.vdd / 2
    ip_bits = code_nodes("ip", codes["ip"], IP_BITS)
    ii_bits = code_nodes("ii", codes["ii"], II_BITS)
    stop = REF_DELAY + (STANDING_CYCLES + 0.5) * T_REF
    period = T_REF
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
    start, stop = ref_edges[STANDING_SKIP] - 1e-9, ref_edges[-1] - 1e-9
    if stop - start < 4 * T_REF:
        raise measure.MeasureError("charge: fewer than four whole periods")
    grid = np.linspace(start, stop, 200001)
    # ngspice counts current into the source's positive node, which is the held node
    current = np.interp(grid, t, data[probe])
    return float(np.trapezoid(current, grid)) / ((stop - start) / T_REF)


# Detector, phases, pumps and filter
def without_ring(lines):
    """The standing-error deck without its ring.

    With vcp held by a source the ring is no load, but its displacement currents
    reach the vcp probe, and its switching costs time points.
    """
    kept = [line for line in lines if not line.startswith("xring ")]
    if len(kept) != len(lines) - 1:
        raise BenchError("front deck: the standing-error deck changed shape")
    return kept


def timing_deck(corner, name, codes, vci, late):
    """Detector, pumps, filter, phases and bias with fb late, vci and vcp held."""
    lines = without_ring(front_deck(corner, name, codes, vci, late))
    stop = REF_DELAY + (FRONT_CYCLES + 0.5) * T_REF
    held = ["evcp vcp_hold 0 vhalf 0 1", "vvcp vcp vcp_hold 0"]
    probes = ("v(ref) v(fb) v(up) v(dn) v(xpfd.up_fast) v(xpfd.dn_fast) v(xpfd.ref_late) "
              "v(sa) v(sb) v(ra) v(rb) i(vvcp)")
    edited = []
    for line in lines:
        if line.startswith(".ic"):
            edited += held
        if line.startswith("tran "):
            line = f"tran 5p {stop:.4e} 0 20p"
        if line.startswith("wrdata "):
            line = f"wrdata {name}.txt {probes}"
        edited.append(line)
    if edited.count(held[1]) != 1 or sum(line.startswith("tran ") for line in edited) != 1:
        raise BenchError("front deck: the standing-error deck changed shape")
    return edited


def edges_after(data, node, level, rising, start):
    edges = measure.crossings(data["time"], data[node], level, rising=rising)
    return edges[edges > start]


def paired_delay(starts, ends, limit):
    """Mean time from each start to the first end after it, within limit."""
    ends = np.asarray(ends, dtype=float)
    delays = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + limit)]
        if later.size:
            delays.append(later[0] - start)
    if len(delays) < 3:
        raise measure.MeasureError(f"only {len(delays)} paired edges")
    return float(np.mean(delays))


def front_timing(corner, codes, vci, i_p):
    """Detector delay, reset delay, width offset and wide delay; phase edges; pump delay."""
    name = "front"
    run_deck(corner, name, timing_deck(corner, name, codes, vci, FRONT_LATE), [f"{name}.txt"])
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    level = corner.vdd / 2
    ref = edges_of(data, "v(ref)", corner.vdd)
    if ref.size < FRONT_CYCLES:
        raise BenchError(f"front deck: only {ref.size} reference edges")
    start = ref[FRONT_SKIP] - 1e-9
    ref = ref[FRONT_SKIP:]

    def rise(node):
        return edges_after(data, node, level, True, start)

    def fall(node):
        return edges_after(data, node, level, False, start)

    def either(edges_a, edges_b):
        return np.sort(np.concatenate([edges_a, edges_b]))

    # The model's flops switch on the input edge, so their clock-to-output delay joins the
    # delay to the pumps and comes off the wide sampling delay
    fb = rise("v(fb)")
    error = float(np.mean(measure.phase_errors(ref, fb, T_REF / 2)))
    clock_to_q = paired_delay(ref, rise("v(xpfd.up_fast)"), 2e-9)
    timing = {
        "pfd_delay_ns": 0.5 * (paired_delay(ref, rise("v(up)"), 5e-9)
                               + paired_delay(fb, rise("v(dn)"), 5e-9)),
        "pfd_reset_ns": paired_delay(rise("v(xpfd.dn_fast)"), fall("v(xpfd.dn_fast)"), 5e-9),
        "pfd_width_offset_ns": (paired_delay(rise("v(up)"), fall("v(up)"), 10e-9)
                                - paired_delay(rise("v(dn)"), fall("v(dn)"), 10e-9) - error),
        "pfd_wide_ns": paired_delay(ref, rise("v(xpfd.ref_late)"), 5e-9) - clock_to_q,
        "phases_select_off_ns": paired_delay(ref, either(fall("v(sa)"), fall("v(sb)")), 5e-9),
        "phases_select_on_ns": paired_delay(ref, either(rise("v(sa)"), rise("v(sb)")), 5e-9),
        "phases_reset_off_ns": paired_delay(ref, either(fall("v(ra)"), fall("v(rb)")), 5e-9),
        "phases_reset_on_ns": paired_delay(ref, either(rise("v(ra)"), rise("v(rb)")), 5e-9),
    }

    # Pump delay: half the proportional current reached after UP rises
    t, current = data["time"], data["i(vvcp)"]
    delays = []
    for edge in rise("v(up)"):
        before = measure.value_at(t, current, edge - 0.2e-9)
        window = (t > edge) & (t < edge + 2e-9)
        moved = np.abs(current[window] - before) >= 0.5 * i_p
        if moved.any():
            delays.append(t[window][np.argmax(moved)] - edge)
    if len(delays) < 3:
        raise BenchError(f"front deck: the proportional pump answered {len(delays)} UP pulses")
    timing["cp_delay_ns"] = float(np.mean(delays))
    timing = {key: value * 1e9 for key, value in timing.items()}
    timing["late_ns"] = error * 1e9
    return timing


def limit_deck(corner, name):
    """Two detectors with lim high, one with fb late and one with fb early by LIMIT_ERROR.

    Each gets its own fb. The early one is enabled only after the first reference edge, so
    that its first edge is an fb edge and it settles into DN pulses.
    """
    period, edge = T_REF, 60e-12
    ref_times = [REF_DELAY + k * period for k in range(LIMIT_CYCLES + 1)]
    lines = corner.preamble("detector limit", core=False)
    lines += [
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {REF_DELAY:.4e} {edge:.1e} {edge:.1e} "
        f"{period / 2 - edge:.4e} {period:.4e})",
        "xrefbuf refsrc 0 0 vbench vbench ref sky130_fd_sc_hd__buf_4",
        f"vensrc ensrc 0 pwl(0 0 {ref_times[0] + 3e-9:.4e} 0 {ref_times[0] + 3e-9 + edge:.4e} {{vdd}})",
        "xenbuf ensrc 0 0 vbench vbench en_early sky130_fd_sc_hd__buf_2",
    ]
    for side, shift, compared in (("late", LIMIT_ERROR, ref_times[:-1]),
                                  ("early", -LIMIT_ERROR, ref_times[1:])):
        points = ["0 0"]
        for t in compared:
            start = t + shift
            points.append(f"{start:.4e} 0 {start + edge:.4e} {{vdd}} {start + 1e-9:.4e} {{vdd}} "
                          f"{start + 1e-9 + edge:.4e} 0")
        lines += [
            f"vfb{side} fbsrc_{side} 0 pwl(" + " ".join(points) + ")",
            f"xfb1{side} fbsrc_{side} 0 0 vbench vbench fb_b_{side} sky130_fd_sc_hd__inv_2",
            f"xfb2{side} fb_b_{side} 0 0 vbench vbench fb_{side} sky130_fd_sc_hd__inv_2",
            f"xpfd{side} vdd 0 ref fb_{side} {'vdd' if side == 'late' else 'en_early'} "
            f"up_{side} dn_{side} wide_{side} vdd pfd",
        ]
        for pin in ("up", "dn"):
            node = f"{pin}_{side}"
            lines.append(f"xw_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1")
            lines += [f"x{node}load{k} {node} 0 0 vbench vbench {node}_in{k} sky130_fd_sc_hd__inv_2"
                      for k in range(4)]
    stop = ref_times[-1] + period
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 5p {stop:.4e} 0 20p",
        f"wrdata {name}.txt v(up_late) v(dn_early)",
        ".endc",
    ]
    return lines


def pulse_limit(corner):
    """Length of a pump pulse that the detector ends while lim is high."""
    name = "limit"
    run_deck(corner, name, limit_deck(corner, name), [f"{name}.txt"])
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    return limited_width(data, corner.vdd / 2) * 1e9


def limited_width(data, level):
    """Mean width of the first long UP and the first long DN pulse, which the limit must have
    ended well short of LIMIT_ERROR.

    Only the first counts, because the limit's capacitor discharges through its own resistor
    and a long pulse in the next cycle starts from some charge left on it.
    """
    firsts, longest = [], 0.0
    for node in ("v(up_late)", "v(dn_early)"):
        rises = measure.crossings(data["time"], data[node], level, rising=True)
        falls = measure.crossings(data["time"], data[node], level, rising=False)
        widths = [falls[falls > t][0] - t for t in rises if (falls > t).any()]
        long_widths = [w for w in widths if w > 1e-9]
        if len(long_widths) < LIMIT_CYCLES - 1:
            raise BenchError(f"limit deck: only {len(long_widths)} long pulses on {node}")
        firsts.append(long_widths[0])
        longest = max(longest, *long_widths)
    if longest > 0.8 * LIMIT_ERROR:
        raise BenchError(f"limit deck: a pulse of {longest * 1e9:.2f} ns was not ended")
    return float(np.mean(firsts))


def overlap_charge(corner, codes, vci):
    """Net charge per compare cycle into C1 and vcp with equal UP and DN pulses."""
    name = "pulses"
    stop = REF_DELAY + (PULSE_CYCLES + 1.5) * T_REF
    lines = [f"tran 5p {stop:.4e} 0 20p" if line.startswith("tran ") else line
             for line in without_ring(front_deck(corner, name, codes, vci, 0.0,
                                                 detector=False))]
    run_deck(corner, name, lines, [f"{name}.txt"])
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    ref = edges_of(data, "v(ref)", corner.vdd)
    if ref.size < PULSE_CYCLES:
        raise BenchError(f"pulses deck: only {ref.size} reference edges")
    return {"ci": charge_per_cycle(data, ref, "i(vvci)"),
            "cp": charge_per_cycle(data, ref, "i(vvcp)"),
            "codes": (codes["ip"], codes["ii"])}
