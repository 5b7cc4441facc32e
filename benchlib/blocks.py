"""Pumps, filter and core decks"""

import math

import numpy as np

from benchlib import measure
from benchlib.bench import ROOT, BenchError
from benchlib.design import BAND_BITS, II_BITS, IP_BITS, N_LOCK, T_REF
from benchlib.rtl import rtl_parameter
from benchlib.spice import CORE, code_nodes, run_deck

RIPPLE_MHZ = 10.0
CAL_CODE = rtl_parameter("CAL_CODE")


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


# Pump current after the bias is enabled
RISE_ON = 100e-9
RISE_STEP = 100e-9
RISE_POINTS = 31
RISE_PULSE = 10e-9
RISE_SETTLED = 4e-6
RISE_SPAN = 0.02
PULSE_GUARD = 1e-9


def pulse_pwl(starts, width, edge=80e-12):
    """PWL points of a 0 to VDD pulse at each start time."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.5e} 0", f"{start + edge:.5e} {{vdd}}",
                   f"{start + width:.5e} {{vdd}}", f"{start + width + edge:.5e} 0"]
    return "pwl(" + " ".join(points) + ")"


def held_preamble(corner, title):
    """Preamble of a deck whose sources hold the pumps' outputs. Gear in place of trap, because
    trapezoidal steps ring in the current of a source that holds a capacitive node."""
    return [line.replace("method=trap", "method=gear") for line in corner.preamble(title, core=False)]


def pulse_currents(data, nodes, starts, width):
    """Current of each pulse into the held nodes, summed, over the later half of the pulse less
    a guard before its end. The switches' own charge at the edges stays out, because it
    depends on the pulses before and on the time step by a few percent."""
    for node in nodes:
        if node not in data:
            raise BenchError(f"pulse currents: no {node} in the run")
    return np.array([sum(measure.mean_over(data["time"], data[node], start + width / 2,
                                           start + width - PULSE_GUARD) for node in nodes)
                     for start in starts])


def settled_shares(currents, settled, side):
    """Each current as a share of its settled twin, which must flow the way the side pumps:
    ngspice counts current into a held node's source, so dn reads positive and up negative."""
    settled = np.asarray(settled)
    if not np.all(settled > 0 if side == "dn" else settled < 0):
        raise BenchError(f"{side} pulses: a settled current has the wrong sign")
    return np.asarray(currents) / settled


def rise_table(data):
    """Share of the settled pump current on a grid from the bias enable, each side from its own
    pulses against the same pulse of the train repeated RISE_SETTLED later, so that both see
    the same pulses before them; dn pulses start on the grid and up pulses half a step later."""
    nodes = ("i(vvcp)", "i(vvci)")
    table = {"step_ns": RISE_STEP * 1e9}
    grid = np.arange(RISE_POINTS) * RISE_STEP
    for side, offset in (("dn", 0.0), ("up", RISE_STEP / 2)):
        starts = RISE_ON + offset + grid
        shares = settled_shares(pulse_currents(data, nodes, starts, RISE_PULSE),
                                pulse_currents(data, nodes, starts + RISE_SETTLED, RISE_PULSE), side)
        if abs(shares[-1] - 1) > RISE_SPAN:
            raise BenchError(f"{side} pumps reach only {shares[-1]:.3f} of their settled current "
                             f"{grid[-1] * 1e6:.1f} us after the bias is enabled")
        table[side] = list(np.interp(grid, grid + offset + RISE_PULSE / 2, shares))
    return table


def settle_time_ns(table, side, span=RISE_SPAN):
    """Time from the bias enable after which a side stays within span of its settled current."""
    shares = np.asarray(table[side])
    outside = np.nonzero(np.abs(shares - 1) > span)[0]
    return 0.0 if outside.size == 0 else float(outside[-1] + 1) * table["step_ns"]


