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
