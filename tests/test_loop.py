"""Loop bench arithmetic"""

import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from benchlib import loop_math, reuse, ring, slots, spice  # noqa: E402
from benchlib import model as model_lib  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402


# Correction sign
def test_late_fb_pulled_in_is_positive():
    assert loop.correction_sign(np.array([2e-9, 1.4e-9]), drift=0.0) == 1


def test_early_fb_pulled_in_is_positive():
    assert loop.correction_sign(np.array([-2e-9, -1.4e-9]), drift=0.0) == 1


def test_late_fb_pushed_out_is_negative():
    assert loop.correction_sign(np.array([1e-9, 1.3e-9]), drift=0.0) == -1


def test_drift_is_taken_out_before_the_sign():
    # fb drifts 200 ps later a cycle; the loop took 150 ps off that
    assert loop.correction_sign(np.array([1e-9, 1.05e-9]), drift=200e-12) == 1
    # fb drifts 200 ps earlier a cycle; the loop pushed it 100 ps back out
    assert loop.correction_sign(np.array([1e-9, 0.9e-9]), drift=-200e-12) == -1


def test_correction_sign_needs_a_start_error():
    with pytest.raises(BenchError):
        loop.correction_sign(np.array([0.0, 1e-10]), drift=0.0)


# Code bits
def test_code_bits_most_significant_first():
    assert spice.code_nodes("ip", 5, 4) == ["0", "vdd", "0", "vdd"]
    assert spice.code_nodes("band", 1, 3) == ["0", "0", "vdd"]
    assert spice.code_nodes("ip", 6, 4, high="code") == ["0", "code", "code", "0"]


def test_code_out_of_range_fails():
    with pytest.raises(BenchError):
        spice.code_nodes("ii", 64, 6)


# Pump codes from the loop equations
def design_point():
    ring = {"k_p": 270e6, "k_i": 800e6}
    caps = {"c2": 0.8e-12, "c1": 40e-12, "vcp_parasitic": 0.0}
    pumps = {"i_p_per_code": 1e-6, "i_i_per_code": 1e-6}
    return ring, caps, pumps


def test_codes_at_the_design_point():
    ring, caps, pumps = design_point()
    ip, ii = loop_math.choose_codes(ring, pumps, caps, 16)
    # beta_P = 0.3 with h = 0.875 and beta_I = 0.015 give about 41 and 30 uA
    assert ip == round(0.3 * 16 * 0.8e-12 / (0.875 * 270e6 * 4e-16) / 1e-6)
    assert 38 <= ip <= 43
    assert ii == 30


def test_codes_follow_gain_and_capacitance():
    ring, caps, pumps = design_point()
    ip, ii = loop_math.choose_codes(ring, pumps, caps, 16)
    ring2 = {"k_p": 540e6, "k_i": 1600e6}
    ip2, ii2 = loop_math.choose_codes(ring2, pumps, caps, 16)
    assert ip2 == pytest.approx(ip / 2, abs=1)
    assert ii2 == pytest.approx(ii / 2, abs=1)
    caps["vcp_parasitic"] = 0.8e-12
    ip3, _ = loop_math.choose_codes(ring, pumps, caps, 16)
    # Twice the charge capacitance, and the node carries one whole step onward
    assert ip3 == pytest.approx(ip * 2 * 0.875 / 1.875, abs=1)


def test_codes_out_of_range_fail():
    ring, caps, pumps = design_point()
    pumps["i_i_per_code"] = 0.1e-6
    with pytest.raises(BenchError):
        loop_math.choose_codes(ring, pumps, caps, 16)


def test_singular_matrix_recovered_by_gmin_stepping_passes():
    text = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.sb\n"
            "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\n")
    assert spice.operating_point_recovered(text)


def test_singular_matrix_without_recovery_fails():
    recovered_first = ("Warning: singular matrix:  check node a\nNote: True gmin stepping completed\n"
                       "Warning: singular matrix:  check node b\n")
    assert not spice.operating_point_recovered(recovered_first)
    assert not spice.operating_point_recovered("Warning: singular matrix:  check node a\n")
    assert spice.operating_point_recovered("")


# Error markers in an operating point search
OUT_OF_RANGE = "Error: 5.43817e+201, 2 out of range for ^\n    in line b.xpva.xrsb.x0.brbody\n"


def test_range_error_in_a_failed_search_later_recovered_passes():
    text = ("Note: Starting dynamic gmin stepping\n" + OUT_OF_RANGE
            + "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\n")
    assert spice.reported_errors(text) == []


