#!/usr/bin/env python3
"""Ring oscillator bench"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import measure, slots  # noqa: E402

CODES = range(8)
EDGE_V = 0.45
TARGETS_MHZ = (400.0, 800.0)
REF_MHZ = 50.0
BAND_TOLERANCE = 4 / 3
N_VALUES = range(8, 17)
GAIN_STEP_V = 0.05
SUPPLY_STEP = 0.03
CYCLES = 10
STEPS_PER_CYCLE = 50
DRIFT = 0.005
RETRIES = 2

# The probe runs the band ends of both ranges briefly, long enough for the
# slowest corner, with the step left to the truncation error. Its frequencies
# size every later run, and its virtual supply levels start them close to
# steady state.
PROBE_SLOW_MHZ = {"top": 900.0, "mid": 300.0, "bottom": 100.0}
PROBE_SETTLE_NS = {"top": 6.0, "mid": 10.0, "bottom": 20.0}
PROBE_CYCLES = 5
SETTLE_NS = 3.0
SETTLE_CYCLES = 4
MARGIN = 1.15

# ngspice runs of the bench and the time points they accepted
RUNS = measure.RunCount()


def log(text):
    print(f"vco: {text}", file=sys.stderr, flush=True)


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


def cell_library(header, netlist):
    """The standard cells, unless the header or the netlist already has them."""
    for path in (header, netlist):
        if "sky130_fd_sc_hd" in path.read_text():
            return []
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return [f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]


def circuit(header, netlist, vdd, vvirt):
    return [
        "* Ring oscillator bench",
        f".include {header}",
        f".include {netlist}",
        *cell_library(header, netlist),
        ".option method=trap",
        "",
        "* separate ring supply for its power",
        f"vdd vdd 0 dc {vdd}",
        f"vring vdd_ring 0 dc {vdd}",
        "",
        "* static controls and band code",
        f"vci vci 0 dc {vdd / 2}",
        f"vcp vcp 0 dc {vdd / 2}",
        "vband2 band2 0 dc 0",
        "vband1 band1 0 dc 0",
        "vband0 band0 0 dc 0",
        "vrange range 0 dc 0",
        "vpre pre 0 dc 0",
        f"voe oe 0 dc {vdd}",
        "",
        "* ring, tap wire as in pll_core, pva",
        "xring vdd_ring 0 vci vcp range band2 band1 band0 tap ring",
        "xw_tap tap 0 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1",
        "xpva vdd 0 tap pre oe clkout clkfb pva",
        "",
        "* clkout into clkbuf_16 and 150 fF, clkfb into a divider input",
        "xload_out clkout 0 0 vdd vdd clkout_x sky130_fd_sc_hd__clkbuf_16",
        "xw_out clkout 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1",
        "xload_fb1 clkfb 0 0 vdd vdd clkfb_x1 sky130_fd_sc_hd__inv_1",
        "xload_fb2 clkfb 0 0 vdd vdd clkfb_x2 sky130_fd_sc_hd__inv_1",
        "xw_fb clkfb 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1",
        "",
        "* start from alternate stage levels and the expected virtual supply",
        f".ic v(xring.vvirt)={vvirt:.3f} v(xring.s1)=0 v(xring.s2)={vdd:.3f} v(xring.s3)=0 "
        f"v(xring.s4)={vdd:.3f}",
    ]


def control(points, folder, nominal_vdd):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for point in points:
        vdd = point["vdd"]
        shift = vdd - nominal_vdd
        stretch = point["stretch"]
        stop = stretch * point["settle"] + point["cycles"] / point["slow"] * stretch
        step = 1 / (STEPS_PER_CYCLE * point["fast"])
        lines += [
            f"alter vdd dc={vdd:.5f}",
            f"alter vring dc={vdd:.5f}",
            f"alter voe dc={vdd:.5f}",
            f"alter vci dc={point['vci'] + shift:.5f}",
            f"alter vcp dc={point['vcp'] + shift:.5f}",
        ]
        for bit in range(3):
            level = vdd if (point["code"] >> bit) & 1 else 0.0
            lines.append(f"alter vband{bit} dc={level:.5f}")
        lines.append(f"alter vrange dc={vdd if point['range'] else 0.0:.5f}")
        lines += [
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"wrdata {folder / point['file']} v(tap) i(vring) v(xring.vvirt)",
            "destroy all",
        ]
    lines += ["rusage accept", "quit", ".endc", ".end"]
    return lines


def simulate(name, points, setup, vvirt):
    header, netlist, folder, vdd = setup
    deck = folder / f"{name}.sp"
    for point in points:
        (folder / point["file"]).unlink(missing_ok=True)
    text = circuit(header, netlist, vdd, vvirt) + [""] + control(points, folder, vdd)
    deck.write_text("\n".join(text) + "\n")
    log(f"running {len(points)} points in {deck.name}")
    with open(folder / f"{name}.log", "w") as output, slots.slot():
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}, see {name}.log")

    # Count the run
    text = (folder / f"{name}.log").read_text(errors="replace")
    try:
        RUNS.add(text, transient=True)
    except measure.MeasureError as error:
        fail(f"{error}, see {name}.log")


def analyse(point, folder):
    """Frequency, ring power and virtual supply of one point, after start-up."""
    data = measure.read_wrdata(folder / point["file"])
    time, tap, current = data["time"], data["v(tap)"], data["i(vring)"]
    settle = point["settle"] * point["stretch"]
    late = time >= settle
    if not late.any():
        raise measure.MeasureError(f"{point['file']}: run ended before {settle * 1e9:.1f} ns")
    low, high = float(tap[late].min()), float(tap[late].max())
    if high - low < 0.3 * point["vdd"]:
        raise measure.MeasureError(f"{point['file']}: tap swings only {high - low:.3f} V")
    level = 0.5 * (low + high)
    edges = measure.crossings(time, tap, level)
    skip = int((edges < settle).sum())
    if edges.size - skip < point["cycles"] - 2:
        raise measure.MeasureError(f"{point['file']}: {edges.size - skip} rising edges after start-up")
    frequency = measure.frequency_hz(time, tap, level, skip=skip)

    # Refuse a run whose first half still drifts, except a probe's
    if point["cycles"] >= CYCLES:
        middle = edges[skip + (edges.size - skip) // 2]
        head = time <= middle
        early = measure.frequency_hz(time[head], tap[head], level, skip=skip)
        if abs(early / frequency - 1) > DRIFT:
            raise measure.MeasureError(f"{point['file']}: still settling, {early / frequency - 1:+.2%} drift")

    power = -measure.average_power_w(time, current, point["vdd"], edges[skip], edges[-1])
    window = (time >= edges[skip]) & (time <= edges[-1])
    point["vvirt"] = float(data["v(xring.vvirt)"][window].mean())
    return frequency / 1e6, power * 1e3


def measure_points(name, points, setup, vvirt):
    """Simulate points, stretching those that oscillate too slowly to count."""
    pending = list(points)
    for attempt in range(RETRIES + 1):
        simulate(f"{name}{attempt}", pending, setup, vvirt)
        failed = []
        for point in pending:
            try:
                point["mhz"], point["mw"] = analyse(point, setup[2])
            except measure.MeasureError as error:
                log(f"{error}")
                failed.append(point)
        if not failed:
            return
        for point in failed:
            point["stretch"] *= 3
        pending = failed
        log(f"retrying {len(pending)} points with longer runs")
    fail(f"{len(pending)} points never gave a frequency: " + " ".join(point["file"] for point in pending))


def point(tag, code, vci, vcp, vdd, kind, boost=0):
    return {"file": f"{tag}_c{code}.dat", "code": code, "vci": vci, "vcp": vcp, "vdd": vdd,
            "kind": kind, "range": boost, "stretch": 1, "cycles": CYCLES}


def probe_of(item):
    """A short run of a point, sized for the slowest corner, that only sizes the point's own run."""
    kind = item["kind"]
    slow = PROBE_SLOW_MHZ[kind] * 1e6 / (1 + 0.5 * item["code"])
    return dict(item, file=f"probe_{item['file']}", cycles=PROBE_CYCLES, slow=slow, fast=slow,
                settle=PROBE_SETTLE_NS[kind] * 1e-9)


