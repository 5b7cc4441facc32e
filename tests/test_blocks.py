"""Held vcp node and the filter model's ground share"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import blocks  # noqa: E402
from benchlib.bench import ROOT, BenchError  # noqa: E402
from benchlib.model import MODEL_SOURCES, SUPPLY_TOP, compile_model, model_params, run_model  # noqa: E402
from benchlib.model import write_params  # noqa: E402

# vcp 0.8782 - 0.0158j and vci 0.99394 + 0.0004j at 10 MHz, as an ngspice log prints them
HELD_LOG = """Circuit: held vcp node against the supply
held_dc 0.6070 0.1337 0.99393 0.0011
held_ripple 0.8782 -0.0158 0.99394 0.0004
"""


# Held deck reading
def test_held_reading_of_both_nodes():
    held = blocks.held_reading(HELD_LOG)
    assert held["vcp_follow_ripple"] == pytest.approx(0.87834, abs=1e-5)
    assert held["vcp_drop_ripple"] == pytest.approx(0.12282, abs=1e-5)
    assert held["vci_follow_ripple"] == pytest.approx(0.99394, abs=1e-5)
    assert held["vci_drop_ripple"] == pytest.approx(0.00607, abs=1e-5)
    assert held["vcp_follow_dc"] == pytest.approx(0.62155, abs=1e-5)


def test_held_drop_is_taken_against_vdd_not_beside_it():
    # A node that follows VDD by 0.88 drops 0.12 against it, never 1.88
    held = blocks.held_reading(HELD_LOG.replace("0.8782 -0.0158", "0.88 0"))
    assert held["vcp_drop_ripple"] == pytest.approx(0.12)


@pytest.mark.parametrize("log", [
    HELD_LOG.replace("held_dc", "hold_dc"),
    HELD_LOG.replace("0.8782 -0.0158", "0.8782"),
    HELD_LOG.replace("0.8782", "0.87x2"),
    HELD_LOG.replace("0.8782", "nan"),
    HELD_LOG + "held_ripple 0.8 0 0.9 0\n",
    HELD_LOG.replace("0.8782 -0.0158", "1.3 0"),
    "",
])
def test_garbled_or_missing_held_reading_fails(log):
    with pytest.raises(BenchError):
        blocks.held_reading(log)


def test_ground_capacitance_from_the_held_share():
    held = {"vcp_drop_ripple": 0.125, "vci_drop_ripple": 0.005}
    caps = {"c1": 40e-12, "c2": 0.8e-12, "vcp_parasitic": 0.4e-12}
    ground = blocks.ground_capacitance(held, caps)
    assert ground["vcp_ground"] == pytest.approx(0.15e-12)
    assert ground["vci_ground"] == pytest.approx(0.2e-12)


def test_ground_capacitance_beyond_the_vcp_node_fails():
    held = {"vcp_drop_ripple": 0.5, "vci_drop_ripple": 0.005}
    with pytest.raises(BenchError):
        blocks.ground_capacitance(held, {"c1": 40e-12, "c2": 0.8e-12, "vcp_parasitic": 0.4e-12})


# Filter model under a supply step
FILTER_PARAMS = {"c1": 40e-12, "c2": 0.8e-12, "c_vcp": 0.4e-12, "vdd": 1.8, "tick_ns": 0.02,
                 "vhalf_supply_dc": 0.5, "vhalf_supply_tau_ns": 50.0,
                 "c_vcp_ground": 0.15e-12, "c_vci_ground": 0.2e-12}


def filter_step(tmp_path, params, step_v=0.01):
    """vci and vcp of the filter model with C2A held, after the supply steps by step_v."""
    write_params(tmp_path / "filter.txt", params)
    source = tmp_path / "probe.sv"
    source.write_text(
        "`timescale 1ns/1fs\nmodule probe;\n  import model_params::*;\n"
        "  real i_ci = 0.0, i_cp = 0.0, kick_ci = 0.0, kick_cp = 0.0, supply = 1.8, vci, vcp;\n"
        "  logic kick = 0, pre = 0, sa = 0, sb = 0, ra = 0, rb = 0, hold = 0;\n  string path;\n"
        "  srlf_model filter (.i_ci, .i_cp, .kick, .kick_ci, .kick_cp, .pre, .sa, .sb, .ra, .rb,\n"
        "                     .hold, .supply, .vci, .vcp);\n"
        "  initial begin\n    void'($value$plusargs(\"params=%s\", path));\n    load(path);\n"
        "    #1 rb = 1;\n    #1 sa = 1;\n"
        f"    #5 supply = {1.8 + step_v};\n"
        "    #5 $display(\"levels %.9f %.9f\", vci, vcp);\n    $finish;\n  end\nendmodule\n")
    sources = [ROOT / "model" / "params.sv", ROOT / "model" / "srlf.sv", source]
    image = compile_model(tmp_path, True, sources, top="probe")
    output = run_model(tmp_path, image, "probe", tmp_path / "filter.txt", {}, parse=False)
    levels = [line.split()[1:] for line in output.splitlines() if line.startswith("levels ")]
    return tuple(float(value) for value in levels[0])


def test_held_node_takes_its_ground_share_of_a_supply_step(tmp_path):
    # 0.15 pF of 1.2 pF and 0.2 pF of 40 pF: 12.5 % and 0.5 % of 10 mV, downwards against VDD
    vci, vcp = filter_step(tmp_path, FILTER_PARAMS)
    assert vcp == pytest.approx(0.9 - 0.00125, abs=1e-7)
    assert vci == pytest.approx(0.9 - 0.00005, abs=1e-8)


def test_held_node_share_follows_the_sign_of_the_step(tmp_path):
    vci, vcp = filter_step(tmp_path, FILTER_PARAMS, step_v=-0.02)
    assert vcp == pytest.approx(0.9 + 0.0025, abs=1e-7)


def test_filter_without_a_ground_share_keeps_its_controls(tmp_path):
    params = {key: value for key, value in FILTER_PARAMS.items() if "ground" not in key}
    assert filter_step(tmp_path, params) == pytest.approx((0.9, 0.9), abs=1e-9)


def test_ground_share_past_the_vcp_node_stops_the_model(tmp_path):
    with pytest.raises(BenchError):
        filter_step(tmp_path, {**FILTER_PARAMS, "c_vcp_ground": 0.5e-12})


# Parameter file and the preset top with the sine
def test_model_params_carry_the_ground_capacitance():
    class Corner:
        vdd = 1.8
    table = {"grid": [0.5, 1.3], "f": {0: [3e8, 1e8]}, "supply": {0: 0.2},
             "kp": {0: [0.1] * 2}, "kp2": {0: [0.0] * 2}}
    timing = {key: 1.0 for key in ("pfd_delay_ns", "pfd_reset_ns", "pfd_width_offset_ns",
                                   "pfd_wide_ns", "pfd_limit_ns", "phases_select_off_ns",
                                   "phases_select_on_ns", "phases_reset_off_ns",
                                   "phases_reset_on_ns", "cp_delay_ns")}
    pumps = {"up_dn_mismatch_pct": 0.0, "i_p_per_code": 1e-6, "i_i_per_code": 1e-6}
    caps = {"c1": 4e-11, "c2": 8e-13, "vcp_parasitic": 4e-13, "vcp_ground": 1.5e-13,
            "vci_ground": 2e-13}
    values = model_params(Corner(), table, timing, pumps, caps, {"codes": (40, 30), "cp": 0.0,
                                                                 "ci": 0.0},
                          {"pva": 0.2, "divider": 0.4}, {"drop_dc": 0.5, "tau_ns": 50.0})
    assert (values["c_vcp_ground"], values["c_vci_ground"]) == (1.5e-13, 2e-13)


def test_supply_preset_top_compiles(tmp_path):
    source = tmp_path / "supply_preset.sv"
    source.write_text(SUPPLY_TOP)
    assert compile_model(tmp_path, False, MODEL_SOURCES + [source], top="supply_preset").is_file()
