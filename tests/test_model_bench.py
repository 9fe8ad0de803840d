import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfq import decks, measure, model_bench  # noqa: E402

HEADER = """* run at slow, 1.14 V, -20 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp -20
"""


# --- mismatch --------------------------------------------------------------------------------------

def test_every_section_with_a_mismatch_variant_is_switched_and_the_seed_set():
    text = model_bench.mismatch_header(HEADER, 17)
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"):
        assert section in text
    assert text.count("mos_ss_mismatch") == 2
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text
    assert ".option seed=17 method=gear reltol=1e-4" in text
    assert "seed=1 " not in text


def test_a_header_switched_twice_keeps_one_suffix():
    once = model_bench.mismatch_header(HEADER, 3)
    assert model_bench.mismatch_header(once, 4).count("_mismatch_mismatch") == 0


def test_a_header_without_a_seed_gets_one():
    text = model_bench.mismatch_header(HEADER.replace(".option seed=1 method=gear reltol=1e-4\n", ""), 5)
    assert text.rstrip().endswith(".option seed=5")


def test_a_header_without_the_mos_section_fails():
    with pytest.raises(decks.BenchError, match="LV MOS"):
        model_bench.mismatch_header(".lib /kit/models/cornerRES.lib res_typ\n", 2)


# --- path ------------------------------------------------------------------------------------------

class Runner:
    """Stands in for decks.Runner: writes a table into a folder instead of simulating."""

    def __init__(self, tmp_path, writer):
        self.tmp_path, self.writer, self.calls = tmp_path, writer, []

    def run_block(self, label, bench, overrides, header=None, top=False):
        self.calls.append((label, bench, dict(overrides), top))
        folder = self.tmp_path / label
        folder.mkdir(parents=True, exist_ok=True)
        self.writer(folder, bench, overrides)
        return folder, ""


def write_path(folder, pole=400e6, load=4800.0, gain=8.0, f_inj=2.75e9, broken=False):
    frequency = np.geomspace(1e6, 3e10, 300)
    s = 2j * np.pi * frequency
    drive = load / (1 + s / (2 * np.pi * pole))
    filtered = drive / (1 + s / (2 * np.pi * 20e9))
    control = drive * gain / load / (1 + s / (2 * np.pi * 1e9))
    columns = [frequency, drive.real, drive.imag, filtered.real, filtered.imag, control.real, control.imag]
    rows = ["frequency vdre vdim vfre vfim vcre vcim"]
    rows += [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    if broken:
        rows[5] = rows[5].replace("e", "x", 1)
    (folder / "model_path.txt").write_text("\n".join(rows) + "\n")


def test_path_figures_of_known_poles(tmp_path):
    runner = Runner(tmp_path, lambda folder, bench, overrides: write_path(folder))
    found = model_bench.path_figures(runner, 6, 205e-6, 2.75e9)
    assert runner.calls == [("path", "model_path.sp", {"code": 6, "iavg": 205e-6}, True)]
    assert found["pd_pole_hz"] == pytest.approx(400e6, rel=0.01)
    assert found["lpf_pole_hz"] == pytest.approx(20e9, rel=0.01)
    assert found["pd_load_ohm"] == pytest.approx(4800, rel=1e-3)
    # |VCTRL / VD| at the tone is the 1 GHz pole's share of the gain over the load
    expected = 8.0 / 4800 / abs(1 + 2.75j)
    assert found["ripple_transfer"] == pytest.approx(expected, rel=0.01)
    assert found["path"][0] == pytest.approx(8.0 / 4800 * 4800 / 4800, rel=0.01)


def test_a_garbled_path_table_fails(tmp_path):
    runner = Runner(tmp_path, lambda folder, bench, overrides: write_path(folder, broken=True))
    with pytest.raises(measure.MeasureError):
        model_bench.path_figures(runner, 6, 205e-6, 2.75e9)


def test_a_missing_path_table_fails(tmp_path):
    runner = Runner(tmp_path, lambda folder, bench, overrides: None)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        model_bench.path_figures(runner, 6, 205e-6, 2.75e9)


# --- offsets ---------------------------------------------------------------------------------------

class Setup:
    def __init__(self, tmp_path):
        self.work = tmp_path
        self.header = tmp_path / "header.spice"
        self.header.write_text(HEADER)


def offset_writer(pd_offsets, ota_offsets, f_inj=2.75e9):
    """Tables whose PD mean over the window and OTA zero crossing are the given offsets by seed."""
    def write(folder, bench, overrides):
        seed = int(folder.name.rsplit("seed", 1)[1])
        if bench == "model_offset.sp":
            time = np.linspace(0, 4.7e-9, 4701)
            beat = 0.02 * np.sin(2 * np.pi * (f_inj / 4) * time)
            vd = pd_offsets[seed - 1] + beat
            (folder / "pd_offset.txt").write_text("time vd\n" + "".join(f"{t:.6e} {v:.8e}\n" for t, v in zip(time, vd)))
        else:
            sweep = np.linspace(-0.02, 0.02, 401)
            # the hold source's current is zero where the input offsets the OTA's own
            current = -5e-3 * (2 * sweep + ota_offsets[seed - 1])
            (folder / "ota_offset.txt").write_text("v-sweep iout\n" + "".join(f"{v:.6e} {i:.8e}\n" for v, i in zip(sweep, current)))
    return write


def test_offsets_of_known_samples(tmp_path):
    pd = np.array([1.0, -2.0, 0.5, 3.0]) * 1e-3
    ota = np.array([-0.5, 0.2, 1.0, -1.5]) * 1e-3
    runner = Runner(tmp_path, offset_writer(pd, ota))
    runner.setup = Setup(tmp_path)
    found = model_bench.offset_figures(runner, 2.75e9, 0.23, seeds=4)
    # the OTA's offset referred to VDN - VDP is its input offset with the sign flipped
    assert found["pd_sigma_v"] == pytest.approx(pd.std(ddof=1), rel=1e-3)
    assert found["ota_sigma_v"] == pytest.approx(ota.std(ddof=1), rel=1e-3)
    assert found["mean_v"] == pytest.approx((pd + ota).mean(), abs=2e-6)
    assert found["sigma_v"] == pytest.approx((pd + ota).std(ddof=1), rel=1e-3)
    header = (tmp_path / "header_seed3.spice").read_text()
    assert "seed=3" in header and "mos_ss_mismatch" in header


def test_two_seeds_that_agree_mean_the_mismatch_is_off(tmp_path):
    runner = Runner(tmp_path, offset_writer(np.full(4, 1e-3), np.full(4, 1e-4)))
    runner.setup = Setup(tmp_path)
    with pytest.raises(measure.MeasureError, match="same offsets"):
        model_bench.offset_figures(runner, 2.75e9, 0.23, seeds=4)


# --- corner ----------------------------------------------------------------------------------------

class Corner:
    corner = "slow"


def test_temperature_from_signoff_or_the_corner():
    assert model_bench.temperature_of(Corner(), {"SIGNOFF_TEMP": "85"}) == pytest.approx(358.15)
    assert model_bench.temperature_of(Corner(), {}) == pytest.approx(253.15)
    with pytest.raises(decks.BenchError):
        model_bench.temperature_of(Corner(), {"SIGNOFF_TEMP": "hot"})


def test_outside_signoff_without_a_corner_exits_non_zero(capsys):
    assert model_bench.main([], environ={}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
