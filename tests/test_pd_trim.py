import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfq import decks, measure, pd_trim  # noqa: E402

F_INJ = 2.75e9
GAIN = 0.77
STEP = 1.25e-3
OFFSET = 0.4e-3
HEADER = """.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1
.temp 27
.param vdd=1.2
"""


def linear(step=STEP, offset=OFFSET, codes=range(32)):
    return {code: offset + (code - 15.5) * step for code in codes}


def from_dnl(dnl, step=STEP, offset=OFFSET):
    """A curve whose neighbouring codes differ by step (1 + dnl[code]); dnl sums to zero, so the
    end-point step is STEP."""
    levels = offset - 15.5 * step + step * np.concatenate([[0.0], np.cumsum(1 + np.asarray(dnl))])
    return dict(enumerate(levels))


def bit_levels(weights, step=STEP, offset=OFFSET):
    """Levels at code 0, each single-bit code and code 31 for bit weights in steps."""
    zero = offset - 15.5 * step
    levels = {2 ** bit: zero + weight * step for bit, weight in enumerate(weights)}
    return {0: zero, **levels, 31: zero + sum(weights) * step}


# --- one curve -----------------------------------------------------------------------------------

def test_step_shifts_and_offset_of_a_linear_curve():
    found = pd_trim.curve_figures(linear())
    assert found["step_v"] == pytest.approx(STEP, rel=1e-9)
    assert found["center_v"] == pytest.approx(OFFSET, abs=1e-12)
    assert found["shift_v"][0] == pytest.approx(-19.375e-3, abs=1e-12)
    assert found["shift_v"][15] == pytest.approx(-0.625e-3, abs=1e-12)
    assert found["shift_v"][16] == pytest.approx(0.625e-3, abs=1e-12)
    assert found["shift_v"][31] == pytest.approx(19.375e-3, abs=1e-12)
    assert max(abs(value) for value in found["dnl"].values()) < 1e-9
    assert len(found["dnl"]) == 31


def test_a_curve_of_twice_the_step_reads_twice_the_step():
    assert pd_trim.curve_figures(linear(2 * STEP))["step_v"] == pytest.approx(2 * STEP, rel=1e-9)


def test_the_end_codes_give_the_middle_transition_only():
    curve = linear(codes=pd_trim.ENDS)
    curve[16] += 0.2 * STEP
    found = pd_trim.curve_figures(curve)
    assert list(found["dnl"]) == [15]
    assert found["worst_dnl"] == pytest.approx(0.2, abs=1e-9)
    assert found["worst_transition"] == 15


def test_a_swapped_sign_fails():
    with pytest.raises(measure.MeasureError, match="sign is swapped"):
        pd_trim.curve_figures(linear(-STEP))


def test_a_flat_curve_fails():
    with pytest.raises(measure.MeasureError, match="sign is swapped"):
        pd_trim.curve_figures(linear(0.0))


def test_a_curve_that_falls_at_the_middle_code_fails():
    # the MSB weighs 13 units against the 15 below it, so code 16 reads two steps under code 15
    curve = pd_trim.bit_curve(bit_levels([1, 2, 4, 8, 13]))
    with pytest.raises(measure.MeasureError, match="not monotonic: code 15 to 16"):
        pd_trim.curve_figures(curve)


def test_a_curve_that_stands_still_for_one_code_fails():
    dnl = np.zeros(31)
    dnl[7], dnl[20] = -1.0, 1.0
    with pytest.raises(measure.MeasureError, match="code 7 to 8"):
        pd_trim.curve_figures(from_dnl(dnl))


@pytest.mark.parametrize("placed, worst, at", [({7: 0.3, 15: -0.4, 20: 0.1}, -0.4, 15),
                                               ({7: -0.4, 15: 0.3, 20: 0.1}, -0.4, 7),
                                               ({7: 0.45, 15: -0.35, 20: -0.1}, 0.45, 7),
                                               ({7: -0.1, 15: -0.35, 20: 0.45}, 0.45, 20)])