def held_pumps_run(corner, name, title, drives, pump_inputs, stop, vectors):
    """Run the bias and pumps from an enable at RISE_ON, with both controls held at VDD/2 and
    each drive given as node: (PWL source, kit buffer), and return the waveforms."""
    half = corner.vdd / 2
    lines = held_preamble(corner, title)
    drives = {"en_bias": (f"pwl(0 0 {RISE_ON:.4e} 0 {RISE_ON + 80e-12:.4e} {{vdd}})", "buf_2"),
              **drives}
    for node, (source, buffer) in drives.items():
        lines += [f"v{node}_src {node}_src 0 {source}",
                  f"x{node}_buf {node}_src 0 0 vbench vbench {node} sky130_fd_sc_hd__{buffer}"]
    lines += [
        "xbias vdd 0 en_bias 0 ibias vhalf bias",
        f"xcp vdd 0 ibias {pump_inputs} vci vcp cp",
        "xw_ibias ibias 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1",
        f"vvci vci 0 {half:.5f}",
        f"vvcp vcp 0 {half:.5f}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 1n {stop:.4e} 0 2n",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
    ]
    run_deck(corner, name, lines, [f"{name}.txt"])
    return measure.read_wrdata(corner.work / f"{name}.txt")


def pump_rise(corner):
    """The pumps' current after en_bias rises, from dn and up pulses on both pumps into held
    controls, as a share of the same pulses long after."""
    grid = [RISE_ON + shift + k * RISE_STEP for shift in (0.0, RISE_SETTLED)
            for k in range(RISE_POINTS)]
    codes = code_nodes("ip", CAL_CODE, IP_BITS) + code_nodes("ii", CAL_CODE, II_BITS)
    drives = {"dn": (pulse_pwl(grid, RISE_PULSE), "buf_2"),
              "up": (pulse_pwl([start + RISE_STEP / 2 for start in grid], RISE_PULSE), "buf_2")}
    data = held_pumps_run(corner, "rise", "pump current after the bias enable", drives,
                          "up dn 0 0 " + " ".join(codes), grid[-1] + RISE_STEP,
                          ["i(vvcp)", "i(vvci)"])
    return rise_table(data)


def gain_steps(corner, timing):
    """The calibration's two gain steps, cal_dn and cal_up at CAL_CODE, taken at the logic's
    times after en_bias rises, against the same steps taken with the pumps settled, as current
    into vcp held at VDD/2.

    timing gives each step's start after en_bias (dn_ns, up_ns) and the code's change ahead of
    the first (code_ns). pre is held low, because it only switches the precharge divider onto
    vhalf, which the pump reference does not use.
    """
    first = RISE_ON + timing["dn_ns"] * 1e-9
    second = RISE_ON + timing["up_ns"] * 1e-9
    code_on = first - timing["code_ns"] * 1e-9
    if not RISE_ON < code_on < first < second:
        raise BenchError(f"gain steps: code at {code_on:.3e} s, steps at {first:.3e} and "
                         f"{second:.3e} s after an enable at {RISE_ON:.3e} s are out of order")
    shift = RISE_SETTLED
    codes = code_nodes("ip", CAL_CODE, IP_BITS, high="code")
    drives = {"code": (pulse_pwl([code_on, code_on + shift], second - code_on + T_REF), "buf_4"),
              "cal_dn": (pulse_pwl([first, first + shift], T_REF), "buf_2"),
              "cal_up": (pulse_pwl([second, second + shift], T_REF), "buf_2")}
    data = held_pumps_run(corner, "steps", "gain steps after the bias enable", drives,
                          "0 0 cal_up cal_dn " + " ".join(codes + ["0"] * II_BITS),
                          second + shift + T_REF + 100e-9, ["i(vvcp)"])
    return step_shares(data, first, second, shift)


def step_shares(data, first, second, shift):
    """Each gain step's current as a share of the same step taken shift later, and the share of
    their sum, which the trim divides by."""
    dn = pulse_currents(data, ("i(vvcp)",), [first, first + shift], T_REF)
    up = pulse_currents(data, ("i(vvcp)",), [second, second + shift], T_REF)
    dn_share = float(settled_shares(dn[:1], dn[1:], "dn")[0])
    up_share = float(settled_shares(up[:1], up[1:], "up")[0])
    return {"dn": dn_share, "up": up_share,
            "delta": float((dn[0] - up[0]) / (dn[1] - up[1])),
            "error_pct": 100 * max(abs(dn_share - 1), abs(up_share - 1))}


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


