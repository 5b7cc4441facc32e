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


# Noise transient: edge timing to phase noise
PERIOD = 1.25e-9


def walk_edges(count, step_rms, floor_rms=0.0, seed=3):
    """Edges of a clock whose timing walks by step_rms a cycle, with a white floor on top."""
    rng = np.random.default_rng(seed)
    walk = np.cumsum(rng.standard_normal(count) * step_rms)
    return PERIOD * np.arange(count) + walk + rng.standard_normal(count) * floor_rms


def walk_l(step_rms, offset):
    """L of a random walk of step_rms a cycle: f0^2 c / f^2 with c = step_rms^2 / T."""
    return 10 * math.log10((1 / PERIOD) ** 2 * step_rms ** 2 / PERIOD / offset ** 2)


def fitted_walk(edges, segments=8):
    frequencies, density, rate = noise.edge_density(edges, segments)
    return noise.walk_level(frequencies, density, noise.FIT_LOW, noise.FIT_HIGH, rate), rate


def test_random_walk_of_the_edges_gives_its_phase_noise():
    edges = walk_edges(40_000, 180e-15)
    level, rate = fitted_walk(edges)
    assert rate == pytest.approx(1 / PERIOD, rel=1e-4)
    assert noise.walk_dbc(rate, level, 1e6) == pytest.approx(walk_l(180e-15, 1e6), abs=0.3)


def test_twice_the_walk_reads_3_db_more():
    quiet, rate = fitted_walk(walk_edges(40_000, 180e-15))
    loud, _ = fitted_walk(walk_edges(40_000, 180e-15 * math.sqrt(2)))
    assert noise.walk_dbc(rate, loud, 1e6) - noise.walk_dbc(rate, quiet, 1e6) == pytest.approx(
        3.01, abs=0.05)


def test_phase_noise_falls_with_offset():
    level, rate = fitted_walk(walk_edges(40_000, 180e-15))
    assert noise.walk_dbc(rate, level, 3e6) - noise.walk_dbc(rate, level, 30e6) == pytest.approx(
        20.0, abs=1e-9)


def test_a_run_as_short_as_the_transient_stays_within_its_spread():
    # 800 cycles leave about 23 bins between 2 and 25 MHz, about 1.3 dB of scatter
    found = [noise.walk_dbc(1 / PERIOD, fitted_walk(walk_edges(800, 160e-15, seed=seed), 1)[0],
                            1e6) for seed in range(40)]
    assert np.mean(found) == pytest.approx(walk_l(160e-15, 1e6), abs=0.5)
    assert np.std(found) < 1.6


def test_white_floor_on_the_edges_barely_moves_the_walk():
    edges = walk_edges(40_000, 180e-15, floor_rms=200e-15)
    level, rate = fitted_walk(edges)
    assert noise.walk_dbc(rate, level, 1e6) == pytest.approx(walk_l(180e-15, 1e6), abs=0.5)


def test_a_missing_edge_fails():
    edges = walk_edges(2000, 180e-15)
    with pytest.raises(measure.MeasureError):
        noise.edge_density(np.delete(edges, 700))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_a_garbled_edge_fails(bad):
    edges = walk_edges(2000, 180e-15)
    edges[100] = bad
    with pytest.raises(measure.MeasureError):
        noise.edge_density(edges)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        noise.edge_density(walk_edges(40, 180e-15))


def test_a_walk_level_with_too_few_bins_or_a_bad_density_fails():
    frequencies, density, rate = noise.edge_density(walk_edges(2000, 180e-15))
    with pytest.raises(measure.MeasureError):
        noise.walk_level(frequencies, density, 100e6, 101e6, rate)
    density[5] = -1e-30
    with pytest.raises(measure.MeasureError):
        noise.walk_level(frequencies, density, noise.FIT_LOW, noise.FIT_HIGH, rate)
    with pytest.raises(measure.MeasureError):
        noise.walk_level(frequencies, np.zeros(frequencies.size), noise.FIT_LOW, noise.FIT_HIGH,
                         rate)