def test_range_error_without_recovery_fails():
    failed = ("Note: Starting dynamic gmin stepping\n" + OUT_OF_RANGE
              + "Warning: Dynamic gmin stepping failed\n")
    assert spice.reported_errors(failed) == ["Error:"]
    unfinished = "Note: Starting dynamic gmin stepping\n" + OUT_OF_RANGE
    assert spice.reported_errors(unfinished) == ["Error:"]


def test_range_error_in_a_completed_search_fails():
    text = "Note: Starting dynamic gmin stepping\n" + OUT_OF_RANGE + "Note: Dynamic gmin stepping completed\n"
    assert spice.reported_errors(text) == ["Error:"]


def test_other_errors_fail_wherever_they_stand():
    inside = ("Note: Starting dynamic gmin stepping\nError: no such vector v(x)\n"
              "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
              "Note: True gmin stepping completed\n")
    assert spice.reported_errors(inside) == ["Error:"]
    assert spice.reported_errors("Error: Timestep too small\n") == ["Error:", "Timestep too small"]
    assert spice.reported_errors("") == []


# Operating point fallback in run_deck
GMIN_RECOVERED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                  "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
TRANSIENT_OP = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                "Note: Starting source stepping\nWarning: source stepping failed\n"
                "Note: Transient op started\nNote: Transient op finished successfully\n")
PRESET = [".ic v(xcore.vci)=0.62100 v(xcore.vcp)=0.85500", ".control", "tran 10p 1n", ".endc"]
FREE = [".control", "tran 10p 1n", ".endc"]
ACCEPTED = "Accepted timepoints = 50\n"


def run_with_log(monkeypatch, tmp_path, lines, log):
    """Run run_deck on a canned ngspice log."""
    def ngspice(command, cwd, stdout, stderr):
        stdout.write(log + ACCEPTED)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    for name in (reuse.ENVIRONMENT, slots.ENVIRONMENT):
        monkeypatch.delenv(name, raising=False)
    return spice.run_deck(SimpleNamespace(work=tmp_path), "deck", lines, [])


def test_transient_op_with_presets_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="transient op"):
        run_with_log(monkeypatch, tmp_path, PRESET, TRANSIENT_OP)


def test_transient_op_without_presets_passes(monkeypatch, tmp_path):
    assert run_with_log(monkeypatch, tmp_path, FREE, TRANSIENT_OP) == TRANSIENT_OP + ACCEPTED


@pytest.mark.parametrize("log", ["", GMIN_RECOVERED, GMIN_RECOVERED + "Note: Starting dynamic "
                                 "gmin stepping\nNote: Dynamic gmin stepping completed\n"])
def test_presets_with_a_found_operating_point_pass(monkeypatch, tmp_path, log):
    assert run_with_log(monkeypatch, tmp_path, PRESET, log) == log + ACCEPTED


@pytest.mark.parametrize("log", [
    "Note: Starting dynamic gmin stepping\n",
    "Note: Transient op finished successfully\n",
    "Note: Starting dynamic gmin stepping\nNote: True gmin stepping completed\n",
    "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
    TRANSIENT_OP[:TRANSIENT_OP.index("Note: Transient op finished")],
])
def test_garbled_operating_point_log_fails(monkeypatch, tmp_path, log):
    for lines in (PRESET, FREE):
        with pytest.raises(BenchError, match="operating point"):
            run_with_log(monkeypatch, tmp_path, lines, log)


# Rerun length of a ring probe
def test_rerun_spans_the_periods_seen_after_the_start_up():
    # Edges every 10 ns from 5 ns: 5 ns of start-up, then 11 periods with the margin
    length = ring.longer_run_ns(np.array([5e-9, 15e-9, 25e-9]), 30.0, 12)
    assert length == pytest.approx(5 + ring.RUN_MARGIN * 11 * 10)
    assert 130 < length < 150


def test_rerun_follows_the_period():
    fast = ring.longer_run_ns(np.array([1e-9, 6e-9, 11e-9]), 12.0, 12)
    slow = ring.longer_run_ns(np.array([1e-9, 11e-9, 21e-9]), 22.0, 12)
    assert slow - 1 == pytest.approx(2 * (fast - 1))


def test_rerun_grows_at_least_by_the_growth_factor():
    # Many edges with a short period already; the rerun must still be longer
    edges = np.arange(1, 10) * 1e-9
    assert ring.longer_run_ns(edges, 10.0, 12) == pytest.approx(ring.RUN_GROWTH * 10.0)


