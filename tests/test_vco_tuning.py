import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfq.blocks import tuning  # noqa: E402

VDD = 1.2


def linear(slope_hz_per_v, mid_hz=10e9):
    return {fraction: mid_hz + slope_hz_per_v * (fraction - 0.5) * VDD for fraction in (0.2, 0.45, 0.5, 0.55, 0.8)}


def test_linear_tuning():
    # 1 GHz/V about 10 GHz: 0.36 V either side of mid-rail is 3.6 %
    figures = tuning(linear(1e9), VDD)
    assert figures["kvco_hz_per_v"] == pytest.approx(1e9, rel=1e-9)
    assert figures["kvco_pct_per_v"] == pytest.approx(10.0, rel=1e-9)
    assert figures["down_pct"] == pytest.approx(-3.6, abs=1e-9)
    assert figures["up_pct"] == pytest.approx(3.6, abs=1e-9)


def test_falling_curve_gives_negative_kvco():
    figures = tuning(linear(-1e9), VDD)
    assert figures["kvco_hz_per_v"] < 0
    assert figures["down_pct"] > 0 > figures["up_pct"]


def test_kvco_uses_the_points_about_mid_rail_only():
    # A flat curve with steep ends still has zero slope at mid-rail
    freq = {0.2: 9e9, 0.45: 10e9, 0.5: 10e9, 0.55: 10e9, 0.8: 11e9}
    figures = tuning(freq, VDD)
    assert figures["kvco_hz_per_v"] == 0
    assert figures["down_pct"] == pytest.approx(-10.0)
    assert figures["up_pct"] == pytest.approx(10.0)


def test_missing_point_fails():
    freq = linear(1e9)
    del freq[0.55]
    with pytest.raises(ValueError):
        tuning(freq, VDD)


def test_failed_frequency_fails():
    freq = linear(1e9)
    freq[0.2] = float("nan")
    with pytest.raises(ValueError):
        tuning(freq, VDD)