def test_the_worst_dnl_is_the_largest_either_way(placed, worst, at):
    dnl = np.zeros(31)
    for code, value in placed.items():
        dnl[code] = value
    found = pd_trim.curve_figures(from_dnl(dnl))
    assert found["step_v"] == pytest.approx(STEP, rel=1e-9)
    assert found["worst_dnl"] == pytest.approx(worst, abs=1e-9)
    assert found["worst_transition"] == at


@pytest.mark.parametrize("curve", [{0: 0.0, 15: 1e-3}, {0: 0.0, 31: 1e-3, 32: 2e-3},
                                   {0: 0.0, 16: float("nan"), 31: 1e-3}])
def test_a_curve_without_its_ends_or_with_a_bad_code_or_level_fails(curve):
    with pytest.raises(measure.MeasureError):
        pd_trim.curve_figures(curve)


# --- superposition -------------------------------------------------------------------------------

def test_binary_weights_give_the_linear_curve():
    curve = pd_trim.bit_curve(bit_levels([1, 2, 4, 8, 16]))
    expected = linear()
    assert all(curve[code] == pytest.approx(expected[code], abs=1e-12) for code in range(32))


def test_a_heavy_msb_shows_at_the_middle_transition():
    found = pd_trim.curve_figures(pd_trim.bit_curve(bit_levels([1, 2, 4, 8, 16.6])))
    assert found["worst_transition"] == 15
    # the end-point step is (31.6 / 31) units, so the middle transition is 1.6 units against it
    assert found["worst_dnl"] == pytest.approx(1.6 * 31 / 31.6 - 1, abs=1e-9)


def test_bits_that_do_not_add_fail():
    levels = bit_levels([1, 2, 4, 8, 16])
    levels[31] += 0.2 * STEP
    with pytest.raises(measure.MeasureError, match="do not add"):
        pd_trim.bit_curve(levels)


def test_a_missing_single_bit_code_fails():
    levels = bit_levels([1, 2, 4, 8, 16])
    del levels[4]
    with pytest.raises(measure.MeasureError, match=r"\[4\]"):
        pd_trim.bit_curve(levels)


def test_best_code_is_the_one_nearest_zero():
    assert pd_trim.best_code(linear(offset=-3.2e-3)) == (18, pytest.approx(-3.2e-3 + 2.5 * STEP))
    assert pd_trim.best_code(linear(offset=3.2e-3)) == (13, pytest.approx(3.2e-3 - 2.5 * STEP))


# --- samples -------------------------------------------------------------------------------------

def test_statistics_of_known_samples():
    offsets = np.array([1.0, -2.0, 0.5, 3.0, -4.1]) * 1e-3
    steps = np.array([1.2, 1.3, 1.25, 1.22, 1.28]) * 1e-3
    samples = [pd_trim.curve_figures(linear(step, offset)) for step, offset in zip(steps, offsets)]
    found = pd_trim.mismatch_statistics(samples)
    assert found["samples"] == 5
    assert found["offset_mean_v"] == pytest.approx(offsets.mean(), abs=1e-12)
    assert found["offset_sigma_v"] == pytest.approx(offsets.std(ddof=1), rel=1e-9)
    assert found["offset_worst_v"] == pytest.approx(-4.1e-3, abs=1e-12)
    assert found["step_sigma_v"] == pytest.approx(steps.std(ddof=1), rel=1e-9)
    assert (found["step_min_v"], found["step_max_v"]) == (pytest.approx(1.2e-3), pytest.approx(1.3e-3))
    assert abs(found["dnl_worst"]) < 1e-9
    # 1.0 mV trims to code 15, 0.4 mV over; -4.1 mV to code 19, 0.38 mV over
    assert found["trimmed_worst_v"] == pytest.approx(1.0e-3 - 0.5 * 1.2e-3, abs=1e-12)


