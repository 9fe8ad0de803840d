import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfq import plots  # noqa: E402
from ilfq.measure import MeasureError  # noqa: E402

F_INJ = 2.75e9
CYCLES = 100


def output(levels_dbc, cycles=CYCLES, points=1024, seed=3):
    """A carrier of 0.4 V at 4 f_inj and lines at k f_inj at the given dBc, on a jittered time grid."""
    rng = np.random.default_rng(seed)
    step = 1 / (F_INJ * points)
    time = np.arange(cycles * points + 1) * step
    time[1:-1] += rng.uniform(-0.2, 0.2, time.size - 2) * step
    vdiff = 0.4 * np.cos(2 * math.pi * 4 * F_INJ * time + 0.3)
    for k, level in levels_dbc.items():
        vdiff += 0.4 * 10 ** (level / 20) * np.cos(2 * math.pi * k * F_INJ * time + 0.7 * k)
    return time, vdiff + 0.05


# --- lines at k f_inj ----------------------------------------------------------------------------

@pytest.mark.parametrize("levels", [{2: -20.0, 3: -40.0, 5: -33.0}, {2: -40.0, 3: -20.0, 5: -47.0}])
def test_lines_of_a_known_output(levels):
    time, vdiff = output(levels | {1: -55.0, 6: -60.0, 7: -50.0})
    lines, (lower, upper) = plots.output_lines(time, vdiff, F_INJ)
    assert lines[4] == pytest.approx(0.0, abs=1e-9)
    for k, level in (levels | {1: -55.0, 6: -60.0, 7: -50.0}).items():
        assert lines[k] == pytest.approx(level, abs=0.2)
    assert lower == pytest.approx(levels[3], abs=0.2)
    assert upper == pytest.approx(levels[5], abs=0.2)


def test_a_line_of_the_tone_cycle_left_out_reads_far_below():
    time, vdiff = output({2: -20.0})
    lines, _ = plots.output_lines(time, vdiff, F_INJ)
    assert lines[3] < -100 and lines[5] < -100


def test_a_record_too_short_fails():
    time, vdiff = output({2: -20.0}, cycles=30)
    with pytest.raises(MeasureError, match="tone cycles"):
        plots.output_lines(time, vdiff, F_INJ, cycles=40)


def test_a_nan_in_the_output_fails():
    time, vdiff = output({2: -20.0})
    vdiff[5000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        plots.output_lines(time, vdiff, F_INJ)


def test_no_tone_frequency_fails():
    time, vdiff = output({2: -20.0})
    with pytest.raises(MeasureError):
        plots.output_lines(time, vdiff, 0.0)


def test_the_table_puts_the_spur_row_beside_lines_3_and_5():
    lines = {1: -50.0, 2: -20.0, 3: -40.0, 4: 0.0, 5: -45.0, 6: -60.0, 7: -55.0}
    text = plots.lines_table(lines, (-40.01, -45.02), F_INJ, "about")
    rows = {int(line.split()[0]): line.split() for line in text.splitlines() if line[:2].strip().isdigit()}
    assert sorted(rows) == list(range(1, 8))
    assert rows[3][1:] == ["8.250", "-40.00", "-40.01"]
    assert rows[5][1:] == ["13.750", "-45.00", "-45.02"]
    assert rows[4][3] == "carrier"
    assert len(rows[2]) == 3
    assert "larger sideband: -40.01 dBc" in text


# --- values.csv and model_figures.txt --------------------------------------------------------------

def signoff_run(folder, spur=None, model_spur=None):
    """A finished sign-off run's spur row and model figures at every corner and band."""
    spur = spur or {(corner, fout): -40.0 - index for index, (corner, fout) in
                    enumerate((c, f) for c in plots.CORNERS for f in plots.BAND_GHZ)}
    model_spur = model_spur or {point: value + 8.0 for point, value in spur.items()}
    rows = ["row,where,value,unit,netlist", "power,tt fout_ghz=11.0,8.01,mW,schematic"]
    rows += [f"spur,{corner} fout_ghz={fout},{value},dBc,schematic" for (corner, fout), value in spur.items()]
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    for (corner, fout), value in model_spur.items():
        point = folder / "spec" / "model" / f"{corner}_fout_ghz_{fout}"
        point.mkdir(parents=True, exist_ok=True)
        (point / "model_figures.txt").write_text(f"pullin_ns = 64.5\nspur_dbc = {value}\npn_1mhz_dbc = -127.6\n")
    return spur, model_spur


def test_spur_points_of_a_finished_run(tmp_path):
    spur, model_spur = signoff_run(tmp_path, spur={("tt", 10.0): -42.0, ("tt", 11.0): -44.5, ("tt", 12.0): -47.2,
                                                   ("slow", 10.0): -42.4, ("slow", 11.0): -45.4,
                                                   ("slow", 12.0): -46.7, ("fast", 10.0): -40.2,
                                                   ("fast", 11.0): -43.0, ("fast", 12.0): -43.3})
    transistors, modelled, netlists = plots.spur_points(tmp_path)
    assert transistors == spur
    assert modelled == model_spur
    assert netlists == ["schematic"]


def test_a_missing_spur_row_fails(tmp_path):
    signoff_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("spur")))
    with pytest.raises(MeasureError, match="no row 'spur'"):
        plots.spur_points(tmp_path)


