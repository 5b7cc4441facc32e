"""Strobe DLL slave-path jitter"""

import math

import numpy as np

from benchlib import measure, spice
from benchlib.bench import BenchError, speaker
from benchlib.measure import MeasureError
from benchlib.noise import read_noise

# Switching nodes of the slave path from dqs_in to dqs90, each with its inversions from
# dqs_in and the devices whose channels drive it. The clkbuf_2's inner node is a_27_47#.
NODES = (
    ("mid", "xs1.mid", 1, ("xs1.xmps1", "xs1.xmpi1", "xs1.xmni1", "xs1.xmns1",
                          "xs1.xmtn01", "xs1.xmtp01", "xs1.xmtn11", "xs1.xmtp11")),
    ("ms", "ms", 2, ("xs1.xmps2", "xs1.xmpi2", "xs1.xmni2", "xs1.xmns2",
                     "xs1.xmtn02", "xs1.xmtp02", "xs1.xmtn12", "xs1.xmtp12")),
    ("buffer", "xso.a_27_47#", 3, ("xso.x0", "xso.x1")),
    ("dqs90", "dqs90", 4, ("xso.x2", "xso.x3", "xso.x4", "xso.x5")),
)
EDGES = ("rise", "fall")
SOURCES = tuple(name for name, *_ in NODES) + ("bias", "pump")

# dcells on vn and vp in dll_core: reference dummy, five line cells, two slaves and the clock's
CELLS_ON_BIAS = 9

# Loop: about 0.07 of the error corrected per compare, one compare every two clock periods
LOOP_GAIN = 0.07
COMPARE_PERIODS = 2

# Sweeps and steps
SWEEP = "dec 10 1e3 1e11"
F_LOW = 1e3
STEP_V = 0.005
TRAN_PERIODS = 3
TRAN_STEP = 0.5e-12
EDGE_TIME = 20e-12

NOTE = ("an estimate: ngspice has no periodic noise analysis, so each node's .noise is taken "
        "with the path held at that node's crossing and divided by the node's slew in a "
        "transient, and the control's noise is scaled by the delay's sensitivities")

say = speaker("dll_noise")


# Noise arithmetic
def check_table(frequencies, density, what):
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 2:
        raise MeasureError(f"{what}: frequencies and density differ in shape or are too short")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise MeasureError(f"{what}: non-finite frequency or density")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"{what}: frequencies do not rise")
    if np.any(density < 0):
        raise MeasureError(f"{what}: negative density")
    return frequencies, density


def band_power(frequencies, density, low, high):
    """Integral of a one-sided density from low to high, the table interpolated in log-log.

    The band must lie inside the table, and a zero density inside the band fails, since
    .noise gives none for a live device.
    """
    frequencies, density = check_table(frequencies, density, "band power")
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise MeasureError(f"band power: band {low} to {high} Hz is not a range")
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"band power: {low:.3g} to {high:.3g} Hz lies outside the table "
                           f"{frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz")
    if np.any(density <= 0):
        raise MeasureError("band power: zero density")
    low, high = max(low, frequencies[0]), min(high, frequencies[-1])
    inside = (frequencies > low) & (frequencies < high)
    grid = np.concatenate(([low], frequencies[inside], [high]))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))
    return band_integral(grid, values)


def band_integral(grid, values):
    """Trapezoid integral of a density that runs as a power law between grid points."""
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def edge_jitter(variance, slew):
    """Timing jitter (s rms) of a crossing from its voltage noise (V^2) and slew (V/s)."""
    if not (math.isfinite(variance) and variance >= 0):
        raise MeasureError(f"jitter: voltage variance {variance}")
    if not (math.isfinite(slew) and slew != 0):
        raise MeasureError(f"jitter: slew {slew}")
    return math.sqrt(variance) / abs(slew)