# Noise transient: the quiet twin
def ring_run(times, shift):
    """Five timed nodes of a ring, each crossing its mid level at the edges moved by shift."""
    data = {"time": times}
    for k, node in enumerate(noise.TIMED_NODES):
        phase = 2 * np.pi * (times - shift(times)) / PERIOD - 2 * np.pi * k / len(noise.TIMED_NODES)
        data[f"v({node})"] = 0.5 + 0.5 * np.sin(phase)
    return data


def test_twin_errors_recover_the_noise_alone():
    times = np.linspace(0, 400 * PERIOD, 400 * 400)
    drift = lambda t: 3e-12 * (t / times[-1]) ** 2  # noqa: E731
    walk = lambda t: 2e-12 * np.sin(2 * np.pi * t / (60 * PERIOD))  # noqa: E731
    quiet = ring_run(times, drift)
    noisy = ring_run(times, lambda t: drift(t) + walk(t))
    errors, rate = noise.twin_errors(noisy, quiet, 10 * PERIOD)
    assert rate == pytest.approx(1 / PERIOD, rel=1e-3)
    cycles = 10 * PERIOD + PERIOD * np.arange(errors.size)
    assert errors == pytest.approx(walk(cycles), abs=0.3e-12)
    assert np.std(errors) > 1e-12


def test_twin_errors_refuse_a_run_without_a_node():
    times = np.linspace(0, 200 * PERIOD, 200 * 400)
    quiet = ring_run(times, lambda t: 0 * t)
    noisy = dict(quiet)
    del noisy["v(xring.s3)"]
    with pytest.raises(measure.MeasureError):
        noise.twin_errors(noisy, quiet, 10 * PERIOD)


def test_twin_errors_refuse_a_stalled_node():
    times = np.linspace(0, 200 * PERIOD, 200 * 400)
    quiet = ring_run(times, lambda t: 0 * t)
    noisy = dict(quiet)
    noisy["v(tap)"] = np.full(times.size, 0.5)
    with pytest.raises(measure.MeasureError):
        noise.twin_errors(noisy, quiet, 10 * PERIOD)


# Noise transient: seeded sources
def test_white_source_level_of_a_sample_and_hold():
    hold, density = 25e-12, 4e-18
    sigma = noise.white_sigma(density, hold)
    rng = np.random.default_rng(2)
    held = np.repeat(rng.standard_normal(200_000) * sigma, 4)
    _, found = noise.timing_density(held, 4 / hold, segments=64)
    frequencies = np.fft.rfftfreq(2 * held.size // 65, hold / 4)[1:-1]
    low = frequencies < 0.05 / hold
    assert np.mean(found[low]) == pytest.approx(density, rel=0.05)
    with pytest.raises(BenchError):
        noise.white_sigma(-1e-18, hold)


def test_flicker_sequence_follows_its_density():
    spice = np.logspace(3, 9, 31)
    step = 2.5e-9
    rng = np.random.default_rng(4)
    samples = np.concatenate([noise.flicker_sequence(rng, 4000, step, spice, 1e-12 / spice)
                              for _ in range(16)])
    frequencies, found = noise.timing_density(samples, 1 / step, segments=31)
    for target in (2e6, 20e6):
        near = (frequencies > target / 1.5) & (frequencies < target * 1.5)
        ratio = np.mean(found[near] * frequencies[near]) / 1e-12
        assert ratio == pytest.approx(1.0, rel=0.15)


def test_flicker_sequence_refuses_a_bad_density():
    spice = np.logspace(3, 9, 31)
    density = 1e-12 / spice
    density[10] = -1.0
    with pytest.raises(BenchError):
        noise.flicker_sequence(np.random.default_rng(1), 1000, 2.5e-9, spice, density)


def test_pwl_holds_every_sample_once():
    lines = noise.pwl(1e-9, [0.5, -0.25, 0.125], offset=1e-11)
    text = " ".join(line.lstrip("+ ") for line in lines)
    values = [float(word) for word in text.replace("pwl(", "").replace(")", "").split()]
    assert values == pytest.approx([0, 0.5, 1e-11, 0.5, 1.01e-9, -0.25, 2.01e-9, 0.125])
    assert all(line.startswith("+ ") for line in lines)


# Noise transient: the ring's netlist
RING = [
    ".subckt ring vdd vss vci vcp range band2 band1 band0 out",
    "X16 vvirt out s1 vvirt sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 M=10",
    "X55 vss out s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 M=7",
    "X37 vvirt s1 s2 vvirt sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 M=10",
    "X57 s2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 M=7",
    "X29 s3 s2 vvirt vvirt sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 M=10",
    "X6 s3 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 M=7",
    "X23 s4 s3 vvirt vvirt sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 M=10",
    "X0 vss s3 s4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 M=7",
    "X24 out s4 vvirt vvirt sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 M=10",
    "X13 out s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 M=7",
    "X21 w_1 vci vvirt w_1 sky130_fd_pr__pfet_01v8_lvt w=7 l=0.7 M=6",
    "X30 vss band1 a_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 M=4",
    "X38 s1 a_3 sky130_fd_pr__cap_mim_m3_1 l=8 w=8",
    ".ends",
]


def test_stage_transistors_are_those_between_stage_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([".subckt pva vdd vss in out", "X1 a in b vss sky130_fd_pr__nfet_01v8",
                                  ".ends"] + RING) + "\n")
    devices = noise.stage_devices(noise.ring_subckt(netlist))
    assert set(devices) == {"x16", "x55", "x37", "x57", "x29", "x6", "x23", "x0", "x24", "x13"}


