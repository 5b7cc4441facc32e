#!/usr/bin/env python3
"""Place-and-route bench of the control logic"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib.bench import ROOT, BenchError, speaker  # noqa: E402

FLOW_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORNER_LIBERTY = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}

# Power in lock: the final netlist at tt in the logic bench's lock case at N = 16, where fbq runs
# fastest, with the model core at the nominal figures and the DLL locked on the bench's stand-in
POWER_SCRIPT = ROOT / "flow" / "lock_power.tcl"
LOCK_BENCH = ROOT / "benches" / "logic"
LOCK_PARAMS = ROOT / "tests" / "cases" / "logic_nominal.txt"
MODEL = ROOT / "model"
MODEL_BLOCKS = ("params", "pfd", "cp", "phases", "srlf", "ring", "pva", "divider", "pll_core",
                "host_bus")
LOCK_N = 16
SETTLE_NS = 500.0
WINDOW_NS = 2000.0
LOCK_CLOCKS = ("clk_ref", "fb", "fbq", "clk_host")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
TT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Folders of the stock flow under its work folder
STAGE_PATH = Path("sky130hd") / "pll_ctrl" / "base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


say = speaker("flow")


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {what} {path}")
    return path.read_text(errors="replace")


# Detailed routing
def parse_route_violations(text):
    """Violations left after the last iteration of the detailed router's last run."""
    count = None
    complete = False
    for line in text.splitlines():
        if "DRT-0199" in line:
            found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
            if not found:
                raise BenchError(f"unparsed count of violations: {line!r}")
            count = int(found.group(1))
            complete = False
        elif line.startswith("[INFO DRT-0198] Complete detail routing."):
            complete = True
    if count is None:
        raise BenchError("the route log has no count of violations")
    if not complete:
        raise BenchError("the route log does not end its last count with routing complete")
    return count


# Derate
DERATE_OPTIONS = {"side": ("-early", "-late"), "kind": ("-cell_delay", "-net_delay"),
                  "path": ("-data", "-clock"), "edge": ("-rise", "-fall")}


def parse_derate(text):
    """Smallest early or late derate in percent, from the set_timing_derate lines of an SDC.

    Each line applies to every kind of delay, path and edge that it does not name. Every
    combination must be derated early and late, or the derate counts as missing. Lines for timing
    checks (-cell_check) are left out.
    """
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if "-cell_check" in words:
            continue
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        named = {key: [word for word in words[1:] if word in options]
                 for key, options in DERATE_OPTIONS.items()}
        known = set(values).union(*map(set, named.values()))
        if len(values) != 1 or len(named["side"]) != 1 or any(word not in known for word in words[1:]):
            raise BenchError(f"unparsed derate line: {line!r}")
        for kind in named["kind"] or DERATE_OPTIONS["kind"]:
            for path in named["path"] or DERATE_OPTIONS["path"]:
                for edge in named["edge"] or DERATE_OPTIONS["edge"]:
                    factors[(named["side"][0], kind, path, edge)] = float(values[0])
    margins = []
    for side in DERATE_OPTIONS["side"]:
        for kind in DERATE_OPTIONS["kind"]:
            for path in DERATE_OPTIONS["path"]:
                for edge in DERATE_OPTIONS["edge"]:
                    if (side, kind, path, edge) not in factors:
                        raise BenchError(f"the SDC sets no derate {side} {kind} {path} {edge}")
                    factor = factors[(side, kind, path, edge)]
                    margins.append(1 - factor if side == "-early" else factor - 1)
    return round(100 * min(margins), 6)