def dnl_samples(values, at=15):
    """Samples whose DNL at transition AT takes the given values, made up for at codes 3 and 4."""
    samples = []
    for index, value in enumerate(values):
        placed = np.zeros(31)
        placed[at], placed[3], placed[4] = value, -value / 2, -value / 2
        samples.append(pd_trim.curve_figures(from_dnl(placed, offset=index * 1e-4)))
    return samples


def test_the_dnl_spread_of_samples_with_one_bad_transition():
    dnl = [0.1, -0.2, 0.3, -0.1]
    found = pd_trim.mismatch_statistics(dnl_samples(dnl))
    assert found["dnl_4sigma"] == pytest.approx(abs(np.mean(dnl)) + 4 * np.std(dnl, ddof=1), rel=1e-9)
    assert found["dnl_4sigma_transition"] == 15


@pytest.mark.parametrize("dnl, worst", [([0.1, -0.35, 0.3], -0.35), ([0.1, 0.3, -0.35], -0.35),
                                        ([0.1, 0.35, -0.3], 0.35), ([0.35, 0.1, -0.3], 0.35)])
def test_the_worst_dnl_over_samples_either_way(dnl, worst):
    found = pd_trim.mismatch_statistics(dnl_samples(dnl, at=20))
    assert found["dnl_worst"] == pytest.approx(worst, abs=1e-9)
    assert found["dnl_worst_transition"] == 20


def test_two_samples_that_agree_mean_the_mismatch_is_off():
    samples = [pd_trim.curve_figures(linear()), pd_trim.curve_figures(linear()),
               pd_trim.curve_figures(linear(offset=1e-3))]
    with pytest.raises(measure.MeasureError, match="not active"):
        pd_trim.mismatch_statistics(samples)


def test_a_sample_with_only_its_end_codes_fails():
    samples = [pd_trim.curve_figures(linear()), pd_trim.curve_figures(linear(offset=1e-3, codes=pd_trim.ENDS))]
    with pytest.raises(measure.MeasureError, match="whole curve"):
        pd_trim.mismatch_statistics(samples)


# --- waveforms and runs --------------------------------------------------------------------------

