import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfq import trim as tester  # noqa: E402
from ilfq.trim import NotSettled, TrimError, judge, settled, trim  # noqa: E402

VDD = 1.2
TAU = 10e-9
F_INJ = 2.75e9
TIME = np.linspace(0, 150e-9, 75001)
LOCKED = 4 * F_INJ


def fake(table, shape=None, fail_at=None, outputs=None):
    """A closed-loop run: VTEST starts at mid-rail and approaches the table's value with one time constant.

    OUTPUTS maps a code to its output frequency; a code not in it is locked, its output on 4 x f_inj
    with a fixed phase.
    """
    outputs = outputs or {}

    def run(code):
        run.calls.append(code)
        if code == fail_at:
            raise RuntimeError("ngspice exited with 1")
        if shape:
            vtest = shape(TIME)
        else:
            final = table[code]
            vtest = final + (VDD / 2 - final) * np.exp(-TIME / TAU)
        vdiff = 0.4 * np.cos(2 * np.pi * outputs.get(code, LOCKED) * TIME + 0.3)
        return {"time": TIME, "v(vtest)": vtest, "vdiff": vdiff}
    run.calls = []
    return run


def quiet(line):
    pass


def line(v7, v8):
    return {code: v7 + (code - 7) * (v8 - v7) for code in range(16)}


# Known answers

@pytest.mark.parametrize("start, v7, v8, code, visited", [
    (12, 0.58, 0.63, 7, [12, 11, 10, 9, 8, 7]),
    (12, 0.57, 0.62, 8, [12, 11, 10, 9, 8, 7]),
    (2, 0.58, 0.63, 7, [2, 3, 4, 5, 6, 7, 8]),
    (2, 0.57, 0.62, 8, [2, 3, 4, 5, 6, 7, 8]),
])
def test_trim_keeps_the_nearer_code(start, v7, v8, code, visited):
    table = line(v7, v8)
    run = fake(table)
    lines = []
    result = trim(F_INJ, run, VDD, start, log=lines.append)
    assert result.code == code
    assert result.vtest == pytest.approx(table[code], abs=5e-3)
    assert [step.code for step in result.steps] == visited == run.calls
    assert len(lines) == len(visited)
    assert f"code {start:2d}  locked (drift 0.00 deg)  VTEST {result.steps[0].vtest:.4f} V  settled at" in lines[0]


def test_trim_logs_to_stderr(capsys):
    trim(F_INJ, fake(line(0.58, 0.63)), VDD, 8)
    assert capsys.readouterr().err.count("trim: code") == 2


# Failures

def test_lowest_code_still_above():
    run = fake({code: 0.7 + 0.02 * code for code in range(16)})
    with pytest.raises(TrimError, match=r"VTEST 0\.70 V is still above mid-rail 0\.60 V at code 0, the lowest code"):
        trim(F_INJ, run, VDD, 3, log=quiet)
    assert run.calls == [3, 2, 1, 0]


def test_highest_code_still_below():
    run = fake({code: 0.1 + 0.02 * code for code in range(16)})
    with pytest.raises(TrimError, match=r"VTEST 0\.40 V is still below mid-rail 0\.60 V at code 15, the highest code"):
        trim(F_INJ, run, VDD, 12, log=quiet)
    assert run.calls == [12, 13, 14, 15]


@pytest.mark.parametrize("shape", [
    lambda time: 0.6 + 0.05 * np.sin(2 * np.pi * 0.5e9 * time),
    lambda time: 0.3 + 2e6 * time,
], ids=["ringing", "ramp"])
def test_vtest_never_settles(shape):
    with pytest.raises(TrimError, match=r"at code 9, locked, but VTEST has not settled by 150\.0 ns"):
        trim(F_INJ, fake(None, shape=shape), VDD, 9, log=quiet)


def test_run_raises():
    run = fake(line(0.58, 0.63), fail_at=10)
    with pytest.raises(TrimError, match="the run at code 10 failed: ngspice exited with 1"):
        trim(F_INJ, run, VDD, 12, log=quiet)
    assert run.calls == [12, 11, 10]


def test_run_returns_a_bad_record():
    run = fake(None, shape=lambda time: np.full(len(time), np.nan))
    with pytest.raises(TrimError, match="code 9 gave a bad record: .*NaN"):
        trim(F_INJ, run, VDD, 9, log=quiet)


@pytest.mark.parametrize("tone", [2.4e9, 3.1e9])
def test_tone_out_of_range(tone):
    run = fake(line(0.58, 0.63))
    with pytest.raises(TrimError, match=rf"injection tone {tone / 1e9:.2f} GHz is outside 2\.50\.\.3\.00 GHz"):
        trim(tone, run, VDD, 7, log=quiet)
    assert run.calls == []


@pytest.mark.parametrize("tone", [2.5e9, 3.0e9])
def test_tone_at_the_edges(tone):
    outputs = {code: 4 * tone for code in range(16)}
    assert trim(tone, fake(line(0.58, 0.63), outputs=outputs), VDD, 7, log=quiet).code == 7


# Settling detector

