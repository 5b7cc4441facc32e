"""Decks found again by what they hold, and one thread a deck"""

import shutil
from types import SimpleNamespace

import pytest

from benchlib import reuse, spice

RING = [".subckt ring a b", "xinv a b inv", ".ends ring",
        ".subckt inv a b", "r1 a b 1k", ".ends inv"]
OTHER = [".subckt pump a b", "r1 a b 2k", ".ends pump"]


def folder_with(path, cells, header=("* header", ".temp 27", ".option seed=1")):
    path.mkdir()
    (path / "header.spice").write_text("\n".join(header) + "\n")
    (path / "cells.spice").write_text("\n".join(cells) + "\n")
    return path


def deck(work, name):
    return [f"* {name}", f".include {work}/header.spice", f".include {work}/cells.spice",
            "vdd a 0 1", "xring a 0 ring", ".control", "op", f"wrdata {name}_0.txt v(a)", ".endc"]


def key_of(work, name):
    return reuse.deck_key(deck(work, name), work, [f"{name}_0.txt"])


def test_same_deck_in_another_folder_and_name_has_one_key(tmp_path):
    first = folder_with(tmp_path / "spur", RING + OTHER)
    second = folder_with(tmp_path / "duty", RING)
    assert key_of(first, "search0") == key_of(second, "n16_search0")


def test_a_cell_that_the_deck_reaches_sets_the_key(tmp_path):
    first = folder_with(tmp_path / "a", RING)
    changed = [line.replace("1k", "2k") for line in RING]
    second = folder_with(tmp_path / "b", changed)
    assert key_of(first, "d") != key_of(second, "d")


def test_a_cell_named_only_as_a_word_of_an_instance_still_counts(tmp_path):
    # A parameter written with spaces around '=' leaves 'w' as a word, which names no cell
    cells = [".subckt ring a b", "xinv a b inv w = 2", ".ends ring", ".subckt inv a b", "r1 a b 1k",
             ".ends inv"]
    first = folder_with(tmp_path / "a", cells)
    second = folder_with(tmp_path / "b", [line.replace("1k", "3k") for line in cells])
    assert key_of(first, "d") != key_of(second, "d")


def test_the_header_sets_the_key(tmp_path):
    first = folder_with(tmp_path / "a", RING)
    second = folder_with(tmp_path / "b", RING, header=("* header", ".temp 27", ".option seed=2"))
    assert key_of(first, "d") != key_of(second, "d")


def test_a_statement_of_the_deck_sets_the_key(tmp_path):
    work = folder_with(tmp_path / "a", RING)
    lines = deck(work, "d")
    other = [line.replace("vdd a 0 1", "vdd a 0 1.1") for line in lines]
    assert reuse.deck_key(lines, work, ["d_0.txt"]) != reuse.deck_key(other, work, ["d_0.txt"])


def test_the_title_line_does_not_set_the_key(tmp_path):
    work = folder_with(tmp_path / "a", RING)
    lines = deck(work, "d")
    assert reuse.deck_key(lines, work, ["d_0.txt"]) == reuse.deck_key(
        ["* another title"] + lines[1:], work, ["d_0.txt"])


def test_a_missing_include_gives_no_key(tmp_path):
    work = folder_with(tmp_path / "a", RING)
    lines = deck(work, "d") + [f".include {work}/missing.spice"]
    assert reuse.deck_key(lines, work, ["d_0.txt"]) is None


def test_a_subcircuit_without_ends_gives_no_key(tmp_path):
    work = folder_with(tmp_path / "a", RING[:-1])
    assert key_of(work, "d") is None


def test_continuations_join_and_comments_drop():
    assert reuse.statements(["* note", "r1 a b", "+ 1k", "", "  c1  a  0 1p"]) == ["r1 a b 1k", "c1 a 0 1p"]


def test_instance_words():
    assert reuse.instance_words("xcore a b pll_core W=2") == {"a", "b", "pll_core"}
    assert reuse.instance_words("r1 a b 1k") == set()


def run_in(work, name, monkeypatch):
    return spice.run_deck(SimpleNamespace(work=work), name, deck(work, name), [f"{name}_0.txt"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_second_copy_of_a_deck_is_taken_from_the_first(tmp_path, monkeypatch):
    monkeypatch.setenv(reuse.ENVIRONMENT, str(tmp_path / "reuse"))
    monkeypatch.setattr(spice, "RUNS", spice.measure.RunCount())
    monkeypatch.setattr(spice, "REUSED", spice.measure.RunCount())
    first = folder_with(tmp_path / "spur", RING + OTHER)
    second = folder_with(tmp_path / "duty", RING)
    run_in(first, "search0", monkeypatch)
    run_in(second, "n16_search0", monkeypatch)
    assert (spice.RUNS.runs, spice.REUSED.runs) == (1, 1)
    assert (second / "n16_search0_0.txt").read_bytes() == (first / "search0_0.txt").read_bytes()
    assert (second / "n16_search0.reused").is_file()
    assert not (first / "search0.reused").exists()

    # An entry that lost an output is run again
    for entry in (tmp_path / "reuse").iterdir():
        (entry / "output0").unlink()
    third = folder_with(tmp_path / "lock", RING)
    run_in(third, "d", monkeypatch)
    assert (spice.RUNS.runs, spice.REUSED.runs) == (2, 1)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_without_the_folder_every_deck_runs(tmp_path, monkeypatch):
    monkeypatch.delenv(reuse.ENVIRONMENT, raising=False)
    monkeypatch.setattr(spice, "RUNS", spice.measure.RunCount())
    monkeypatch.setattr(spice, "REUSED", spice.measure.RunCount())
    for name in ("a", "b"):
        run_in(folder_with(tmp_path / name, RING), "d", monkeypatch)
    assert (spice.RUNS.runs, spice.REUSED.runs) == (2, 0)


def test_a_relative_include_gives_no_key(tmp_path):
    work = folder_with(tmp_path / "a", RING)
    assert reuse.deck_key(deck(work, "d") + [".include cells.spice"], work, ["d_0.txt"]) is None


def test_the_start_up_file_sets_the_key_but_not_the_project_folder_in_it(tmp_path, monkeypatch):
    work = folder_with(tmp_path / "a", RING)
    init = tmp_path / "init"
    init.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (init / ".spiceinit").write_text(f"set ngbehavior=hsa\nsetcs sourcepath = ( '{reuse.ROOT}' )\n")
    first = key_of(work, "d")
    (init / ".spiceinit").write_text("set ngbehavior=hsa\nsetcs sourcepath = ( '@root@' )\n")
    assert key_of(work, "d") == first
    (init / ".spiceinit").write_text(f"set ngbehavior=ps\nsetcs sourcepath = ( '{reuse.ROOT}' )\n")
    assert key_of(work, "d") != first
