"""DLL deck helpers"""

from types import SimpleNamespace

import pytest

from benchlib import dll_runs
from benchlib.bench import BenchError


def test_held_core_brings_vctl_out_once(tmp_path):
    corner = SimpleNamespace(work=tmp_path)
    first = dll_runs.core_with_vctl(corner)
    text = first.read_text()
    assert " dtick vctl\n" in text
    first.write_text(text + "* marker\n")
    second = dll_runs.core_with_vctl(corner)
    assert second == first
    assert second.read_text().endswith("* marker\n")


def test_held_core_refuses_a_core_without_its_ports(tmp_path, monkeypatch):
    core = tmp_path / "dll_core.spice"
    core.write_text(".subckt dll_core vdd vss clk\n.ends dll_core\n")
    monkeypatch.setattr(dll_runs, "CORE", core)
    with pytest.raises(BenchError):
        dll_runs.core_with_vctl(SimpleNamespace(work=tmp_path / "other"))