def test_a_missing_point_fails(tmp_path):
    signoff_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "slow fout_ghz=12.0" not in line))
    with pytest.raises(MeasureError, match="slow 12 GHz"):
        plots.spur_points(tmp_path)


@pytest.mark.parametrize("value", ["-4x.0", "nan", ""])
def test_a_garbled_spur_value_fails(tmp_path, value):
    signoff_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text().replace("spur,tt fout_ghz=11.0,-41.0,", f"spur,tt fout_ghz=11.0,{value},"))
    with pytest.raises(MeasureError, match="values.csv:"):
        plots.spur_points(tmp_path)


def test_a_garbled_point_or_a_repeated_one_fails(tmp_path):
    signoff_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    text = path.read_text()
    path.write_text(text.replace("spur,tt fout_ghz=11.0", "spur,tt fout=11"))
    with pytest.raises(MeasureError, match="cannot read the point"):
        plots.read_values(path, "spur")
    path.write_text(text + "spur,tt fout_ghz=11.0,-41.0,dBc,extracted\n")
    with pytest.raises(MeasureError, match="appears twice"):
        plots.read_values(path, "spur")


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.spur_points(tmp_path)


def test_a_spur_in_other_units_fails(tmp_path):
    signoff_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text().replace("-41.0,dBc", "-41.0,dB"))
    with pytest.raises(MeasureError, match="not dBc"):
        plots.spur_points(tmp_path)


def test_model_figures_without_the_spur_or_garbled_fail(tmp_path):
    signoff_run(tmp_path)
    path = tmp_path / "spec" / "model" / "fast_fout_ghz_12.0" / "model_figures.txt"
    path.write_text("pullin_ns = 64.5\n")
    with pytest.raises(MeasureError, match="no spur_dbc"):
        plots.spur_points(tmp_path)
    path.write_text("pullin_ns = 64.5\nspur_dbc -31.8\n")
    with pytest.raises(MeasureError, match="expected 'name = value'"):
        plots.spur_points(tmp_path)
    path.write_text("spur_dbc = inf\n")
    with pytest.raises(MeasureError, match="not a finite number"):
        plots.spur_points(tmp_path)
    path.unlink()
    with pytest.raises(MeasureError, match="no point at fast 12 GHz"):
        plots.spur_points(tmp_path)


def test_two_model_folders_of_one_point_fail(tmp_path):
    signoff_run(tmp_path)
    copy = tmp_path / "spec" / "model" / "tt_fout_ghz_11"
    copy.mkdir()
    (copy / "model_figures.txt").write_text("spur_dbc = -30.0\n")
    with pytest.raises(MeasureError, match="a second folder of tt 11 GHz"):
        plots.spur_points(tmp_path)


def test_no_model_figures_fails(tmp_path):
    signoff_run(tmp_path)
    for path in (tmp_path / "spec" / "model").glob("*/model_figures.txt"):
        path.unlink()
    with pytest.raises(MeasureError, match="no spec/model"):
        plots.spur_points(tmp_path)


# --- the model's pull-in record ------------------------------------------------------------------

RECORD = """python3 -m ilfq.model_pullin --record records/model_pull_in.txt

The model from the transistor record's rests, 210 ns; the transistor runs start at power-up

tt   11.0 GHz built              +4 %  code  6  rest 0.6900 V  transistors: locked at   60.7 ns         model: not locked within 210 ns
tt   11.0 GHz built              -4 %  code  6  rest 0.5120 V  transistors: locked at   27.6 ns         model: locked at   64.5 ns
fast 12.0 GHz built              -4 %  code  3  rest 0.5380 V  transistors: not locked, +3.20 % at the end  model: not locked within 210 ns
tt   12.0 GHz pd_outputs_crossed +4 %  code  3  rest none      transistors: failed                      model: no start
"""


def test_the_starts_of_the_pull_in_record():
    starts, horizon = plots.read_pull_in_times(RECORD)
    assert horizon == pytest.approx(210e-9)
    assert [(s["corner"], s["fout"], s["crossed"], s["side"], s["code"], s["vctrl"]) for s in starts[:3]] == [
        ("tt", 11.0, False, 4, 6, 0.690), ("tt", 11.0, False, -4, 6, 0.512), ("fast", 12.0, False, -4, 3, 0.538)]
    assert starts[3]["crossed"] and math.isnan(starts[3]["vctrl"])
    assert starts[0]["transistors"] == pytest.approx(60.7e-9)
    assert starts[1]["model"] == pytest.approx(64.5e-9)
    assert [s["model"] for s in starts if not isinstance(s["model"], float)] == [plots.NOT_LOCKED] * 2 + [plots.FAILED]
    assert starts[2]["transistors"] == plots.NOT_LOCKED
    assert starts[3]["transistors"] == plots.FAILED


