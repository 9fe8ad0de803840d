"""Known answers and bad inputs for the pull-in bench's own measurements and its record."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfq import pullin  # noqa: E402
from ilfq.measure import MeasureError  # noqa: E402

F_INJ = 2.75e9
W_OUT = 2 * np.pi * 4 * F_INJ


def nonuniform_time(t_end, step=2e-12, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(1.2 * t_end / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < t_end - 0.1 * step], t_end)


T_REST = nonuniform_time(250e-9)


def tail(final, step, tau, time=T_REST):
    """VCTRL relaxing to FINAL with TAU, under tone-rate and beat ripple as the unlocked loop shows it."""
    ripple = 0.045 * np.sin(2 * np.pi * F_INJ * time) + 0.02 * np.sin(2 * np.pi * 1.37e9 * time + 1)
    return final + step * np.exp(-time / tau) + ripple


# --- VCTRL tail --------------------------------------------------------------------------------------

def test_bin_means_of_a_ramp_are_its_centre_values():
    time = nonuniform_time(40e-9, seed=2)
    centres, means = pullin.bin_means(time, 0.3 + 1e7 * time, 10e-9, 5e-9)
    assert centres == pytest.approx([12.5e-9, 17.5e-9, 22.5e-9, 27.5e-9, 32.5e-9, 37.5e-9])
    assert means == pytest.approx(0.3 + 1e7 * centres, abs=1e-6)


def test_an_exponential_fit_reads_back_its_final_value_and_time_constant():
    t = np.linspace(60e-9, 250e-9, 39)
    final, step, tau, rms = pullin.exponential_fit(t, 0.77 - 0.05 * np.exp(-(t - t[0]) / 60e-9))
    assert (final, step, tau) == pytest.approx((0.77, -0.05, 60e-9), rel=1e-4)
    assert rms < 1e-6


@pytest.mark.parametrize("final, step", [(0.6401, -0.2), (0.7827, -0.35), (0.5512, 0.15)])
def test_the_rest_is_the_tail_s_final_value_not_its_last(final, step):
    # 250 ns is about four time constants, so the last value is still 3 to 5 mV short
    found = pullin.settling(T_REST, tail(final, step, 60e-9))
    assert found.final == pytest.approx(final, abs=0.5e-3)
    assert found.tau == pytest.approx(60e-9, rel=0.05)
    assert found.left == pytest.approx(-step * np.exp(-250 / 60), rel=0.1)
    assert abs(found.spread) < 1e-3


def test_a_tail_that_starts_at_its_rest_is_taken_as_it_is():
    # 1.3 mV of wander, which an exponential fit extrapolates 10 mV away
    wander = 0.7570 + 0.0007 * np.sin(2 * np.pi * 6e6 * T_REST + 1) + 0.045 * np.sin(2 * np.pi * F_INJ * T_REST)
    found = pullin.settling(T_REST, wander)
    late = T_REST >= T_REST[-1] - 65e-9
    assert found.final == pytest.approx(np.mean(wander[late]), abs=0.3e-3)
    assert np.isnan(found.tau) and found.left == 0.0
    assert pullin.describe_tail(found) == "flat tail"


def test_a_tail_far_from_settled_is_refused():
    with pytest.raises(MeasureError, match="still to go|first two thirds"):
        pullin.settling(T_REST, tail(0.9, -0.3, 400e-9))
    with pytest.raises(MeasureError, match="still to go"):
        pullin.settling(T_REST, 0.9 - 0.3 * np.exp(-T_REST / 400e-9))


def test_a_tail_that_is_no_exponential_is_refused():
    wobble = 0.64 + 0.02 * np.sin(2 * np.pi * 20e6 * T_REST)
    with pytest.raises(MeasureError, match="no exponential|first two thirds"):
        pullin.settling(T_REST, wobble)


def test_a_record_too_short_for_the_fit_is_refused():
    short = nonuniform_time(100e-9)
    with pytest.raises(MeasureError, match="fewer than the 12"):
        pullin.settling(short, tail(0.64, -0.04, 60e-9, short))
    with pytest.raises(MeasureError, match="before one bin"):
        pullin.bin_means(short, np.zeros_like(short), 110e-9, 5e-9)


def test_a_record_with_nan_is_refused():
    values = tail(0.64, -0.04, 60e-9)
    values[len(values) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        pullin.settling(T_REST, values)
    with pytest.raises(MeasureError, match="1-D"):
        pullin.bin_means(T_REST, values[:-1], 60e-9, 5e-9)


# --- rest frequency and tones ------------------------------------------------------------------------

CONTROL = np.linspace(0.12, 1.08, 700)
CURVE = 11.17e9 + 5.2e9 * (CONTROL - 0.64)


def test_the_curve_is_read_at_vctrl():
    assert pullin.curve_at(0.64, CONTROL, CURVE) == pytest.approx(11.17e9, rel=1e-9)
    assert pullin.curve_at(0.30, CONTROL, 2 * 11.17e9 - CURVE) == pytest.approx(11.17e9 + 5.2e9 * 0.34, rel=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        pullin.curve_at(1.2, CONTROL, CURVE)
    with pytest.raises(MeasureError, match="NaN"):
        pullin.curve_at(0.64, CONTROL, np.where(CONTROL > 0.5, np.nan, CURVE))


@pytest.mark.parametrize("v_measured, v_rest", [(0.638, 0.640), (0.640, 0.638)])
def test_the_measured_frequency_moves_along_the_curve_to_the_rest(v_measured, v_rest):
    found = pullin.rest_frequency(11.43e9, v_measured, v_rest, CONTROL, CURVE)
    assert found == pytest.approx(11.43e9 + 5.2e9 * (v_rest - v_measured), rel=1e-9)


@pytest.mark.parametrize("f_inj, f_free, margin, ratio", [(2.5e9, 11.43e9, (1 - 11.25e9 / 11.43e9) / 0.015, 4.5),
                                                           (3.0e9, 10.38e9, (10.5e9 / 10.38e9 - 1) / 0.015, 3.5),
                                                           (2.7e9, 10.38e9, (10.8e9 / 10.38e9 - 1) / 0.08, 4)])
def test_the_least_clear_ratio_is_found_on_either_side(f_inj, f_free, margin, ratio):
    assert pullin.clearance(f_inj, f_free) == (pytest.approx(margin, rel=1e-9), ratio)


def test_a_ratio_inside_the_span_leaves_no_clearance():
    assert pullin.clearance(2.5e9, 12.4e9, 12.6e9) == (0.0, 5)
    assert pullin.clearance(2.5e9, 12.6e9, 12.8e9)[0] == pytest.approx((1 - 12.5e9 / 12.6e9) / 0.08, rel=1e-9)
    with pytest.raises(MeasureError, match="increasing"):
        pullin.clearance(2.5e9, 12.8e9, 12.6e9)
    with pytest.raises(MeasureError, match="positive"):
        pullin.clearance(2.5e9, float("nan"))


@pytest.mark.parametrize("low, high", [(9.77e9, None), (10.38e9, None), (11.43e9, None), (12.43e9, None),
                                       (11.01e9, None), (13.0e9, None), (10.0e9, 10.8e9)])
def test_the_rest_tone_keeps_every_ratio_clear(low, high):
    chosen = pullin.rest_tone(low, high)
    assert 2.5e9 <= chosen <= 3.0e9
    margin, _ = pullin.clearance(chosen, low, high)
    # a single frequency can always be cleared, an 8 % span only in part
    assert margin >= 1 if high is None else margin > 0.5
    # no tone in the range does better
    assert all(pullin.clearance(tone, low, high)[0] <= margin for tone in np.linspace(2.5e9, 3.0e9, 101))
    lines = [ratio * chosen for ratio, need in pullin.RATIOS if need == 0.08]
    assert any(line < low for line in lines) and any(line > (high or low) for line in lines)


def test_the_rest_tone_needs_a_frequency():
    with pytest.raises(MeasureError, match="positive"):
        pullin.rest_tone(float("nan"))


@pytest.mark.parametrize("ratio, found", [(3.5, (7, 2)), (5.0, (5, 1)), (4.25, (17, 4)), (13 / 3, (13, 3)),
                                          (4.55, None), (3.4 * 1.0005, None)])
def test_a_rest_held_at_a_ratio_is_told(ratio, found):
    assert pullin.held(ratio * 2.953e9 * (1 + 3e-5), 2.953e9) == found
    with pytest.raises(MeasureError, match="positive"):
        pullin.held(float("nan"), 2.953e9)


@pytest.mark.parametrize("sides", [(1, -1), (-1, 1)])
@pytest.mark.parametrize("f_rest", [10.48e9, 12.31e9])
def test_each_start_puts_the_tone_on_its_own_side(sides, f_rest):
    for side in sides:
        f_inj = pullin.offset_tone(f_rest, side)
        assert 4 * f_inj / f_rest - 1 == pytest.approx(side * 0.04, rel=1e-9)
    with pytest.raises(MeasureError, match="side"):
        pullin.offset_tone(f_rest, 4)


# --- re-lock -----------------------------------------------------------------------------------------

def test_the_relock_is_timed_from_the_tone_s_return():
    time = nonuniform_time(200e-9, step=4e-12, seed=4)
    tdrop, tback = 60e-9, 120e-9
    # slips at 100 MHz to 30 ns, holds, runs 3 % low through the gap, slips 40 MHz to 150 ns, holds
    rate = np.where(time < 30e-9, 100e6, 0.0)
    rate = np.where((time >= tdrop) & (time < tback), -0.03 * 4 * F_INJ, rate)
    rate = np.where((time >= tback) & (time < 150e-9), 40e6, rate)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(np.diff(time) * rate[1:])])
    locked, drift, again = pullin.relock_times(time, 0.4 * np.cos(W_OUT * time + phase), F_INJ, tdrop, tback)
    window = 20 / F_INJ
    assert locked == pytest.approx(np.ceil(30e-9 * F_INJ) / F_INJ + window, abs=1.01 / F_INJ)
    assert drift == pytest.approx(-0.03, abs=1e-4)
    assert again == pytest.approx(30e-9 + window, abs=1.01 / F_INJ)
    with pytest.raises(MeasureError, match="does not fit"):
        pullin.relock_times(time, np.cos(W_OUT * time), F_INJ, tdrop, 250e-9)


# --- the record --------------------------------------------------------------------------------------

RECORD = """python3 -m ilfq.pullin --all --jobs 4 --record records/pull_in.txt