def test_noisy_ring_puts_each_stage_gate_behind_its_sources():
    devices = noise.stage_devices(RING)
    sources = {name: (lambda plus, minus, name=name: [f"v_{name} {plus} {minus} 0"])
               for name in devices}
    lines = noise.noisy_ring(RING, devices, sources)
    assert lines[0].split()[:2] == [".subckt", "ring_noisy"]
    assert lines[0].split()[2:] == RING[0].split()[2:]
    assert "v_x16 g_x16 out 0" in lines
    assert "X16 vvirt g_x16 s1 vvirt sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 M=10" in lines
    assert "X21 w_1 vci vvirt w_1 sky130_fd_pr__pfet_01v8_lvt w=7 l=0.7 M=6" in lines
    assert sum(line.startswith("v_") for line in lines) == 2 * noise.STAGES


def test_a_ring_without_its_stages_or_subcircuit_fails(tmp_path):
    with pytest.raises(BenchError):
        noise.stage_devices(RING[:4] + RING[-1:])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pva vdd vss in out\n.ends\n")
    with pytest.raises(BenchError):
        noise.ring_subckt(netlist)
    netlist.write_text("\n".join(RING[:-1]) + "\n")
    with pytest.raises(BenchError):
        noise.ring_subckt(netlist)


# Ring figures
def test_figure_of_merit_of_a_worked_case():
    # -107.9 - 20 log 800 + 10 log 2.1 = -107.9 - 58.062 + 3.222
    assert noise.figure_of_merit(-107.9, 800e6, 2.1e-3) == pytest.approx(-162.740, abs=1e-3)
    assert noise.figure_of_merit(-107.9, 400e6, 2.1e-3) == pytest.approx(-162.740 + 6.021, abs=1e-3)
    with pytest.raises(BenchError):
        noise.figure_of_merit(-107.9, 800e6, 0.0)
    with pytest.raises(BenchError):
        noise.figure_of_merit(math.nan, 800e6, 2.1e-3)


def test_ring_bound_of_a_worked_case():
    # 7.33 x 1.380649e-23 x 300.15 / 2.1e-3 x 800^2 = 9.257e-12
    assert noise.ring_bound_dbc(800e6, 2.1e-3, 300.15) == pytest.approx(-110.335, abs=1e-3)
    assert noise.ring_bound_dbc(800e6, 4.2e-3, 300.15) == pytest.approx(-110.335 - 3.010, abs=1e-3)
    bound_fom = noise.figure_of_merit(noise.ring_bound_dbc(800e6, 2.1e-3, 300.15), 800e6, 2.1e-3)
    assert bound_fom == pytest.approx(10 * math.log10(7.33 * 1.380649e-23 * 300.15 / 1e-3), abs=1e-9)
    with pytest.raises(BenchError):
        noise.ring_bound_dbc(800e6, -1e-3, 300.15)