@pytest.mark.parametrize("garbled", [
    "tt   11.0 GHz built  +4 %  code  6  rest 0.6900 V  transistors: locked at   6x.7 ns  model: locked at 1 ns",
    "tt   11.0 GHz built  +4 %  code  6  rest 0.6900 V  transistors: settled  model: locked at 1 ns",
    "tt   11.0 GHz built  +4 %  code  6  rest 0.6900 V  transistors: locked at 60.7 ns",
    "tt   11.0 GHz built  +4 %  code  six  rest 0.6900 V  transistors: locked at 60.7 ns  model: failed",
])
def test_a_garbled_start_fails(garbled):
    with pytest.raises(MeasureError, match="cannot read"):
        plots.read_pull_in_times(RECORD + garbled + "\n")


def test_a_record_without_starts_or_with_two_horizons_fails():
    with pytest.raises(MeasureError, match="no start"):
        plots.read_pull_in_times("python3 -m ilfq.model_pullin\n\nnothing here\n")
    with pytest.raises(MeasureError, match="different horizons"):
        plots.read_pull_in_times(RECORD.replace("within 210 ns\ntt   11.0", "within 400 ns\ntt   11.0"))


# --- the rest ------------------------------------------------------------------------------------

def test_the_netlist_note():
    assert plots.netlist_note({"ILFQ_EXTRACTED": "ilfq_pd,ilfq_lpf,ilfq_ota"}) == "PD, filter and OTA extracted"
    assert plots.netlist_note({}) == "PD, filter and OTA schematic"
    assert plots.netlist_note({"ILFQ_EXTRACTED": "ilfq_pd"}) == "ilfq_pd extracted, the rest schematic"


def test_the_path_is_held_below_its_run():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_model import make_loop
    loop = make_loop()
    wide = plots.extended_path(loop, 1e3)
    assert wide.path_frequency[0] == 1e3 and wide.path[0] == loop.path[0]
    assert plots.extended_path(loop, 1e7) is loop
    budget = plots.noise_budget(loop, np.geomspace(1e4, 1e8, 9))
    assert set(budget) == {"tone", "injector", "replica", "ftl", "vco", "sum"}
    total = 10 * np.log10(sum(10 ** (budget[name] / 10) for name in budget if name != "sum"))
    assert budget["sum"] == pytest.approx(total, abs=1e-9)


def png_size(path):
    from matplotlib import image
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return image.imread(path).shape[1::-1]


def test_the_plots_are_written(tmp_path):
    time, vdiff = output({2: -20.0, 3: -40.0})
    plots.plot_spectrum(time, vdiff, F_INJ, tmp_path / "spectrum.png", "footer")
    assert png_size(tmp_path / "spectrum.png") == (700, 420)

    spur, model_spur = signoff_run(tmp_path / "run")
    plots.plot_spur(spur, model_spur, tmp_path / "spur.png", "footer")
    assert png_size(tmp_path / "spur.png") == (700, 420)

    starts, horizon = plots.read_pull_in_times(RECORD)
    plots.plot_pull_in_times(starts, horizon, tmp_path / "times.png", "footer")
    assert png_size(tmp_path / "times.png")[0] == 700

    control = np.linspace(0.12, 1.08, 97)
    curves = {code: {"control_v": control, "frequency_hz": 11e9 * (1.1 - 0.02 * code + 0.1 * (control - 0.6))}
              for code in (0, 6, 15)}
    plots.plot_tuning(curves, 1.2, tmp_path / "tuning.png", "footer")
    assert png_size(tmp_path / "tuning.png") == (700, 420)

    time = np.arange(int(210e-9 * F_INJ * 256) + 1) / (F_INJ * 256)
    phase = -2 * math.pi * 0.01 * 4 * F_INJ * 20e-9 * (1 - np.exp(-time / 20e-9))
    waves = {"time": time, "vdiff": 0.4 * np.cos(2 * math.pi * 4 * F_INJ * time + phase),
             "v(vtest)": 0.5 + 0.1 * np.exp(-time / 20e-9)}
    locked = plots.plot_pull_in(waves, F_INJ, phase[::256][:-1], None, tmp_path / "pull_in.png", "footer")
    assert 30e-9 < locked < 150e-9
    assert png_size(tmp_path / "pull_in.png") == (700, 420)

    offsets = np.geomspace(1e4, 1e8, 9)
    budget = {name: -130 - 5 * index - 0 * offsets for index, name in enumerate(("tone", "vco", "sum"))}
    plots.plot_phase_noise(budget, offsets, 1e6, tmp_path / "noise.png", "footer")
    assert png_size(tmp_path / "noise.png") == (700, 420)