@pytest.mark.parametrize("tau", [5e-9, 20e-9])
@pytest.mark.parametrize("amplitude", [0.5, -0.5])
def test_settled_on_exponential(tau, amplitude):
    time = np.linspace(0, 150e-9, 15001)
    vtest = 0.6 + amplitude * np.exp(-time / tau)
    window, tolerance = 5e-9, 2e-3
    expected = window + tau * np.log(abs(amplitude) * (1 - np.exp(-window / tau)) / tolerance)
    when, value = settled(time, vtest)
    assert when == pytest.approx(expected, abs=0.2e-9)
    assert value == pytest.approx(0.6 + amplitude * np.exp(-when / tau), abs=1e-9)


@pytest.mark.parametrize("height, expected", [(0.5, 8e-9), (-0.5, 8e-9), (1e-3, 5e-9)])
def test_settled_on_step(height, expected):
    time = np.linspace(0, 100e-9, 10001)
    vtest = np.where(time < 3e-9, 0.6, 0.6 + height)
    when, value = settled(time, vtest)
    assert when == pytest.approx(expected, abs=0.02e-9)
    assert value == pytest.approx(0.6 + height)


def test_power_up_bump_is_blanked():
    # A flat-topped bump during the bias start-up, then the loop moving down to 0.55 V
    time = np.linspace(0, 150e-9, 15001)
    bump = np.where(time < 20e-9, 0.64, 0.55 + 0.09 * np.exp(-(time - 20e-9) / 10e-9))
    when, _ = settled(time, bump)
    assert when < 20e-9
    when, value = settled(time, bump, blank=30e-9)
    expected = 20e-9 + 5e-9 + 10e-9 * np.log(0.09 * (1 - np.exp(-0.5)) / 2e-3)
    assert when == pytest.approx(expected, abs=0.2e-9)
    assert value == pytest.approx(0.55 + 0.09 * np.exp(-(when - 20e-9) / 10e-9), abs=1e-6)


def test_record_shorter_than_window():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(NotSettled, match=r"4\.0 ns long, shorter than the 5\.0 ns settling window"):
        settled(time, np.full(len(time), 0.6))


def test_record_ends_before_settling():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(NotSettled, match=r"record ends at 40\.0 ns before VTEST settles"):
        settled(time, 0.6 + 0.5 * np.exp(-time / TAU))


def test_settles_after_limit():
    with pytest.raises(NotSettled, match=r"not settled by 30\.0 ns"):
        settled(TIME, 0.6 + 0.5 * np.exp(-TIME / TAU), limit=30e-9)


def test_garbled_record():
    with pytest.raises(ValueError, match="matching"):
        settled(TIME, TIME[:-1])
    with pytest.raises(ValueError, match="backwards"):
        settled(TIME[::-1], TIME)


# Lock judged from the output

def test_unlocked_code_near_mid_rail_is_not_trusted():
    # Code 5 does not lock, its output 2.2 % high, and its VTEST sits at mid-rail like the OTA's balance
    # point; the trim must step up to the codes that lock and cross there
    table = {5: 0.601, 6: 0.45, 7: 0.65, 8: 0.80}
    run = fake(table, outputs={5: LOCKED * 1.022})
    result = trim(F_INJ, run, VDD, 5, log=quiet)
    assert run.calls == [5, 6, 7]
    assert result.code == 7
    assert not result.steps[0].locked and result.steps[1].locked
    assert result.steps[0].f_out == pytest.approx(LOCKED * 1.022, rel=1e-3)


def test_unlocked_output_below_steps_down():
    table = {9: 0.599, 8: 0.70, 7: 0.52}
    run = fake(table, outputs={9: LOCKED * 0.978})
    result = trim(F_INJ, run, VDD, 9, log=quiet)
    assert run.calls == [9, 8, 7]
    assert result.code == 7


def test_locked_code_is_kept_when_its_neighbour_does_not_lock():
    table = {6: 0.70, 5: 0.60}
    run = fake(table, outputs={5: LOCKED * 1.03})
    result = trim(F_INJ, run, VDD, 6, log=quiet)
    assert run.calls == [6, 5]
    assert result.code == 6
    assert result.vtest == pytest.approx(0.70, abs=5e-3)


def test_locked_code_after_an_unlocked_one_is_kept_without_going_back():
    # Code 4 is too high in frequency, code 5 locks above mid-rail: code 4 is not run again
    table = {4: 0.6, 5: 0.75}
    run = fake(table, outputs={4: LOCKED * 1.02})
    result = trim(F_INJ, run, VDD, 4, log=quiet)
    assert run.calls == [4, 5]
    assert result.code == 5


def test_no_code_locks_between_two_unlocked_ones():
    table = {4: 0.6, 5: 0.6}
    run = fake(table, outputs={4: LOCKED * 1.02, 5: LOCKED * 0.98})
    with pytest.raises(TrimError, match="code 4 again after code 5: no code between them locks"):
        trim(F_INJ, run, VDD, 4, log=quiet)