def root_sum_square(shares):
    values = list(shares)
    if not values:
        raise MeasureError("root sum square: no shares")
    if any(not (math.isfinite(value) and value >= 0) for value in values):
        raise MeasureError(f"root sum square: bad share in {values}")
    return math.sqrt(sum(value * value for value in values))


def node_bandwidth(slew, vdd):
    """Bandwidth of a node that crosses vdd/2 at slew like a single pole from a rail.

    Such a node crosses at vdd / (2 tau), so tau = vdd / (2 |slew|) and f = 1 / (2 pi tau).
    """
    if not (math.isfinite(slew) and slew != 0 and math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"node bandwidth: slew {slew}, vdd {vdd}")
    return abs(slew) / (math.pi * vdd)


def loop_bandwidth(period, gain=LOOP_GAIN, compare_periods=COMPARE_PERIODS):
    """-3 dB bandwidth of a first-order sampled loop that removes gain of the error per compare."""
    if not (math.isfinite(period) and period > 0 and 0 < gain < 1 and compare_periods > 0):
        raise MeasureError(f"loop bandwidth: period {period}, gain {gain}")
    return gain / (2 * math.pi * compare_periods * period)


def high_pass(frequencies, corner):
    """Share of a common bias disturbance that the loop leaves in the slave's delay."""
    frequencies = np.asarray(frequencies, dtype=float)
    return frequencies ** 2 / (frequencies ** 2 + corner ** 2)


def pump_delay_density(frequencies, current_density, capacitance, sensitivity, corner):
    """Slave delay density (s^2/Hz) from the pump's noise current into vctl.

    The current charges vctl's capacitance, and the loop pulls vctl back with its
    bandwidth, so vctl = i / (C (j w + w_L)).
    """
    frequencies, current_density = check_table(frequencies, current_density, "pump density")
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise MeasureError(f"pump density: capacitance {capacitance}")
    if not (math.isfinite(sensitivity) and math.isfinite(corner) and corner > 0):
        raise MeasureError(f"pump density: sensitivity {sensitivity}, loop corner {corner}")
    omega = 2 * math.pi * np.sqrt(frequencies ** 2 + corner ** 2)
    return sensitivity ** 2 * current_density / (capacitance * omega) ** 2


def sensitivity(minus, plus, step):
    """Central difference of a delay (s) against a bias step (V)."""
    if not all(math.isfinite(value) for value in (minus, plus, step)) or step <= 0:
        raise MeasureError(f"sensitivity: delays {minus}, {plus} at step {step}")
    return (plus - minus) / (2 * step)


