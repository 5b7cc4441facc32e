#!/usr/bin/env python3
"""Loop bench"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import measure  # noqa: E402
from benchlib.bench import BenchError, speaker  # noqa: E402
from benchlib.blocks import (RIPPLE_MHZ, core_deck, edges_of, filter_caps,  # noqa: E402
                             pump_currents, vcp_parasitic)
from benchlib.design import BAND_BITS, N_LOCK, REF_HZ, T_NS, T_REF  # noqa: E402
from benchlib.loop_math import choose_codes  # noqa: E402
from benchlib.model import (difference_tie_ps, lock_agreement, lock_parameters,  # noqa: E402
                            ramped_sine, supply_agreement_pct, supply_model)
from benchlib.ring import tune  # noqa: E402
from benchlib.spice import Corner, code_nodes, run_command, run_deck  # noqa: E402

START_ERROR = 2.5e-9
SETTLE_CYCLES = 80
TRANSISTOR_START_ERROR = 0.5e-9
TRANSISTOR_CYCLES = 10

# Supply sine in the transistor loop, at one corner. Its amplitude rises over one ripple
# period, and two whole ripple periods are read after it, once the loop has followed.
SUPPLY_CORNER = "ss_cold"
RIPPLE = {"mv": 20.0, "mhz": RIPPLE_MHZ, "ramp_ns": 1e3 / RIPPLE_MHZ}
SUPPLY_CYCLES = 16
SUPPLY_WINDOW = (6, 16)
SUPPLY_POINTS_PER_PERIOD = 100

say = speaker("loop")


def place_reference(corner, name, codes, ring, start_error, behavioural):
    """Reference delay and enable time that put fb start_error late at the first compare.

    A short run with the detector held off finds the free-running fb edges;
    pfd_en then rises half a period before the compared reference edge.
    """
    if behavioural:
        lines = core_deck(corner, name, codes, ring, 120e-9, 1.0, 1.0, ["v(fb)"], behavioural=True)
        run_deck(corner, name, lines, [f"{name}.txt"])
        data = measure.read_wrdata(corner.work / f"{name}.txt")
        skip = 60e-9
    else:
        lines = ring_divider_deck(corner, name, ring, 70e-9)
        run_deck(corner, name, lines, [f"{name}.txt"])
        data = measure.read_wrdata(corner.work / f"{name}.txt")
        skip = 40e-9
    fb = edges_of(data, "v(fb)", corner.vdd, skip_before=skip)
    if fb.size == 0:
        raise BenchError(f"{name}: no fb edge after {skip * 1e9:.0f} ns")
    first_compare = fb[0] - start_error
    return first_compare, first_compare % T_REF, first_compare - T_REF / 2


def ring_divider_deck(corner, name, ring, stop):
    """Ring, pva and divider free-running from the lock run's initial state."""
    band_bits = code_nodes("band", ring["band"], BAND_BITS)
    nload_bits = code_nodes("nload", N_LOCK - 1, 4)
    lines = corner.preamble(f"free-running fb {name}", core=False)
    lines += [
        "xring vdd 0 vci vcp " + " ".join(band_bits) + " ring_out ring",
        "xpva vdd 0 ring_out 0 vdd clkout clkfb pva",
        "xdivider vdd 0 clkfb " + " ".join(nload_bits) + " fb fbq divider",
        "xw_fbq fbq 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
        "xw_ring_out ring_out 0 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1",
        "xw_clkfb clkfb 0 sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1",
        "xw_fb fb 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1",
        "xload clkout 0 0 vbench vbench clkbuf_in sky130_fd_sc_hd__clkbuf_16",
        "xcl clkout 0 sky130_fd_pr__cap_mim_m3_1 W=8.6 L=8.6 MF=1",
        "xfbload fb 0 0 vbench vbench fb_in sky130_fd_sc_hd__inv_2",
        f"vvci vci 0 {ring['vci']:.5f}",
        f"vvcp vcp 0 {corner.vdd / 2:.5f}",
        f".ic v(xring.s1)=0 v(xring.vvirt)={ring['vvirt']:.4f}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 10p {stop:.4e} 0 20p",
        f"wrdata {name}.txt v(fb)",
        ".endc",
    ]
    return lines