# vcp and VDD/2 nodes
def vcp_node(corner, band, vci):
    """Capacitance on vcp with both C2 switches open, and with C2A held.

    The first stays on the node across a swap; the difference is the held C2
    as vcp sees it, switches included.
    """
    half = corner.vdd / 2
    found = {}
    for name, switches in (("open", "0 0 vdd vdd"), ("held", "vdd 0 0 vdd")):
        lines = corner.preamble(f"vcp node, C2 switches {name}", core=False)
        lines += [
            "xring vdd 0 vci vcp " + " ".join(code_nodes("band", band, BAND_BITS)) + " tap ring",
            "xbias vdd 0 vdd 0 ibias vhalf bias",
            "xcp vdd 0 ibias 0 0 0 0 " + " ".join(["0"] * (IP_BITS + II_BITS))
            + " vci vcp cp",
            f"xsrlf vdd 0 vci vcp vhalf 0 {switches} srlf",
            "xw_vcp vcp 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
            f"vvci vci 0 {vci:.5f}",
            f"vvcp vcp 0 dc {half:.5f} ac 1",
            ".control",
            "set num_threads=1",
            "ac lin 1 1meg 1meg",
            "let c = abs(imag(i(vvcp)))/(2*pi*1e6)",
            "echo vcp_node $&c",
            ".endc",
        ]
        text = run_deck(corner, f"vcp_{name}", lines, [])
        values = [line.split() for line in text.splitlines() if line.startswith("vcp_node ")]
        if len(values) != 1 or len(values[0]) != 2:
            raise BenchError(f"vcp node ({name}) was not printed")
        found[name] = float(values[0][1])
    if not 0 < found["open"] < found["held"]:
        raise BenchError(f"vcp node: {found['open']:.3e} F open, {found['held']:.3e} F held")
    return found["held"] - found["open"], found["open"]


def vhalf_transfer(corner):
    """Transfer of the supply onto the VDD/2 node, and of the reset level against VDD, at DC
    and at the ripple frequency, with one C2 in reset as in lock."""
    half = corner.vdd / 2
    lines = corner.preamble("VDD/2 node against the supply", core=False)
    lines = [line.replace("vsupply vdd 0 {vdd}", "vsupply vdd 0 dc {vdd} ac 1") for line in lines]
    lines += [
        "xbias vdd 0 vdd 0 ibias vhalf bias",
        "xsrlf vdd 0 vci vcp vhalf 0 0 vdd vdd 0 srlf",
        "xw_vhalf vhalf 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
        f"vvci vci 0 {half:.5f}",
        f"vvcp vcp 0 {half:.5f}",
        ".control",
        "set num_threads=1",
    ]
    for name, hertz in (("dc", 1.0), ("ripple", RIPPLE_MHZ * 1e6)):
        lines += [
            f"ac lin 1 {hertz:.6e} {hertz:.6e}",
            f"let follow_{name} = abs(v(vhalf))",
            f"let drop_{name} = abs(1 - v(vhalf))",
            f"echo vhalf_{name} $&follow_{name} $&drop_{name}",
        ]
    lines.append(".endc")
    text = run_deck(corner, "vhalf", lines, [])
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("vhalf_dc", "vhalf_ripple"):
            found[words[0]] = (float(words[1]), float(words[2]))
    if set(found) != {"vhalf_dc", "vhalf_ripple"}:
        raise BenchError("vhalf deck: the transfer was not printed at both frequencies")
    return vhalf_follow(found["vhalf_dc"], found["vhalf_ripple"], RIPPLE_MHZ * 1e6)


def held_transfer(corner, band, vci, codes):
    """Transfer of the supply onto the held vcp node and onto vci, at DC and at the ripple
    frequency, with C2A held, C2B in reset, the pumps idle and the ring at its lock point."""
    half = corner.vdd / 2
    pump_bits = code_nodes("ip", codes["ip"], IP_BITS) + code_nodes("ii", codes["ii"], II_BITS)
    lines = corner.preamble("held vcp node against the supply", core=False)
    lines = [line.replace("vsupply vdd 0 {vdd}", "vsupply vdd 0 dc {vdd} ac 1") for line in lines]
    lines += [
        "xbias vdd 0 vdd 0 ibias vhalf bias",
        "xcp vdd 0 ibias 0 0 0 0 " + " ".join(pump_bits) + " vci vcp cp",
        "xsrlf vdd 0 vci vcp vhalf 0 vdd 0 0 vdd srlf",
        "xring vdd 0 vci vcp " + " ".join(code_nodes("band", band, BAND_BITS)) + " tap ring",
        "xw_tap tap 0 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1",
        "xw_vci vci 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
        "xw_vcp vcp 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
        "xw_vhalf vhalf 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",

        # Both controls float in lock, so only their operating point is set, through
        # inductors that are open circuits at every analysed frequency
        "lvcp vcp vcp_set 1e15",
        f"vvcp_set vcp_set 0 {half:.5f}",
        "lvci vci vci_set 1e15",
        f"vvci_set vci_set 0 {vci:.5f}",
        ".control",
        "set num_threads=1",
    ]
    for name, hertz in (("dc", 1.0), ("ripple", RIPPLE_MHZ * 1e6)):
        lines += [
            f"ac lin 1 {hertz:.6e} {hertz:.6e}",
            "let vcp_re = real(v(vcp))",
            "let vcp_im = imag(v(vcp))",
            "let vci_re = real(v(vci))",
            "let vci_im = imag(v(vci))",
            f"echo held_{name} $&vcp_re $&vcp_im $&vci_re $&vci_im",
        ]
    lines.append(".endc")
    return held_reading(run_deck(corner, "held", lines, []))


