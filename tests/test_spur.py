"""Spur bench known answers"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spur  # noqa: E402
from benchlib import blocks, design, measure  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T = design.T_REF
FREF = design.REF_HZ
K_I = 1400e6
K_P = 500e6
CYCLES = 8
START = 4 * T


def timebase(cycles=16, steps=2000):
    return np.linspace(0.0, cycles * T, cycles * steps + 1)


def dbc(peak_hz, frequency):
    return 20 * math.log10(peak_hz / frequency / 2)


def alternate(t, level, period):
    """0 for the first half of each period and level for the second, with 1 ps edges."""
    phase = (t % period) / period
    edge = 1e-12 / period
    rise = np.clip((phase - 0.5) / edge, 0.0, 1.0)
    fall = np.clip(phase / edge, 0.0, 1.0)
    return level * np.where(phase >= 0.5, rise, 1.0 - fall)


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n"
                    + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# Sines of known modulation index
def test_sine_on_vcp_gives_its_sideband():
    t = timebase()
    beta = 0.05
    vcp = 0.9 + beta * FREF / K_P * np.sin(2 * np.pi * FREF * t + 0.3)
    found = spur.spurs(t, np.full_like(t, 0.95), vcp, K_I, K_P, START, CYCLES)
    assert found["fref_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    assert found["half_dbc"] < found["fref_dbc"] - 60


def test_sine_on_vci_at_half_the_reference_gives_its_sideband():
    t = timebase()
    beta = 0.02
    vci = 0.95 + beta * (FREF / 2) / K_I * np.cos(np.pi * FREF * t)
    found = spur.spurs(t, vci, np.full_like(t, 0.9), K_I, K_P, START, CYCLES)
    assert found["half_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    assert found["fref_dbc"] < found["half_dbc"] - 60


def test_ripples_in_phase_on_both_nodes_add():
    # Both gains lower the frequency as their node rises, so equal deviations add
    t = timebase()
    ripple = 1e-3 * np.sin(2 * np.pi * FREF * t)
    alone = spur.spurs(t, np.full_like(t, 0.95), 0.9 + ripple, K_I, K_P, START, CYCLES)
    both = spur.spurs(t, 0.95 + ripple * K_P / K_I, 0.9 + ripple, K_I, K_P, START, CYCLES)
    assert both["fref_dbc"] - alone["fref_dbc"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert alone["fref_hz"] == pytest.approx(K_P * 1e-3, rel=1e-3)


def test_slow_trend_is_taken_out():
    t = timebase()
    beta = 0.03
    vcp = 0.9 + beta * FREF / K_P * np.sin(2 * np.pi * FREF * t)
    ramp = 0.9 + 2e-3 * t / t[-1]
    found = spur.spurs(t, ramp, vcp + 5e-3 * t / t[-1], K_I, K_P, START, CYCLES)
    assert found["fref_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    assert found["half_dbc"] < -70


def test_window_opens_at_its_start():
    # A tone only inside the window counts in full, one only before it not at all
    t = timebase()
    inside = t >= START
    vcp = 0.9 + np.where(inside, 2e-3, 20e-3) * np.sin(2 * np.pi * FREF * t)
    found = spur.spurs(t, np.full_like(t, 0.95), vcp, K_I, K_P, START, CYCLES)
    assert found["fref_hz"] == pytest.approx(K_P * 2e-3, rel=2e-3)


# Offsets on alternate cycles
def test_offset_on_alternate_cycles_gives_only_the_half_tone():
    t = timebase()
    level = 1e-3
    vcp = 0.9 + alternate(t, level, 2 * T)
    found = spur.spurs(t, np.full_like(t, 0.95), vcp, K_I, K_P, START, CYCLES)
    assert found["half_hz"] == pytest.approx(K_P * 2 * level / np.pi, rel=2e-3)
    assert found["half_dbc"] == pytest.approx(dbc(K_P * 2 * level / np.pi, FREF / 2), abs=0.02)
    assert found["fref_dbc"] < found["half_dbc"] - 60
    assert found["largest_dbc"] == found["half_dbc"]


def test_offset_every_cycle_gives_only_the_reference_tone():
    t = timebase()
    level = 1e-3
    vcp = 0.9 + alternate(t, level, T)
    found = spur.spurs(t, np.full_like(t, 0.95), vcp, K_I, K_P, START, CYCLES)
    assert found["fref_dbc"] == pytest.approx(dbc(K_P * 2 * level / np.pi, FREF), abs=0.02)
    assert found["half_dbc"] < found["fref_dbc"] - 60
    assert found["largest_dbc"] == found["fref_dbc"]


# Largest of two tones
@pytest.mark.parametrize("half_level, fref_level", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_largest_tone_is_picked_in_either_order(half_level, fref_level):
    t = timebase()
    vcp = (0.9 + half_level * np.sin(np.pi * FREF * t)
           + fref_level * np.sin(2 * np.pi * FREF * t))
    found = spur.spurs(t, np.full_like(t, 0.95), vcp, K_I, K_P, START, CYCLES)
    expected_half = dbc(K_P * half_level, FREF / 2)
    expected_fref = dbc(K_P * fref_level, FREF)
    assert found["half_dbc"] == pytest.approx(expected_half, abs=0.02)
    assert found["fref_dbc"] == pytest.approx(expected_fref, abs=0.02)
    assert found["largest_dbc"] == pytest.approx(max(expected_half, expected_fref), abs=0.02)


def test_largest_refuses_a_non_finite_level():
    assert spur.largest(-40.0, -38.0) == -38.0
    assert spur.largest(-38.0, -40.0) == -38.0
    with pytest.raises(BenchError):
        spur.largest(-40.0, float("nan"))


# Window checks
def test_window_needs_an_even_number_of_cycles():
    t = timebase()
    with pytest.raises(BenchError):
        spur.spurs(t, np.full_like(t, 0.95), np.full_like(t, 0.9), K_I, K_P, START, 7)


def test_window_past_the_run_fails():
    t = timebase(cycles=10)
    with pytest.raises(BenchError):
        spur.spurs(t, np.full_like(t, 0.95), np.full_like(t, 0.9), K_I, K_P, START, CYCLES)


def test_steady_tone_is_settled_and_a_growing_one_is_not():
    t = timebase()
    steady = 0.9 + 1e-3 * np.sin(2 * np.pi * FREF * t)
    change, judged, first, second = spur.settled_by(t, np.full_like(t, 0.95), steady, K_I, K_P,
                                                    START, CYCLES)
    assert judged < 0.01
    growing = 0.9 + 1e-3 * (t / T) * np.sin(2 * np.pi * FREF * t)
    change, judged, first, second = spur.settled_by(t, np.full_like(t, 0.95), growing, K_I, K_P,
                                                    START, CYCLES)
    assert judged == change > spur.SETTLED_DB
    assert second["fref_dbc"] > first["fref_dbc"]


def test_tones_below_the_floor_are_not_judged():
    t = timebase()
    growing = 0.9 + 1e-7 * (t / T) * np.sin(2 * np.pi * FREF * t)
    change, judged, first, second = spur.settled_by(t, np.full_like(t, 0.95), growing, K_I, K_P,
                                                    START, CYCLES)
    assert max(first["fref_dbc"], second["fref_dbc"]) < spur.FLOOR_DBC
    assert change > spur.SETTLED_DB
    assert judged == 0.0


# Phase error in the window
def test_pairs_take_out_the_alternation():
    errors = np.array([-30.0, -37.0, -30.0, -37.0, -30.0, -37.0]) * 1e-12
    assert np.allclose(spur.error_pairs(errors), -33.5e-12)


def test_pairs_follow_a_drift():
    errors = np.array([-400.0, -450.0, -460.0, -470.0, -420.0, -410.0]) * 1e-12
    pairs = spur.error_pairs(errors)
    assert np.allclose(pairs, np.array([-425.0, -465.0, -415.0]) * 1e-12)
    assert pairs.max() - pairs.min() > spur.SETTLED_ERROR


def test_pairs_need_whole_pairs():
    with pytest.raises(BenchError):
        spur.error_pairs(np.zeros(5))


# Standing error
def test_no_net_charge_stands_where_it_was_measured():
    assert spur.standing_error(12e-12, 0.0, 16e-6) == pytest.approx(12e-12)


def test_charge_into_c1_asks_for_a_later_fb():
    # 0.16 fC a cycle into C1 at 16 uA takes 10 ps more of UP to cancel
    assert spur.standing_error(0.0, 0.16e-15, 16e-6) == pytest.approx(10e-12)
    assert spur.standing_error(5e-12, -0.16e-15, 16e-6) == pytest.approx(-5e-12)


def test_standing_error_refuses_a_bad_current():
    with pytest.raises(BenchError):
        spur.standing_error(0.0, 0.1e-15, 0.0)


# Presets of the core deck
def preset_line(presets=None):
    corner = SimpleNamespace(vdd=1.8, preamble=lambda title, core=True: [f"* {title}"])
    ring = {"band": 0, "vci": 0.9494, "vvirt": 1.05}
    lines = blocks.core_deck(corner, "deck", {"ip": 24, "ii": 17}, ring, 1e-7, 1e-9, 2e-9,
                             ["v(fb)"], presets=presets)
    (line,) = [line for line in lines if line.startswith(".ic")]
    return line


def test_core_deck_starts_as_before_without_presets():
    assert preset_line() == (".ic v(xcore.vci)=0.94940 v(xcore.vcp)=0.90000 "
                             "v(xcore.xsrlf.c2a)=0.90000 v(xcore.xsrlf.c2b)=0.90000 "
                             "v(xcore.xring.s1)=0 v(xcore.xring.vvirt)=1.0500")


def test_core_deck_presets_move_or_free_a_node():
    line = preset_line({"vci": 0.95123, "c2a": None, "c2b": None})
    assert "v(xcore.vci)=0.95123" in line
    assert "c2a" not in line and "c2b" not in line
    assert "v(xcore.vcp)=0.90000" in line


# Files
def test_file_known_answer(tmp_path):
    t = timebase()
    beta = 0.04
    vcp = 0.9 + beta * FREF / K_P * np.sin(2 * np.pi * FREF * t)
    path = write_wrdata(tmp_path / "spur.txt", {"time": t, "v(xcore.vci)": np.full_like(t, 0.95),
                                                "v(xcore.vcp)": vcp})
    _, found = spur.analyse(path, K_I, K_P, START, CYCLES)
    assert found["largest_dbc"] == pytest.approx(20 * math.log10(beta / 2), abs=0.1)
    assert found["vcp_fref_dbc"] == pytest.approx(found["fref_dbc"], abs=1e-9)
    assert found["vcp_ripple_v"] == pytest.approx(2 * beta * FREF / K_P, rel=1e-3)


def test_missing_file_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        spur.analyse(tmp_path / "absent.txt", K_I, K_P, START, CYCLES)


def test_garbled_file_raises():
    with pytest.raises(measure.MeasureError):
        spur.analyse(CASES / "wrdata_garbled.txt", K_I, K_P, START, CYCLES)


def test_file_without_the_control_nodes_raises():
    with pytest.raises(BenchError):
        spur.analyse(CASES / "wrdata_two_vectors.txt", K_I, K_P, START, CYCLES)


def test_file_with_a_bad_value_raises(tmp_path):
    t = timebase()
    vcp = 0.9 + 1e-3 * np.sin(2 * np.pi * FREF * t)
    vcp[100] = np.nan
    path = write_wrdata(tmp_path / "spur.txt", {"time": t, "v(xcore.vci)": np.full_like(t, 0.95),
                                                "v(xcore.vcp)": vcp})
    with pytest.raises(measure.MeasureError):
        spur.analyse(path, K_I, K_P, START, CYCLES)
