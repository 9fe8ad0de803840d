import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfq import blocks, ngspice  # noqa: E402
from ilfq.blocks import injection_phase_deg, zero_crossing  # noqa: E402

THETA = np.arange(-180, 180, 15.0)


def test_rising_and_falling_nulls_of_a_sine():
    # sin(theta - 40 deg) rises through zero at 40 and falls through it at -140
    y = np.sin(np.radians(THETA - 40))
    assert zero_crossing(THETA, y, rising=True) == pytest.approx(40, abs=1.0)
    assert zero_crossing(THETA, y, rising=False) == pytest.approx(-140, abs=1.0)


def test_sign_swapped_curve_swaps_the_nulls():
    y = -np.sin(np.radians(THETA - 40))
    assert zero_crossing(THETA, y, rising=True) == pytest.approx(-140, abs=1.0)
    assert zero_crossing(THETA, y, rising=False) == pytest.approx(40, abs=1.0)


def test_a_phase_wrap_is_not_a_falling_crossing():
    # A falling phase with a wrap from -180 to +180; its only real falling zero is at 30
    phase = (30 - THETA + 180) % 360 - 180
    assert zero_crossing(THETA, phase, rising=False) == pytest.approx(30, abs=0.5)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        zero_crossing(THETA, np.ones_like(THETA), rising=True)


# --- injector phase against the OUTP trough --------------------------------------------------------

F_INJ = 2.75e9
GRID = np.linspace(0, 12 / F_INJ, 12 * 512, endpoint=False)


def pulses(t0):
    """Narrow collector-current pulses once a tone period, centred at T0."""
    offset = (GRID - t0 + 0.5 / F_INJ) % (1 / F_INJ) - 0.5 / F_INJ
    return 1e-3 * np.exp(-(offset / 8e-12) ** 2)


def outp(phase_deg=0.0):
    return 1.2 + 0.2 * np.cos(2 * np.pi * 4 * F_INJ * GRID + np.radians(phase_deg))


def test_a_pulse_at_the_trough_is_in_phase():
    # OUTP = cos(4 w t) has its trough half an output period in
    trough = 0.5 / (4 * F_INJ)
    assert injection_phase_deg(GRID, pulses(trough), outp(), F_INJ) == pytest.approx(0, abs=0.5)


def test_a_pulse_at_the_crest_is_180_degrees_off():
    angle = injection_phase_deg(GRID, pulses(0.0), outp(), F_INJ)
    assert abs(angle) == pytest.approx(180, abs=0.5)


@pytest.mark.parametrize("late_deg", [30.0, -45.0])
def test_a_late_pulse_reads_with_its_sign(late_deg):
    # A pulse later than the trough by LATE_DEG of output phase reads as that much behind it
    trough = 0.5 / (4 * F_INJ)
    t0 = trough + late_deg / 360 / (4 * F_INJ)
    assert injection_phase_deg(GRID, pulses(t0), outp(), F_INJ) == pytest.approx(-late_deg, abs=0.5)


def test_no_current_fails():
    with pytest.raises(ValueError, match="no tone-rate"):
        injection_phase_deg(GRID, 0 * GRID, outp(), F_INJ)


def test_extracted_cells_replace_their_schematics(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "ilfq_pd_sim.spice").write_text("* drawn\n")
    monkeypatch.setenv("ILFQ_EXTRACTED", "ilfq_pd")
    assert blocks.cell_file("ilfq_pd") == tmp_path / "build" / "extracted" / "ilfq_pd_sim.spice"
    assert blocks.cell_file("ilfq_lpf") == tmp_path / "cells" / "ilfq_lpf.spice"


def test_a_named_extraction_that_is_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    monkeypatch.setenv("ILFQ_EXTRACTED", "ilfq_pd")
    with pytest.raises(ngspice.SimulationError):
        blocks.cell_file("ilfq_pd")


def test_a_cell_that_is_not_drawn_fails(monkeypatch):
    monkeypatch.setenv("ILFQ_EXTRACTED", "ilfq_vco")
    with pytest.raises(ngspice.SimulationError):
        blocks.cell_file("ilfq_pd")
