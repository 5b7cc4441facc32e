"""Place-and-route bench report parsing"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def corner_table(rows):
    lines = ["Group                                    Slack",
             "----------------------------------------------"]
    lines += [f"{group:<36}{slack:>10.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def corner_report(tables):
    return "".join(f"corner {corner} {check}\n" + corner_table(rows)
                   for (corner, check), rows in tables.items())


# Figures of the gate-level run in lock and its power report
ACTIVITY_LOCK_US = 4.702
LOCK_TOTAL_W = 2.970814e-03
LOCK_TOTAL_TEXT = "2.970814e-03"
LOCK_SEQUENTIAL_W = 1.323513e-03
LOCK_CLOCK_W = 1.577407e-03
LOCK_ANNOTATED = 16244

FULL = {("slow", "setup"): [("clk_ref", 1.5)], ("slow", "hold"): [("clk_ref", 0.3)],
        ("fast", "setup"): [("clk_ref", 9.0)], ("fast", "hold"): [("clk_ref", 0.1)]}


# Route log
def test_route_violations_last_count():
    assert flow.parse_route_violations(case("flow_route.log")) == 0


def test_route_violations_left():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 7.")
    assert flow.parse_route_violations(text) == 7


def test_route_without_count_fails():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.BenchError):
        flow.parse_route_violations(text)


def test_route_cut_short_fails():
    text = case("flow_route.log").split("[INFO DRT-0198]")[0]
    with pytest.raises(flow.BenchError):
        flow.parse_route_violations(text)


def test_route_garbled_count_fails():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(flow.BenchError):
        flow.parse_route_violations(text)


# Derate
def test_derate_from_final_sdc():
    assert flow.parse_derate(case("flow_final.sdc")) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("early, late, expected", [(0.95, 1.08, 5.0), (0.97, 1.05, 3.0)])
def test_derate_smaller_side(early, late, expected):
    text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert flow.parse_derate(text) == pytest.approx(expected, abs=1e-9)


def test_derate_just_under_five_is_not_rounded_up():
    text = "set_timing_derate -early 0.9504\nset_timing_derate -late 1.05\n"
    assert flow.parse_derate(text) == pytest.approx(4.96, abs=1e-9)


@pytest.mark.parametrize("cells, nets", [(0.93, 0.96), (0.96, 0.93)])
def test_derate_cells_and_nets_in_both_orders(cells, nets):
    text = (f"set_timing_derate -early -cell_delay {cells}\n"
            f"set_timing_derate -early -net_delay {nets}\n"
            "set_timing_derate -late 1.05\n")
    assert flow.parse_derate(text) == pytest.approx(4.0, abs=1e-9)


def test_derate_on_cells_only_fails():
    text = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    with pytest.raises(flow.BenchError):
        flow.parse_derate(text)


def test_derate_on_data_only_fails():
    text = "set_timing_derate -early -data 0.95\nset_timing_derate -late 1.05\n"
    with pytest.raises(flow.BenchError):
        flow.parse_derate(text)


def test_derate_check_lines_left_out():
    text = case("flow_final.sdc") + "set_timing_derate -early -cell_check 0.99\n"
    assert flow.parse_derate(text) == pytest.approx(5.0, abs=1e-9)


def test_derate_missing_fails():
    text = case("flow_final.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(flow.BenchError):
        flow.parse_derate(text)


def test_derate_garbled_fails():
    text = case("flow_final.sdc").replace("-late 1.0500", "-late 1.05x")
    with pytest.raises(flow.BenchError):
        flow.parse_derate(text)


# Slack at each corner
def test_corner_slacks_known_answer():
    worst = flow.parse_corner_slacks(case("flow_corners.rpt"))
    assert worst[("slow", "setup")] == -0.8593
    assert worst[("slow", "hold")] == 0.2971
    assert worst[("fast", "setup")] == 1.7724
    assert worst[("fast", "hold")] == 0.1079


def test_corner_slack_keeps_sign():
    tables = dict(FULL)
    tables[("fast", "hold")] = [("fb", -0.0213)]
    assert flow.parse_corner_slacks(corner_report(tables))[("fast", "hold")] == -0.0213


@pytest.mark.parametrize("rows", [[("fb", 0.8), ("clk_ref", 0.25)], [("clk_ref", 0.25), ("fb", 0.8)]])
def test_corner_slack_worst_group_in_both_orders(rows):
    tables = dict(FULL)
    tables[("slow", "setup")] = rows
    assert flow.parse_corner_slacks(corner_report(tables))[("slow", "setup")] == 0.25


def test_corner_missing_fails():
    tables = dict(FULL)
    del tables[("fast", "setup")]
    with pytest.raises(flow.BenchError):
        flow.parse_corner_slacks(corner_report(tables))


def test_corner_empty_table_fails():
    tables = dict(FULL)
    tables[("slow", "hold")] = []
    with pytest.raises(flow.BenchError):
        flow.parse_corner_slacks(corner_report(tables))


def test_corner_garbled_slack_fails():
    text = case("flow_corners.rpt").replace("0.2971", "INF")
    with pytest.raises(flow.BenchError):
        flow.parse_corner_slacks(text)


def test_corner_no_paths_fails():
    text = corner_report(FULL).replace(corner_table(FULL[("slow", "hold")]), "No paths found.\n\n")
    with pytest.raises(flow.BenchError):
        flow.parse_corner_slacks(text)


def test_corner_empty_report_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_corner_slacks("")


# Cells, area and power
def test_cells_without_fill_and_taps():
    assert flow.parse_cell_count(case("flow_report.log")) == 13310 - 8417 - 1186


def test_cells_without_total_fails():
    text = case("flow_report.log").replace("  Total ", "  Sum ")
    with pytest.raises(flow.BenchError):
        flow.parse_cell_count(text)


def test_area():
    assert flow.parse_area(case("flow_report.log")) == 40892


def test_area_missing_fails():
    text = case("flow_report.log").replace("Design area", "Design")
    with pytest.raises(flow.BenchError):
        flow.parse_area(text)


def test_power_at_each_corner():
    power = flow.parse_power(case("flow_finish.rpt"))
    assert power == {"slow": 6.11e-03, "fast": 8.86e-03}


def test_power_missing_corner_fails():
    text = case("flow_finish.rpt").split("Corner: fast")[0]
    with pytest.raises(flow.BenchError):
        flow.parse_power(text)


def test_power_garbled_total_fails():
    text = case("flow_finish.rpt").replace("8.86e-03", "-nan")
    with pytest.raises(flow.BenchError):
        flow.parse_power(text)


# Power in lock
def test_activity_log_known_answer():
    activity = flow.parse_activity_log(case("flow_activity.log"))
    assert activity["window_ns"] == 2000.0
    assert activity["edges"] == {"clk_ref": 100, "fb": 100, "fbq": 400, "clk_host": 154}
    assert activity["lock_us"] == pytest.approx(ACTIVITY_LOCK_US)


@pytest.mark.parametrize("line", ["activity: window", "activity: edges", "activity: lock 1 oe"])
def test_activity_log_missing_line_fails(line):
    text = "\n".join(row for row in case("flow_activity.log").splitlines()
                     if not row.startswith(line))
    with pytest.raises(flow.BenchError):
        flow.parse_activity_log(text)


def test_activity_log_garbled_fails():
    text = case("flow_activity.log").replace("fbq 400", "fbq 4O0")
    with pytest.raises(flow.BenchError):
        flow.parse_activity_log(text)


def test_activity_lock_lost_in_interval_fails():
    text = case("flow_activity.log").replace("lock_falls 0", "lock_falls 1")
    with pytest.raises(flow.BenchError):
        flow.parse_activity_log(text)


def test_activity_no_edges_fails():
    text = case("flow_activity.log").replace("fb 100", "fb 0")
    with pytest.raises(flow.BenchError):
        flow.parse_activity_log(text)


def test_lock_power_known_answer():
    power = flow.parse_lock_power(case("flow_lock_power.rpt"))
    assert power["Total"] == pytest.approx(LOCK_TOTAL_W)
    assert power["Sequential"] == pytest.approx(LOCK_SEQUENTIAL_W)
    assert power["Clock"] == pytest.approx(LOCK_CLOCK_W)
    assert power["annotated"] == LOCK_ANNOTATED


def test_lock_power_garbled_total_fails():
    text = case("flow_lock_power.rpt").replace(LOCK_TOTAL_TEXT, "-nan")
    with pytest.raises(flow.BenchError):
        flow.parse_lock_power(text)


def test_lock_power_without_table_fails():
    text = case("flow_lock_power.rpt").split("Group ")[0]
    with pytest.raises(flow.BenchError):
        flow.parse_lock_power(text)


def test_lock_power_without_annotation_fails():
    text = "\n".join(line for line in case("flow_lock_power.rpt").splitlines()
                     if not line.startswith("Annotated"))
    with pytest.raises(flow.BenchError):
        flow.parse_lock_power(text)


def test_lock_power_many_unannotated_fails():
    text = case("flow_lock_power.rpt").replace("unannotated     0", "unannotated   900")
    with pytest.raises(flow.BenchError):
        flow.parse_lock_power(text)


def test_lock_power_two_tables_fail():
    text = case("flow_lock_power.rpt")
    table = text[text.index("Group "):]
    with pytest.raises(flow.BenchError):
        flow.parse_lock_power(text + table)


# Whole bench on a run folder
def write_run(folder, skip=None):
    files = {
        "logs/sky130hd/pll_ctrl/base/5_2_route.log": "flow_route.log",
        "logs/sky130hd/pll_ctrl/base/6_report.log": "flow_report.log",
        "results/sky130hd/pll_ctrl/base/6_final.sdc": "flow_final.sdc",
        "reports/sky130hd/pll_ctrl/base/6_corners.rpt": "flow_corners.rpt",
        "reports/sky130hd/pll_ctrl/base/6_finish.rpt": "flow_finish.rpt",
        "activity/simulation.log": "flow_activity.log",
        "activity/power.rpt": "flow_lock_power.rpt",
    }
    for path, name in files.items():
        if name == skip:
            continue
        target = folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(case(name))


def read_run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--read"],
                          capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_bench_prints_every_figure(tmp_path):
    write_run(tmp_path)
    done = read_run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert figures == {"route_violations": "0", "derate_pct": "5.0",
                       "setup_slack_slow_ns": "-0.8593", "hold_slack_slow_ns": "0.2971",
                       "setup_slack_fast_ns": "1.7724", "hold_slack_fast_ns": "0.1079",
                       "cells": "3707", "area_um2": "40892", "power_mw": "8.860",
                       "logic_power_mw": "2.9708", "logic_power_sequential_mw": "1.3235",
                       "logic_power_combinational_mw": "0.0699", "logic_power_clock_mw": "1.5774",
                       "flow_runs": "0", "ngspice_runs": "0", "accepted_points": "0"}


@pytest.mark.parametrize("missing", ["flow_route.log", "flow_report.log", "flow_final.sdc",
                                     "flow_corners.rpt", "flow_finish.rpt", "flow_activity.log",
                                     "flow_lock_power.rpt"])
def test_bench_fails_on_missing_report(tmp_path, missing):
    write_run(tmp_path, skip=missing)
    done = read_run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