def settling_run(corner, ring, codes):
    """Release the loop at N = 16 with fb late, behavioural oscillator and divider."""
    first, ref_delay, enable_at = place_reference(corner, "settle_place", codes, ring,
                                                  START_ERROR, behavioural=True)
    stop = first + SETTLE_CYCLES * T_REF + T_REF / 4
    say(f"settling run, behavioural oscillator and divider, to {stop * 1e9:.0f} ns")
    probes = ["v(ref)", "v(fb)", "v(xcore.vci)", "v(xcore.vcp)",
              "v(xcore.xsrlf.c2a)", "v(xcore.xsrlf.c2b)"]
    lines = core_deck(corner, "settle", codes, ring, stop, ref_delay, enable_at, probes,
                      behavioural=True)
    run_deck(corner, "settle", lines, ["settle.txt"])
    data = measure.read_wrdata(corner.work / "settle.txt")
    ref = edges_of(data, "v(ref)", corner.vdd, skip_before=first - 1e-9)
    fb = edges_of(data, "v(fb)", corner.vdd, skip_before=first - T_REF / 2)
    if ref.size < SETTLE_CYCLES - 1:
        raise BenchError(f"settling run: only {ref.size} reference edges after release")
    errors = measure.phase_errors(ref, fb, window=T_REF / 2)
    return {
        "errors": errors,
        "start_error_ns": errors[0] * 1e9,
        "residual_ps": float(np.max(np.abs(errors[-20:]))) * 1e12,
    }


def whole_loop(corner, name, ring, codes, placement, cycles, ripple=None):
    """The whole transistor loop for cycles reference cycles from its placed release, with the
    supply sine of ripple from the first compare where one is given."""
    first, ref_delay, enable_at = placement
    stop = first + cycles * T_REF + T_REF / 3
    say(f"{name} run to {stop * 1e9:.0f} ns" + (f", {ripple['mv']:.0f} mV peak-to-peak at "
                                               f"{ripple['mhz']:.0f} MHz on the supply from "
                                               f"{first * 1e9:.1f} ns" if ripple else ""))
    probes = ["v(ref)", "v(fb)", "v(xcore.clkfb)", "v(clkout)", "i(vsupply)", "v(xcore.vci)",
              "v(xcore.vcp)", "v(xcore.xsrlf.c2a)", "v(xcore.xsrlf.c2b)"]
    lines = core_deck(corner, name, codes, ring, stop, ref_delay, enable_at, probes)
    if ripple:
        lines = [line for deck_line in lines
                 for line in supply_lines(deck_line, corner.vdd, first, stop, ripple)]
    text = run_deck(corner, name, lines, [f"{name}.txt"])
    points = measure.accepted_points(text, transient=True)
    say(f"{name} run: {points} accepted time points")
    data = measure.read_wrdata(corner.work / f"{name}.txt")
    ref = edges_of(data, "v(ref)", corner.vdd, skip_before=first - 1e-9)
    fb = edges_of(data, "v(fb)", corner.vdd, skip_before=first - T_REF / 2)
    if ref.size < cycles + 1:
        raise BenchError(f"{name} run: only {ref.size} reference edges after release")
    return data, ref, fb, points


def supply_lines(line, vdd, start, stop, ripple):
    """The deck's supply source as a piecewise-linear copy of the model's ramped sine from
    start to stop (s); every other line as it is."""
    if line.split()[:3] != ["vsupply", "vdd", "0"]:
        return [line]
    step_ns = 1e3 / (ripple["mhz"] * SUPPLY_POINTS_PER_PERIOD)
    since = np.arange(0.0, (stop - start) * 1e9 + step_ns, step_ns)
    levels = vdd + ramped_sine(since, ripple["mv"], ripple["mhz"], ripple["ramp_ns"])
    pairs = [f"{start + t * 1e-9:.6e} {level:.7f}" for t, level in zip(since, levels)]
    return [f"vsupply vdd 0 dc {vdd:.5f} pwl(0 {vdd:.5f}"] + [f"+ {pair}" for pair in pairs] + ["+ )"]