def size_run(point, expected_mhz):
    expected = expected_mhz * 1e6
    point["fast"] = expected * MARGIN
    point["slow"] = expected / MARGIN
    point["settle"] = SETTLE_NS * 1e-9 + SETTLE_CYCLES / expected


def nearest_band(mids, target):
    """The (range, band) nearest the target in ratio at mid control, as the band search keeps it.

    The search counts the fastest low band first and takes the high range only
    where that band falls short of the target by more than its tolerance.
    """
    candidates = [(0, code) for code in CODES]
    if 1 in mids and target / mids[0][0]["mhz"] > BAND_TOLERANCE:
        candidates = [(0, 0)] + [(1, code) for code in CODES]
    return min(candidates, key=lambda key: abs(math.log(mids[key[0]][key[1]]["mhz"] / target)))


def gains(mids, fast, slow, setup):
    """K_I and K_P in the bands nearest 800 and 400 MHz, and the supply sensitivity of band 0
    and the bands nearest both targets in each range."""
    vdd = setup[3]
    half = vdd / 2
    steps = {
        "ci_up": point("ci_up", fast[1], half + GAIN_STEP_V, half, vdd, "mid", fast[0]),
        "ci_down": point("ci_down", fast[1], half - GAIN_STEP_V, half, vdd, "mid", fast[0]),
        "cp_up": point("cp_up", fast[1], half, half + GAIN_STEP_V, vdd, "mid", fast[0]),
        "cp_down": point("cp_down", fast[1], half, half - GAIN_STEP_V, vdd, "mid", fast[0]),
        "slow_up": point("slow_cp_up", slow[1], half, half + GAIN_STEP_V, vdd, "mid", slow[0]),
        "slow_down": point("slow_cp_down", slow[1], half, half - GAIN_STEP_V, vdd, "mid", slow[0]),
    }
    supply_codes = {boost_bit: sorted({0} | {nearest_band({0: mids[boost_bit]}, target)[1]
                                            for target in TARGETS_MHZ})
                    for boost_bit in mids}
    for boost_bit, codes in supply_codes.items():
        tag = "boost" if boost_bit else "supply"
        for sign, name in ((1, "high"), (-1, "low")):
            for code in codes:
                steps[f"{tag}_{name}_{code}"] = point(f"{tag}_{name}", code, half, half,
                                                      vdd * (1 + sign * SUPPLY_STEP), "mid", boost_bit)
    for item in steps.values():
        size_run(item, mids[item["range"]][item["code"]]["mhz"])
    for boost_bit, name in ((0, "gain"), (1, "gain_boost")):
        measure_points(name, [item for item in steps.values() if item["range"] == boost_bit], setup,
                       mids[boost_bit][0]["vvirt"])

    # Reduce to figures
    def slope(up, down):
        return abs(steps[up]["mhz"] - steps[down]["mhz"]) / (2 * GAIN_STEP_V)

    def sensitivity(boost_bit):
        tag = "boost" if boost_bit else "supply"
        return [abs(steps[f"{tag}_high_{code}"]["mhz"] - steps[f"{tag}_low_{code}"]["mhz"])
                / mids[boost_bit][code]["mhz"] / (2 * SUPPLY_STEP) for code in supply_codes[boost_bit]]
    for target, (boost_bit, code) in zip(TARGETS_MHZ, (slow, fast)):
        log(f"{target:.0f} MHz: gains in {'high' if boost_bit else 'low'} range band {code}")
    return {
        "ki_mhz_per_v": slope("ci_up", "ci_down"),
        "kp_mhz_per_v": slope("cp_up", "cp_down"),
        "kp_mid_mhz_per_v": slope("slow_up", "slow_down"),
        "supply_sens_max": measure.worst(sensitivity(0), "max"),
        "supply_sens_boost_max": measure.worst(sensitivity(1), "max"),
    }


