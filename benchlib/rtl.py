"""RTL parameters"""

import re
from pathlib import Path

from benchlib.bench import ROOT, BenchError

RTL = ROOT / "rtl"


def rtl_parameter(name, source=RTL / "pll_ctrl.sv"):
    """Default of one integer parameter of the logic, so the bench and the logic share it."""
    found = re.findall(rf"^\s*(?:localparam|parameter)\s+int\s+{name}\s*=\s*(\d+)\s*[,;)]?\s*$",
                       Path(source).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"parameter {name} is not given once in {source}")
    return int(found[0])


def read_start_bands(source=RTL / "dll_ctrl.sv"):
    """START_BAND of dll_ctrl by N, from its concatenation of nine 2-bit bands, N = 16 first."""
    source = Path(source)
    if not source.is_file():
        raise BenchError(f"missing {source}")
    found = re.findall(r"^\s*localparam\s+logic\s*\[17:0\]\s*START_BAND\s*=\s*\{([^}]*)\}\s*;",
                       source.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"START_BAND is not given once in {source}")
    entries = [entry.strip() for entry in found[0].split(",")]
    if len(entries) != 9:
        raise BenchError(f"START_BAND has {len(entries)} entries, not 9")
    bands = {}
    for n, entry in zip(range(16, 7, -1), entries):
        match = re.fullmatch(r"2'd([0-3])", entry)
        if not match:
            raise BenchError(f"garbled START_BAND entry {entry!r}")
        bands[n] = int(match.group(1))
    return bands
