"""Behavioural DLL loop"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benchlib import measure  # noqa: E402

DECK = Path(__file__).resolve().parents[1] / "benches" / "dll_behavioural.spice"
COMPARES = 100
FIGURES = ("freq_mhz", "compares", "start_delay_periods", "loop_gain", "settle_compares", "settled",
           "final_delay_periods", "static_error_ps", "static_error_deg", "ref_offset_ps", "vctl_final",
           "false_lock", "measure_failures")


def write_deck(folder, swapped=False, **params):
    """Copy the deck into folder with changed .param lines, and the detector's inputs swapped if asked."""
    text = DECK.read_text()
    for name, value in params.items():
        text, found = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", text, flags=re.M)
        if found != 1:
            raise ValueError(f"no .param {name} line in {DECK.name}")
    if swapped:
        text, found = re.subn(r"^xdet d4 ref ", "xdet ref d4 ", text, flags=re.M)
        if found != 1:
            raise ValueError(f"no detector instance in {DECK.name}")
    path = folder / "dll_behavioural.spice"
    path.write_text(text)
    return path


def read_figures(text):
    """Figures printed after the deck's header line, each a finite number."""
    _, header, tail = text.partition("dll_behavioural figures")
    if not header:
        raise ValueError("the log has no figures")
    printed = {}
    for line in tail.splitlines():
        found = re.fullmatch(r"(\w+)\s*=\s*(.*)", line.strip())
        if found:
            printed[found.group(1)] = found.group(2)
    figures = {}
    for name in FIGURES:
        if name not in printed:
            raise ValueError(f"missing figure {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise ValueError(f"garbled figure {name} = {printed[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"garbled figure {name} = {printed[name]!r}")
        figures[name] = value
    return figures


def run(folder, swapped=False, compares=COMPARES, **params):
    """Run the deck once and return its figures and accepted time points."""
    path = write_deck(folder, swapped=swapped, compares=compares, **params)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "dll_behavioural.log").write_text(text)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}, see {folder}")
    figures = read_figures(text)
    figures["accepted_points"] = measure.accepted_points(text, transient=True)
    print(f"{params} swapped={swapped}: " + ", ".join(f"{k} = {v:g}" for k, v in figures.items()))
    return figures


@pytest.fixture(scope="module", params=["400meg", "800meg"])
def locked(request, tmp_path_factory):
    print(f"running the DLL loop at {request.param}")
    return run(tmp_path_factory.mktemp(f"dll_{request.param}"), freq=request.param)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    print("running the DLL loop with the detector's inputs swapped")
    return run(tmp_path_factory.mktemp("dll_swapped"), swapped=True, compares=40, freq="800meg")


# Check lock from the minimum delay
def test_line_settles_to_one_period(locked):
    assert locked["measure_failures"] == 0
    assert locked["compares"] == COMPARES
    assert locked["start_delay_periods"] < 0.8
    assert abs(locked["final_delay_periods"] - 1) < 0.005
    assert abs(locked["static_error_deg"]) < 0.5
    assert locked["false_lock"] == 0


def test_settling_takes_20_to_150_compares(locked):
    assert locked["settled"] == 1
    assert 20 <= locked["settle_compares"] <= 150


def test_gain_per_compare_is_first_order(locked):
    assert 0.05 <= locked["loop_gain"] <= 0.15


def test_reference_is_one_period_after_half(locked):
    assert abs(locked["ref_offset_ps"]) < 2


def test_run_is_short(locked):
    assert 0 < locked["accepted_points"] < 25000


# Check a known answer of the wrong sign
def test_swapped_detector_runs_away(swapped):
    assert swapped["measure_failures"] == 0
    assert swapped["settled"] == 0
    assert swapped["final_delay_periods"] > 1.4
    assert swapped["vctl_final"] < 0.4


# Check the reading of the log
LOG = """Accepted timepoints = 1000
dll_behavioural figures
""" + "\n".join(f"{name} = 1" for name in FIGURES) + "\nngspice-45 done\n"


def test_complete_log_is_read():
    assert read_figures(LOG)["settle_compares"] == 1


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="missing figure loop_gain"):
        read_figures(LOG.replace("loop_gain = 1\n", ""))


@pytest.mark.parametrize("value", ["", "nan", "1.0.2", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(ValueError, match="garbled figure static_error_ps"):
        read_figures(LOG.replace("static_error_ps = 1", f"static_error_ps = {value}"))


def test_log_without_figures_fails():
    with pytest.raises(ValueError, match="no figures"):
        read_figures(LOG.replace("dll_behavioural figures", ""))


def test_unknown_parameter_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no .param speed"):
        write_deck(tmp_path, speed="1")
