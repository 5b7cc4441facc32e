#!/usr/bin/env python3
"""Proportional charge against fb lead"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import measure  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402
from benchlib.blocks import filter_caps, pump_currents, vcp_parasitic  # noqa: E402
from benchlib.design import II_BITS, IP_BITS, T_REF  # noqa: E402
from benchlib.spice import Corner, code_nodes, run_command, run_deck  # noqa: E402

LEADS_NS = (0.5, 1.0, 2.0, 4.0)
IP_CODE = 40
CYCLES = 6


def lead_deck(corner, name, lead):
    """pfd, cp, srlf, phases and bias with fb leading ref by lead seconds."""
    edge = 80e-12
    period = T_REF
    ref_delay = 5e-9
    ip_bits = code_nodes("ip", IP_CODE, IP_BITS)
    ii_bits = code_nodes("ii", 0, II_BITS)
    lines = corner.preamble(f"fb lead {lead * 1e9:.1f} ns", core=False)
    lines += [
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay:.4e} {edge:.1e} {edge:.1e} "
        f"{period / 2 - edge:.4e} {period:.4e})",
        f"vfbsrc fbsrc 0 pulse(0 {{vdd}} {ref_delay - lead:.4e} {edge:.1e} {edge:.1e} "
        f"{period / 2 - edge:.4e} {period:.4e})",
        "xrefbuf refsrc 0 0 vbench vbench ref sky130_fd_sc_hd__buf_4",
        "xfbbuf fbsrc 0 0 vbench vbench fb sky130_fd_sc_hd__buf_4",
        "xbias vdd 0 vdd 0 ibias vhalf bias",
        "xphases vdd 0 ref vdd 0 sa sb ra rb 0 phases",
        "xpfd vdd 0 ref fb vdd up dn wide 0 pfd",
        "xcp vdd 0 ibias up dn 0 0 " + " ".join(ip_bits + ii_bits) + " vci vcp cp",
        "xsrlf vdd 0 vci vcp vhalf 0 sa sb ra rb srlf",
        # The ring, stopped by its integral gate at vdd, loads vcp with its proportional gates
        "xring vdd 0 vdd vcp 0 0 0 0 tap ring",
        f".ic v(vci)={corner.vdd / 2:.4f} v(vcp)={corner.vdd / 2:.4f} "
        f"v(xsrlf.c2a)={corner.vdd / 2:.4f} v(xsrlf.c2b)={corner.vdd / 2:.4f}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 20p {ref_delay + CYCLES * period:.4e} 0 20p",
        f"wrdata {name}.txt v(ref) v(xsrlf.c2a) v(xsrlf.c2b) v(vhalf) v(sa) v(sb)",
        ".endc",
    ]
    return lines


def held_step(corner, data, ref_edges, cycle):
    """Voltage moved on the held C2, against VDD/2, just before the next reference edge."""
    t = data["time"]
    probe = ref_edges[cycle + 1] - 0.3e-9
    held = "v(xsrlf.c2a)" if measure.value_at(t, data["v(sa)"], probe) > corner.vdd / 2 \
        else "v(xsrlf.c2b)"
    window = (probe - 0.1e-9, probe)
    return measure.mean_over(t, data[held], *window) - measure.mean_over(t, data["v(vhalf)"], *window)


def main():
    corner = Corner()
    caps = filter_caps(corner)
    pumps = pump_currents(corner, IP_CODE, 1)
    i_p = pumps["i_p_per_code"] * IP_CODE
    ring = {"band": 0, "vci": corner.vdd}
    _, parasitic = vcp_parasitic(corner, ring)
    print(f"c2_pf = {caps['c2'] * 1e12:.4f}")
    print(f"vcp_parasitic_pf = {parasitic * 1e12:.4f}")
    print(f"ip_ua = {i_p * 1e6:.3f}")
    for lead in LEADS_NS:
        name = f"lead{lead:.1f}".replace(".", "p")
        run_deck(corner, name, lead_deck(corner, name, lead * 1e-9), [f"{name}.txt"])
        data = measure.read_wrdata(corner.work / f"{name}.txt")
        ref = measure.crossings(data["time"], data["v(ref)"], corner.vdd / 2)
        if ref.size < CYCLES - 1:
            raise BenchError(f"{name}: only {ref.size} reference edges")
        step = held_step(corner, data, ref, CYCLES - 3)
        # A constant lead every cycle settles the carried charge, so the held step is Q / C2
        ratio = step * caps["c2"] / (i_p * lead * 1e-9)
        print(f"charge_ratio_{name} = {ratio:.4f}")


if __name__ == "__main__":
    run_command(main, "dr5")