def held_reading(text):
    """Magnitude of each node's transfer from VDD and of its drop against VDD, at DC and at the
    ripple frequency, from the held deck's log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("held_dc", "held_ripple"):
            if words[0] in found or len(words) != 5:
                raise BenchError(f"held deck: garbled line '{line.strip()}'")
            try:
                vcp_re, vcp_im, vci_re, vci_im = (float(word) for word in words[1:])
            except ValueError:
                raise BenchError(f"held deck: garbled line '{line.strip()}'") from None
            found[words[0]] = (complex(vcp_re, vcp_im), complex(vci_re, vci_im))
    if set(found) != {"held_dc", "held_ripple"}:
        raise BenchError("held deck: the transfer was not printed at both frequencies")
    result = {}
    for name, key in (("dc", "held_dc"), ("ripple", "held_ripple")):
        vcp, vci = found[key]
        result.update({f"vcp_follow_{name}": abs(vcp), f"vcp_drop_{name}": abs(1 - vcp),
                       f"vci_follow_{name}": abs(vci), f"vci_drop_{name}": abs(1 - vci)})
    if not all(math.isfinite(value) for value in result.values()):
        raise BenchError("held deck: a transfer is not finite")
    for node in ("vcp", "vci"):
        if not all(0 <= result[f"{node}_{kind}_ripple"] < 1 for kind in ("follow", "drop")):
            raise BenchError(f"held deck: {node} follows VDD by {result[f'{node}_follow_ripple']:.4f} "
                             f"and drops {result[f'{node}_drop_ripple']:.4f} against it at "
                             f"{RIPPLE_MHZ:.0f} MHz, outside 0 to 1")
    return result


def ground_capacitance(held, caps):
    """Capacitance to ground of vcp and vci, which sets the share of a supply change that each
    takes against VDD while it floats, from the ripple point of the held deck.

    The held node's share applies to C2 and the vcp node together, and the vcp node alone
    must hold its part to ground.
    """
    vcp_ground = held["vcp_drop_ripple"] * (caps["c2"] + caps["vcp_parasitic"])
    if not 0 <= vcp_ground < caps["vcp_parasitic"]:
        raise BenchError(f"held deck: {vcp_ground * 1e15:.1f} fF of vcp to ground does not fit "
                         f"in its {caps['vcp_parasitic'] * 1e15:.1f} fF beside C2")
    return {"vcp_ground": vcp_ground, "vci_ground": held["vci_drop_ripple"] * caps["c1"]}


def vhalf_follow(dc, ripple, hertz):
    """First-order fit of the reset level's drop against VDD from its magnitude at DC and at
    one frequency: drop(s) = g / (1 + s tau)."""
    follow_dc, drop_dc = dc
    follow_ripple, drop_ripple = ripple
    if not 0 < drop_ripple < drop_dc < 1:
        raise BenchError(f"vhalf deck: drop {drop_dc:.4f} at DC and {drop_ripple:.4f} at "
                         f"{hertz / 1e6:.0f} MHz do not fall as one pole would")
    tau = math.sqrt((drop_dc / drop_ripple) ** 2 - 1) / (2 * math.pi * hertz)
    return {"follow_dc": follow_dc, "follow_ripple": follow_ripple, "drop_dc": drop_dc,
            "drop_ripple": drop_ripple, "tau_ns": tau * 1e9}


# Core deck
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