def crossing_slew(t, v, level, rising, after):
    """Slope (V/s) of v at its first crossing of level in the given sense after a time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("slew: time and value differ in length or are too short")
    above = v >= level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    found = found[t[found] >= after]
    if found.size == 0:
        raise MeasureError(f"slew: no {'rising' if rising else 'falling'} crossing after {after:.3e} s")
    index = found[0]
    return float((v[index + 1] - v[index]) / (t[index + 1] - t[index]))


def edge_delay(t, start, end, level, rising, after):
    """Delay from the first crossing of start after a time to the next crossing of end."""
    first = measure.crossings(t, start, level, rising)
    first = first[first >= after]
    if first.size == 0:
        raise MeasureError(f"delay: no input edge after {after:.3e} s")
    second = measure.crossings(t, end, level, rising)
    second = second[second > first[0]]
    if second.size == 0:
        raise MeasureError(f"delay: no output edge after {first[0]:.3e} s")
    return float(second[0] - first[0])


def worst_edge(totals):
    """Edge of the larger total jitter."""
    if set(totals) != set(EDGES):
        raise MeasureError(f"worst edge: edges {sorted(totals)}")
    for edge in EDGES:
        if not (math.isfinite(totals[edge]) and totals[edge] >= 0):
            raise MeasureError(f"worst edge: {edge} total {totals[edge]}")
    return max(EDGES, key=lambda edge: totals[edge])


# Decks
def band_levels(band):
    bits = spice.code_nodes("band", band, 2)
    return {name: "{vdd}" if bit == "vdd" else "0" for name, bit in zip(("dband1", "dband0"), bits)}


def slave_lines(tag, source, vn, vp):
    """One slave path after dll_core: the tap load on dqs_in, the cell, clkbuf_2 and dqs90's
    loads, with dqs_in from a kit clkbuf_2 on source when one is given."""
    driver = [] if source is None else [
        f"xin_{tag} {source} vss vss vdd vdd dqs_in_{tag} sky130_fd_sc_hd__clkbuf_2"]
    return driver + [
        f"xls_{tag} dqs_in_{tag} vss vss vdd vdd ls_{tag} sky130_fd_sc_hd__inv_1",
        f"xs1_{tag} dqs_in_{tag} ms_{tag} {vn} {vp} dband0 dband1 vdd vss dcell",
        f"xso_{tag} ms_{tag} vss vss vdd vdd dqs90_{tag} sky130_fd_sc_hd__clkbuf_2",
        f"xsd_{tag} dqs90_{tag} msd_{tag} {vn} {vp} dband0 dband1 vdd vss dcell",
        f"xsl_{tag} dqs90_{tag} vss vss vdd vdd lsl_{tag} sky130_fd_sc_hd__inv_1",
    ]


def node_name(node, tag):
    """A path node of copy tag, as the netlist flattens it."""
    if "." in node:
        instance, inner = node.split(".", 1)
        return f"{instance}_{tag}.{inner}"
    return f"{node}_{tag}"


def bias_lines(tag, vctl_node):
    """dbias enabled, with dll_core's wire loads on vctl, vn and vp."""
    return [
        f"xbias_{tag} {vctl_node} vdd vn_{tag} vp_{tag} vdd vss vq_{tag} dbias",
        f"xw_vctl_{tag} {vctl_node} vss sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1",
        f"xw_vn_{tag} vn_{tag} vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
        f"xw_vp_{tag} vp_{tag} vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
    ]


def idle_cells(tag, count):
    return [f"xidle_{tag}_{index} vss idle_{tag}_{index} vn_{tag} vp_{tag} dband0 dband1 vdd vss dcell"
            for index in range(count)]


def fixture(corner, title, band):
    lines = corner.preamble(title, core=False)
    levels = band_levels(band)
    lines += ["vss vss 0 0"] + [f"v{name} {name} 0 {level}" for name, level in levels.items()]
    return lines


# Transient: slews and delay sensitivities
def transient_deck(corner, name, vctl, band, period):
    """Copies of the slave path at the lock bias and at steps of vn, vp and vctl."""
    lines = fixture(corner, f"{name}: slave path at vctl {vctl:.4f} V, band {band}", band)
    high = period / 2 - EDGE_TIME
    lines += [f"vstim stim 0 pulse(0 {{vdd}} {period / 4:.4e} {EDGE_TIME:.3e} {EDGE_TIME:.3e} "
              f"{high:.4e} {period:.4e})"]

    # Lock bias, and vn and vp stepped through series sources
    lines += [f"vvctl vctl 0 dc {vctl:.6f}"] + bias_lines("lock", "vctl")
    copies = {"nominal": ("vn_lock", "vp_lock")}
    for rail in ("vn", "vp"):
        for sign, label in ((-1, "minus"), (1, "plus")):
            tag = f"{rail}_{label}"
            lines.append(f"vstep_{tag} {rail}_step_{tag} {rail}_lock dc {sign * STEP_V:.4f}")
            copies[tag] = (f"vn_step_{tag}" if rail == "vn" else "vn_lock",
                           f"vp_step_{tag}" if rail == "vp" else "vp_lock")
    for tag, (vn, vp) in copies.items():
        lines += slave_lines(tag, "stim", vn, vp)

    # vctl stepped, each with its own bias
    for sign, label in ((-1, "minus"), (1, "plus")):
        tag = f"vctl_{label}"
        lines += [f"vvctl_{tag} vctl_{tag} 0 dc {vctl + sign * STEP_V:.6f}"]
        lines += bias_lines(tag, f"vctl_{tag}")
        lines += slave_lines(tag, "stim", f"vn_{tag}", f"vp_{tag}")
        copies[tag] = None

    probes = ["v(vn_lock)", "v(vp_lock)"] + [f"v({node_name(node, 'nominal')})" for _, node, _, _ in NODES]
    for tag in copies:
        probes += [f"v(dqs_in_{tag})", f"v(dqs90_{tag})"]
    stop = TRAN_PERIODS * period
    lines += [
        ".control",
        f"tran {TRAN_STEP:.3e} {stop:.4e} 0 {TRAN_STEP:.3e}",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata {name}.dat {' '.join(probes)}",
        ".endc",
    ]
    return lines, list(copies)