def test_rerun_without_a_period_is_blind():
    assert ring.longer_run_ns(np.array([]), 40.0, 10) == pytest.approx(ring.RUN_BLIND * 40.0)
    assert ring.longer_run_ns(np.array([20e-9]), 40.0, 10) == pytest.approx(ring.RUN_BLIND * 40.0)


@pytest.mark.parametrize("edges, stop_ns, needed", [
    ([15e-9, 5e-9, 25e-9], 30.0, 12),
    ([5e-9, 5e-9, 25e-9], 30.0, 12),
    ([5e-9, float("nan"), 25e-9], 30.0, 12),
    ([5e-9, 15e-9, 45e-9], 30.0, 12),
    ([-1e-9, 15e-9], 30.0, 12),
    ([5e-9, 15e-9], 0.0, 12),
    ([5e-9, 15e-9], float("nan"), 12),
    ([5e-9, 15e-9], 30.0, 1),
    ([[5e-9, 15e-9]], 30.0, 12),
])
def test_rerun_of_garbled_edges_fails(edges, stop_ns, needed):
    with pytest.raises(BenchError):
        ring.longer_run_ns(np.array(edges), stop_ns, needed)


# Supply TIE from the difference of two runs
def sine_edges(amplitude_ns=0.03, period=1.25, stop=400.0, drift=0.0):
    """clkout edges without and with a 10 MHz phase sine of the given amplitude; both runs
    share a standing drift, which the difference takes out."""
    still = np.arange(0.0, stop, period) + drift * np.arange(0.0, stop, period) ** 2
    return still, still + amplitude_ns * np.sin(2 * np.pi * 0.01 * still)


def test_difference_tie_of_a_known_sine():
    still, edges = sine_edges(drift=1e-4)
    assert model_lib.difference_tie_ps(edges, still, 100.0, 300.0, 1.25) == pytest.approx(60.0, rel=0.01)


def test_difference_tie_tells_twice_the_sine():
    still, edges = sine_edges(amplitude_ns=0.06)
    assert model_lib.difference_tie_ps(edges, still, 100.0, 300.0, 1.25) == pytest.approx(120.0, rel=0.01)


def test_edge_shifts_are_the_disturbed_run_less_the_still_one():
    still, edges = sine_edges()
    shifts = model_lib.edge_shifts(edges, still, 100.0, 300.0, 1.25)
    # 25 ns after a zero crossing at 100 ns the sine is at its peak, so the edge is late
    peak = int(np.argmin(np.abs(still[(still >= 100.0) & (still <= 300.0)] - 125.0)))
    assert shifts[peak] == pytest.approx(0.03, abs=1e-4)
    reverse = model_lib.edge_shifts(still, edges, 100.0, 300.0, 1.25)
    assert reverse[peak] == pytest.approx(-0.03, abs=2e-4)


def test_difference_tie_reads_only_its_window():
    still, edges = sine_edges()
    edges[still < 100.0] += 0.2
    assert model_lib.difference_tie_ps(edges, still, 100.0, 300.0, 1.25) == pytest.approx(60.0, rel=0.01)


@pytest.mark.parametrize("change", ["missing", "extra", "nan", "short", "falling"])
def test_difference_tie_of_garbled_edges_fails(change):
    still, edges = sine_edges()
    if change == "missing":
        edges = np.delete(edges, 150)
    elif change == "extra":
        edges = np.sort(np.append(edges, 187.6))
    elif change == "nan":
        edges[150] = np.nan
    elif change == "falling":
        edges[150], edges[151] = edges[151], edges[150]
    start, stop = (100.0, 300.0) if change != "short" else (100.0, 110.0)
    with pytest.raises(BenchError):
        model_lib.difference_tie_ps(edges, still, start, stop, 1.25)


def test_supply_agreement_over_the_transistors_tie():
    assert model_lib.supply_agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model_lib.supply_agreement_pct(100.0, 90.0) == pytest.approx(11.111, rel=1e-4)
    assert model_lib.supply_agreement_pct(200.0, 100.0) == pytest.approx(100.0)


@pytest.mark.parametrize("model_ps, transistor_ps", [
    (90.0, 0.0), (90.0, -50.0), (-1.0, 100.0), (float("nan"), 100.0), (90.0, None), ("90", 100.0)])
def test_supply_agreement_of_garbled_ties_fails(model_ps, transistor_ps):
    with pytest.raises(BenchError):
        model_lib.supply_agreement_pct(model_ps, transistor_ps)


