import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfq import decks, pd_null  # noqa: E402
from ilfq.measure import Table  # noqa: E402

THETA = np.arange(-180, 180, float(pd_null.STEP_DEG))


def wrapped(degrees):
    return (np.asarray(degrees) + 180) % 360 - 180


# --- null, in-phase point and K_PD ---------------------------------------------------------------

def test_null_and_in_phase_point_of_clean_curves():
    # VDN-VDP falls through zero at -30 degrees, the injector's phase at -40
    vd = 0.1 * np.sin(np.radians(-30 - THETA))
    angle = wrapped(-40 - THETA)
    found = pd_null.null_figures(THETA, vd, angle)
    assert found["pd_null_deg"] == pytest.approx(-30, abs=0.5)
    assert found["injector_in_phase_deg"] == pytest.approx(-40, abs=0.1)
    assert found["null_error_deg"] == pytest.approx(10, abs=0.5)


def test_kpd_is_the_slope_at_the_null_in_mv_per_rad():
    # a 100 mV sine has 100 mV/rad at its zero; the central difference over one step reads a little low
    vd = 0.1 * np.sin(np.radians(-30 - THETA))
    found = pd_null.null_figures(THETA, vd, wrapped(-40 - THETA))
    assert found["kpd_mv_per_rad"] == pytest.approx(100 * np.sin(np.radians(pd_null.STEP_DEG)) / np.radians(pd_null.STEP_DEG), rel=1e-3)
    assert found["vpk_mv"] == pytest.approx(100, rel=0.02)


def test_an_early_null_reads_negative():
    vd = 0.1 * np.sin(np.radians(-50 - THETA))
    found = pd_null.null_figures(THETA, vd, wrapped(-40 - THETA))
    assert found["null_error_deg"] == pytest.approx(-10, abs=0.5)


def test_crossed_outputs_move_the_null_half_a_turn():
    vd = -0.1 * np.sin(np.radians(-30 - THETA))
    found = pd_null.null_figures(THETA, vd, wrapped(-40 - THETA))
    assert found["pd_null_deg"] == pytest.approx(150, abs=0.5)
    assert abs(found["null_error_deg"]) == pytest.approx(170, abs=0.5)


def test_a_null_near_half_a_turn_is_found_across_the_wrap():
    vd = 0.1 * np.sin(np.radians(172 - THETA))
    found = pd_null.null_figures(THETA, vd, wrapped(170 - THETA))
    assert found["pd_null_deg"] == pytest.approx(172, abs=0.5)
    assert found["null_error_deg"] == pytest.approx(2, abs=0.5)


def test_a_flat_output_has_no_null():
    with pytest.raises(ValueError):
        pd_null.null_figures(THETA, np.full(24, 0.05), wrapped(-40 - THETA))


def test_a_short_or_broken_sweep_fails():
    vd, angle = 0.1 * np.sin(np.radians(-30 - THETA)), wrapped(-40 - THETA)
    with pytest.raises(ValueError, match="one turn"):
        pd_null.null_figures(THETA[:-1], vd[:-1], angle[:-1])
    vd[3] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        pd_null.null_figures(THETA, vd, angle)


# --- one point's waveforms -----------------------------------------------------------------------

F_INJ = 2.75e9


def waves(stop=20e-9, offset_mv=7.0):
    time = np.linspace(0, stop, 40001)
    trough = 0.5 / (4 * F_INJ)
    pulse = 1e-3 * np.exp(-(((time - trough + 0.5 / F_INJ) % (1 / F_INJ) - 0.5 / F_INJ) / 8e-12) ** 2)
    return Table(time=time, **{"v(vdp)": np.full_like(time, 0.83), "v(vdn)": np.full_like(time, 0.83 + offset_mv / 1e3),
                               "ic": pulse, "v(outp)": 1.2 + 0.2 * np.cos(2 * np.pi * 4 * F_INJ * time),
                               "icr": np.full_like(time, 200e-6)})


def test_a_point_reads_the_output_phase_and_replica_current():
    vd, angle, replica = pd_null.point_figures(waves(), F_INJ)
    assert vd == pytest.approx(7e-3, rel=1e-6)
    assert angle == pytest.approx(0, abs=1)
    assert replica == pytest.approx(200e-6)


def test_a_run_that_stops_early_fails():
    with pytest.raises(pd_null.measure.MeasureError):
        pd_null.point_figures(waves(stop=15e-9), F_INJ)


# --- deck and netlist ----------------------------------------------------------------------------

TEMPLATE = """* pd_null: title
.include ../cells/ilfq_inj.spice
.include ../cells/ilfq_pd.spice
.include ../models/inductor3.spice
.param theta=0
vdd vdd 0 {vdd}
.tran 1p 20n
.end
"""


def test_the_deck_takes_the_header_and_netlist_and_ends_with_the_overrides():
    deck = decks.block_deck(TEMPLATE, Path("/h/header.spice"), Path("/w/cells.spice"), {"theta": -45, "finj": 2.75e9})
    lines = deck.splitlines()
    assert lines[0] == "* pd_null: title"
    assert lines[1:3] == ['.include "/h/header.spice"', '.include "/w/cells.spice"']
    assert "../cells" not in deck and "inductor3" not in deck
    assert lines[-2:] == [".param theta=-45 finj=2750000000", ".end"]


def test_a_deck_without_overrides_has_no_empty_param_line():
    deck = decks.block_deck(TEMPLATE, Path("/h/header.spice"), Path("/w/cells.spice"), {})
    assert not any(line.strip() == ".param" for line in deck.splitlines())
    assert deck.splitlines()[-1] == ".end"


def test_a_deck_without_cell_includes_or_end_is_refused():
    with pytest.raises(decks.BenchError, match="include"):
        decks.block_deck("* t\n.tran 1p 1n\n.end\n", "h", "n", {})
    with pytest.raises(decks.BenchError, match=".end"):
        decks.block_deck("* t\n.include ../cells/ilfq_pd.spice\n.tran 1p 1n\n", "h", "n", {})


# --- command line --------------------------------------------------------------------------------

def test_outside_signoff_without_a_corner_exits_non_zero(capsys):
    assert pd_null.main([], environ={}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_a_failing_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    def broken(deck, folder, name="run", minutes=30, usage=None):
        raise pd_null.ngspice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(pd_null.ngspice, "run", broken)
    assert pd_null.main(["--corner", "tt", "--work", str(tmp_path), "--jobs", "1"], environ={}) == 1
    assert "exited with 1" in capsys.readouterr().err


def test_missing_blocks_come_from_the_cells_folder(tmp_path):
    (tmp_path / "ilfq_inj.spice").write_text(".subckt ilfq_inj a\n.ends ilfq_inj\n")
    (tmp_path / "ilfq_lpf.spice").write_text(".subckt ilfq_lpf a\n.ends ilfq_lpf\n")
    text = decks.with_blocks(".subckt ilfq_pd a\n.ends ilfq_pd\n.SUBCKT ILFQ_LPF a\n.ends\n",
                             ("ilfq_inj", "ilfq_lpf"), tmp_path)
    assert text.lower().count(".subckt ilfq_lpf") == 1
    assert ".subckt ilfq_inj a" in text


def test_a_missing_block_file_is_an_error(tmp_path):
    with pytest.raises(decks.BenchError, match="ilfq_bias"):
        decks.with_blocks(".subckt ilfq_pd a\n.ends\n", ("ilfq_bias",), tmp_path)