def transient(corner, vctl, band, period):
    name = f"jitter_tran_b{band}"
    lines, copies = transient_deck(corner, name, vctl, band, period)
    spice.run_deck(corner, name, lines, [f"{name}.dat"])
    data = measure.read_wrdata(corner.work / f"{name}.dat")
    level = corner.vdd / 2
    after = (TRAN_PERIODS - 2) * period

    # Slew of each node at each edge of the nominal copy
    slews = {}
    for label, node, inversions, _ in NODES:
        vector = data[f"v({node_name(node, 'nominal')})"]
        for edge in EDGES:
            rising = (edge == "rise") != (inversions % 2 == 1)
            slews[label, edge] = crossing_slew(data["time"], vector, level, rising, after)

    # Delay of each copy, and its central differences
    delays = {}
    for tag in copies:
        for edge in EDGES:
            delays[tag, edge] = edge_delay(data["time"], data[f"v(dqs_in_{tag})"],
                                           data[f"v(dqs90_{tag})"], level, edge == "rise", after)
    sensitivities = {}
    for rail in ("vn", "vp", "vctl"):
        for edge in EDGES:
            sensitivities[rail, edge] = sensitivity(delays[f"{rail}_minus", edge],
                                                    delays[f"{rail}_plus", edge], STEP_V)
    return {"slews": slews, "delays": {edge: delays["nominal", edge] for edge in EDGES},
            "sensitivities": sensitivities,
            "vn": float(data["v(vn_lock)"][0]), "vp": float(data["v(vp_lock)"][0])}


