"""Model bench arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from benchlib import blocks, front, loop_math, measure  # noqa: E402
from benchlib.bench import ROOT, BenchError  # noqa: E402
from benchlib.model import (TRACE_FIELDS, compile_model, errors_ns, parse_trace,  # noqa: E402
                            run_model, write_params)
from helpers import linear_loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T_NS = 20.0


def response(beta_p, beta_i, step=0.25, baseline=0.01):
    errors = baseline + linear_loop(beta_p, beta_i, step)
    frequencies, transfer = loop_math.closed_loop(baseline, errors, step)
    return loop_math.bandwidth_hz(frequencies, transfer), loop_math.peaking_db(transfer)


# Closed-loop figures against the discrete loop of the design point
def test_design_point_bandwidth_peaking_and_zero():
    bandwidth, peaking = response(0.30, 0.015)
    assert 3.3e6 < bandwidth < 3.6e6
    assert 0.85 < peaking < 1.1
    assert loop_math.zero_hz(0.30, 0.015) == pytest.approx(0.398e6, rel=0.01)


def test_bandwidth_follows_beta_p():
    low, _ = response(0.15, 0.0075)
    high, _ = response(0.60, 0.03)
    assert low < 2.2e6
    assert high > 6.0e6


def test_peaking_grows_with_the_integral_path():
    _, peaking = response(0.30, 0.06)
    assert peaking > 2.5


def test_step_of_the_wrong_sign_fails():
    errors = 0.01 + linear_loop(0.30, 0.015, 0.25)
    with pytest.raises(BenchError):
        loop_math.closed_loop(0.01, errors, -0.25)


def test_unsettled_response_fails():
    errors = 0.01 + linear_loop(0.30, 0.015, 0.25, cycles=25)
    with pytest.raises(BenchError):
        loop_math.closed_loop(0.01, errors, 0.25)


# Trace files
def loop_trace(path, beta_p=0.30, beta_i=0.015, step=0.25, baseline=0.01, n=16):
    """A model trace whose fb follows the linear loop after ref steps earlier."""
    before = 20
    errors = np.concatenate([np.full(before, baseline),
                             baseline + linear_loop(beta_p, beta_i, step, 160)])
    ref = 10000.0 + T_NS * np.arange(errors.size)
    ref[before:] -= step
    lines = ["enable 1000.000000", "lock 7500.000000", "fb_period 4.100000", "trim 40 30 1 22 0",
             "gains 178 78"]
    for time, error in zip(ref, errors):
        lines += [f"ref {time:.6f}", f"fb {time + error:.6f}"]
    lines.insert(5 + 2 * before, f"step {ref[before]:.6f} {step:.6f}")
    lines += ["state 0.900000 0.900000", "ripple 14000.000000 20.000 10.000"]
    period = 1.25
    lines += [f"out {20000 + k * period:.6f}" for k in range(400)]
    lines.append("done")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trace_round_trip_gives_the_loop(tmp_path):
    trace = parse_trace(loop_trace(tmp_path / "loop.trace"))
    assert trace["fb_period"] == [[4.1]]
    stepped, step = trace["step"][0]
    errors = errors_ns(trace, trace["ref"][0])
    ref = trace["ref"]
    before, after = errors[ref < stepped - 1e-3], errors[ref >= stepped - 1e-3]
    assert before.size == 20
    frequencies, transfer = loop_math.closed_loop(before.mean(), after, step)
    assert 3.3e6 < loop_math.bandwidth_hz(frequencies, transfer) < 3.6e6


def test_trace_without_the_count_period_fails(tmp_path):
    trace = parse_trace(loop_trace(tmp_path / "loop.trace"))
    trace["fb_period"] = []
    with pytest.raises(BenchError):
        model.loop_figures(trace, trace, 16, None, None, None, None, (117, 52), 1.8)


@pytest.mark.parametrize("name", ["model_trace_garbled.txt", "model_trace_unfinished.txt",
                                  "model_trace_unknown.txt", "no_such_trace.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(BenchError):
        parse_trace(CASES / name)


# Supply TIE
def test_tie_of_a_phase_modulated_clock():
    period, amplitude = 1.25, 0.030
    k = np.arange(800)
    edges = k * period + amplitude * np.sin(2 * np.pi * 10e-3 * k * period)
    assert loop_math.tie_pp_ps(edges, period) == pytest.approx(2e3 * amplitude, rel=0.01)
    assert loop_math.tie_pp_ps(edges + 0.002 * k, period) > 1e3


def test_tie_with_a_missing_edge_fails():
    edges = np.delete(np.arange(100) * 1.25, 50)
    with pytest.raises(BenchError):
        loop_math.tie_pp_ps(edges, 1.25)


# Loop constants
def test_betas_at_the_design_point():
    caps = {"c2": 0.8e-12, "vcp_parasitic": 0.0, "c1": 40e-12}
    beta_p, beta_i = loop_math.betas(16, 40e-6, 30e-6, 270e6, 800e6, caps, 0.875)
    assert beta_p == pytest.approx(0.875 * 270e6 * 40e-6 * 4e-16 / (16 * 0.8e-12))
    assert beta_p == pytest.approx(0.295, abs=0.005)
    assert beta_i == pytest.approx(0.015)
    caps["vcp_parasitic"] = 0.8e-12
    halved, _ = loop_math.betas(16, 40e-6, 30e-6, 270e6, 800e6, caps, 0.875)
    assert halved == pytest.approx(beta_p / 2)


def test_hold_fraction_from_the_timing():
    timing = {"pfd_delay_ns": 2.4, "cp_delay_ns": 0.1, "phases_select_off_ns": 0.5}
    assert loop_math.hold_fraction(timing) == pytest.approx(0.9)


# Ring table
def ring_table(band_0=1.6e9, high_0=2.0e9):
    """Band 0 and band 2 of the low range and band 0 of the high range over three vci, and every
    other code far slower."""
    slow = [0.15e9, 0.1e9, 0.05e9]
    table = {"grid": [0.45, 0.9, 1.35], "f": {code: slow for code in range(16)},
             "kp": {0: [0.5, 0.6, 0.7], 8: [0.3, 0.4, 0.5]},
             "kp2": {0: [0.0, 0.0, 0.0], 8: [0.0, 0.0, 0.0]},
             "supply": {code: 0.2 for code in range(16)}}
    table["f"].update({0: [2.0 * band_0, band_0, 0.5 * band_0], 2: [1.2e9, 0.8e9, 0.5e9],
                       8: [1.5 * high_0, high_0, 0.6 * high_0]})
    return table


def test_table_interpolates_and_applies_vcp():
    table = ring_table()
    assert loop_math.table_frequency(table, 2, 0.9, 0.9, 1.8) == pytest.approx(0.8e9)
    assert loop_math.table_frequency(table, 2, 0.675, 0.9, 1.8) == pytest.approx(1.0e9)
    assert loop_math.table_frequency(table, 2, 0.9, 1.0, 1.8) == pytest.approx(0.8e9 * (1 - 0.06))


def test_table_takes_the_high_range_gain():
    table = ring_table()
    assert loop_math.table_frequency(table, 8, 0.9, 1.0, 1.8) == pytest.approx(2.0e9 * (1 - 0.04))
    assert loop_math.range_of(8) == 8 and loop_math.range_of(15) == 8 and loop_math.range_of(7) == 0


def test_gains_and_lock_point():
    table = ring_table()
    _, k_i, k_p = loop_math.ring_gains(table, 2, 1.1, 1.8)
    assert k_i == pytest.approx(0.3e9 / 0.45, rel=1e-6)
    lock = model.lock_point(table, 0.9e9, 1.8, 4 / 3)
    assert lock["band"] == 2
    assert lock["vci"] == pytest.approx(0.675 + 0.225 / 2, abs=1e-6)
    assert k_p > 0


def test_lock_point_takes_the_high_range_only_past_the_tolerance():
    # Band 0 runs 1.6 GHz at VDD/2, 1.25 below 2 GHz, so the search stays in the low range
    table = ring_table()
    assert model.search_codes(table, 2.0e9, 1.8, 4 / 3) == list(range(8))
    assert model.lock_point(table, 2.0e9, 1.8, 4 / 3)["band"] == 0
    # At 1.4 GHz band 0 lies 1.43 below 2 GHz, and the high range's band 0 is taken
    table = ring_table(band_0=1.4e9)
    assert model.search_codes(table, 2.0e9, 1.8, 4 / 3) == [0] + list(range(8, 16))
    assert model.lock_point(table, 2.0e9, 1.8, 4 / 3)["band"] == 8
    # The same table with a tolerance of 1.5 stays low
    assert model.lock_point(table, 2.0e9, 1.8, 1.5)["band"] == 0


def test_lock_point_gives_a_near_tie_to_the_slower_band():
    # 1.04 GHz: band 0 at 1.31 GHz is 1.26 above, band 2 at 0.8 GHz is 1.30 below
    table = ring_table(band_0=1.3104e9)
    assert model.lock_point(table, 1.04e9, 1.8, 4 / 3)["band"] == 2
    assert model.lock_point(table, 1.04e9, 1.8, 4 / 3, tie=1.0)["band"] == 0
    # 1.088 GHz: band 2 is 1.36 below, 1.31 after the margin but outside the tolerance, and
    # band 0 1.32 above
    table = ring_table(band_0=1.436e9)
    assert model.lock_point(table, 1.088e9, 1.8, 4 / 3)["band"] == 0


def test_search_rank_in_both_orders():
    tie = 26 / 25
    above = model.search_rank(1.26e9, 1.0e9, 4 / 3, tie)
    below = model.search_rank(1.0e9 / 1.30, 1.0e9, 4 / 3, tie)
    assert above == pytest.approx(1.26)
    assert below == pytest.approx(1.25)
    assert below < above
    assert model.search_rank(1.0e9 / 1.36, 1.0e9, 4 / 3, tie) == pytest.approx(1.36)
    assert model.band_tie() == pytest.approx(tie)


def test_target_outside_the_band_fails():
    with pytest.raises(BenchError):
        model.lock_point(ring_table(), 3.5e9, 1.8, 4 / 3)


def test_band_tolerance_from_the_logic():
    assert model.band_tolerance() == pytest.approx(logic_tolerance())


def logic_tolerance():
    source = (Path(__file__).resolve().parents[1] / "rtl" / "pll_ctrl.sv").read_text()
    numerator = int(source.split("parameter int BAND_TOL_NUM = ")[1].split(",")[0])
    denominator = int(source.split("parameter int BAND_TOL_DEN = ")[1].split(",")[0])
    return numerator / denominator


def test_non_finite_parameter_fails(tmp_path):
    with pytest.raises(BenchError):
        write_params(tmp_path / "p.txt", {"c1": math.nan})


# Worst over N
def per_n(values):
    results = {}
    for n, (bw, lock_time) in zip(model.N_VALUES, values):
        results[n] = {"bw_mhz": bw, "peaking_db": bw / 4, "zero_ratio": bw / 30,
                      "lock_time_us": lock_time, "tie_ps": 10 * lock_time, "ip": n, "ii": n + 1,
                      "dcount": 3 * n, "clamped": False, "fb_period_ns": lock_time / 2}
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    bandwidths = list(np.linspace(2.6, 4.8, len(model.N_VALUES)))[::order]
    lock_times = list(np.linspace(6.0, 7.5, len(model.N_VALUES)))[::-order]
    figures = model.summarise(per_n(list(zip(bandwidths, lock_times))))
    assert figures["bw_min_mhz"] == pytest.approx(2.6)
    assert figures["bw_max_mhz"] == pytest.approx(4.8)
    assert figures["peaking_max_db"] == pytest.approx(1.2)
    assert figures["zero_bw_ratio_max"] == pytest.approx(0.16)
    assert figures["lock_time_max_us"] == pytest.approx(7.5)
    assert figures["tie_pp_ps"] == pytest.approx(75)
    assert figures["count_period_min_ns"] == pytest.approx(3.0)
    assert (figures["ip_n8"], figures["ii_n16"], figures["dcount_n16"]) == (8, 17, 48)
    assert figures["codes_clamped"] == 0


def test_one_clamped_code_is_reported():
    results = per_n([(3.0, 7.0)] * len(model.N_VALUES))
    results[12]["clamped"] = True
    assert model.summarise(results)["codes_clamped"] == 1


def test_missing_n_fails():
    results = per_n([(3.0, 7.0)] * len(model.N_VALUES))
    del results[11]
    with pytest.raises(BenchError):
        model.summarise(results)


# Agreement with the transistors
def test_agreement_is_the_largest_gap_over_the_start():
    transistor = np.array([2.0, 1.4, 0.9, 0.4, 0.1, -0.1] + [0.0] * 10)
    shifted = transistor.copy()
    shifted[3] += 0.1
    shifted[8] -= 0.05
    assert loop_math.agreement_pct(shifted, transistor) == pytest.approx(5.0)
    assert loop_math.agreement_pct(transistor, shifted) == pytest.approx(100 * 0.1 / 2.0)


def test_agreement_uses_the_common_cycles():
    transistor = np.linspace(2.0, 0.0, 30)
    assert loop_math.agreement_pct(transistor[:20] + 0.04, transistor) == pytest.approx(2.0)


def test_agreement_needs_cycles_and_a_start_error():
    with pytest.raises(BenchError):
        loop_math.agreement_pct(np.ones(5), np.ones(5))
    with pytest.raises(BenchError):
        loop_math.agreement_pct(np.ones(20), np.zeros(20))


# Ring runs
def ring_file(path, frequency, stop, delay=0.2e-9):
    t = np.arange(0, stop, 5e-12)
    tap = 0.9 + 0.8 * np.sin(2 * np.pi * frequency * t)
    clkfb = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (t - delay))
    lines = ["time v(tap) v(clkfb)"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, tap, clkfb)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ring_frequency_and_delay(tmp_path):
    frequency, delay = model.ring_frequency_of(ring_file(tmp_path / "r.txt", 800e6, 25e-9))
    assert frequency == pytest.approx(800e6, rel=1e-3)
    assert delay == pytest.approx(0.2e-9, abs=5e-12)


def test_short_ring_run_gives_a_rough_frequency(tmp_path):
    frequency, rough = model.ring_frequency_of(ring_file(tmp_path / "r.txt", 250e6, 25e-9))
    assert frequency is None
    assert rough == pytest.approx(250e6, rel=0.02)


def test_dead_ring_fails(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time v(tap) v(clkfb)\n" + "".join(f"{k * 1e-10:.3e} 1.2 0.0\n" for k in range(300)))
    with pytest.raises(BenchError):
        model.ring_frequency_of(path)


def test_paired_delay_takes_the_first_later_edge():
    starts = np.array([10.0, 30.0, 50.0, 70.0])
    ends = np.array([10.4, 10.9, 30.4, 50.4, 70.4, 75.0])
    assert front.paired_delay(starts, ends, 2.0) == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        front.paired_delay(starts, ends + 3.0, 2.0)


# Model runs
def small_model(tmp_path, body):
    source = tmp_path / "probe.sv"
    source.write_text("module probe;\n  integer fd;\n  string path;\n  initial begin\n"
                      "    void'($value$plusargs(\"trace=%s\", path));\n"
                      "    fd = $fopen(path, \"w\");\n" + body + "    $fclose(fd);\n    $finish;\n"
                      "  end\nendmodule\n")
    return compile_model(tmp_path, True, [source], top="probe")


def test_a_model_assertion_fails_the_run(tmp_path):
    image = small_model(tmp_path, '    $error("vcp outside the rails");\n    $fdisplay(fd, "done");\n')
    with pytest.raises(BenchError):
        run_model(tmp_path, image, "probe", tmp_path / "p.txt", {})


def test_a_clean_model_run_is_read(tmp_path):
    image = small_model(tmp_path, '    $fdisplay(fd, "ref 20.0");\n    $fdisplay(fd, "done");\n')
    trace = run_model(tmp_path, image, "probe", tmp_path / "p.txt", {})
    assert list(trace["ref"]) == [20.0]


def test_a_missing_model_source_fails(tmp_path):
    with pytest.raises(BenchError):
        compile_model(tmp_path, True, [tmp_path / "absent.sv"], top="probe")


# Model ring with the range bit
RING_PARAMS = {"vdd": 1.8, "ring_points": 2, "ring_floor_hz": 1e6, "ring_vci_0": 0.8,
               "ring_vci_1": 1.0, "ring_kp_0": 0.5, "ring_kp_1": 0.5, "ring_kp2_0": 0.0,
               "ring_kp2_1": 0.0, "ring_kp_high_0": 0.2, "ring_kp_high_1": 0.2,
               "ring_kp2_high_0": 0.0, "ring_kp2_high_1": 0.0, "ring_supply_0": 0.0,
               "ring_f_0_0": 600e6, "ring_f_0_1": 400e6, "ring_supply_8": 0.0,
               "ring_f_8_0": 1000e6, "ring_f_8_1": 800e6}


def ring_probe(tmp_path, params, code):
    """Edges of the model ring over 2 us at vci = 0.9 V and vcp = 1.0 V, as a frequency in Hz."""
    write_params(tmp_path / "ring.txt", params)
    source = tmp_path / "probe.sv"
    source.write_text(
        "`timescale 1ns/1fs\nmodule probe;\n  import model_params::*;\n"
        "  real vci = 0.9, vcp = 1.0, vdd = 1.8;\n"
        "  logic range, out;\n  logic [2:0] band;\n  int edges = 0;\n  string path;\n"
        "  ring_model oscillator (.vci, .vcp, .vdd, .range, .band, .out);\n"
        "  always @(posedge out) edges++;\n"
        "  initial begin\n    void'($value$plusargs(\"params=%s\", path));\n    load(path);\n"
        f"    #1 {{range, band}} = 4'd{code};\n"
        "    #2000;\n    $display(\"edges %0d\", edges);\n    $finish;\n  end\nendmodule\n")
    sources = [ROOT / "model" / "params.sv", ROOT / "model" / "ring.sv", source]
    image = compile_model(tmp_path, True, sources, top="probe")
    output = run_model(tmp_path, image, "probe", tmp_path / "ring.txt", {}, parse=False)
    edges = [int(line.split()[1]) for line in output.splitlines() if line.startswith("edges ")]
    return edges[0] / 2e-6


def test_model_ring_takes_each_range_with_its_own_gain(tmp_path):
    # Low: 500 MHz at 0.9 V, less 0.5/V x 0.1 V; high: 900 MHz, less 0.2/V x 0.1 V
    assert ring_probe(tmp_path, RING_PARAMS, 0) == pytest.approx(475e6, rel=0.002)
    assert ring_probe(tmp_path, RING_PARAMS, 8) == pytest.approx(882e6, rel=0.002)


def test_model_ring_without_a_code_or_its_gain_fails(tmp_path):
    with pytest.raises(BenchError):
        ring_probe(tmp_path, RING_PARAMS, 9)
    params = {name: value for name, value in RING_PARAMS.items() if name != "ring_kp_high_1"}
    with pytest.raises(BenchError):
        ring_probe(tmp_path, params, 0)


# Ring table runs
def test_high_groups_have_low_siblings():
    assert model.sibling_of("band8") == "band0" and model.sibling_of("band15") == "band7"
    assert model.sibling_of("kp8_down") == "kp0_down"
    assert model.sibling_of("band7") is None and model.sibling_of("kp0_up") is None


def table_groups(low_hz):
    points = model.VCI_POINTS
    return {"band0": [{"band": 0, "low_hz": low_hz} for _ in range(points)],
            "band8": [{"band": 8, "stop": 1.0, "step": 1.0} for _ in range(points)]}


def recorded_batches(monkeypatch):
    batches = []

    def measured(corner, pool, groups):
        batches.append(sorted(groups))
        for points in groups.values():
            for point in points:
                point["frequency"] = point["low_hz"] if point["band"] < 8 else 1.5 * point.get("low_hz", 0)

    monkeypatch.setattr(model, "measure_ring", measured)
    return batches


def test_high_points_are_sized_from_their_siblings(monkeypatch):
    batches = recorded_batches(monkeypatch)
    groups = table_groups(2e8)
    model.measure_table(None, None, groups)
    assert batches == [["band0"], ["band8"]]
    assert groups["band8"][0]["stop"] == pytest.approx(model.RING_SETTLE + 8 / 2e8)
    assert groups["band8"][0]["step"] == pytest.approx(1 / (50 * 2e8))


def test_high_range_is_left_out_where_the_search_cannot_take_it(monkeypatch):
    batches = recorded_batches(monkeypatch)
    groups = table_groups(7e8)
    model.measure_table(None, None, groups)
    assert batches == [["band0"]] and "band8" not in groups


def test_high_range_is_run_near_the_search_threshold(monkeypatch):
    batches = recorded_batches(monkeypatch)
    groups = table_groups(6.2e8)
    model.measure_table(None, None, groups)
    assert batches == [["band0"], ["band8"]]


def pulse_train(starts, widths, stop=200e-9, step=10e-12, high=1.8):
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for start, width in zip(starts, widths):
        level[(time >= start) & (time < start + width)] = high
    return time, level


def limit_data(up_widths, dn_widths):
    starts = [5e-9 + 20e-9 * k for k in range(len(up_widths))]
    time, up = pulse_train(starts, up_widths)
    _, dn = pulse_train([t + 10e-9 for t in starts], dn_widths)
    return {"time": time, "v(up_late)": up, "v(dn_early)": dn}


def test_limited_width_of_ended_pulses():
    data = limit_data([4e-9, 3e-9, 3e-9, 3e-9], [0.4e-9, 5e-9, 2e-9, 2e-9])
    assert front.limited_width(data, 0.9) == pytest.approx(4.5e-9, abs=20e-12)


def test_pulse_that_was_not_ended_fails():
    data = limit_data([2e-9, 2e-9, 2e-9, 10e-9], [2e-9, 2e-9, 2e-9, 2e-9])
    with pytest.raises(BenchError):
        front.limited_width(data, 0.9)


def test_too_few_long_pulses_fail():
    data = limit_data([2e-9, 2e-9, 2e-9, 2e-9], [2e-9, 0.4e-9, 0.4e-9, 0.4e-9])
    with pytest.raises(BenchError):
        front.limited_width(data, 0.9)


def loss_trace(before, after, relock=True):
    trace = {key: [] for key in TRACE_FIELDS}
    trace["lock"] = [[5000.0]]
    trace["refloss"] = [[10000.0, before, after]]
    if relock:
        trace["relock"] = [[4800.0]]
    return trace


@pytest.mark.parametrize("after", [20.4, 19.6])
def test_reference_loss_drift_either_way(after):
    figures = model.ref_loss(loss_trace(20.0, after), "in lock")
    assert figures["drift"] == pytest.approx(2.0)
    assert figures["relock"] == pytest.approx(4.8)


def test_reference_loss_without_relock_fails():
    with pytest.raises(BenchError):
        model.ref_loss(loss_trace(20.0, 20.1, relock=False), "in lock")


def test_reference_loss_without_the_stop_fails():
    trace = loss_trace(20.0, 20.1)
    trace["refloss"] = []
    with pytest.raises(BenchError):
        model.ref_loss(trace, "in lock")


def ride_trace(before, after):
    trace = loss_trace(before, after)
    trace["ride"] = [[9900.0]]
    return trace


@pytest.mark.parametrize("order", [(20.1, 20.3), (20.3, 20.1)])
def test_reference_losses_take_the_worst_case(order):
    figures = model.ref_losses({"lock": loss_trace(20.0, order[0]),
                                "ride": ride_trace(20.0, order[1])})
    assert figures["ref_loss_drift_pct"] == pytest.approx(1.5)
    assert figures["ref_loss_lock_drift_pct"] == pytest.approx(5 * (order[0] - 20.0))


def test_reference_loss_outside_a_ride_through_fails():
    with pytest.raises(BenchError):
        model.ref_losses({"lock": loss_trace(20.0, 20.1), "ride": loss_trace(20.0, 20.1)})


def step_trace(errors_ns, out_period_ns=1.25, gap_at=None, n=16):
    """Reference edges every 20 ns, fb at the given errors, a supply step at the 20th edge."""
    trace = {key: [] for key in TRACE_FIELDS}
    ref = 1000.0 + 20.0 * np.arange(len(errors_ns))
    trace["ref"] = ref
    trace["fb"] = ref + np.asarray(errors_ns)
    out = np.arange(ref[0], ref[-1], out_period_ns)
    if gap_at is not None:
        out = np.delete(out, gap_at)
    trace["out"] = out
    trace["lock"] = [[500.0]]
    trace["supply"] = [[ref[20] - 10.0, 90.0], [ref[60] - 10.0, 0.0]]
    return trace


def test_supply_step_reads_the_largest_error_of_either_sign():
    errors = np.zeros(100)
    errors[25], errors[65] = 1.5, -2.5
    result = model.supply_step(step_trace(errors), 16)
    assert result["error_ns"] == pytest.approx(2.5)
    assert result["missing"] == 0 and result["oe_drops"] == 0


def test_supply_step_counts_a_missing_clkout_pulse():
    result = model.supply_step(step_trace(np.zeros(100), gap_at=500), 16)
    assert result["missing"] == 1


def test_supply_step_without_its_second_edge_fails():
    trace = step_trace(np.zeros(100))
    trace["supply"] = trace["supply"][:1]
    with pytest.raises(BenchError):
        model.supply_step(trace, 16)


@pytest.mark.parametrize("errors", [(2.0, 4.0), (4.0, 2.0)])
def test_supply_steps_take_the_largest_error(errors):
    steps = {8: {"error_ns": errors[0], "oe_drops": 0, "restarts": 0, "missing": 0},
             16: {"error_ns": errors[1], "oe_drops": 1, "restarts": 0, "missing": 0}}
    figures = model.supply_steps(steps, 6.0)
    assert figures["step_error_ns"] == 4.0
    assert figures["limit_over_step"] == pytest.approx(1.5)
    assert figures["step_oe_drops"] == 1


@pytest.mark.parametrize("vdd, step", [(1.8, 90.0), (1.71, 90.0), (1.89, -90.0)])
def test_supply_step_stays_inside_the_range(vdd, step):
    assert model.supply_step_mv(vdd) == step


def test_vhalf_fit_of_one_pole():
    tau = 15e-9
    ripple = 0.5 / math.sqrt(1 + (2 * math.pi * 10e6 * tau) ** 2)
    fit = blocks.vhalf_follow((0.5, 0.5), (1 - ripple, ripple), 10e6)
    assert fit["tau_ns"] == pytest.approx(15.0, rel=1e-6)
    assert fit["drop_dc"] == 0.5


def test_vhalf_fit_refuses_a_rising_drop():
    with pytest.raises(BenchError):
        blocks.vhalf_follow((0.5, 0.5), (0.4, 0.6), 10e6)


# Settled supply steps
def two_rate_file(path, early, late, switch, stop):
    t = np.arange(0, stop, 5e-12)
    phase = np.where(t < switch, early * t, early * switch + late * (t - switch))
    tap = 0.9 + 0.8 * np.sin(2 * np.pi * phase)
    lines = ["time v(tap) v(clkfb)"] + [f"{a:.6e} {b:.6e} 0.0" for a, b in zip(t, tap)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_window_frequency_reads_only_the_later_edges(tmp_path):
    path = two_rate_file(tmp_path / "r.txt", 300e6, 400e6, 10e-9, 40e-9)
    assert model.window_frequency(path, 12e-9) == pytest.approx(400e6, rel=1e-3)
    assert model.window_frequency(path, 0.0) < 390e6


def test_window_frequency_stops_where_asked(tmp_path):
    path = two_rate_file(tmp_path / "r.txt", 300e6, 400e6, 20e-9, 40e-9)
    assert model.window_frequency(path, 2e-9, 19e-9) == pytest.approx(300e6, rel=1e-3)
    assert model.window_frequency(path, 2e-9) > 330e6


def test_supply_runs_read_the_first_length_inside_the_second(monkeypatch):
    ring = SettlingRing(0.25, 0.01)
    monkeypatch.setattr(model, "ring_deck", ring)
    found = model.settle_code(FakeCorner(), 3, 500e6)
    assert ring.decks == ["supply3_0"] and ring.stops == [[pytest.approx(80e-9)]]
    assert found["values"] == [pytest.approx(0.25 * (1 - 0.01)), pytest.approx(0.25 * (1 - 0.005))]


def test_window_frequency_fails_past_the_run_or_on_a_dead_tap(tmp_path):
    with pytest.raises(BenchError):
        model.window_frequency(two_rate_file(tmp_path / "r.txt", 300e6, 400e6, 10e-9, 20e-9), 19.5e-9)
    path = tmp_path / "dead.txt"
    path.write_text("time v(tap) v(clkfb)\n" + "".join(f"{k * 1e-10:.3e} 1.2 0.0\n" for k in range(300)))
    with pytest.raises(BenchError):
        model.window_frequency(path, 5e-9)
    with pytest.raises(Exception):
        model.window_frequency(tmp_path / "missing.txt", 5e-9)


def test_pair_sensitivity_and_its_sign():
    base, stepped = {"frequency": 500e6}, {"frequency": 503e6}
    assert model.pair_sensitivity([base, stepped]) == pytest.approx(0.2)
    assert model.pair_sensitivity([stepped, base]) == pytest.approx(-0.006 / 1.006 / 0.03)


def test_supply_gap_is_relative_to_the_longer_run():
    assert model.supply_gap(0.30, 0.31) == pytest.approx(0.01 / 0.31)
    assert model.supply_gap(0.31, 0.30) == pytest.approx(0.01 / 0.30)
    with pytest.raises(BenchError):
        model.supply_gap(0.01, 0.0)


class SettlingRing:
    """Fake ring runs whose supply step reads low by a share that halves as the run doubles."""

    def __init__(self, settled, first_error):
        self.settled, self.first_error, self.decks, self.stops = settled, first_error, [], []

    def __call__(self, corner, name, points, options=()):
        assert options == model.SUPPLY_OPTIONS
        self.decks.append(name)
        self.stops.append(sorted({point["stop"] for point in points}))
        for point in points:
            stepped = point["vdd"] > corner.vdd
            for key, length in (("frequency", point["stop"]), ("early_frequency", point["stop"] / 2)):
                sensitivity = self.settled * (1 - self.first_error * model.SUPPLY_RUN / length)
                point[key] = 500e6 * (1 + sensitivity * model.SUPPLY_STEP * stepped)


class FakeCorner:
    vdd = 1.8


def test_supply_runs_double_until_two_lengths_agree(monkeypatch):
    ring = SettlingRing(0.25, 0.06)
    monkeypatch.setattr(model, "ring_deck", ring)
    found = model.settle_code(FakeCorner(), 3, 500e6)
    assert ring.decks == ["supply3_0", "supply3_1"]
    assert ring.stops == [[pytest.approx(80e-9)], [pytest.approx(160e-9)]]
    assert found["lengths"] == [pytest.approx(80e-9), pytest.approx(160e-9)]
    assert found["sensitivity"] == pytest.approx(0.25 * (1 - 0.06 / 4), rel=1e-6)


def test_supply_runs_that_never_agree_stop_the_bench(monkeypatch):
    monkeypatch.setattr(model, "ring_deck", SettlingRing(0.25, 0.8))
    with pytest.raises(BenchError):
        model.settle_code(FakeCorner(), 3, 500e6)


def test_a_deck_at_the_wrong_temperature_fails():
    class Cold:
        temperature = -40.0
    model.check_temperature(Cold(), "d", "Doing analysis at TEMP = -40.000000 and TNOM = 27.0\n")
    for text in ("Doing analysis at TEMP = 125.000000 and TNOM = 27.0\n", "no analysis\n"):
        with pytest.raises(BenchError):
            model.check_temperature(Cold(), "d", text)
    model.check_temperature(FakeCorner(), "d", "Doing analysis at TEMP = 125.000000\n")


def test_start_table_names_match_the_ring_model():
    table = {"grid": [0.5, 0.9, 1.3], "f": {0: [3e8, 2e8, 1e8], 8: [6e8, 5e8, 4e8]},
             "supply": {0: 0.2, 8: 0.3}, "kp": {0: [0.1] * 3, 8: [0.2] * 3},
             "kp2": {0: [0.0] * 3, 8: [0.01] * 3}}
    values = model.start_params(table)
    assert values["ring_start_points"] == 3
    assert values["ring_start_f_8_2"] == 4e8
    assert "ring_start_supply_0" not in values
    assert values["ring_start_kp_high_1"] == 0.2
    assert values["ring_start_kp2_2"] == 0.0
    source = (ROOT / "model" / "ring.sv").read_text()
    for name in ("f_", "kp_", "kp2_", "points"):
        assert f'"{name}' in source or f'%s{name}' in source or f'start_{name}' in source


def heated_trace(n=16, oe_falls=0):
    period = T_NS / n
    trace = {key: [] for key in TRACE_FIELDS}
    trace["lock"] = [[5000.0]]
    trace["heat"] = [[5000.0, 20000.0], [25000.0, 0.0]]
    trace["trim"] = [[20, 10, 8, 115, 0]]
    trace["state"] = [[1.05, 0.855]]
    trace["ripple"] = [[30000.0, 20.0, 10.0]]
    trace["oe_fall"] = [[26000.0]] * oe_falls
    edges = 40000.0 + period * np.arange(200)
    trace["out"] = edges + 0.03 * np.sin(2 * np.pi * edges / 100.0)
    return trace


def test_heated_counts_read_drops_and_the_lock_point():
    found = model.heated_counts(heated_trace(oe_falls=2), 16)
    assert found == {"unlocks": 0, "oe_drops": 2, "restarts": 0, "vci": 1.05}


@pytest.mark.parametrize("key", ["heat", "trim", "state", "ripple", "lock"])
def test_heated_trace_missing_its_lines_fails(key):
    trace = heated_trace()
    trace[key] = trace[key][:-1]
    with pytest.raises(BenchError):
        model.heated_counts(trace, 16)


def test_heated_trace_that_timed_out_fails():
    trace = heated_trace()
    trace["timeout"] = [[35000.0]]
    with pytest.raises(BenchError):
        model.heated_counts(trace, 16)


def test_calibration_codes_from_the_trim_line():
    found = model.calibration_codes(heated_trace(), 11)
    assert (found["ip"], found["ii"], found["code"], found["dcount"]) == (20, 10, 8, 115)
    assert found["vci"] == 1.05 and found["cal_error"] == 0
    trace = heated_trace()
    trace["unlock"] = [[6000.0]]
    with pytest.raises(BenchError):
        model.calibration_codes(trace, 11)
    trace = heated_trace()
    trace["trim"] = []
    with pytest.raises(BenchError):
        model.calibration_codes(trace, 11)


# Lock points against the ring table's vci span
GRID = [0.45, 0.585, 0.72, 0.855, 0.99, 1.125, 1.26]


def test_span_margin_inside_on_the_edge_and_outside():
    assert model.span_margin(GRID, {11: 1.09}) == (pytest.approx(0.17), 11)
    assert model.span_margin(GRID, {11: 0.55}) == (pytest.approx(0.10), 11)
    assert model.span_margin(GRID, {11: 1.26}) == (pytest.approx(0.0), 11)
    assert model.span_margin(GRID, {11: 1.297}) == (pytest.approx(-0.037), 11)
    assert model.span_margin(GRID, {8: 0.40}) == (pytest.approx(-0.05), 8)


def test_check_span_passes_on_the_edge_and_fails_outside():
    assert model.check_span(GRID, {11: 1.26}, "test") == pytest.approx(0.0)
    assert model.check_span(GRID, {11: 0.45}, "test") == pytest.approx(0.0)
    with pytest.raises(BenchError):
        model.check_span(GRID, {11: 1.297}, "test")
    with pytest.raises(BenchError):
        model.check_span(GRID, {9: 0.449}, "test")


@pytest.mark.parametrize("order", [(1.09, 1.20), (1.20, 1.09)])
def test_span_margin_takes_the_worst_n_in_either_order(order):
    points = dict(zip((11, 12), order))
    margin, worst = model.span_margin(GRID, points)
    assert margin == pytest.approx(0.06)
    assert points[worst] == 1.20
    points = dict(zip((11, 12), (0.50, 1.23) if order[0] < order[1] else (1.23, 0.50)))
    margin, worst = model.span_margin(GRID, points)
    assert margin == pytest.approx(0.03) and points[worst] == 1.23


def test_span_margin_without_points_fails():
    with pytest.raises(BenchError):
        model.span_margin(GRID, {})


def test_neighbours_of_a_target():
    # Band 0 runs 1.6 GHz at VDD/2, band 2 0.8 GHz and every other low code 0.1 GHz
    table = ring_table()
    assert model.neighbours(table, 1.0e9, 1.8, 4 / 3) == (0, 2)
    with pytest.raises(BenchError):
        model.neighbours(table, 2.0e9, 1.8, 4 / 3)


def test_check_temperatures_of_the_cold_decks(tmp_path):
    (tmp_path / "a.sp").write_text("* a\n")
    (tmp_path / "a.log").write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.0\n")
    (tmp_path / "run.log").write_text("a model log with no deck beside it\n")
    assert model.check_temperatures(tmp_path, -40.0) == 1
    (tmp_path / "b.sp").write_text("* b\n")
    (tmp_path / "b.log").write_text("Doing analysis at TEMP = 125.000000 and TNOM = 27.0\n")
    with pytest.raises(BenchError):
        model.check_temperatures(tmp_path, -40.0)
    (tmp_path / "b.log").write_text("no analysis line\n")
    with pytest.raises(BenchError):
        model.check_temperatures(tmp_path, -40.0)
    with pytest.raises(BenchError):
        model.check_temperatures(tmp_path / "empty", -40.0)


HEAT_PROBE = """`timescale 1ns/1fs
module heat_probe;
  import model_params::*;
  real vci = 0.9, vcp = 0.9, vdd = 1.8, heat = 0.25;
  logic out;
  real last;
  string path;
  ring_model ring (.vci, .vcp, .vdd, .heat, .range(1'b0), .band(3'd0), .out);
  task automatic period_at(input real warmth, input real supply);
    heat = warmth;
    vdd = supply;
    repeat (3) @(posedge out);
    last = $realtime;
    @(posedge out);
    $display("period %.6f %.6f %.6f", warmth, supply, $realtime - last);
  endtask
  initial begin
    void'($value$plusargs("params=%s", path));
    load(path);
    #1;
BODY
    $finish;
  end
endmodule
"""


def probe_periods(tmp_path, params, body):
    path = tmp_path / "p.txt"
    write_params(path, params)
    source = tmp_path / "heat_probe.sv"
    source.write_text(HEAT_PROBE.replace("BODY", body))
    image = compile_model(tmp_path, True, [ROOT / "model" / "params.sv", ROOT / "model" / "ring.sv",
                                           source], top="heat_probe")
    output = run_model(tmp_path, image, "heat", path, {}, parse=False)
    return {(float(w[1]), float(w[2])): float(w[3])
            for w in (line.split() for line in output.splitlines()) if w and w[0] == "period"}


def test_ring_model_takes_its_supply_sensitivity_over_vci(tmp_path):
    params = {"vdd": 1.8, "ring_points": 2, "ring_floor_hz": 1e6, "ring_vci_0": 0.5,
              "ring_vci_1": 1.3, "ring_kp_0": 0.0, "ring_kp_1": 0.0, "ring_kp2_0": 0.0,
              "ring_kp2_1": 0.0, "ring_supply_0": 0.9, "ring_supply_0_0": 0.1,
              "ring_supply_0_1": 0.5, "ring_f_0_0": 1.0e9, "ring_f_0_1": 1.0e9}
    periods = probe_periods(tmp_path, params, "    period_at(1.0, 1.8);\n    period_at(1.0, 1.98);\n")
    assert periods[1.0, 1.8] == pytest.approx(1.0, rel=1e-3)
    assert periods[1.0, 1.98] == pytest.approx(1 / 1.03, rel=1e-3)


def test_ring_model_blends_its_start_table_as_it_heats(tmp_path):
    params = {"vdd": 1.8, "ring_points": 2, "ring_floor_hz": 1e6, "ring_vci_0": 0.5,
              "ring_vci_1": 1.3, "ring_kp_0": 0.0, "ring_kp_1": 0.0, "ring_kp2_0": 0.0,
              "ring_kp2_1": 0.0, "ring_supply_0": 0.0, "ring_f_0_0": 1.0e9, "ring_f_0_1": 1.0e9,
              "ring_start_points": 2, "ring_start_kp_0": 0.0, "ring_start_kp_1": 0.0,
              "ring_start_kp2_0": 0.0, "ring_start_kp2_1": 0.0, "ring_start_supply_0": 0.0,
              "ring_start_f_0_0": 0.5e9, "ring_start_f_0_1": 0.5e9}
    periods = probe_periods(tmp_path, params, "    period_at(0.0, 1.8);\n    period_at(1.0, 1.8);\n"
                            "    period_at(0.5, 1.8);\n")
    assert periods[0.0, 1.8] == pytest.approx(2.0, rel=1e-3)
    assert periods[1.0, 1.8] == pytest.approx(1.0, rel=1e-3)
    assert periods[0.5, 1.8] == pytest.approx(1 / 0.75, rel=1e-3)


def test_supply_pair_moves_both_controls_with_the_supply():
    base, stepped = model.supply_pair(FakeCorner(), 8, 500e6, 80e-9, vci=1.2)
    assert (base["vci"], base["vcp"], base["vdd"]) == (1.2, 0.9, 1.8)
    assert stepped["vci"] == pytest.approx(1.2 + 0.054)
    assert stepped["vcp"] == pytest.approx(0.954) and stepped["vdd"] == pytest.approx(1.854)
    assert base["window"] == pytest.approx(40e-9) and base["step"] == pytest.approx(4e-11)


def test_bracket_gives_the_interpolation_points():
    grid = [0.45, 0.6, 0.75, 0.9, 1.05]
    assert model.bracket(grid, 0.7) == {1, 2}
    assert model.bracket(grid, 0.3) == {0, 1}
    assert model.bracket(grid, 1.2) == {3, 4}


def test_sensitivity_over_vci_is_held_beyond_the_measured_points(monkeypatch):
    def settle(corner, code, frequency, vci, name):
        return {"sensitivity": vci, "values": [vci, vci], "lengths": [1e-8, 2e-8]}
    monkeypatch.setattr(model, "settle_code", settle)

    class Pool:
        def submit(self, function, *args):
            class Done:
                def result(self, value=function(*args)):
                    return value
            return Done()
    table = {"grid": [0.4, 0.6, 0.8, 1.0], "f": {8: [9e8, 8e8, 7e8, 6e8]}}
    found = model.supply_over_vci(FakeCorner(), Pool(), table, {8: {1, 2}})
    assert set(found) == {(8, 1), (8, 2)}
    assert table["supply_vci"][8] == [0.6, 0.6, 0.8, 0.8]


def test_model_params_write_the_supply_over_vci_under_the_ring_model_names():
    from benchlib.model import model_params

    class Corner:
        vdd = 1.8
    table = {"grid": [0.5, 0.9, 1.3], "f": {0: [3e8, 2e8, 1e8]}, "supply": {0: 0.2},
             "kp": {0: [0.1] * 3}, "kp2": {0: [0.0] * 3}, "supply_vci": {0: [0.3, 0.2, 0.1]}}
    timing = {key: 1.0 for key in ("pfd_delay_ns", "pfd_reset_ns", "pfd_width_offset_ns",
                                   "pfd_wide_ns", "pfd_limit_ns", "phases_select_off_ns",
                                   "phases_select_on_ns", "phases_reset_off_ns",
                                   "phases_reset_on_ns", "cp_delay_ns")}
    pumps = {"up_dn_mismatch_pct": 0.0, "i_p_per_code": 1e-6, "i_i_per_code": 1e-6}
    caps = {"c1": 4e-11, "c2": 8e-13, "vcp_parasitic": 4e-13}
    charges = {"codes": (40, 30), "cp": 0.0, "ci": 0.0}
    vhalf = {"drop_dc": 0.5, "tau_ns": 50.0}
    values = model_params(Corner(), table, timing, pumps, caps, charges, {"pva": 0.2, "divider": 0.4},
                          vhalf)
    assert values["ring_supply_0"] == 0.2
    assert [values[f"ring_supply_0_{k}"] for k in range(3)] == [0.3, 0.2, 0.1]
    table["supply_vci"][0] = [0.3, 0.2]
    with pytest.raises(BenchError):
        model_params(Corner(), table, timing, pumps, caps, charges, {"pva": 0.2, "divider": 0.4},
                     vhalf)


def test_rival_codes_take_both_sides_of_a_near_tie():
    # ff_cold at N = 8: 422 MHz is 1.055 above 400 MHz, 363 MHz 1.102 below (1.060 after the tie)
    table = {"grid": [0.45, 0.945, 1.44], "f": {
        code: [1.1 * f, f, 0.9 * f] for code, f in
        enumerate([1153e6, 818e6, 622e6, 506e6, 422e6, 363e6, 318e6, 285e6])}}
    assert model.rival_codes(table, 400e6, 1.89, 4 / 3, tie=26 / 25) == [4, 5]
    # a clear lead keeps one code, whichever side it is on
    assert model.rival_codes(table, 420e6, 1.89, 4 / 3, tie=26 / 25) == [4]
    assert model.rival_codes(table, 365e6, 1.89, 4 / 3, tie=26 / 25) == [5]


def test_kept_points_take_a_list_of_codes():
    table = ring_table()
    points = model.kept_points(table, lambda target: [0, 2], 1.8, [1.0e9])
    assert set(points) == {0, 2}
    assert points[0] == {1, 2} and points[2] == {0, 1}
    assert model.kept_points(table, lambda target: 2, 1.8, [1.0e9]) == {2: {0, 1}}
