"""ngspice decks and their runs"""

import os
import subprocess
import sys
from pathlib import Path

from benchlib import measure, reuse, slots
from benchlib.bench import ROOT, BenchError

CORE = ROOT / "cells" / "pll_core.spice"


class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.work = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"environment variable {missing} is not set") from None
        self.name = os.environ.get("SIGNOFF_CORNER", "unnamed")
        for path in (self.header, self.netlist, CORE):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        self.work.mkdir(parents=True, exist_ok=True)

    def preamble(self, title, core=True):
        lines = [
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
        ]
        if core:
            lines.append(f".include {CORE}")

        # Solve with KLU. At ss_cold the off pump switches leak 1e-27 A or less, and Sparse 1.3
        # loses the last gmin-free Newton step of the operating point, so ngspice falls back to
        # the transient op, which drops every .ic. None of these decks runs .noise, which KLU
        # breaks.
        lines += [
            ".option method=trap klu",
            "vsupply vdd 0 {vdd}",
            "vbench vbench 0 {vdd}",
        ]
        return lines


# ngspice runs of the bench and the time points they accepted, and the decks that it took
# from an earlier run of the same deck in this CI run (benchlib/reuse.py)
RUNS = measure.RunCount()
REUSED = measure.RunCount()


def count_lines():
    return RUNS.lines() + [f"reused_runs = {REUSED.runs}", f"reused_points = {REUSED.points}"]


def run_deck(corner, name, lines, outputs):
    """Write and run one ngspice deck; every named output must appear."""
    deck = corner.work / f"{name}.sp"
    log = corner.work / f"{name}.log"
    marker = corner.work / f"{name}.reused"
    for output in outputs:
        (corner.work / output).unlink(missing_ok=True)
    marker.unlink(missing_ok=True)

    # Ask for the accepted time points at the end, because a batch run with a
    # control block ignores .option acct
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise BenchError(f"{name}: the deck has no control block")
    lines = lines[:ends[-1]] + ["rusage accept"] + lines[ends[-1]:]
    transient = any(line.split()[0].lower() in ("tran", ".tran") for line in lines if line.split())
    deck.write_text("\n".join(lines + [".end", ""]))

    # The same deck, already run in this CI run, gives its log and outputs
    key = reuse.deck_key(lines, corner.work, outputs) if reuse.folder() else None
    text = reuse.fetch(key, corner.work, outputs)
    if text is not None:
        log.write_text(text)
        marker.write_text(f"{key}\n")
        try:
            REUSED.add(text, transient)
        except measure.MeasureError as error:
            raise BenchError(f"{name}: {error}, see {log}") from None
        return text

    with open(log, "w") as handle, slots.slot():
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.work,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for marker in reported_errors(text):
        raise BenchError(f"{name}: ngspice reported '{marker}', see {log}")
    if not operating_point_recovered(text):
        raise BenchError(f"{name}: ngspice reported a singular matrix that no gmin or source "
                         f"stepping recovered, see {log}")
    if transient_op_fallbacks(text, log) and presets_nodes(lines):
        raise BenchError(f"{name}: the operating point fell back to the transient op, which "
                         f"drops the deck's .ic presets, see {log}")
    for output in outputs:
        if not (corner.work / output).is_file():
            raise BenchError(f"{name}: no output {output}, see {log}")

    # Count the run
    try:
        RUNS.add(text, transient)
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None
    reuse.store(key, corner.work, outputs, text, deck)
    return text


def operating_point_recovered(text):
    """False when a singular-matrix warning is not followed by a completed stepping run.

    ngspice warns of a singular matrix while its first gmin stepping fails, and the
    operating point still stands when a later gmin or source stepping completes.
    """
    recovered = True
    for line in text.splitlines():
        if "singular matrix" in line:
            recovered = False
        elif "stepping completed" in line:
            recovered = True
    return recovered


def reported_errors(text):
    """Error markers of a run's log, less those inside an operating point search that
    failed before a later search completed.

    A gmin step can take a behavioural source out of range ('out of range for ^'),
    which fails that search alone, and the operating point of the later search stands.
    """
    found, failed, current = [], [], None
    for line in text.splitlines():
        if any(start in line for start, _, _ in OP_SEARCHES):
            current = []
        elif current is not None and any(success in line for _, success, _ in OP_SEARCHES):
            found += current
            failed, current = [], None
        elif current is not None and any(failure in line for _, _, failure in OP_SEARCHES):
            failed += current
            current = None
        for marker in ("Error:", "error:", "Timestep too small"):
            if marker in line:
                (current if current is not None and "out of range" in line else found).append(marker)
    return found + failed + (current or [])


# Operating point searches in the order ngspice tries them, with their outcomes
OP_SEARCHES = (
    ("Starting dynamic gmin stepping", "Dynamic gmin stepping completed",
     "Dynamic gmin stepping failed"),
    ("Starting spice3 gmin stepping", "spice3 gmin stepping completed",
     "spice3 gmin stepping failed"),
    ("Starting true gmin stepping", "True gmin stepping completed", "True gmin stepping failed"),
    ("Starting source stepping", "Source stepping completed", "source stepping failed"),
    ("Transient op started", "Transient op finished successfully", "Transient op failed"),
)


def transient_op_fallbacks(text, log="the log"):
    """Count the operating points that only ngspice's transient op found in a run's log.

    A search with no outcome, an outcome with no search, a search that a failed one
    can't lead to, or a failure that nothing follows leaves the operating point
    unknown, and is an error.
    """
    fallbacks, current, failed = 0, None, None
    for line in text.splitlines():
        for rank, (start, success, failure) in enumerate(OP_SEARCHES):
            if start in line:
                if current is not None:
                    raise BenchError(f"operating point: '{OP_SEARCHES[current][0]}' has no outcome "
                                     f"in {log}")
                if failed is not None and rank <= failed:
                    raise BenchError(f"operating point: '{start}' after '{OP_SEARCHES[failed][2]}' "
                                     f"in {log}")
                current, failed = rank, None
            elif success in line or failure in line:
                if current != rank:
                    raise BenchError(f"operating point: '{line.strip()}' without its search in {log}")
                if success in line:
                    fallbacks += rank == len(OP_SEARCHES) - 1
                    failed = None
                else:
                    failed = rank
                current = None
    if current is not None:
        raise BenchError(f"operating point: '{OP_SEARCHES[current][0]}' has no outcome in {log}")
    if failed is not None:
        raise BenchError(f"operating point: every search failed in {log}")
    return fallbacks


def presets_nodes(lines):
    return any(line.split()[0].lower() == ".ic" for line in lines if line.split())


def code_nodes(prefix, value, bits, high="vdd"):
    """Tie each code bit to high (vdd unless given) or vss, most significant first."""
    if not 0 <= value < 2 ** bits:
        raise BenchError(f"{prefix} code {value} outside {bits} bits")
    return [(high if value >> bit & 1 else "0") for bit in reversed(range(bits))]


def run_command(main, name, errors=()):
    """Run a bench's main, then print its ngspice runs and their accepted time points.

    A bench or measurement error exits 1 with its message.
    """
    try:
        main()
    except (BenchError, measure.MeasureError, *errors) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
    for line in count_lines():
        print(line)
