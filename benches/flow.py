#!/usr/bin/env python3
"""Place-and-route bench of the control logic"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Folders of the stock flow under its work folder
STAGE_PATH = Path("sky130hd") / "pll_ctrl" / "base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def say(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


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
    if len(sys.argv) == 2 and sys.argv[1] == "--read":
        folder = run_folder()
    elif len(sys.argv) == 1:
        folder = run_folder()
        run_flow(folder)
    else:
        raise BenchError("usage: flow.py [--read]")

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

    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")

    # Report the higher of the two corners, as no typical corner is timed
    print(f"power_mw = {1e3 * max(power.values()):.3f}")

    # Count the runs, none of them in ngspice, and no flow with --read
    print(f"flow_runs = {0 if sys.argv[1:] == ['--read'] else 1}")
    print("ngspice_runs = 0")
    print("accepted_points = 0")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