def test_closed_form_of_a_worked_case():
    # (1.5e9)^2 x 1e-16 / (2 x 1e10) = 1.125e-8
    assert noise.closed_form_dbc(1.5e9, 1e-16, 1e5) == pytest.approx(-79.488, abs=1e-3)
    assert noise.closed_form_dbc(1.5e9, 1e-16, 1e6) == pytest.approx(-99.488, abs=1e-3)
    for bad in ((1.5e9, 0.0, 1e5), (1.5e9, math.nan, 1e5), (0.0, 1e-16, 1e5), (1.5e9, 1e-16, -1.0)):
        with pytest.raises(BenchError):
            noise.closed_form_dbc(*bad)


def test_closed_form_matches_the_budgets_control_path():
    grid = noise.band_grid()
    k_i, f_hz, density = 1.46e9, 800e6, 2.4e-17
    control = (k_i / f_hz) ** 2 * density / (2 * np.pi * grid) ** 2
    at_100k = float(noise.dbc(f_hz, np.interp(5.0, np.log10(grid), control)))
    assert at_100k == pytest.approx(noise.closed_form_dbc(k_i, density, 1e5), abs=0.01)


def test_noise_sources_hold_white_and_flicker_in_series():
    lines = noise.noise_sources("x16", "g_x16", "out", 3e-4, 25e-12, [1e-4, -2e-4], 2.5e-9)
    assert lines[0] == "vnw_x16 nw_x16 out dc 0 trrandom(2 2.500000000000e-11 0 3.000000e-04 0)"
    assert lines[1] == "vnf_x16 g_x16 nw_x16 dc 0"
    assert lines[2].startswith("+ pwl(0 1.000000e-04 1.250000000000e-11 1.000000e-04 ")


class FakeCorner:
    vdd = 1.8

    def __init__(self, tmp_path):
        self.header = tmp_path / "header.spice"
        self.netlist = tmp_path / "cells.spice"

    def preamble(self, title, core=True):
        return [f"* {title}", f".include {self.header}", f".include {self.netlist}",
                ".option method=trap klu", "vsupply vdd 0 {vdd}", "vbench vbench 0 {vdd}"]


def test_transient_deck_puts_the_noisy_ring_on_its_own_supply(tmp_path):
    corner = FakeCorner(tmp_path)
    lock = {"code": 0, "vci": 0.9517, "f_hz": 800e6}
    lines = noise.transient_lines(corner, lock, "transient_noisy", tmp_path / "ring_noisy.spice",
                                  lambda plus, minus: [f"vn {plus} {minus} 0"], 6.75e-7)
    assert lines.index(f".option seed={noise.TRANSIENT_SEED}") < lines.index(f".include {corner.header}")
    assert f".include {tmp_path / 'ring_noisy.spice'}" in lines
    assert "xring ringvdd 0 vci vcp rg b2 b1 b0 tap ring_noisy" in lines
    assert "vring ringvdd 0 {vdd}" in lines
    assert "vn vci vci_held 0" in lines and "vvci vci_held 0 dc 0.951700" in lines
    assert not any(line.split()[:2] == ["vvci", "vci"] for line in lines)
    assert any(line.startswith("tran ") and "6.750000000000e-07" in line for line in lines)
    assert lines[-1] == ".endc"


def test_noise_transient_is_sized_by_count():
    # 540 cycles of the pair took 379 638 points at tt, 351 a cycle each
    per_cycle = noise.transient_points() / 2 / (noise.TRANSIENT_SETTLE + noise.TRANSIENT_CYCLES)
    assert per_cycle == pytest.approx(351, rel=0.05)
    assert noise.transient_points() < noise.TRANSIENT_POINT_LIMIT