# Noise: each node held at its crossing, and the control
def noise_deck(corner, name, vctl, band, timing):
    lines = fixture(corner, f"{name}: slave path noise at vctl {vctl:.4f} V, band {band}", band)
    options = [index for index, line in enumerate(lines) if line.startswith(".option ")]
    if len(options) != 1 or "klu" not in lines[options[0]].split():
        raise BenchError("noise deck: the preamble's option line changed shape")

    # Solve with Sparse, since KLU breaks .noise
    lines[options[0]] = " ".join("sparse" if word == "klu" else word for word in lines[options[0]].split())

    # Bias held at lock, with the pump's current into vctl sensed and vctl's admittance read by ac
    lines += [
        f"vvctl hold_vctl 0 dc {vctl:.6f} ac 1",
        "vsense_vctl vctl hold_vctl 0",
        "hsense_vctl sense_vctl 0 vsense_vctl 1",
        "vpre pre 0 0",
        "xcp vss vss pre vq_lock vp_lock vctl vwin vdd vss dcp",
    ]
    lines += bias_lines("lock", "vctl") + idle_cells("lock", CELLS_ON_BIAS)

    # Delay of each edge from vn and vp, in ps
    sensitivities = timing["sensitivities"]
    for edge in EDGES:
        lines.append(f"bdelay_{edge} delay_{edge} 0 v = {sensitivities['vn', edge] * 1e12:.6e} * v(vn_lock) "
                     f"+ {sensitivities['vp', edge] * 1e12:.6e} * v(vp_lock)")

    # One copy per node, dqs_in servoed so that the node sits at vdd/2. The servo's loop
    # crosses unity far below the sweep, so it leaves the node's noise alone. Through the
    # kit's input buffer or with a DC gain above 1e6 the operating point does not converge,
    # so the servo drives dqs_in itself. The copies take vn and vp from ideal sources at the
    # lock bias, because their held nodes, amplified, would couple back into a live dbias.
    lines += [f"vvn_held vn_held 0 dc {timing['vn']:.6f}", f"vvp_held vp_held 0 dc {timing['vp']:.6f}"]
    for label, node, inversions, _ in NODES:
        sign = 1 if inversions % 2 == 0 else -1
        lines += slave_lines(label, None, "vn_held", "vp_held")
        lines += [
            f"vlevel_{label} level_{label} 0 dc {corner.vdd / 2:.6f}",
            f"gservo_{label} 0 servo_{label} {node_name(node, label)} level_{label} {-sign}",
            f"cservo_{label} servo_{label} 0 1e6",
            f"rservo_{label} servo_{label} 0 1e6 noisy=0",
            f"eservo_{label} dqs_in_{label} 0 servo_{label} 0 1",
        ]

    outputs = {}
    control = [".control", "set wr_vecnames", "set wr_singlescale", "op", "wrdata jitter_op.txt " + " ".join(
        f"v({node_name(node, label)})" for label, node, _, _ in NODES), "destroy all",
        "ac lin 1 1e6 1e6", "wrdata jitter_ac.txt i(vsense_vctl)", "destroy all"]
    runs = [(label, f"v({node_name(node, label)})") for label, node, _, _ in NODES]
    runs += [(f"bias_{edge}", f"v(delay_{edge})") for edge in EDGES]
    runs += [("pump", "v(sense_vctl)")]
    for label, output in runs:
        outputs[label] = f"jitter_noise_{label}.txt"
        control += [f"noise {output} vvctl {SWEEP} 1", "setplot noise1",
                    f"wrdata {outputs[label]} all", "destroy all"]
    lines += control + [".endc"]
    return lines, outputs


def read_op(path, count):
    data = measure.read_wrdata(path)
    values = [column for name, column in data.items() if name.startswith("v(")]
    if len(values) != count:
        raise MeasureError(f"{path}: {len(values)} node voltages, expected {count}")
    return [float(column[0]) for column in values]


