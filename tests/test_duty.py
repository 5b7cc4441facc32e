"""Duty bench arithmetic"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import duty  # noqa: E402
from benchlib import measure, ring, rtl  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402


# Probe rerun length
def test_probe_rerun_holds_the_edges_in_its_last_two_thirds():
    # 10 ns period, six edges with the margin in the last two thirds
    length = duty.probe_run_ns(np.array([4e-9, 14e-9, 24e-9]), 30.0, 6)
    assert length == pytest.approx(1.5 * duty.RUN_MARGIN * 6 * 10)
    assert 100 < length < 125


def test_probe_rerun_follows_the_period():
    fast = duty.probe_run_ns(np.array([2e-9, 7e-9, 12e-9, 17e-9]), 20.0, 6)
    slow = duty.probe_run_ns(np.array([2e-9, 12e-9, 22e-9]), 30.0, 6)
    assert slow == pytest.approx(2 * fast)


def test_probe_rerun_grows_at_least_by_the_growth_factor():
    edges = np.arange(1, 30) * 1e-9
    assert duty.probe_run_ns(edges, 30.0, 6) == pytest.approx(duty.RUN_GROWTH * 30.0)


def test_probe_rerun_without_a_period_is_blind():
    assert duty.probe_run_ns(np.array([]), 30.0, 6) == pytest.approx(duty.RUN_BLIND * 30.0)
    assert duty.probe_run_ns(np.array([12e-9]), 30.0, 6) == pytest.approx(duty.RUN_BLIND * 30.0)


@pytest.mark.parametrize("edges, stop_ns, needed", [
    ([14e-9, 4e-9, 24e-9], 30.0, 6),
    ([4e-9, 4e-9], 30.0, 6),
    ([4e-9, float("inf")], 30.0, 6),
    ([4e-9, 34e-9], 30.0, 6),
    ([-2e-9, 4e-9], 30.0, 6),
    ([4e-9, 14e-9], -30.0, 6),
    ([4e-9, 14e-9], 30.0, 0),
    ([[4e-9, 14e-9]], 30.0, 6),
])
def test_probe_rerun_of_garbled_edges_fails(edges, stop_ns, needed):
    with pytest.raises(measure.MeasureError):
        duty.probe_run_ns(np.array(edges), stop_ns, needed)


# Control pins
def test_band_bits_most_significant_first():
    assert list(duty.control_bits({"band": 1}).items()) == [("range", 0), ("band2", 0), ("band1", 0),
                                                             ("band0", 1)]
    assert list(duty.control_bits({"band": 6}).items()) == [("range", 0), ("band2", 1), ("band1", 1),
                                                             ("band0", 0)]
    assert list(duty.control_bits({"band": 9}).items()) == [("range", 1), ("band2", 0), ("band1", 0),
                                                             ("band0", 1)]


def test_point_without_a_band_fails():
    with pytest.raises(KeyError):
        duty.control_bits({})


# Band that the search keeps
SS_COLD = {0: 387e6, 1: 237e6, 2: 169e6, 8: 702e6, 9: 444e6, 10: 319e6}


def test_band_tolerance_is_the_logic_s():
    tolerance = rtl.rtl_parameter("BAND_TOL_NUM") / rtl.rtl_parameter("BAND_TOL_DEN")
    assert ring.BAND_TOLERANCE == pytest.approx(tolerance)
    tie = rtl.rtl_parameter("BAND_TIE_NUM") / rtl.rtl_parameter("BAND_TIE_DEN")
    assert ring.BAND_TIE == pytest.approx(tie)


def test_nearest_band_gives_a_near_tie_to_the_slower_code():
    # 1.256 above against 1.259 below: the slower code wins, in either order
    table = {0: 1.256 * 550e6, 1: 550e6 / 1.259}
    assert ring.nearest_band(table, 550e6) == 1
    assert ring.nearest_band(dict(reversed(list(table.items()))), 550e6) == 1
    # a clear lead above keeps the faster code, and no tie without the margin
    assert ring.nearest_band({0: 1.10 * 550e6, 1: 550e6 / 1.259}, 550e6) == 0
    assert ring.nearest_band(table, 550e6, tie=1.0) == 0


def test_nearest_band_takes_the_high_range_only_when_band_0_falls_short():
    assert ring.nearest_band(SS_COLD, 800e6) == 8
    assert ring.nearest_band(SS_COLD, 400e6) == 0
    assert ring.nearest_band(SS_COLD, 300e6) == 1
    assert ring.nearest_band({0: 700e6, 1: 500e6, 8: 790e6}, 800e6) == 0


def test_nearest_band_in_either_order():
    backwards = dict(reversed(list(SS_COLD.items())))
    assert ring.nearest_band(backwards, 800e6) == 8
    assert ring.nearest_band(backwards, 400e6) == 0
    assert ring.nearest_band({1: 237e6, 0: 387e6}, 260e6) == 1
    assert ring.nearest_band({0: 387e6, 1: 237e6}, 260e6) == 1


@pytest.mark.parametrize("table, target", [
    ({1: 237e6, 2: 169e6}, 400e6),
    ({0: 387e6, 1: float("nan")}, 400e6),
    ({0: 387e6, 1: -237e6}, 400e6),
    ({0: 387e6, 1: 237e6}, 0.0),
])
def test_nearest_band_of_a_garbled_table_fails(table, target):
    with pytest.raises(BenchError):
        ring.nearest_band(table, target)


def fake_ring(frequencies, runs):
    def ring_points(corner, name, points, stop_ns=40):
        runs.append((name, [point["band"] for point in points]))
        return [frequencies[point["band"]] for point in points]
    return ring_points


def test_band_table_runs_what_the_search_weighs_and_reuses_a_table(monkeypatch):
    frequencies = {**SS_COLD, 3: 130e6, 4: 100e6, 5: 80e6, 6: 65e6, 7: 55e6,
                   11: 250e6, 12: 200e6, 13: 160e6, 14: 130e6, 15: 110e6}
    runs = []
    monkeypatch.setattr(ring, "ring_points", fake_ring(frequencies, runs))
    corner = SimpleNamespace(vdd=1.71)
    fast = ring.band_table(corner, 800e6, "n16_")
    assert runs == [("n16_bands", [0, 1, 2]), ("n16_high_bands", [8, 9, 10])]
    assert sorted(fast) == [0, 1, 2, 8, 9, 10]

    # A slower target runs only the slow bands it lacks
    runs.clear()
    slow = ring.band_table(corner, 150e6, "n8_", fast)
    assert runs == [("n8_bands_slow", [3, 4, 5, 6, 7])]
    # 169 MHz is 1.127 above and 130 MHz 1.154 below, within the tie margin, so the slower wins
    assert ring.nearest_band(slow, 150e6) == 3
    assert sorted(fast) == [0, 1, 2, 8, 9, 10]


def test_band_table_leaves_the_high_range_out_within_the_tolerance(monkeypatch):
    runs = []
    monkeypatch.setattr(ring, "ring_points", fake_ring({0: 700e6, 1: 500e6, 2: 380e6}, runs))
    table = ring.band_table(SimpleNamespace(vdd=1.8), 800e6)
    assert runs == [("bands", [0, 1, 2])]
    assert ring.nearest_band(table, 800e6) == 0


# Tuned points
def test_point_names_its_range_and_band():
    point = {"n": 16, "band": 8, "vci": 0.8130}
    assert duty.describe(point) == "N = 16, high range band 0 (code 8), vci 0.8130 V"
    assert duty.describe({**point, "n": 8, "band": 5}).startswith("N = 8, low range band 5 (code 5)")


@pytest.mark.parametrize("band", [-1, 16])
def test_point_outside_the_codes_fails(band):
    with pytest.raises(measure.MeasureError):
        duty.describe({"n": 16, "band": band, "vci": 0.8})


def test_frequency_gap_known_answer():
    assert duty.frequency_gap_pct(808e6, 800e6) == pytest.approx(1.0)
    assert duty.frequency_gap_pct(396e6, 400e6) == pytest.approx(-1.0)


@pytest.mark.parametrize("run_hz, target_hz", [(0.0, 800e6), (800e6, 0.0), (float("nan"), 800e6),
                                               (800e6, float("inf"))])
def test_frequency_gap_of_garbled_input_fails(run_hz, target_hz):
    with pytest.raises(measure.MeasureError):
        duty.frequency_gap_pct(run_hz, target_hz)


def test_duty_range_in_both_orders():
    assert duty.duty_range([48.23, 50.12]) == (48.23, 50.12)
    assert duty.duty_range([50.12, 48.23]) == (48.23, 50.12)


@pytest.mark.parametrize("duties", [[], [48.2, float("nan")]])
def test_duty_range_of_garbled_input_fails(duties):
    with pytest.raises(measure.MeasureError):
        duty.duty_range(duties)


def test_deck_places_ring_and_pva_ahead_of_every_other_device():
    lines = duty.circuit(Path("h.spice"), Path("n.spice"), 1.71, {"band": 8}, 0.813, 20.0)
    devices = [line.split()[0] for line in lines if line and line[0].lower() in "xrcm"]
    assert devices[:2] == ["xring", "xpva"]
    assert "xring vdd vss vci vcp range band2 band1 band0 tap ring" in lines
    assert "vrangen range_n 0 dc 0.0000" in lines
    assert "vcisrc vci_src 0 dc 0.81300" in lines


# Settling windows
def test_settling_doubles_and_each_window_holds_its_cycles():
    times = duty.settle_times(800.0)
    assert len(times) == duty.SETTLE_RETRIES + 1
    assert [start for start, _ in times] == pytest.approx([320.0, 620.0, 1220.0])
    for start, stop in times:
        assert stop - start == pytest.approx((duty.WINDOW_CYCLES + 3) * 1.25)


def test_slower_point_has_a_longer_window():
    fast, slow = duty.settle_times(800.0), duty.settle_times(400.0)
    assert [start for start, _ in slow] == [start for start, _ in fast]
    assert slow[0][1] - slow[0][0] == pytest.approx(2 * (fast[0][1] - fast[0][0]))


# Simulator errors
def test_errors_are_found_behind_the_pipe_prompt():
    text = "\n".join(["ngspice 6 -> tran 25p 1286n 0 25p", "doAnalyses: pause requested",
                      "tran simulation interrupted", "ngspice 9 -> Error: no such vector v(xpva.vb)",
                      "Warning: timestep too small; time = 1e-7"])
    assert duty.simulator_errors(text) == ["Error: no such vector v(xpva.vb)",
                                           "Warning: timestep too small; time = 1e-7"]


def test_held_and_resumed_run_is_clean():
    text = "\n".join(["1 : condition met: stop  when time > 3.86e-07", "doAnalyses: pause requested",
                      "simulation interrupted", "ngspice 12 -> rusage accept", "Accepted timepoints = 25802"])
    assert duty.simulator_errors(text) == []


def clock_run(stop_ns, high_pct, period_ns=1.25, vdd=1.71):
    """Square clkout and clkfb at a fixed duty, 100 points a period, with a steady pva current."""
    t = np.arange(0.0, stop_ns * 1e-9, period_ns * 1e-9 / 100)
    phase = (t / (period_ns * 1e-9)) % 1.0
    clock = np.where(phase < high_pct / 100, vdd, 0.0)
    return {"time": t, "v(clkout)": clock, "v(clkfb)": clock, "v(xpva.vb)": np.full(t.size, 0.9),
            "i(vpva)": np.full(t.size, -0.4e-3)}


def test_window_known_answer():
    point = {"target_hz": 800e6}
    found = duty.duty_window(clock_run(386.0, 48.0), 1.71, "n16", point, 320.0, 386.0)
    assert found["duty"] == pytest.approx(48.0, abs=0.2)
    assert found["halves"][0] == pytest.approx(found["halves"][1], abs=0.1)
    assert found["freq"] == pytest.approx(800.0, rel=1e-3)
    assert found["power"] == pytest.approx(1.71 * 0.4, rel=1e-6)


def test_window_of_a_run_past_its_stop_fails():
    # A hold that did not stop the run would put the next windows into this one
    with pytest.raises(measure.MeasureError, match="past the window"):
        duty.duty_window(clock_run(686.0, 48.0), 1.71, "n16", {"target_hz": 800e6}, 320.0, 386.0)


def test_window_of_a_short_run_fails():
    with pytest.raises(measure.MeasureError, match="stopped"):
        duty.duty_window(clock_run(350.0, 48.0), 1.71, "n16", {"target_hz": 800e6}, 320.0, 386.0)