def test_ramped_sine_rises_over_its_ramp():
    # 20 mV peak-to-peak at 10 MHz, full after 100 ns: a quarter period in, a quarter of 10 mV
    since = np.array([0.0, 25.0, 75.0, 125.0, 175.0])
    moved = model_lib.ramped_sine(since, 20.0, 10.0, 100.0)
    assert moved == pytest.approx([0.0, 0.0025, -0.0075, 0.01, -0.01], abs=1e-12)


def test_supply_lines_replace_the_supply_alone():
    ripple = {"mv": 20.0, "mhz": 10.0, "ramp_ns": 100.0}
    assert loop.supply_lines("vbench vbench 0 {vdd}", 1.71, 150e-9, 450e-9, ripple) == [
        "vbench vbench 0 {vdd}"]
    lines = loop.supply_lines("vsupply vdd 0 {vdd}", 1.71, 150e-9, 450e-9, ripple)
    assert lines[0].startswith("vsupply vdd 0 dc 1.71000 pwl(") and lines[-1] == "+ )"
    pairs = np.array([[float(word) for word in line.split()[1:]] for line in lines[1:-1]])
    assert pairs[0] == pytest.approx([150e-9, 1.71])
    assert pairs[-1][0] >= 450e-9 and np.all(np.diff(pairs[:, 0]) > 0)
    # Past the ramp the sine peaks 125 ns after the start and falls to its trough at 175 ns
    for since, level in ((125e-9, 1.72), (175e-9, 1.70)):
        point = pairs[np.argmin(np.abs(pairs[:, 0] - 150e-9 - since))]
        assert point == pytest.approx([150e-9 + since, level], abs=1e-12)


# Band table: the slow bands probed one deck at a time stop at the first band below the target
BAND_MHZ = (881, 607, 453, 364, 300, 257, 225, 200, 1700, 1200, 900, 700, 580, 490, 430, 380)


class FakeCorner:
    vdd = 1.8


def fake_ring(monkeypatch, runs):
    def deck(corner, name, points, stop_ns=40):
        runs.append((name, [point["band"] for point in points], stop_ns))
        return [BAND_MHZ[point["band"]] * 1e6 for point in points]

    def points(corner, name, points, stop_ns=40):
        return [deck(corner, f"{name}{index}", [point], stop_ns)[0] for index, point in enumerate(points)]

    monkeypatch.setattr(ring, "ring_deck", deck)
    monkeypatch.setattr(ring, "ring_points", points)


@pytest.mark.parametrize("target_mhz, band", [(400, 3), (330, 4), (280, 5), (900, 0), (460, 2)])
def test_one_deck_band_table_keeps_the_band_of_the_whole_table(monkeypatch, target_mhz, band):
    runs = []
    fake_ring(monkeypatch, runs)
    monkeypatch.setattr(ring, "TUNE_THREADS", 3)
    whole = ring.band_table(FakeCorner(), target_mhz * 1e6)
    monkeypatch.setattr(ring, "TUNE_THREADS", 1)
    runs.clear()
    probed = ring.band_table(FakeCorner(), target_mhz * 1e6)
    assert ring.nearest_band(probed, target_mhz * 1e6) == ring.nearest_band(whole, target_mhz * 1e6) == band
    slow = [code for _, codes, _ in runs for code in codes if code >= ring.BANDS_FIRST]
    first_below = next(code for code in range(8) if BAND_MHZ[code] <= target_mhz)
    assert slow == list(range(ring.BANDS_FIRST, max(first_below, ring.BANDS_FIRST - 1) + 1))


def test_one_deck_slow_probe_is_sized_from_the_band_step(monkeypatch):
    runs = []
    fake_ring(monkeypatch, runs)
    monkeypatch.setattr(ring, "TUNE_THREADS", 1)
    ring.band_table(FakeCorner(), 280e6)
    stops = {codes[0]: stop for _, codes, stop in runs}
    # Band 3 is guessed at 453 * 453 / 607 MHz, so it needs 607 / 453 times band 2's run
    assert stops[3] == pytest.approx(ring.RUN_MARGIN * ring.BANDS_NS * 607 / 453)
    assert stops[4] == pytest.approx(ring.RUN_MARGIN * ring.BANDS_NS * (453 / 364) ** 2)
    assert [name for name, _, _ in runs] == ["bands0", "bands1", "bands2", "bands_slow0", "bands_slow1", "bands_slow2"]