def write_waves(path, level, stop=None, seed=3):
    """VDN - VDP: LEVEL plus a beat of 4 tone periods and its harmonic, at uneven time steps."""
    start, length = pd_trim.window(F_INJ)
    stop = stop or start + length + pd_trim.MARGIN
    steps = np.random.default_rng(seed).uniform(1e-12, 4e-12, int(stop / 1.5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    beat = 2 * np.pi * F_INJ / 4 * time
    vd = level + 0.12 * np.sin(beat) + 0.03 * np.cos(2 * beat)
    path.write_text("time vd\n" + "".join(f"{t:.10e} {v:.10e}\n" for t, v in zip(time, vd)))


def test_the_level_is_the_mean_over_whole_beats(tmp_path):
    write_waves(tmp_path / "w.txt", -2.5e-3)
    assert pd_trim.mean_level(tmp_path / "w.txt", F_INJ) == pytest.approx(-2.5e-3, abs=5e-6)


def test_a_missing_or_garbled_or_short_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        pd_trim.mean_level(tmp_path / "none.txt", F_INJ)
    (tmp_path / "bad.txt").write_text("time vd\n1e-9 0.1\n2e-9 abc\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        pd_trim.mean_level(tmp_path / "bad.txt", F_INJ)
    (tmp_path / "other.txt").write_text("time vdp\n1e-9 0.1\n2e-9 0.2\n")
    with pytest.raises(measure.MeasureError, match="no vector"):
        pd_trim.mean_level(tmp_path / "other.txt", F_INJ)
    write_waves(tmp_path / "short.txt", 0.0, stop=11e-9)
    with pytest.raises(measure.MeasureError, match="window"):
        pd_trim.mean_level(tmp_path / "short.txt", F_INJ)


def test_temperature_and_supply_are_changed_in_the_header():
    text = pd_trim.variant_header(HEADER, temp=85, vdd=1.14)
    assert ".temp 85\n" in text and ".param vdd=1.14\n" in text
    assert ".temp 27" not in text and "vdd=1.2\n" not in text
    assert pd_trim.variant_header(HEADER, temp=-20).count(".param vdd=1.2\n") == 1


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 30\n"])
def test_a_header_without_one_temperature_line_fails(header):
    with pytest.raises(decks.BenchError, match=".temp"):
        pd_trim.variant_header(header, temp=85)


class Setup:
    def __init__(self, tmp_path):
        self.work = tmp_path
        self.header = tmp_path / "header.spice"
        self.header.write_text(HEADER)
        self.f_inj = F_INJ


class Runner:
    """Stands in for decks.Runner: writes a waveform whose mean is BEAT(header text, code) and a log
    with the operating-point level STEERING(header text, code)."""

    def __init__(self, tmp_path, beat, steering=None):
        self.setup, self.beat, self.calls = Setup(tmp_path), beat, []
        self.steering = steering or (lambda text, code: beat(text, code) / GAIN)
        self.count, self.cpu = 0, 0.0

    def run_block(self, label, bench, overrides, header=None, top=False):
        self.calls.append((label, bench, dict(overrides)))
        folder = self.setup.work / label
        folder.mkdir(parents=True, exist_ok=True)
        text = Path(header or self.setup.header).read_text()
        code = int(overrides["ocode"])
        write_waves(folder / pd_trim.WAVES, self.beat(text, code), stop=overrides["tstop"])
        return folder, f"Doing analysis at TEMP = 27.000000\ndc_vd = {self.steering(text, code):.12e}\n"


def seeded(text):
    found = re.search(r"seed=(\d+)", text)
    return int(found[1]) if found else 1


def test_levels_run_the_bench_at_each_code(tmp_path):
    runner = Runner(tmp_path, lambda text, code: OFFSET + (code - 15.5) * STEP)
    beat, steering = pd_trim.Trim(runner).levels(pd_trim.ENDS)
    assert pd_trim.curve_figures(beat)["step_v"] == pytest.approx(STEP, rel=1e-3)
    assert pd_trim.curve_figures(steering)["step_v"] == pytest.approx(STEP / GAIN, rel=1e-9)
    assert {call[1] for call in runner.calls} == {"pd_trim.sp"}
    assert sorted(call[2]["ocode"] for call in runner.calls) == [0, 15, 16, 31]
    assert all(call[2]["finj"] == F_INJ and call[2]["amp"] == pd_trim.AMPLITUDE for call in runner.calls)


def test_a_log_without_the_operating_point_level_fails():
    with pytest.raises(measure.MeasureError, match="dc_vd"):
        pd_trim.steering_level("Doing analysis at TEMP = 27.000000\nvd = 1e-3\n")
    assert pd_trim.steering_level("dc_vd = -2.5e-03\n") == -2.5e-3


def test_drift_is_read_against_the_base_shift(tmp_path):
    def level(text, code):
        scale = 1.04 if ".temp 85" in text else 0.98 if ".param vdd=1.14" in text else 1.0
        return OFFSET + (code - 15.5) * STEP * scale
    trim = pd_trim.Trim(Runner(tmp_path, level))
    base = pd_trim.curve_figures(trim.levels((0, 31))[0])["shift_v"]
    found = trim.drift(base)
    assert found["hot"][31] == pytest.approx(0.04 * 15.5 * STEP, abs=2e-6)
    assert found["hot"][0] == pytest.approx(-0.04 * 15.5 * STEP, abs=2e-6)
    assert found["low"][31] == pytest.approx(-0.02 * 15.5 * STEP, abs=2e-6)
    assert abs(found["cold"][31]) < 2e-6


def test_a_sample_takes_offset_and_step_from_the_beat_and_dnl_from_the_steering():
    beat = {0: -19.0e-3, 16: 1.0e-3, 31: 21.0e-3}
    steering = bit_levels([1, 2, 4, 8, 16.3], step=1.6e-3, offset=0.0)
    found = pd_trim.sample_figures(beat, steering)
    assert found["step_v"] == pytest.approx(40e-3 / 31, rel=1e-9)
    assert found["center_v"] == pytest.approx(1.0e-3, abs=1e-12)
    assert found["steering_step_v"] == pytest.approx(31.3 * 1.6e-3 / 31, rel=1e-9)
    assert found["worst_transition"] == 15
    assert found["worst_dnl"] == pytest.approx(1.3 * 31 / 31.3 - 1, abs=1e-9)
    assert found["shift_v"][31] == pytest.approx(20e-3, abs=1e-12)
    assert found["shift_v"][16] - found["shift_v"][15] == pytest.approx(1.3 * 40e-3 / 31.3, abs=1e-12)


def test_mismatch_samples_through_the_single_bits(tmp_path):
    offsets = {1: 1.1e-3, 2: -2.3e-3, 3: 0.2e-3, 4: 4.0e-3}
    msb = {1: 16.0, 2: 16.2, 3: 15.9, 4: 16.0}

    def steering(text, code):
        weights = [1, 2, 4, 8, msb[seeded(text)]]
        return STEP / GAIN * (sum(w for bit, w in enumerate(weights) if code >> bit & 1) - 15.5)

    runner = Runner(tmp_path, lambda text, code: offsets[seeded(text)] + GAIN * steering(text, code), steering)
    found = pd_trim.Trim(runner).mismatch(4, log=lambda line: None)
    codes = {call[2]["ocode"]: call[2]["tstop"] for call in runner.calls}
    assert sorted(codes) == [0, 1, 2, 4, 8, 16, 31]
    assert codes[4] == pd_trim.SHORT and codes[16] > pd_trim.START
    assert found["samples"] == 4
    # seed 2's MSB is 0.2 units heavy: its middle transition is 1.2 units against a step of 31.2 / 31
    assert found["dnl_worst"] == pytest.approx(1.2 * 31 / 31.2 - 1, abs=1e-9)
    assert found["dnl_worst_transition"] == 15
    # the zero-shift level sits half of an MSB's error off the sample's own offset
    centers = [offsets[seed] + (msb[seed] - 16) / 2 * STEP for seed in offsets]
    assert found["offset_mean_v"] == pytest.approx(np.mean(centers), abs=2e-7)
    assert found["steering_step_mean_v"] == pytest.approx(
        np.mean([(15 + m) for m in msb.values()]) / 31 * STEP / GAIN, rel=1e-9)


def test_mismatch_draws_that_do_not_repeat_fail(tmp_path):
    calls = []

    def level(text, code):
        calls.append(code)
        return seeded(text) * 1e-3 + (code - 15.5) * STEP + (1e-4 if len(calls) > 4 * 7 else 0.0)
    runner = Runner(tmp_path, level, lambda text, code: (code - 15.5) * STEP)
    with pytest.raises(measure.MeasureError, match="not repeatable"):
        pd_trim.Trim(runner).mismatch(4, log=lambda line: None)


def test_a_run_that_writes_no_waveform_exits_non_zero(tmp_path, monkeypatch, capsys):
    def run_block(self, label, bench, overrides, header=None, top=False):
        folder = self.setup.work / label
        folder.mkdir(parents=True, exist_ok=True)
        return folder, ""
    monkeypatch.setattr(decks.Runner, "run_block", run_block)
    assert pd_trim.main(["--corner", "tt", "--work", str(tmp_path)], environ={}) == 1
    assert "cannot read" in capsys.readouterr().err


def test_one_sample_is_refused():
    with pytest.raises(SystemExit):
        pd_trim.main(["--corner", "tt", "--samples", "1"], environ={})