def main():
    if sys.argv[1:] not in ([], ["gains"]):
        fail("usage: vco.py [gains]")
    setup = environment()
    header, netlist, folder, vdd = setup
    folder.mkdir(parents=True, exist_ok=True)
    half = vdd / 2
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V")
    vci_of = {"top": EDGE_V, "mid": half, "bottom": vdd - EDGE_V}

    # Lay out every band of the low range at three vci points, and the high
    # current range at mid control
    sweep = {kind: {code: point(kind, code, vci_of[kind], half, vdd, kind) for code in CODES}
             for kind in ("top", "mid", "bottom")}
    boost = {code: point("boost", code, half, half, vdd, "mid", 1) for code in CODES}
    top, mid, bottom = sweep["top"], sweep["mid"], sweep["bottom"]

    # Probe the band ends of both ranges to size the other runs
    groups = {**sweep, "boost": boost}
    probe = {(name, code): probe_of(groups[name][code])
             for name, code in (("top", 0), ("mid", 0), ("bottom", 0), ("mid", 7), ("boost", 0), ("boost", 7))}
    measure_points("probe", list(probe.values()), setup, 0.65 * vdd)
    ratios = {name: probe[("mid", 0)]["mhz"] / probe[("mid", 7)]["mhz"] for name in sweep}
    ratios["boost"] = probe[("boost", 0)]["mhz"] / probe[("boost", 7)]["mhz"]

    # Sweep every band, one deck a vci point and one for the high range
    for name, group in groups.items():
        fastest = probe[(name, 0)]
        for code in CODES:
            size_run(group[code], fastest["mhz"] / (1 + (ratios[name] - 1) * code / 7))
        measure_points(name, list(group.values()), setup, fastest["vvirt"])
    for code in CODES:
        log(f"band {code}: {bottom[code]['mhz']:.0f} / {mid[code]['mhz']:.0f} / {top[code]['mhz']:.0f} MHz, "
            f"high range {boost[code]['mhz']:.0f} MHz at mid control")

    # Gains and supply steps only in the longer sweep
    mids = {0: mid, 1: boost}
    fast = nearest_band(mids, TARGETS_MHZ[1])
    slow = nearest_band(mids, TARGETS_MHZ[0])
    gain_figures = gains(mids, fast, slow, setup) if sys.argv[1:] == ["gains"] else {}

    # The tuning rows hold the low range over the usable vci span.  The high
    # range serves the calibration at mid control, where its bands are judged.
    bands = [(bottom[code]["mhz"], top[code]["mhz"]) for code in CODES]
    margins = []
    for target in TARGETS_MHZ:
        _, code = nearest_band({0: mid}, target)
        f_bottom, f_top = bands[code]
        margins += [100 * (f_top - target) / target, 100 * (target - f_bottom) / target]
        log(f"{target:.0f} MHz: band {code}, {f_bottom:.0f} to {f_top:.0f} MHz")

    low_mid = [mid[code]["mhz"] for code in CODES]
    high_mid = [boost[code]["mhz"] for code in CODES]
    reach_high = measure.outer_reach_pct(high_mid if high_mid[0] > low_mid[0] else low_mid,
                                         *TARGETS_MHZ)[0]
    reach_low = measure.outer_reach_pct(low_mid if low_mid[-1] < high_mid[-1] else high_mid,
                                        *TARGETS_MHZ)[1]
    targets = [REF_MHZ * n for n in N_VALUES]
    figures = {
        "reach_high_pct": reach_high,
        "reach_low_pct": reach_low,
        "step_max": max(measure.step_max(low_mid), measure.step_max(high_mid)),
        "order_min": min(measure.order_min(low_mid), measure.order_min(high_mid)),
        "target_ratio_max": measure.target_ratio_max(low_mid + high_mid, targets),
        "kept_ratio_max": max(measure.target_ratio_max([mids[key[0]][key[1]]["mhz"]], [target])
                              for target, key in ((t, nearest_band(mids, t)) for t in targets)),
        "f_low_mhz": bottom[7]["mhz"],
        "f_high_mhz": top[0]["mhz"],
        "f_boost_mhz": boost[0]["mhz"],
        "overlap_min_pct": measure.overlap_min_pct(bands),
        "margin_min_pct": measure.worst(margins, "min"),
        "power_mw": mids[fast[0]][fast[1]]["mw"],
        "band_800": fast[1] + 8 * fast[0],
        "band_400": slow[1] + 8 * slow[0],
        **gain_figures,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not a number")
        print(f"{name} = {value:.4g}")
    for line in RUNS.lines():
        print(line)


if __name__ == "__main__":
    main()
