# Band choice of the ring bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402

LOW = [379.0, 232.0, 166.0, 130.0, 106.0, 90.0, 78.0, 69.0]
HIGH = [690.0, 440.0, 314.0, 248.0, 202.0, 171.0, 149.0, 132.0]


def bands(low, high=None):
    mids = {0: {code: {"mhz": f} for code, f in enumerate(low)}}
    if high is not None:
        mids[1] = {code: {"mhz": f} for code, f in enumerate(high)}
    return mids


def test_high_range_only_where_the_low_range_falls_short():
    assert vco.nearest_band(bands(LOW, HIGH), 800.0) == (1, 0)
    assert vco.nearest_band(bands(LOW, HIGH), 520.0) == (1, 1)


def test_low_range_within_its_tolerance_is_kept():
    # 500 MHz is 1.32 from the fastest low band, inside 4/3, though a high band is nearer
    assert vco.nearest_band(bands(LOW, HIGH), 500.0) == (0, 0)
    assert vco.nearest_band(bands(LOW, HIGH), 400.0) == (0, 0)


def test_without_the_high_range_the_nearest_low_band_is_kept():
    assert vco.nearest_band(bands(LOW), 800.0) == (0, 0)
    assert vco.nearest_band(bands(LOW), 100.0) == (0, 4)