def test_end_code_that_does_not_lock():
    run = fake({15: 0.6}, outputs={15: LOCKED * 1.05})
    with pytest.raises(TrimError, match=r"code 15, the highest code, does not lock \(output 11\.5500 GHz"):
        trim(F_INJ, run, VDD, 15, log=quiet)
    run = fake({0: 0.6}, outputs={0: LOCKED * 0.95})
    with pytest.raises(TrimError, match="code 0, the lowest code, does not lock"):
        trim(F_INJ, run, VDD, 0, log=quiet)


def test_judge_reads_drift_and_frequency():
    time = np.linspace(0, 40e-9, 20001)
    locked = {"time": time, "vdiff": np.cos(2 * np.pi * LOCKED * time)}
    drift, f_out = judge(locked, F_INJ)
    assert drift == pytest.approx(0, abs=0.05)
    assert f_out == pytest.approx(LOCKED, rel=1e-4)
    # 1 % off: the phase slips by 360 x 0.01 x 4 = 14.4 degrees each tone cycle
    slipping = {"time": time, "vdiff": np.cos(2 * np.pi * LOCKED * 1.01 * time)}
    drift, f_out = judge(slipping, F_INJ)
    assert drift == pytest.approx(19 * 14.4, rel=0.02)
    assert f_out == pytest.approx(LOCKED * 1.01, rel=1e-4)


def test_a_run_without_output_fails():
    def run(code):
        return {"time": TIME, "v(vtest)": np.full(TIME.size, 0.6)}
    from ilfq.measure import Table
    with pytest.raises(TrimError, match="bad record: no vector 'vdiff'"):
        trim(F_INJ, lambda code: Table(run(code)), VDD, 7, log=quiet)


@pytest.mark.parametrize("offset, start, visited", [
    (1.065, 11, [11, 13, 14]),   # two codes up for +6.5 %
    (0.935, 11, [11, 9, 10]),    # two codes down for -6.5 %
    (1.055, 11, [11, 12, 13]),   # one code for +5.5 %
    (1.095, 11, [11, 14, 15]),   # three codes for +9.5 %
])
def test_an_unlocked_code_far_off_jumps_by_its_offset(offset, start, visited):
    table = {code: 0.30 + 0.05 * (code - 9) for code in range(16)}
    run = fake(table, outputs={start: LOCKED * offset})
    trim(F_INJ, run, VDD, start, log=quiet)
    assert run.calls[:3] == visited


def test_a_jump_stops_at_the_end_of_the_range():
    # +13 % from code 13 asks for four codes up; the trim goes to code 15, the highest, and not past it
    table = {code: 0.55 for code in range(16)}
    table[14], table[15] = 0.58, 0.65
    run = fake(table, outputs={13: LOCKED * 1.13})
    result = trim(F_INJ, run, VDD, 13, log=quiet)
    assert run.calls == [13, 15, 14]
    assert result.code == 14


# --- offset code -------------------------------------------------------------------------------------

def linear_rest(at_zero, per_code, calls=None):
    def read(code):
        if calls is not None:
            calls.append(code)
        return at_zero + per_code * code
    return read


@pytest.mark.parametrize("target_code", [3.3, 11.6, 16.0, 22.45, 29.9])
def test_offset_trim_lands_within_half_a_step(target_code):
    calls = []
    read = linear_rest(0.40, 0.012, calls)
    result = tester.offset_trim(read, 0.40 + 0.012 * target_code, log=lambda line: None)
    assert result.code == round(target_code)
    assert abs(result.rest - (0.40 + 0.012 * target_code)) <= 0.006 + 1e-12
    assert len(calls) == len(set(calls)) and len(calls) <= 6


def test_offset_trim_keeps_a_code_at_either_end():
    assert tester.offset_trim(linear_rest(0.40, 0.012), 0.40 + 0.012 * 0.2, log=lambda line: None).code == 0
    assert tester.offset_trim(linear_rest(0.40, 0.012), 0.40 + 0.012 * 30.8, log=lambda line: None).code == 31


def test_offset_trim_fails_beyond_the_range():
    with pytest.raises(tester.TrimError, match="end of the range"):
        tester.offset_trim(linear_rest(0.40, 0.012), 0.40 + 0.012 * 33, log=lambda line: None)
    with pytest.raises(tester.TrimError, match="end of the range"):
        tester.offset_trim(linear_rest(0.40, 0.012), 0.40 - 0.012 * 2, log=lambda line: None)


def test_offset_trim_fails_when_the_rest_falls_with_the_code():
    with pytest.raises(tester.TrimError, match="does not rise"):
        tester.offset_trim(linear_rest(0.80, -0.012), 0.70, log=lambda line: None)


def test_offset_trim_fails_when_the_rest_never_settles():
    def read(code):
        raise tester.NotSettled("VTEST has not settled by 150.0 ns (it moved 9.0 mV over the last 5.0 ns)")
    with pytest.raises(tester.TrimError, match="never settled"):
        tester.offset_trim(read, 0.6, log=lambda line: None)


def test_offset_trim_fails_on_a_garbled_read():
    with pytest.raises(tester.TrimError, match="not a number"):
        tester.offset_trim(lambda code: float("nan"), 0.6, log=lambda line: None)