def read_capacitance(path, frequency=1e6):
    """vctl's capacitance from the current that a 1 V ac source drives into it."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            row = [float(word) for word in handle.readline().split()]
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(row) != 3 or not all(math.isfinite(value) for value in row):
        raise MeasureError(f"{path}: expected frequency and a complex current, got {header} {row}")
    capacitance = abs(row[2]) / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasureError(f"{path}: no capacitance on vctl")
    return capacitance


def own_density(noise, label, devices):
    """Output density of a node from the devices that drive it alone."""
    return devices_density(noise, label, tuple(node_name(device, label) + "." for device in devices),
                           len(devices))


def devices_density(noise, label, prefixes, count=None):
    """Output density from the devices under the given instance paths."""
    picked = [part["white"] + part["flicker"] for name, part in noise["devices"].items()
              if name.startswith(prefixes)]
    if not picked or (count is not None and len(picked) != count):
        found = sorted(name for name in noise["devices"] if name.startswith(prefixes))
        raise MeasureError(f"{label}: {len(picked)} of {count or 'some'} devices in the noise "
                           f"output: {found}")
    return sum(picked)


def slave_jitter(corner, vctl, band, period):
    """rms jitter (ps) that the slave path and the control add to dqs90, with each source's share.

    This is an estimate from ngspice .noise at held bias points. Each switching node of the
    path (the cell's mid and output, the clkbuf_2's inner node and dqs90) is held at vdd/2
    by a slow servo on the path's input, and the noise of the devices that drive that node,
    integrated from 1 kHz to the node's own bandwidth (its slew as a single pole), is turned
    into time by the node's slew at that crossing in a transient at the lock bias. The bias
    share is the .noise of the delay that vn and vp carry through their measured
    sensitivities, and the pump share is the pump's noise current into vctl's capacitance,
    scaled by the delay's sensitivity to vctl; the loop removes both below its bandwidth
    (0.07 of the error per compare, a compare every two periods). Both are integrated up to
    4 / period, where the edge's own quarter-period transit averages vn and vp out. The
    result takes the worse of the two edges.
    """
    if not 0 <= band <= 3:
        raise BenchError(f"band {band} outside 0 to 3")
    say(f"slave path at vctl {vctl:.4f} V, band {band}, period {period * 1e12:.1f} ps")

    # Slews and sensitivities
    timing = transient(corner, vctl, band, period)
    for edge in EDGES:
        say(f"{edge}: delay {timing['delays'][edge] * 1e12:.1f} ps, "
            + ", ".join(f"d/d{rail} {timing['sensitivities'][rail, edge] * 1e9:.1f} ps/mV"
                        for rail in ("vn", "vp", "vctl")))

    # Noise at the held crossings and of the control
    name = f"jitter_noise_b{band}"
    lines, outputs = noise_deck(corner, name, vctl, band, timing)
    text = spice.run_deck(corner, name, lines, ["jitter_op.txt", "jitter_ac.txt", *outputs.values()])
    if "Using KLU" in text or "Using SPARSE" not in text:
        raise BenchError(f"{name}: the noise deck did not solve with Sparse")
    held = read_op(corner.work / "jitter_op.txt", len(NODES))
    for (label, *_), value in zip(NODES, held):
        if abs(value - corner.vdd / 2) > 1e-3:
            raise MeasureError(f"{label}: the servo left the node at {value:.4f} V")
    capacitance = read_capacitance(corner.work / "jitter_ac.txt")
    noise = {label: read_noise(corner.work / output) for label, output in outputs.items()}

    # Path nodes
    for label, *_ in NODES:
        say(f"{label}: slew " + ", ".join(
            f"{edge} {timing['slews'][label, edge] * 1e-9:.2f} V/ns" for edge in EDGES))
    shares = {edge: {} for edge in EDGES}
    for label, _, _, devices in NODES:
        table = noise[label]
        density = own_density(table, label, devices)
        for edge in EDGES:
            slew = timing["slews"][label, edge]
            top = min(node_bandwidth(slew, corner.vdd), table["frequency"][-1])
            variance = band_power(table["frequency"], density, F_LOW, top)
            shares[edge][label] = edge_jitter(variance, slew) * 1e12

    # Control
    corner_hz = loop_bandwidth(period)
    top = 4 / period
    for edge in EDGES:
        table = noise[f"bias_{edge}"]
        weighted = table["output"] * high_pass(table["frequency"], corner_hz)
        shares[edge]["bias"] = math.sqrt(band_power(table["frequency"], weighted, F_LOW, top))
        table = noise["pump"]
        density = pump_delay_density(table["frequency"], devices_density(table, "pump", ("xcp.",)),
                                     capacitance,
                                     timing["sensitivities"]["vctl", edge], corner_hz)
        shares[edge]["pump"] = math.sqrt(band_power(table["frequency"], density, F_LOW, top)) * 1e12

    totals = {edge: root_sum_square(shares[edge].values()) for edge in EDGES}
    worst = worst_edge(totals)
    for edge in EDGES:
        say(f"{edge}: {totals[edge]:.4f} ps rms, " + ", ".join(
            f"{source} {shares[edge][source]:.4f}" for source in SOURCES))
    return {"jitter_rms_ps": totals[worst], "edge": worst,
            **{f"{source}_ps": shares[worst][source] for source in SOURCES},
            "edges_ps": totals, "vctl_capacitance_f": capacitance, "loop_bandwidth_hz": corner_hz,
            "note": NOTE}