# Slack at each corner
def parse_corner_slacks(text):
    """Worst slack of each corner and check over its path groups, as the flow's final step
    lists them: a line 'corner NAME CHECK', then OpenSTA's table of slack by path group."""
    slacks = {}
    key = None
    in_table = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise BenchError(f"unparsed corner line: {line!r}")
            key = (words[1], words[2])
            if key in slacks:
                raise BenchError(f"corner {key[0]} {key[1]} is listed twice")
            slacks[key] = []
            in_table = False
        elif key is None:
            raise BenchError(f"slack report line before any corner: {line!r}")
        elif words == ["Group", "Slack"]:
            in_table = True
        elif re.fullmatch(r"-+", line.strip()):
            continue
        elif in_table and re.fullmatch(NUMBER, words[-1]):
            slacks[key].append(float(words[-1]))
        else:
            raise BenchError(f"unparsed slack line: {line!r}")
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            if not slacks.get((corner, check)):
                raise BenchError(f"no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(slacks[(corner, check)])
    return worst


# Cells, area and power
def parse_cell_count(text):
    """Instances of the final design less taps, fill, end caps and antenna diodes."""
    found = re.findall(r"^\s*Total\s+(\d+)\s+" + NUMBER + r"\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the final log has no single cell usage total")
    total = int(found[0])
    physical = 0
    for label in ("Tap cell", "Fill cell", "Endcap cell", "Antenna cell"):
        rows = re.findall(rf"^\s*{label}\s+(\d+)\s+" + NUMBER + r"\s*$", text, re.MULTILINE)
        if len(rows) > 1:
            raise BenchError(f"the final log lists {label} twice")
        physical += int(rows[0]) if rows else 0
    return total - physical


def parse_area(text):
    found = re.findall(r"^Design area (" + NUMBER + r") um\^2 ", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the final log has no single design area")
    return float(found[0])


def parse_power(text):
    """Total power in watts at each corner, from the final report's report_power tables."""
    power = {}
    corner = None
    in_table = False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "Corner:":
            corner = words[1]
            in_table = False
        elif words[:3] == ["Group", "Internal", "Switching"] and corner is not None:
            in_table = True
        elif in_table and words and words[0] == "Total":
            if len(words) < 5 or not all(re.fullmatch(NUMBER, word) for word in words[1:5]):
                raise BenchError(f"unparsed power line: {line!r}")
            if corner in power:
                raise BenchError(f"power at the {corner} corner is given twice")
            power[corner] = float(words[4])
            corner = None
            in_table = False
    for name in CORNERS:
        if name not in power:
            raise BenchError(f"no total power at the {name} corner")
    return power


# Power in lock
def parse_activity_log(text):
    """Lock time, dumped interval and clock edges from the gate-level run's log.

    Every line of the testbench must be there once, and the loop must hold lock through the
    interval, or the activity is not that of lock."""
    patterns = {
        "lock": r"activity: lock (NUM) us after enable",
        "start": r"activity: dump from (NUM) ns",
        "window": r"activity: window (NUM) ns",
        "edges": r"activity: edges clk_ref (\d+) fb (\d+) fbq (\d+) clk_host (\d+)",
        "held": r"activity: lock ([01xz]) oe ([01xz]) lock_falls (\d+)",
    }
    found = {}
    for line in text.splitlines():
        if not line.startswith("activity:"):
            continue
        for key, pattern in patterns.items():
            match = re.fullmatch(pattern.replace("NUM", NUMBER), line.strip())
            if match:
                if key in found:
                    raise BenchError(f"the activity log gives {key} twice")
                found[key] = match.groups()
                break
        else:
            raise BenchError(f"unparsed activity line: {line!r}")
    for key in patterns:
        if key not in found:
            raise BenchError(f"the activity log has no {key} line")
    if found["held"] != ("1", "1", "0"):
        raise BenchError(f"lock not held through the dumped interval: lock {found['held'][0]}, "
                         f"oe {found['held'][1]}, {found['held'][2]} falls of lock")
    window = float(found["window"][0])
    if window <= 0:
        raise BenchError(f"empty dumped interval of {window} ns")
    edges = dict(zip(LOCK_CLOCKS, map(int, found["edges"])))
    for clock, count in edges.items():
        if count == 0:
            raise BenchError(f"no {clock} edges in the dumped interval")
    return {"lock_us": float(found["lock"][0]), "start_ns": float(found["start"][0]),
            "window_ns": window, "edges": edges}


def parse_lock_power(text):
    """Power in watts by group from a single report_power table, with the counts of pins that the
    VCD annotated and left out. Pins left out take OpenSTA's default activity, so at most 1 % may
    be."""
    counts = {}
    for key, pattern in (("annotated", r"Annotated (\d+) pin activities\."),
                         ("unannotated", r"unannotated\s+(\d+)")):
        found = re.findall(rf"^{pattern}$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the power report does not give the {key} pins once")
        counts[key] = int(found[0])
    if counts["annotated"] == 0:
        raise BenchError("the VCD annotated no pin")
    if counts["unannotated"] > 0.01 * counts["annotated"]:
        raise BenchError(f"the VCD left {counts['unannotated']} pins without activity")
    power = {}
    in_table = False
    for line in text.splitlines():
        words = line.split()
        if words[:3] == ["Group", "Internal", "Switching"]:
            if in_table or power:
                raise BenchError("the power report has more than one table")
            in_table = True
        elif in_table and words and words[0] in POWER_GROUPS + ("Total",):
            if len(words) < 5 or not all(re.fullmatch(NUMBER, word) for word in words[1:5]):
                raise BenchError(f"unparsed power line: {line!r}")
            if words[0] in power:
                raise BenchError(f"the power report gives {words[0]} twice")
            power[words[0]] = float(words[4])
            if words[0] == "Total":
                in_table = False
    for group in POWER_GROUPS + ("Total",):
        if group not in power:
            raise BenchError(f"the power report has no {group} row")
    if power["Total"] <= 0:
        raise BenchError(f"total power in lock of {power['Total']} W")
    return {**counts, **power}


def run_checked(command, log, what, env=None):
    try:
        done = subprocess.run([str(word) for word in command], capture_output=True, text=True,
                              env=env)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}, see {log}")
    return done.stdout


def run_lock_power(folder):
    results = folder / "results" / STAGE_PATH
    work = folder / "activity"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT must point at the PDK")
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    sources = ([MODEL / f"{block}.sv" for block in MODEL_BLOCKS]
               + [LOCK_BENCH / "dll_core_model.sv", LOCK_BENCH / "activity_tb.sv", netlist,
                  cells / "verilog" / "primitives.v", cells / "verilog" / "sky130_fd_sc_hd.v"])
    for path in sources + [spef, LOCK_PARAMS, POWER_SCRIPT, cells / "lib" / TT_LIBERTY]:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    # Simulate the final netlist in the lock case, with unit delay on the flip-flops only
    say(f"simulating the final netlist in lock at N = {LOCK_N} around the model core")
    image = work / "activity.vvp"
    run_checked(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.05", "-o", image,
                 "-s", "activity_tb"] + sources, work / "compile.log", "iverilog")
    start = time.monotonic()
    vcd = work / "lock.vcd"
    run_checked(["vvp", "-n", image, f"+params={LOCK_PARAMS}", f"+n={LOCK_N}", f"+vcd={vcd}",
                 f"+settle_ns={SETTLE_NS}", f"+window_ns={WINDOW_NS}"],
                work / "simulation.log", "the gate-level run")
    say(f"gate-level run took {(time.monotonic() - start) / 60:.1f} minutes")
    activity = parse_activity_log((work / "simulation.log").read_text())
    if not vcd.is_file():
        raise BenchError(f"the gate-level run wrote no {vcd}")

    # Power at tt from that activity
    periods = " ".join(f"{clock} {activity['window_ns'] / count:.6f}"
                       for clock, count in activity["edges"].items())
    env = {**os.environ, "LOCK_LIBERTY": str(cells / "lib" / TT_LIBERTY),
           "LOCK_NETLIST": str(netlist), "LOCK_SPEF": str(spef), "LOCK_CLOCKS": periods,
           "LOCK_SCOPE": "activity_tb/dut", "LOCK_VCD": str(vcd)}
    say("reading the activity into OpenSTA at tt")
    run_checked(["sta", "-no_init", "-no_splash", "-exit", POWER_SCRIPT], work / "power.rpt",
                "OpenSTA", env)
    vcd.unlink()


