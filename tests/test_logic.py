"""Logic bench and reset test arithmetic"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
from benchlib.bench import BenchError  # noqa: E402
from benchlib.rtl import rtl_parameter  # noqa: E402


def reset_log(unknown=()):
    """A reset log with every output known, except those named with an x bit."""
    lines = []
    for scenario in logic.RESET_SCENARIOS:
        for moment in logic.RESET_MOMENTS:
            for name in logic.RESET_OUTPUTS:
                bits = "0x1" if (name, scenario) in unknown else "010"
                lines.append(f"reset {scenario} {moment} {name} {bits}")
    lines.append("reset done")
    return "\n".join(lines) + "\n"


# Reset log
def test_reset_all_known():
    assert logic.parse_reset(reset_log()) == 0


def test_reset_counts_outputs_not_bits():
    unknown = {("band", "ref_stopped"), ("band", "running"), ("lock", "ref_fb_stopped")}
    assert logic.parse_reset(reset_log(unknown)) == 2


def test_reset_sees_z():
    text = reset_log().replace("reset running later oe 010", "reset running later oe z")
    assert logic.parse_reset(text) == 1


def test_reset_garbled_line_fails():
    text = reset_log().replace("reset running held pre 010", "reset running held pre 01q")
    with pytest.raises(BenchError):
        logic.parse_reset(text)


def test_reset_missing_output_fails():
    text = "".join(line + "\n" for line in reset_log().splitlines() if " nload " not in line)
    with pytest.raises(BenchError):
        logic.parse_reset(text)


def test_reset_covers_lim():
    assert "lim" in logic.RESET_OUTPUTS
    text = reset_log({("lim", "ref_stopped")})
    assert logic.parse_reset(text) == 1


def test_reset_cut_short_fails():
    with pytest.raises(BenchError):
        logic.parse_reset(reset_log().replace("reset done\n", ""))


def test_reset_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.parse_reset_file(tmp_path / "absent.log")


def test_reset_file_read(tmp_path):
    path = tmp_path / "reset.log"
    path.write_text(reset_log({("ip", "running")}))
    assert logic.parse_reset_file(path) == 1


# Case log
def test_case_pass_with_lock_time():
    text = "lock_us n8 6.928\ncalibration n8: n 8 band 5\nresult n8 pass\n"
    result = logic.parse_case("n8", text)
    assert result["passed"] and result["lock_us"] == [6.928] and result["flagged"] is None


def test_case_fail_and_flag():
    text = "check cal_slow: band\ncalfail cal_slow missed\nresult cal_slow fail\n"
    result = logic.parse_case("cal_slow", text)
    assert not result["passed"] and result["flagged"] is False and len(result["checks"]) == 1


def test_case_model_assertion_fails_case():
    text = "ERROR: model/srlf.sv:120: C2A held without a reset\n       Time: 5  Scope: x\nresult n8 pass\n"
    result = logic.parse_case("n8", text, rails=True)
    assert not result["passed"] and len(result["checks"]) == 1


def test_case_rail_note_only_where_allowed():
    text = "ERROR: model/srlf.sv:134: vcp at 1.801 V outside the rails\nresult ref_stop pass\n"
    assert logic.parse_case("ref_stop", text, rails=True)["passed"]
    assert not logic.parse_case("ref_stop", text, rails=False)["passed"]


def test_case_without_result_fails():
    with pytest.raises(BenchError):
        logic.parse_case("n8", "lock_us n8 6.9\n")


def test_case_pass_with_failed_check_fails():
    with pytest.raises(BenchError):
        logic.parse_case("n8", "check n8: no lock\nresult n8 pass\n")


def test_case_other_name_fails():
    with pytest.raises(BenchError):
        logic.parse_case("n8", "result n9 pass\n")


def test_case_unparsed_line_fails():
    with pytest.raises(BenchError):
        logic.parse_case("n8", "VVP ERROR: something\nresult n8 pass\n")


# Core figures
def two_band_ring(fast_hz, slow_hz, kp=0.5, high=(), kp_high=0.4):
    """Bands 0 and 1 of the low range and the first bands of the high range at the given
    frequencies at VDD/2, every other code far slower."""
    params = {"vdd": 1.8, "ref_period_ns": 20.0, "ring_points": 2, "ring_floor_hz": 1e6,
              "ring_vci_0": 0.8, "ring_vci_1": 1.0, "ring_kp_0": kp, "ring_kp_1": kp,
              "ring_kp2_0": 0.0, "ring_kp2_1": 0.0, "ring_kp_high_0": kp_high,
              "ring_kp_high_1": kp_high, "ring_kp2_high_0": 0.0, "ring_kp2_high_1": 0.0,
              "cp_ip_per_code": 1e-6, "c2": 0.7e-12, "c_vcp": 0.3e-12}
    given = {0: fast_hz, 1: slow_hz, **{logic.RANGE_HIGH + band: f for band, f in enumerate(high)}}
    for code in range(logic.CODES):
        f = given.get(code, 50e6)
        params[f"ring_f_{code}_0"] = f * 1.1
        params[f"ring_f_{code}_1"] = f * 0.9
    return params


def test_ring_frequency_at_mid_and_with_vcp():
    params = two_band_ring(800e6, 600e6)
    assert logic.ring_frequency(params, 0) == pytest.approx(800e6)
    # A higher vcp slows the ring
    assert logic.ring_frequency(params, 0, 0.2) == pytest.approx(800e6 * 0.9)


def test_ring_frequency_takes_the_high_range_gain():
    params = two_band_ring(500e6, 300e6, high=(900e6,))
    assert logic.ring_frequency(params, 8) == pytest.approx(900e6)
    assert logic.ring_frequency(params, 8, 0.2) == pytest.approx(900e6 * (1 - 0.4 * 0.2))
    del params["ring_kp_high_1"]
    with pytest.raises(BenchError):
        logic.ring_frequency(params, 8, 0.2)


def test_gain_count_known_answer():
    params = two_band_ring(800e6, 600e6)
    # Step 13 x 1 uA x 20 ns / 1 pF = 0.26 V each way, so 2 x 0.5 x 0.26 of 800 MHz
    assert logic.gain_delta(params, 16, 0) == pytest.approx(20 * 208e6 * 20e-9)


def test_nearest_band_by_ratio_not_difference():
    # 780 MHz is 180 MHz and 1.30 above 600 MHz, 426 MHz is 174 MHz and 1.41 below
    params = two_band_ring(780e6, 426e6)
    assert logic.nearest_band(params, 12) == 0
    assert logic.band_mask(params, 12) == 0b01


def test_near_tie_goes_to_the_slower_band():
    # 756 MHz is 1.26 above 600 MHz, 461.5 MHz 1.30 below, within 26/25 of it
    params = two_band_ring(756e6, 461.5e6)
    assert logic.BAND_TIE == pytest.approx(26 / 25)
    assert logic.code_ranks(params, 12, (0, 1))[1] == pytest.approx(1.3001 / 1.04, rel=1e-3)
    assert logic.nearest_band(params, 12) == 1
    # Within a count's resolution of each other at N = 12, so the logic may keep either
    assert logic.band_mask(params, 12) == 0b11
    # 740 MHz is 1.233 above, 500 MHz 1.20 below and 1.154 after the margin
    params = two_band_ring(740e6, 500e6)
    assert logic.nearest_band(params, 12) == 1
    assert logic.band_mask(params, 12) == 0b10


def test_slower_band_outside_the_tolerance_loses_the_tie():
    # 792 MHz is 1.32 above, 441.2 MHz 1.36 below: 1.31 after the margin, but past 4/3
    params = two_band_ring(792e6, 441.2e6)
    assert logic.code_ranks(params, 12, (0, 1))[1] == pytest.approx(1.36, rel=1e-3)
    assert logic.nearest_band(params, 12) == 0


# Range decision of the band search
def test_range_set_where_band_0_falls_short():
    # 500 MHz is 1.6 below 800 MHz; in the high range 900 MHz is 1.125 above, 640 MHz 1.25 below
    params = two_band_ring(500e6, 300e6, high=(900e6, 640e6))
    assert logic.range_flag(params, 16) == logic.FLAG_SET
    assert logic.nearest_band(params, 16) == 8
    assert logic.band_mask(params, 16) == 1 << 8
    assert logic.band_flag(params, 16) == logic.FLAG_CLEAR


def test_range_clear_within_the_tolerance_though_a_high_band_is_nearer():
    # 620 MHz is 1.29 below 800 MHz, inside 4/3, so the high range is never counted
    params = two_band_ring(620e6, 400e6, high=(800e6,))
    assert logic.range_flag(params, 16) == logic.FLAG_CLEAR
    assert logic.nearest_band(params, 16) == 0
    assert logic.band_mask(params, 16) == 1
    assert set(logic.band_ratios(params, 16)) == set(range(8))


def test_range_set_keeps_band_0_where_the_high_range_is_farther():
    # Every high code runs 1.5 GHz, 1.875 above, against 1.6 below for band 0
    params = two_band_ring(500e6, 300e6, high=[1.5e9] * 8)
    assert logic.range_flag(params, 16) == logic.FLAG_SET
    assert logic.nearest_band(params, 16) == 0
    assert logic.band_flag(params, 16) == logic.FLAG_SET


def test_range_either_where_the_counts_straddle_the_tolerance():
    # 590 MHz counts 47 or 48 against a target of 64, and 48 sits exactly on 4/3
    params = two_band_ring(590e6, 400e6, high=(800e6,))
    assert logic.search_ranges(params, 16) == {0, 8}
    assert logic.range_flag(params, 16) == logic.FLAG_EITHER
    assert logic.band_mask(params, 16) == 1 | 1 << 8


def test_shortfall_scale():
    params = two_band_ring(500e6, 300e6)
    assert logic.shortfall_scale(params, 16, 1.25) == pytest.approx(800e6 / (1.25 * 500e6))


def test_switch_point_admits_both_bands():
    params = two_band_ring(800e6, 600e6)
    scale = logic.switch_scale(params, 0, 12)
    assert scale == pytest.approx(600e6 / (1.04 * 800e6 * 600e6) ** 0.5)
    assert logic.band_mask(logic.varied(params, ring_scale=scale), 12) & 0b11 == 0b11


def test_trim_constants_from_rtl():
    assert (logic.G_P, logic.G_I, logic.N_CAL, logic.W_GAIN, logic.EDGES) == (106, 52, 4, 40, 2)


def test_trim_codes_round():
    assert logic.trim_codes(85.0, 16) == (20, 10)
    assert logic.trim_codes(64.0, 16) == (27, 13)


def test_rtl_parameter_missing_or_twice(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("module top #(\n  parameter int G_P = 116,\n  parameter int G_P = 117\n) ();\n")
    with pytest.raises(BenchError):
        rtl_parameter("G_P", source)
    with pytest.raises(BenchError):
        rtl_parameter("G_I", source)


def test_rtl_localparam(tmp_path):
    source = tmp_path / "seq.sv"
    source.write_text("module seq;\n  localparam int EDGES = 2;\n  localparam int EDGE = 3;\nendmodule\n")
    assert rtl_parameter("EDGES", source) == 2


def test_params_garbled_and_missing(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("c1 40e-12\nc2 nonsense\n")
    with pytest.raises(BenchError):
        logic.read_params(path)
    with pytest.raises(BenchError):
        logic.read_params(tmp_path / "absent.txt")
    path.write_text("c1 40e-12\n")
    with pytest.raises(BenchError):
        logic.get(logic.read_params(path), "c2")


# Expected cal_error of the band search
def test_band_flag_clear_set_and_either():
    # 750 MHz is 1.07 below 800 MHz, 500 MHz is 1.6 below
    assert logic.band_flag(two_band_ring(750e6, 500e6), 16) == logic.FLAG_CLEAR
    assert logic.band_flag(two_band_ring(500e6, 300e6), 16) == logic.FLAG_SET
    # 600 MHz counts exactly 48 against 64, on the 4/3 tolerance, and 590 MHz counts 47 or 48
    assert logic.band_flag(two_band_ring(600e6, 400e6), 16) == logic.FLAG_CLEAR
    assert logic.band_flag(two_band_ring(590e6, 400e6), 16) == logic.FLAG_EITHER


def test_band_flag_on_the_fast_side():
    # 1100 MHz is 1.375 above 800 MHz, 1000 MHz 1.25 above
    assert logic.band_flag(two_band_ring(1100e6, 150e6), 16) == logic.FLAG_SET
    assert logic.band_flag(two_band_ring(1000e6, 150e6), 16) == logic.FLAG_CLEAR


# Case list on the stored figures
def stored_cases():
    cases = logic.case_list(logic.read_params(logic.NOMINAL), logic.read_params(logic.SS_HOT),
                            logic.read_params(logic.SS_COLD))
    return {case["name"]: case for case in cases}


def test_manual_band_crosses_a_switch_point():
    arguments = stored_cases()["manual_band"]["arguments"]
    assert arguments["band2"] == arguments["band"] + 1
    assert arguments["mask"] >> arguments["band"] & 3 == 3


def test_loss_cases_present():
    cases = stored_cases()
    for name in ("lost_relock", "lost_hold", "relock_zero", "wide_count", "ride_through",
                 "ride_relock", "ride_hold", "slip", "ref_stop", "ref_stop_ride", "manual_band"):
        assert cases[name]["calibrates"]
    # DN runs to a rail only where the reference stops
    assert cases["ref_stop_ride"]["rails"] and not cases["ride_through"]["rails"]


def test_case_ride_through_log():
    text = ("lock_us ride_through 4.668\nrelock ride_through 18.5 reference cycles after wide fell\n"
            "dropped ride_through after 117.0 ns, oe 1, state 13\nresult ride_through pass\n")
    result = logic.parse_case("ride_through", text)
    assert result["passed"] and result["lock_us"] == [4.668]


# Known misses
def test_misses_read(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# known misses\n\nn12_ss_cold lock in 8.4 us, over the bound\n"
                    "n13_ss_cold  slow pull-in  \n")
    misses = logic.read_misses(path, {"n8", "n12_ss_cold", "n13_ss_cold"})
    assert misses == {"n12_ss_cold": "lock in 8.4 us, over the bound", "n13_ss_cold": "slow pull-in"}


def test_misses_empty_list(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# none\n")
    assert logic.read_misses(path, {"n8"}) == {}


def test_misses_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.read_misses(tmp_path / "absent.txt", {"n8"})


def test_misses_garbled_line_fails(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("n8\n")
    with pytest.raises(BenchError):
        logic.read_misses(path, {"n8"})


def test_misses_unknown_name_fails(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("n8_ss_cool lock too slow\n")
    with pytest.raises(BenchError):
        logic.read_misses(path, {"n8", "n8_ss_cold"})


def test_misses_name_twice_fails(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("n8 one reason\nn8 another reason\n")
    with pytest.raises(BenchError):
        logic.read_misses(path, {"n8"})


def test_tally_keeps_listed_misses_out_of_failures():
    names = ["a", "b", "c", "d", "e"]
    cases = [{"name": name} for name in names]
    passed = {"a": False, "b": False, "c": True, "d": True, "e": False}
    flagged = {"a": True, "b": None, "c": True, "d": None, "e": True}
    results = [{"passed": passed[name], "flagged": flagged[name]} for name in names]
    counts = logic.tally(cases, results, {"a": "slow", "c": "slow"})
    assert counts == {"failures": 2, "listed_misses": 1, "listed_passes": 1, "cal_fail_cases": 1}
    counts = logic.tally(cases, results, {"b": "slow", "e": "slow", "d": "slow"})
    assert counts == {"failures": 1, "listed_misses": 2, "listed_passes": 1, "cal_fail_cases": 1}


# Strobe DLL
def test_start_bands_read(tmp_path):
    source = tmp_path / "dll_ctrl.sv"
    source.write_text("module dll_ctrl;\n  localparam logic [17:0] START_BAND = "
                      "{2'd3, 2'd3, 2'd2, 2'd2, 2'd1, 2'd1, 2'd1, 2'd0, 2'd0};\nendmodule\n")
    bands = logic.read_start_bands(source)
    assert bands[16] == 3 and bands[13] == 2 and bands[12] == 1 and bands[8] == 0
    assert sorted(bands) == list(range(8, 17))


def test_start_bands_garbled_fails(tmp_path):
    source = tmp_path / "dll_ctrl.sv"
    source.write_text("  localparam logic [17:0] START_BAND = {2'd3, 2'd3, 2'd4, 2'd2, 2'd1, 2'd1, "
                      "2'd1, 2'd0, 2'd0};\n")
    with pytest.raises(BenchError):
        logic.read_start_bands(source)
    source.write_text("  localparam logic [17:0] START_BAND = {2'd3, 2'd3, 2'd2};\n")
    with pytest.raises(BenchError):
        logic.read_start_bands(source)
    with pytest.raises(BenchError):
        logic.read_start_bands(tmp_path / "absent.sv")


def test_start_bands_in_rtl():
    assert set(logic.read_start_bands().values()) <= {0, 1, 2, 3}


def test_dll_band_steps_until_early():
    # 0.8 T is 2.0 ns at N = 8, 1.33 ns at N = 12 and 1.0 ns at N = 16
    min_ns = (0.60, 1.05, 1.45, 2.20)
    assert [logic.dll_band(n, 3, min_ns, 20.0) for n in (8, 12, 16)] == [2, 1, 0]
    assert logic.dll_band(16, 3, [1.8 * t for t in min_ns], 20.0) is None
    assert logic.dll_band(8, 1, min_ns, 20.0) == 1


def test_case_dll_log():
    text = ("lock_us dll_n8 5.303\ndll_band dll_n8 2 1\ndll_lock_us dll_n8 1.800\n"
            "dll dll_n8: quarter error 0.004 degrees at dll_lock\nresult dll_n8 pass\n")
    result = logic.parse_case("dll_n8", text)
    assert result["passed"] and result["dll_bands"] == [2] and result["dll_lock_us"] == [1.8]
    assert result["dll_flagged"] is None
    text = "dll_band dll_band_slow 0 3\ndll_error dll_band_slow flagged\nresult dll_band_slow pass\n"
    assert logic.parse_case("dll_band_slow", text)["dll_flagged"] is True


@pytest.mark.parametrize("line", ["dll_band dll_n8 4 1", "dll_band dll_n8 2", "dll_band dll_n9 2 1",
                                  "dll_lock_us dll_n8 fast", "dll_error dll_n8 maybe"])
def test_case_dll_garbled_fails(line):
    with pytest.raises(BenchError):
        logic.parse_case("dll_n8", f"{line}\nresult dll_n8 pass\n")


def test_dll_cases_present():
    cases = stored_cases()
    bands = {name: cases[name]["arguments"]["dll_band"] for name in ("dll_n8", "dll_n12", "dll_n16")}
    assert bands == {"dll_n8": 2, "dll_n12": 1, "dll_n16": 0}
    assert cases["dll_band_slow"]["arguments"]["dll_error"] == 1
    assert cases["dll_ndiv"]["arguments"]["n2"] == 16
    for name in ("dll_noisy", "dll_tick_stop", "dll_manual"):
        assert cases[name]["arguments"]["dll_error"] == 0
