"""Noise budget arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import design, loop_math, measure, noise  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402
from helpers import linear_loop  # noqa: E402


# Integration over the band
def test_white_density_integrates_to_density_times_band():
    grid = noise.band_grid()
    assert grid[0] == pytest.approx(noise.F_LOW)
    assert grid[-1] == pytest.approx(noise.F_HIGH)
    density = np.full(grid.size, 4e-30)
    assert noise.integrate(grid, density) == pytest.approx(4e-30 * (noise.F_HIGH - noise.F_LOW),
                                                           rel=1e-9)
    assert noise.rms_ps(grid, density) == pytest.approx(
        1e12 * math.sqrt(4e-30 * (noise.F_HIGH - noise.F_LOW)), rel=1e-9)


def test_random_walk_through_a_first_order_high_pass():
    grid = noise.band_grid()
    level, corner = 1e-18, 2e6
    walk = level / grid ** 2
    high_pass = grid ** 2 / (grid ** 2 + corner ** 2)
    exact = level / corner * (math.atan(noise.F_HIGH / corner) - math.atan(noise.F_LOW / corner))
    assert noise.integrate(grid, walk * high_pass) == pytest.approx(exact, rel=2e-3)


@pytest.mark.parametrize("bad", [np.nan, -1e-30, np.inf])
def test_a_bad_density_fails(bad):
    grid = noise.band_grid()
    density = np.full(grid.size, 1e-30)
    density[7] = bad
    with pytest.raises(BenchError):
        noise.integrate(grid, density)


def test_a_falling_grid_fails():
    grid = noise.band_grid()[::-1]
    with pytest.raises(BenchError):
        noise.integrate(grid, np.ones(grid.size))


def test_a_sweep_short_of_the_band_fails():
    spice = np.logspace(3, 7, 21)
    with pytest.raises(BenchError):
        noise.on_grid(noise.band_grid(), spice, np.ones(spice.size))


def test_log_log_interpolation_keeps_a_power_law():
    spice = np.logspace(3, 9, 31)
    grid = noise.band_grid()
    assert noise.on_grid(grid, spice, 1e-20 / spice) == pytest.approx(1e-20 / grid, rel=1e-9)


def test_sampled_white_sequence_and_its_images():
    assert noise.sampled_density(1e-24) == pytest.approx(2e-24 * design.T_REF)
    spice = np.logspace(3, 9, 31)
    grid = noise.band_grid()
    flat = noise.aliased(grid, spice, np.full(spice.size, 1e-16))
    # Every image up to 1 GHz folds in, about 2 * 1 GHz / 50 MHz of them
    assert 39 < flat[0] / 1e-16 < 41
    with pytest.raises(BenchError):
        noise.sampled_density(-1.0)


def test_phase_noise_of_a_known_time_density():
    density = 2 * 1e-10 / (2 * math.pi * 800e6) ** 2
    assert float(noise.dbc(800e6, density)) == pytest.approx(-100.0, abs=1e-9)


def test_reference_density_reaches_its_floor():
    density = noise.reference_density(np.array([1e4, 20e6]))
    assert float(noise.dbc(design.REF_HZ, density[1])) == pytest.approx(noise.REFERENCE_FLOOR_DBC,
                                                                        abs=0.01)
    assert float(noise.dbc(design.REF_HZ, density[0])) == pytest.approx(
        10 * math.log10(10 ** (noise.REFERENCE_DBC_10KHZ / 10) + 10 ** (noise.REFERENCE_FLOOR_DBC / 10)))


# Loop transfer
def test_loop_limits():
    low = np.array([1.0, 10.0])
    paths = loop_math.transfers(low, 0.2, 0.009, 0.88, 0.13, 0.3)
    assert np.abs(paths["input"]) == pytest.approx(1.0, abs=1e-4)
    assert np.abs(paths["oscillator"]) == pytest.approx(0.0, abs=1e-3)
    high = np.array([0.5 / design.T_REF])
    weak = loop_math.transfers(high, 0.01, 1e-4, 1.0, 0.0, 0.0)
    assert abs(weak["oscillator"][0]) == pytest.approx(1.0, abs=0.01)
    assert abs(weak["input"][0]) < 0.01


def test_paths_add_up():
    grid = noise.band_grid()
    paths = loop_math.transfers(grid, 0.2, 0.009, 0.88, 0.13, 0.3)
    assert paths["input"] + paths["oscillator"] == pytest.approx(np.ones(grid.size))
    assert paths["proportional"] + paths["integral"] == pytest.approx(paths["input"])


def test_design_point_bandwidth_matches_the_model_bench():
    errors = linear_loop(0.30, 0.015, 0.25)
    frequencies, transfer = loop_math.closed_loop(0.0, errors, 0.25)
    measured = loop_math.bandwidth_hz(frequencies, transfer)
    ours = loop_math.bandwidth_hz(
        frequencies, loop_math.transfers(frequencies, 0.30, 0.015, 1.0, 0.0, 0.0)["input"])
    assert ours == pytest.approx(measured, rel=0.01)


def test_carry_widens_the_loop():
    grid = np.logspace(4, math.log10(0.5 / design.T_REF), 2000)
    plain = loop_math.bandwidth_hz(grid, loop_math.transfers(grid, 0.2, 0.009, 0.88, 0.13, 0.0)["input"])
    carried = loop_math.bandwidth_hz(grid, loop_math.transfers(grid, 0.2, 0.009, 0.88, 0.13, 0.3)["input"])
    assert carried > 1.3 * plain


@pytest.mark.parametrize("constants", [(-0.2, 0.009, 0.88, 0.1, 0.3), (0.2, -0.009, 0.88, 0.1, 0.3),
                                       (0.2, 0.009, 1.2, 0.1, 0.3), (0.2, 0.009, 0.88, 0.1, 1.0)])
def test_loop_constants_out_of_range_fail(constants):
    with pytest.raises(BenchError):
        loop_math.transfers(noise.band_grid(), *constants)


# ISF reader
def synthetic_kicks(shifts, period=1.25e-9, spacing=8, first=16):
    """Plain and kicked edges with each shift taking hold over the two edges after its kick."""
    count = first + spacing * (len(shifts) + 1)
    reference = period * np.arange(count)
    kicks = np.array([(first + spacing * k + 0.1 + 0.8 * k / len(shifts)) * period
                      for k in range(len(shifts))])
    moved = np.zeros(count)
    for kick, shift in zip(kicks, shifts):
        after = reference > kick
        moved[after] += shift
        moved[np.argmax(after)] -= 0.5 * shift
    return reference, reference + moved, kicks


def test_isf_reader_recovers_known_shifts():
    shifts = np.array([1e-12, -3e-12, 0.2e-12, -0.7e-12, 2.5e-12])
    reference, kicked, kicks = synthetic_kicks(shifts)
    phases, found = noise.kick_shifts(reference, kicked, kicks)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert phases == pytest.approx(0.1 + 0.8 * np.arange(shifts.size) / shifts.size)


def test_isf_reader_keeps_the_order_of_unequal_shifts():
    shifts = np.array([2e-12, -1e-12])
    for ordered in (shifts, shifts[::-1]):
        _, found = noise.kick_shifts(*synthetic_kicks(ordered))
        assert found == pytest.approx(ordered, abs=1e-18)


def test_isf_reader_refuses_a_missing_edge():
    reference, kicked, kicks = synthetic_kicks(np.array([1e-12, 2e-12]))
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(reference, kicked[:-1], kicks)


def test_isf_reader_refuses_kicks_too_close():
    reference, kicked, kicks = synthetic_kicks(np.array([1e-12, 2e-12]))
    with pytest.raises(measure.MeasureError):
        noise.kick_shifts(reference, kicked, np.array([kicks[0], kicks[0] + 1.5e-9]))


def test_ring_runs_are_sized_by_count():
    period = 1.25e-9
    cycles = noise.kick_times(period)[-1] / period + noise.KICK_SPACING
    assert noise.planned_points(period) == pytest.approx(2 * cycles * noise.STEPS_PER_CYCLE, abs=2)
    assert noise.planned_points(period) < noise.POINT_BUDGET


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.6])
    assert noise.periodic(phases, [0.0, 10.0], [0.35, 0.85, 0.95]) == pytest.approx([5.0, 5.0, 3.0])


# Cyclostationary stage noise
def device(white, flicker):
    return {"white": np.asarray(white, dtype=float), "flicker": np.asarray(flicker, dtype=float)}


def held(points):
    spice = np.logspace(3, 9, 31)
    return [{"frequency": spice,
             "devices": {name: device(np.full(31, w), np.full(31, f)) for name, (w, f) in point.items()}}
            for point in points]


def test_stage_rate_of_constant_sensitivity():
    grid = noise.band_grid()
    points = held([{"xring.x54.m": (4e-22, 1e-22)}] * noise.NOISE_PHASES)
    white, flicker = noise.stage_rate(grid, points, np.array([0.0, 0.5]), np.array([300.0, 300.0]),
                                      -500.0, {"x15"})
    assert white == pytest.approx(np.full(grid.size, 300.0 ** 2 * 4e-22))
    assert flicker == pytest.approx(np.full(grid.size, 300.0 ** 2 * 1e-22))


def test_stage_rate_weights_a_device_on_vvirt_by_the_difference():
    grid = noise.band_grid()
    points = held([{"xring.x15.m": (4e-22, 0.0)}] * noise.NOISE_PHASES)
    white, _ = noise.stage_rate(grid, points, np.array([0.0, 0.5]), np.array([300.0, 300.0]),
                                -500.0, {"x15"})
    assert white == pytest.approx(np.full(grid.size, 800.0 ** 2 * 4e-22))


def test_flicker_of_opposite_sensitivity_cancels_and_white_does_not():
    grid = noise.band_grid()
    points = held([{"xring.x54.m": (1e-22, 1e-22)}] * noise.NOISE_PHASES)
    phases = np.arange(noise.NOISE_PHASES) / noise.NOISE_PHASES
    isf = np.where(phases < 0.5, 200.0, -200.0)
    white, flicker = noise.stage_rate(grid, points, phases, isf, 0.0, {"x15"})
    assert white == pytest.approx(np.full(grid.size, 200.0 ** 2 * 1e-22))
    assert np.max(flicker) < 1e-6 * np.max(white)


def test_stage_rate_refuses_phases_with_other_devices():
    points = held([{"xring.x54.m": (1e-22, 0.0)}] * (noise.NOISE_PHASES - 1)
                  + [{"xring.x1.m": (1e-22, 0.0)}])
    with pytest.raises(BenchError):
        noise.stage_rate(noise.band_grid(), points, np.array([0.0, 0.5]), np.array([1.0, 1.0]), 0.0,
                         {"x15"})


# Pumps
def test_pump_timing_of_white_and_flicker_noise():
    grid = noise.band_grid()
    spice = np.logspace(3, 9, 31)
    current, on_time = 20e-6, 0.5e-9
    white = {"frequency": spice, "white": np.full(31, 1e-24), "flicker": np.zeros(31)}
    assert noise.pump_timing(grid, white, current, on_time) == pytest.approx(
        np.full(grid.size, 1e-24 * on_time * design.T_REF / current ** 2), rel=1e-6)
    flicker = {"frequency": spice, "white": np.zeros(31), "flicker": 1e-15 / spice}
    assert noise.pump_timing(grid, flicker, current, on_time) == pytest.approx(
        (on_time / current) ** 2 * 1e-15 / grid, rel=1e-6)


def test_split_by_instance_in_both_orders():
    pair = {"xbias.x3.m": device([2.0], [1.0]), "xcp.x7.m": device([5.0], [3.0])}
    for order in (list(pair.items()), list(pair.items())[::-1]):
        inside, rest = noise.split({"devices": dict(order)}, "xbias")
        assert (inside["white"], inside["flicker"]) == (pytest.approx([2.0]), pytest.approx([1.0]))
        assert (rest["white"], rest["flicker"]) == (pytest.approx([5.0]), pytest.approx([3.0]))


# .noise files
HEADER = ("frequency inoise_spectrum onoise.m.xcp.x1.msky130_fd_pr__nfet_01v8 "
          "onoise.m.xcp.x1.msky130_fd_pr__nfet_01v8.1overf onoise.m.xcp.x1.msky130_fd_pr__nfet_01v8.id "
          "onoise_r.xbias.x2.r1 onoise_r.xbias.x2.r1_thermal onoise_spectrum")


def noise_file(path, rows=6, total_scale=1.0):
    lines = [HEADER]
    for k in range(rows):
        f = 10.0 ** (3 + k)
        flicker, thermal, resistor = 3e-10 / math.sqrt(f), 4e-12, 2e-12
        mos = math.sqrt(flicker ** 2 + thermal ** 2)
        total = total_scale * math.sqrt(mos ** 2 + resistor ** 2)
        lines.append(f"{f:.6e} {total * 100:.6e} {mos:.6e} {flicker:.6e} {thermal:.6e} "
                     f"{resistor:.6e} {resistor:.6e} {total:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_file_splits_white_and_flicker(tmp_path):
    found = noise.read_noise(noise_file(tmp_path / "noise.txt"))
    assert set(found["devices"]) == {"xcp.x1.msky130_fd_pr__nfet_01v8", "xbias.x2.r1"}
    mos = found["devices"]["xcp.x1.msky130_fd_pr__nfet_01v8"]
    assert mos["white"] == pytest.approx(np.full(6, 16e-24))
    assert mos["flicker"] == pytest.approx(9e-20 / 10.0 ** (3 + np.arange(6)))
    assert found["devices"]["xbias.x2.r1"]["flicker"] == pytest.approx(np.zeros(6))


def test_noise_file_whose_parts_miss_the_total_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.read_noise(noise_file(tmp_path / "noise.txt", total_scale=1.5))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.read_noise(tmp_path / "absent.txt")


def test_garbled_noise_file_fails(tmp_path):
    path = noise_file(tmp_path / "noise.txt")
    path.write_text(path.read_text().replace("e-12", "e-1x", 1))
    with pytest.raises(measure.MeasureError):
        noise.read_noise(path)


def test_noise_file_without_spectra_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency onoise_spectrum\n1e3 1e-9\n1e4 1e-9\n1e5 1e-9\n1e6 1e-9\n1e7 1e-9\n")
    with pytest.raises(measure.MeasureError):
        noise.read_noise(path)


def test_short_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise.read_noise(noise_file(tmp_path / "noise.txt", rows=3))


def test_empty_wrdata_fails(tmp_path):
    path = tmp_path / "ring_plain.txt"
    path.write_text("time v(tap)\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


# Decks
def test_noise_decks_drop_klu_and_presets():
    lines = ["* deck", ".option method=trap klu", ".ic v(x)=0", "r1 a 0 1k"]
    assert noise.noise_lines(lines) == ["* deck", ".option method=trap", "r1 a 0 1k"]
    with pytest.raises(BenchError):
        noise.noise_lines(["* deck", "r1 a 0 1k"])


def test_devices_joining_s1_to_vvirt(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt pva vdd vss in out",
        "X9 vvirt out s1 vvirt sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35",
        ".ends",
        ".subckt ring vdd vss vci vcp range band2 band1 band0 out",
        "X15 vvirt out s1 vvirt sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 M=10",
        "X34 vvirt s1 s2 vvirt sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 M=10",
        "X54 vss out s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 M=7",
        "X68 s1 vss sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2",
        ".ends",
    ]) + "\n")
    assert noise.vvirt_devices(netlist) == {"x15"}
    netlist.write_text(".subckt ring vdd vss out\n"
                       "X54 vss out s1 vss sky130_fd_pr__nfet_01v8_lvt\n.ends\n")
    with pytest.raises(BenchError):
        noise.vvirt_devices(netlist)
