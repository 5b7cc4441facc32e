# loop: model ring never started once it took the range bit

When the model ring gained the range bit, it tested its code for unknown bits as `$isunknown({range, band})`. Icarus Verilog 13.0 returns 1 for `$isunknown` of a concatenation even when every bit is known, so the ring's rate stayed zero and `fb` never toggled. In the model bench (`signoff sim signoff/pll.toml model --corner ss_cold --schematic`, before the repair) every band window then counted nothing, the search took the high range with no count, and the loop closed with `ip` and `ii` clamped and `vci` and `vcp` at the rail. Each run printed about 1.9 million rail assertions and the bench stopped at N = 8.

## Repair

The ring tests `range` and `band` apart. A known-answer test in `tests/test_model.py` counts the model ring's edges with each range selected, so a ring that does not run, or takes the wrong range's gain, fails.