def transistor_run(corner, ring, codes, placement, cycles=TRANSISTOR_CYCLES):
    """The whole transistor loop released near lock; its figures are read over the first
    ten reference cycles, however long it runs."""
    first, _, enable_at = placement
    data, ref, fb, points = whole_loop(corner, "transistor", ring, codes, placement, cycles)
    errors = measure.phase_errors(ref, fb, window=T_REF / 2)
    clkfb = edges_of(data, "v(xcore.clkfb)", corner.vdd)
    window = ref[0], ref[TRANSISTOR_CYCLES]
    count = measure.cycles_over(clkfb, ref[0], TRANSISTOR_CYCLES * T_REF)
    supply = -data["i(vsupply)"]
    power = measure.average_power_w(data["time"], supply, corner.vdd, *window)

    # Free-running drift of fb over one reference period, just before release
    before = clkfb[(clkfb > enable_at - 15e-9) & (clkfb < enable_at)]
    if before.size < 3:
        raise BenchError("transistor run: too few oscillator edges before release")
    drift = N_LOCK * float(np.mean(np.diff(before))) - T_REF
    return {
        "errors": errors,
        "transistor_start_error_ns": errors[0] * 1e9,
        "free_drift_ps": drift * 1e12,
        "count_error": abs(count - TRANSISTOR_CYCLES * N_LOCK),
        "correction_sign": correction_sign(errors, drift),
        "power_mw": power * 1e3,
        "clkout": edges_of(data, "v(clkout)", corner.vdd),
        "points": points,
    }


def supply_run(corner, ring, codes, placement):
    """clkout edges of the whole transistor loop under the supply sine, from the same release."""
    data, _, _, points = whole_loop(corner, "transistor_sine", ring, codes, placement,
                                    SUPPLY_CYCLES, RIPPLE)
    return {"clkout": edges_of(data, "v(clkout)", corner.vdd), "points": points}


def supply_comparison(corner, params, ring, codes, placement, transistor, sine):
    """Supply TIE of the transistor loop and of the model over the same window after release,
    each from its runs with and without the sine."""
    first = placement[0] * 1e9
    start, stop = (first + cycle * T_NS for cycle in SUPPLY_WINDOW)
    tie_transistor = difference_tie_ps(sine["clkout"] * 1e9, transistor["clkout"] * 1e9, start,
                                       stop, T_NS / N_LOCK)
    tie_model = supply_model(corner, params, ring, codes, transistor["transistor_start_error_ns"],
                             SUPPLY_CYCLES, SUPPLY_WINDOW, RIPPLE)
    agreement = supply_agreement_pct(tie_model, tie_transistor)
    say(f"supply sine over reference cycles {SUPPLY_WINDOW[0]} to {SUPPLY_WINDOW[1]} after release: "
        f"TIE {tie_transistor:.1f} ps on transistors, {tie_model:.1f} ps in the model, "
        f"{agreement:.1f} % apart")
    return {"supply_tie_transistor_ps": tie_transistor, "supply_tie_model_ps": tie_model,
            "supply_agreement_pct": agreement, "supply_points": sine["points"],
            "supply_still_points": transistor["points"]}


def correction_sign(errors, drift):
    """1 when the loop's first correction moves fb toward the reference, -1 when away.

    The correction is the change of the error beyond the free-running drift.
    """
    if len(errors) < 2 or errors[0] == 0:
        raise BenchError("correction sign needs a non-zero start error and a second compare")
    correction = errors[0] + drift - errors[1]
    return 1 if correction * np.sign(errors[0]) > 0 else -1