tt   11.0 GHz  built  rest  code  6  VCTRL 0.6401 V  11.4300 GHz measured, 11.1700 GHz tone-off  f_inj 2.50000 GHz
tt   11.0 GHz  built  +4 %  code  6  rest 0.6401 V 11.4300 GHz  f_inj 2.97180 GHz  {above}
tt   11.0 GHz  built  -4 %  code  6  rest 0.6401 V 11.4300 GHz  f_inj 2.74320 GHz  {below}
tt   11.0 GHz  built  re-lock  code  6  rest 0.6401 V 11.4300 GHz  f_inj 2.74320 GHz  locked at 41.5 ns, tone off \
62 to 162 ns, -2.70 % at its return, re-locked 33.8 ns after
tt   11.0 GHz  built  5 runs, 31.2 CPU-minutes
tt   12.0 GHz  pd_outputs_crossed  +4 %  code  3  no rest: ngspice: Timestep too small (build/pullin/run.sp)
fast 10.0 GHz  built  -4 %  code 11  rest 0.7790 V 10.8000 GHz  f_inj 2.59200 GHz  failed: ngspice: Timestep too small
"""


def record(above=pullin.describe_start(41.5e-9, 0.039, 0.0), below=pullin.describe_start(None, -0.041, -0.0395)):
    return RECORD.format(above=above, below=below)


def test_the_record_s_lines_read_back():
    found = pullin.read_record(record())
    assert [(entry["corner"], entry["fout_ghz"], entry["wiring"], entry["side"], entry["code"]) for entry in found] == [
        ("tt", 11.0, "built", "+4 %", 6), ("tt", 11.0, "built", "-4 %", 6), ("tt", 11.0, "built", "re-lock", 6),
        ("tt", 12.0, "pd_outputs_crossed", "+4 %", 3), ("fast", 10.0, "built", "-4 %", 11)]
    above, below, again, crossed, failed = found
    assert (above["vctrl"], above["f_rest"], above["f_inj"]) == (0.6401, 11.43, 2.9718)
    assert (above["locked_ns"], above["end_pct"]) == (41.5, 0.0)
    assert (below["locked_ns"], below["end_pct"]) == (None, -3.95)
    assert again["relock_ns"] == 33.8
    assert crossed["vctrl"] is None and crossed["failed"].startswith("ngspice")
    assert failed["f_inj"] == 2.592 and failed["failed"] == "ngspice: Timestep too small"


def test_a_late_lock_is_read_with_its_note():
    late = pullin.describe_start(204.7e-9, 0.04, 0.001)
    assert "beyond 200 ns" in late
    assert pullin.read_record(record(above=late))[0]["locked_ns"] == 204.7


def test_a_garbled_record_is_refused():
    with pytest.raises(MeasureError, match="cannot read the result"):
        pullin.read_record(record(above="early +3.9 %  settled somewhere"))
    with pytest.raises(MeasureError, match="no start lines"):
        pullin.read_record("python3 -m ilfq.pullin --all\n\n")


# --- rest runs on a made-up loop -----------------------------------------------------------------------

class MadeUpLoop:
    """Runs that relax VCTRL with 65 ns to V_REST and tune 5.2 GHz/V to F_REST there with the tone on,
    to 6 mV below and F_OFF with it off, and are held at any ratio p/q of the tone (q up to 2) within
    0.6 % of F_REST."""

    def __init__(self, v_rest, f_rest, f_off):
        self.v_rest, self.f_rest, self.f_off, self.tones = v_rest, f_rest, f_off, []

    def run(self, label, overrides):
        f_inj, vstart, tone = overrides["finj"], overrides["vstart"], overrides.get("atone", 0.6325) > 0
        if tone:
            self.tones.append(f_inj)
        time = nonuniform_time(overrides["tstop"], step=10e-12, seed=len(self.tones))
        final, f_final = (self.v_rest, self.f_rest) if tone else (self.v_rest - 6e-3, self.f_off)
        vctrl = final + (vstart - final) * np.exp(-time / 65e-9) + tone * 0.03 * np.sin(2 * np.pi * f_inj * time)
        frequency = f_final + 5.2e9 * (vctrl - final)
        for q in (1, 2) if tone else ():
            p = round(self.f_rest / f_inj * q)
            if abs(p / q * f_inj / self.f_rest - 1) < 0.006:
                frequency = np.where(time > 30e-9, p / q * f_inj, frequency)
        phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(np.diff(time) * frequency[1:])])
        return None, {"time": time, "vdiff": np.sin(phase), f"v({pullin.decks.PROBE})": vctrl}


class Setup:
    vdd = 1.2
    f_inj = 2.75e9


CURVE_OFF = 10.0e9 + 5.2e9 * (CONTROL - 0.6)
OFF = 10.27e9


@pytest.mark.parametrize("held_at", [None, 3.5, 4])
def test_the_rest_is_found_clear_of_the_tone_s_ratios(held_at):
    first = pullin.rest_tone(OFF * (1 - pullin.REST_SPREAD), OFF * (1 + pullin.REST_SPREAD))
    # a rest that the first tone leaves clear, or one that it holds at 3.5 or 4 f_inj
    f_rest = held_at * first * 1.003 if held_at else 10.3e9
    assert (pullin.clearance(first, f_rest)[0] >= 1) == (held_at is None)
    loop = MadeUpLoop(0.6465, f_rest, OFF)
    found = pullin.rest(loop, Setup, 11, (CONTROL, CURVE_OFF), lambda line: None)
    assert found.vctrl == pytest.approx(0.6465, abs=1e-3)
    assert found.frequency == pytest.approx(f_rest, rel=2e-4)
    assert found.off_vctrl == pytest.approx(0.6405, abs=1e-3)
    assert found.off_frequency == pytest.approx(OFF, rel=2e-4)
    assert found.sweep == pytest.approx(10.0e9 + 5.2e9 * 0.0465, rel=1e-4)
    assert found.margin >= 1 and found.f_inj == loop.tones[-1]
    assert (len(loop.tones) == 1) == (held_at is None)
    assert len(set(loop.tones)) == len(loop.tones)


class StoppingLoop(MadeUpLoop):
    """A made-up loop whose first run with the tone on stops in the simulator."""

    def run(self, label, overrides):
        if overrides.get("atone", 1) > 0 and not self.tones:
            self.tones.append(overrides["finj"])
            raise pullin.ngspice.SimulationError("ngspice: Timestep too small")
        return super().run(label, overrides)


def test_a_rest_run_that_stops_is_run_again_a_few_mhz_away():
    loop = StoppingLoop(0.6465, 10.3e9, OFF)
    found = pullin.rest(loop, Setup, 11, (CONTROL, CURVE_OFF), lambda line: None)
    assert len(loop.tones) == 2
    assert 1e6 <= loop.tones[1] - loop.tones[0] <= 20e6
    assert found.f_inj == loop.tones[1] and found.frequency == pytest.approx(10.3e9, rel=2e-4)
