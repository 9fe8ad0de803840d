import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfq.loop_blocks import (corner_frequency, mean_over, path_response, read_sweep,  # noqa: E402
                              sampling_lag, zero_of)
from ilfq.measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(6, 10, 201)


def single_pole(f0, gain=1.0, delay=0.0):
    s = 1j * FREQUENCY / f0
    return gain / (1 + s) * np.exp(-2j * np.pi * FREQUENCY * delay)


def test_path_lag_of_a_pole_and_a_delay():
    drive = np.ones_like(FREQUENCY, dtype=complex)
    output = single_pole(1e9, gain=0.4, delay=100e-12)
    rows = path_response(FREQUENCY, drive, output, (100e6, 400e6))
    gain, lag = rows[400e6]
    assert lag == pytest.approx(np.degrees(np.arctan(0.4)) + 360 * 400e6 * 100e-12, abs=0.3)
    assert gain == pytest.approx(0.4 / np.sqrt(1 + 0.16), rel=0.01)
    assert rows[100e6][1] < lag


def test_path_lag_is_referred_to_the_drive_at_low_frequency():
    drive = single_pole(300e6, gain=2.0)
    output = single_pole(300e6, gain=-1.0)
    gain, lag = path_response(FREQUENCY, drive, output, (400e6,))[400e6]
    assert gain == pytest.approx(0.5 / np.sqrt(1 + (4 / 3) ** 2), rel=0.01)
    assert lag % 360 == pytest.approx(180 + np.degrees(np.arctan(4 / 3)), abs=0.5)


def test_path_response_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(MeasureError):
        path_response(FREQUENCY, np.ones_like(FREQUENCY), np.ones_like(FREQUENCY), (20e9,))


def test_corner_frequency_of_a_pole():
    assert corner_frequency(FREQUENCY, single_pole(3e9)) == pytest.approx(3e9, rel=0.03)
    with pytest.raises(MeasureError):
        corner_frequency(FREQUENCY, np.ones_like(FREQUENCY))


def test_sampling_lag_at_a_four_percent_beat():
    assert sampling_lag(400e6, 10e9) == pytest.approx(28.8, abs=0.05)
    assert sampling_lag(480e6, 12e9) == pytest.approx(28.8, abs=0.05)
    assert sampling_lag(200e6, 10e9) == pytest.approx(14.4, abs=0.05)


def test_zero_of_a_line_and_its_sign():
    x = np.linspace(-0.02, 0.02, 401)
    assert zero_of(x, 3e-3 * (x - 1.5e-3)) == pytest.approx(1.5e-3, abs=1e-6)
    assert zero_of(x, -3e-3 * (x + 2e-3)) == pytest.approx(-2e-3, abs=1e-6)
    with pytest.raises(MeasureError):
        zero_of(x, x ** 2 + 1e-6)


def test_mean_over_a_whole_number_of_periods():
    time = np.linspace(0, 20e-9, 20001)
    wave = 2e-3 + 50e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert mean_over(time, wave, 10e-9, 5e-9) == pytest.approx(2e-3, abs=1e-5)
    with pytest.raises(MeasureError):
        mean_over(time, wave, 18e-9, 5e-9)


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency  vcre  vcim\n 1e6 1.0 0.0\n 1e9 0.5 -0.5\n")
    table = read_sweep(path)
    assert table["vcim"][1] == -0.5
    with pytest.raises(MeasureError):
        table["missing"]
    with pytest.raises(MeasureError):
        read_sweep(path, first="time")
    path.write_text(" frequency  vcre\n 1e6 1.0 0.0\n")
    with pytest.raises(MeasureError):
        read_sweep(path)
    with pytest.raises(MeasureError):
        read_sweep(tmp_path / "absent.txt")


def fake_point(null, in_phase, amplitude=0.1):
    """VDN - VDP falling through zero at NULL, and the injector's phase falling through zero at IN_PHASE."""
    def point(corner, theta, work, f_inj):
        vd = -amplitude * np.sin(np.radians(theta - null))
        angle = -((theta - in_phase + 180) % 360 - 180)
        return theta, vd, angle, 2e-4
    return point


@pytest.mark.parametrize("null, in_phase", [(40.0, 30.0), (175.0, 170.0), (-178.0, 175.0)])
def test_pd_null_finds_the_falling_null_and_its_error(monkeypatch, null, in_phase):
    from ilfq import blocks
    monkeypatch.setattr(blocks, "pd_point", fake_point(null, in_phase))
    figures = blocks.pd_null("tt", "unused")
    assert figures["pd_null_deg"] == pytest.approx(null, abs=0.5)
    assert figures["null_error_deg"] == pytest.approx((null - in_phase + 180) % 360 - 180, abs=0.5)
    assert figures["kpd_mv_per_rad"] == pytest.approx(100 * np.sin(np.radians(15)) / np.radians(15), rel=0.01)
    assert figures["vpk_mv"] == pytest.approx(100, rel=0.01)


def test_pd_null_passes_over_the_rising_null(monkeypatch):
    from ilfq import blocks
    monkeypatch.setattr(blocks, "pd_point", fake_point(200.0, 20.0, amplitude=-0.1))
    figures = blocks.pd_null("tt", "unused")
    assert figures["pd_null_deg"] == pytest.approx(20.0, abs=0.5)
    assert figures["null_error_deg"] == pytest.approx(0.0, abs=0.5)


def test_pd_null_without_a_null_fails(monkeypatch):
    from ilfq import blocks
    monkeypatch.setattr(blocks, "pd_point", lambda corner, theta, work, f_inj: (theta, 0.05, -theta, 2e-4))
    with pytest.raises(ValueError):
        blocks.pd_null("tt", "unused")