def timing_run(corner, ring, codes, stop=200e-9):
    """Accepted time points and CPU seconds of the whole transistor deck."""
    lines = core_deck(corner, "timing", codes, ring, stop, 1e-9, 2e-9, ["v(fb)"])
    lines.insert(-1, "rusage time")
    text = run_deck(corner, "timing", lines, ["timing.txt"])
    points = measure.accepted_points(text, transient=True)
    times = [line.split("=")[-1].strip() for line in text.splitlines()
             if line.strip().startswith("Total analysis time")]
    if len(times) != 1:
        raise BenchError(f"the timing run printed {len(times)} CPU times")
    try:
        cpu = float(times[0])
    except ValueError:
        raise BenchError(f"unreadable CPU time '{times[0]}' in the timing run") from None
    return points, cpu


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("lock", "timing"):
        raise BenchError("usage: loop.py lock|timing")
    corner = Corner()

    target = N_LOCK * REF_HZ
    say(f"corner {corner.name}, target {target / 1e6:.0f} MHz")
    ring = tune(corner, target)
    say(f"band {ring['band']}, vci {ring['vci']:.4f} V, K_I {ring['k_i'] / 1e6:.0f} MHz/V, "
        f"K_P {ring['k_p'] / 1e6:.0f} MHz/V")
    caps = filter_caps(corner)
    caps["vcp_ring"], caps["vcp_parasitic"] = vcp_parasitic(corner, ring)
    pumps = pump_currents(corner, 40, 30)
    ip, ii = choose_codes(ring, pumps, caps, N_LOCK)
    say(f"C1 {caps['c1'] * 1e12:.2f} pF, C2 {caps['c2'] * 1e12:.3f} pF, codes ip {ip}, ii {ii}")
    if mode == "timing":
        points, cpu = timing_run(corner, ring, {"ip": ip, "ii": ii, "caps": caps})
        print(f"timing_points = {points}")
        print(f"timing_cpu_s = {cpu:.1f}")
        return

    # Run the settling run beside the transistor run and the model fit, which
    # together take less time, so that the bench holds two threads. Where the supply
    # sine runs too, the transistor run is as long as the sine run and serves as its
    # run without the sine, and the model fit moves behind the settling run.
    codes = {"ip": ip, "ii": ii, "caps": caps}
    supply = corner.name == SUPPLY_CORNER

    def settle_and_fit():
        settle = settling_run(corner, ring, codes)
        return settle, lock_parameters(corner, ring, caps, pumps, codes) if supply else None

    def transistor_and_rest():
        placement = place_reference(corner, "tran_place", codes, ring, TRANSISTOR_START_ERROR,
                                    behavioural=False)
        if not supply:
            return (placement, transistor_run(corner, ring, codes, placement), None,
                    lock_parameters(corner, ring, caps, pumps, codes))
        transistor = transistor_run(corner, ring, codes, placement, SUPPLY_CYCLES)
        return placement, transistor, supply_run(corner, ring, codes, placement), None

    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settle_and_fit)
        rest = pool.submit(transistor_and_rest)
        settle, params = settling.result()
        placement, transistor, sine, fitted = rest.result()
    params = params or fitted
    say(f"settling run: start {settle['start_error_ns']:.3f} ns, residual {settle['residual_ps']:.1f} ps")

    # Model's answer to the same step
    model_errors, agreement = lock_agreement(corner, params, ring, codes, settle["errors"])
    say(f"model against the settling run: largest gap {agreement:.1f} % of the start error")

    (corner.work / "lock.json").write_text(json.dumps({
        "ring": {key: value for key, value in ring.items()},
        "caps": caps, "pumps": pumps, "ip": ip, "ii": ii,
        "settle_errors_ns": [float(e) * 1e9 for e in settle["errors"]],
        "transistor_errors_ns": [float(e) * 1e9 for e in transistor["errors"]],
        "model_errors_ns": [float(e) for e in model_errors],
    }, indent=1, default=float))
    print(f"band = {ring['band']}")
    print(f"ip_code = {ip}")
    print(f"ii_code = {ii}")
    print(f"ki_mhz_per_v = {ring['k_i'] / 1e6:.2f}")
    print(f"kp_mhz_per_v = {ring['k_p'] / 1e6:.2f}")
    print(f"c2_pf = {caps['c2'] * 1e12:.4g}")
    print(f"vcp_parasitic_pf = {caps['vcp_parasitic'] * 1e12:.4g}")
    print(f"start_error_ns = {settle['start_error_ns']:.4g}")
    print(f"residual_ps = {settle['residual_ps']:.4g}")
    print(f"transistor_start_error_ns = {transistor['transistor_start_error_ns']:.4g}")
    for figure in ("free_drift_ps", "count_error", "correction_sign", "power_mw"):
        print(f"{figure} = {transistor[figure]:.4g}")
    print(f"agreement_pct = {agreement:.4g}")

    # Supply sine against the model, at the one corner that runs it
    if supply:
        for name, value in supply_comparison(corner, params, ring, codes, placement, transistor,
                                              sine).items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")


if __name__ == "__main__":
    run_command(main, "loop")