# Flow
def run_flow(folder):
    say(f"running the stock flow on two cores in {folder}")
    start = time.monotonic()
    try:
        done = subprocess.run([str(FLOW_SCRIPT), str(folder)])
    except FileNotFoundError:
        raise BenchError(f"missing flow script {FLOW_SCRIPT}") from None
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        raise BenchError(f"the flow exited with {done.returncode} after {minutes:.1f} minutes")
    say(f"flow finished in {minutes:.1f} minutes")


def main():
    if sys.argv[1:] == ["--read"]:
        folder = run_folder()
    elif sys.argv[1:] == ["--lock"]:
        folder = run_folder()
        run_lock_power(folder)
    elif len(sys.argv) == 1:
        folder = run_folder()
        run_flow(folder)
        run_lock_power(folder)
    else:
        raise BenchError("usage: flow.py [--read | --lock]")

    logs = folder / "logs" / STAGE_PATH
    reports = folder / "reports" / STAGE_PATH
    results = folder / "results" / STAGE_PATH

    say("reading the route log, the final SDC and the final reports")
    violations = parse_route_violations(read_text(logs / "5_2_route.log", "route log"))
    derate = parse_derate(read_text(results / "6_final.sdc", "final SDC"))
    slacks = parse_corner_slacks(read_text(reports / "6_corners.rpt", "corner slack report"))
    final_log = read_text(logs / "6_report.log", "final report log")
    cells = parse_cell_count(final_log)
    area = parse_area(final_log)
    power = parse_power(read_text(reports / "6_finish.rpt", "final report"))
    activity = parse_activity_log(read_text(folder / "activity" / "simulation.log",
                                            "gate-level run log"))
    lock_power = parse_lock_power(read_text(folder / "activity" / "power.rpt",
                                            "power report in lock"))

    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")

    # Report the higher of the two corners, as no typical corner is timed
    corner = max(power, key=power.get)
    say(f"power_mw is OpenSTA's estimate at the {corner} corner ({CORNER_LIBERTY[corner]}) with "
        "its default activity: every clock toggling at its constrained rate at once (fb and fbq "
        "at 3.3 ns, clk_ref 20 ns, clk_host 10 ns), every other input 0.1 times in each period "
        "of the fastest clock (30 M transitions a second), and the logic's nets propagated from "
        "those. It is a vectorless bound, not the power in lock.")
    print(f"power_mw = {1e3 * power[corner]:.3f}")

    # Power in lock, at tt, from the activity of the gate-level run
    rates = ", ".join(f"{clock} {1e3 * count / activity['window_ns']:.1f} MHz"
                      for clock, count in activity["edges"].items())
    say(f"logic_power_mw is OpenSTA's estimate at tt (tt_025C_1v80) on the final netlist and "
        f"its parasitics, with the activity of a gate-level run of the logic bench's lock case "
        f"at N = {LOCK_N}: {activity['window_ns'] / 1e3:.3f} us of lock dumped from "
        f"{activity['start_ns'] / 1e3:.3f} us, {lock_power['annotated']} pins annotated and "
        f"{lock_power['unannotated']} left out")
    say(f"clock rates in that interval: {rates}")
    print(f"logic_power_mw = {1e3 * lock_power['Total']:.4f}")
    for group in ("Sequential", "Combinational", "Clock"):
        print(f"logic_power_{group.lower()}_mw = {1e3 * lock_power[group]:.4f}")

    # Count the runs, none of them in ngspice, and no flow with --read or --lock
    print(f"flow_runs = {1 if len(sys.argv) == 1 else 0}")
    print("ngspice_runs = 0")
    print("accepted_points = 0")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
