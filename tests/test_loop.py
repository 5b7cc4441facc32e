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
from benchlib import loop_math, ring, spice  # noqa: E402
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
