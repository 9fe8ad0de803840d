"""Known answers and bad inputs for ilfq/measure.py, on made-up waveforms at non-uniform time steps."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfq import measure  # noqa: E402
from ilfq.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "measure"
F_INJ = 2.5e9
F_OUT = 4 * F_INJ
W_INJ, W_OUT = 2 * np.pi * F_INJ, 2 * np.pi * F_OUT
T_END = 10e-9  # 25 tone cycles


def nonuniform_time(t_end=T_END, step=1e-12, seed=1):
    """Steps from 0.3 to 1.7 times `step`, ending exactly at t_end, as a simulator's would."""
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(1.2 * t_end / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < t_end - 0.1 * step], t_end)


T = nonuniform_time()


def bessel_j(n, x):
    """J_n(x) from its integral, exact to rounding on a uniform grid over one period."""
    tau = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    return np.mean(np.cos(n * tau - x * np.sin(tau)))


# --- known answers ---------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [37.0, -37.0, 179.0, -120.0])
def test_constant_phase_is_read_back(phase):
    v = 0.2 * np.cos(W_OUT * T + np.radians(phase))
    phases = measure.cycle_phases_deg(T, v, F_INJ, T_END, 20)
    assert phases.shape == (20,)
    assert np.allclose(phases, phase, atol=0.05)
    assert measure.drift_deg(phases) < 0.05


def test_sine_lags_cosine_by_90_degrees():
    phases = measure.cycle_phases_deg(T, np.sin(W_OUT * T), F_INJ, T_END, 20)
    assert np.allclose(phases, -90.0, atol=0.05)


@pytest.mark.parametrize("offset", [F_INJ / 1000, -F_INJ / 1000, F_INJ / 20])
def test_frequency_offset_drifts_linearly(offset):
    v = np.cos(2 * np.pi * (F_OUT + offset) * T + 0.5)
    phases = measure.cycle_phases_deg(T, v, F_INJ, T_END, 20)
    step = 360 * offset / F_INJ  # degrees per tone cycle
    # unwrapped (342 degrees in all at F_INJ / 20); the image at -(F_OUT + offset) adds a ripple of about 0.01*step
    assert np.allclose(np.diff(phases), step, atol=0.05 + 0.01 * abs(step))
    assert measure.drift_deg(phases) == pytest.approx(19 * abs(step), abs=0.1 + 0.01 * abs(step))
    # the last cycle is averaged about its middle, half a tone cycle before t_end
    middle = T_END - 0.5 / F_INJ
    expected = np.degrees(2 * np.pi * offset * middle + 0.5)
    assert (phases[-1] - expected + 180) % 360 - 180 == pytest.approx(0, abs=0.1 + 0.02 * abs(step))


def test_drift_is_max_minus_min():
    assert measure.drift_deg([1.0, 5.0, -2.0, 3.0]) == 7.0


def test_am_sidebands_at_minus_30_dbc():
    m = 2 * 10 ** (-30 / 20)  # each sideband m/2
    v = 0.3 * (1 + m * np.cos(W_INJ * T + 0.2)) * np.cos(W_OUT * T)
    worst, lower, upper = measure.spur_dbc(T, v, F_INJ, T_END, 20)
    assert lower == pytest.approx(-30, abs=0.2)
    assert upper == pytest.approx(-30, abs=0.2)
    assert worst == max(lower, upper)


def test_pm_sidebands_match_bessel():
    beta = 0.1
    v = np.cos(W_OUT * T + beta * np.sin(W_INJ * T))
    expected = 20 * np.log10(bessel_j(1, beta) / bessel_j(0, beta))  # about -26.0 dBc
    worst, lower, upper = measure.spur_dbc(T, v, F_INJ, T_END, 20)
    assert lower == pytest.approx(expected, abs=0.05)
    assert upper == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-30, -40), (-40, -30)])
def test_single_sidebands_are_not_swapped(lower_dbc, upper_dbc):
    v = (np.cos(W_OUT * T) + 10 ** (lower_dbc / 20) * np.cos(3 * W_INJ * T + 1.0)
         + 10 ** (upper_dbc / 20) * np.cos(5 * W_INJ * T - 2.0))
    worst, lower, upper = measure.spur_dbc(T, v, F_INJ, T_END, 20)
    assert lower == pytest.approx(lower_dbc, abs=0.2)
    assert upper == pytest.approx(upper_dbc, abs=0.2)
    assert worst == pytest.approx(-30, abs=0.2)


def test_pure_carrier_has_no_sidebands():
    worst, lower, upper = measure.spur_dbc(T, np.cos(W_OUT * T), F_INJ, T_END, 20)
    assert worst < -60


def test_spectrum_is_normalised_to_the_carrier():
    v = np.cos(W_OUT * T) + 10 ** (-30 / 20) * np.cos(3 * W_INJ * T)
    frequencies, dbc = measure.spectrum(T, v, T_END, 20, F_INJ)
    assert frequencies[1] == pytest.approx(F_INJ / 20)
    assert dbc[np.argmin(abs(frequencies - F_OUT))] == pytest.approx(0, abs=1e-9)
    assert dbc[np.argmin(abs(frequencies - 3 * F_INJ))] == pytest.approx(-30, abs=0.2)
    assert dbc[np.argmin(abs(frequencies - 5 * F_INJ))] < -60


def test_swing_of_a_sine_is_its_amplitude_in_mv():
    v = 0.05 + 0.25 * np.sin(W_OUT * T + 0.4)
    assert measure.swing_mv(T, v, F_OUT, 1e-9, T_END) == pytest.approx(250, abs=0.5)


def test_swing_is_the_smallest_period():
    v = np.where(T < 5e-9, 0.1, 0.2) * np.sin(W_OUT * T)
    assert measure.swing_mv(T, v, F_OUT, 0.0, T_END) == pytest.approx(100, abs=0.5)
    assert measure.swing_mv(T, v, F_OUT, 5e-9, T_END) == pytest.approx(200, abs=1)


def test_power_of_a_constant_supply():
    assert measure.average_power_mw(T, np.full_like(T, 1.2), np.full_like(T, 5e-3), 1e-9, T_END) == \
        pytest.approx(6.0, rel=1e-9)


def test_power_is_weighted_by_time_not_by_sample():
    time = np.concatenate([np.linspace(0, 1e-9, 1000, endpoint=False), np.linspace(1e-9, 8e-9, 8)])
    current = 1e-3 * time / 1e-9  # 1 mA per ns: its average from 2 to 6 ns is 4 mA
    assert measure.average_power_mw(time, np.ones_like(time), current, 2e-9, 6e-9) == pytest.approx(4.0)
    assert measure.average_power_mw(time, np.ones_like(time), current, 0.5e-9, 7.5e-9) == pytest.approx(4.0)


def test_vce_max_picks_the_larger_device_in_either_order():
    q1 = (1.0 + 0.2 * np.sin(W_OUT * T), np.full_like(T, 0.1))  # peak VCE 1.1 V
    q2 = (0.9 + 0.5 * np.cos(W_OUT * T), np.full_like(T, 0.0))  # peak VCE 1.4 V
    for devices in ({"q1": q1, "q2": q2}, {"q2": q2, "q1": q1}):
        value, name = measure.vce_max(T, devices)
        assert name == "q2"
        assert value == pytest.approx(1.4, abs=1e-3)


def test_vce_max_ignores_what_comes_before_t_start():
    collector = np.where(T < 1e-9, 3.0, 1.0)
    value, name = measure.vce_max(T, {"q1": (collector, np.zeros_like(T))}, t_start=2e-9)
    assert (value, name) == (1.0, "q1")


def test_reads_an_ngspice_wrdata_file():
    table = measure.read_table(CASES / "wrdata_sample.txt")  # written by wrdata_sample.sp beside it
    assert list(table) == ["time", "v(a)-v(b)", "v(a)", "i(v1)"]
    time = table["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(400e-12) and np.all(np.diff(time) > 0)
    assert np.allclose(table["v(a)"], 0.3 * np.sin(W_OUT * time), atol=1e-6)
    assert np.allclose(table["i(v1)"], -table["v(a)"] / 1e3, atol=1e-9)


def test_figures_from_the_ngspice_file():
    table = measure.read_table(CASES / "wrdata_sample.txt")  # one tone cycle of 0.3 V sin at 10 GHz into 1 kohm
    time, v = table["time"], table["v(a)"]
    assert measure.cycle_phases_deg(time, v, F_INJ, 400e-12, 1) == pytest.approx([-90], abs=0.1)
    assert measure.swing_mv(time, v, F_OUT, 100e-12, 400e-12) == pytest.approx(300, abs=0.5)
    assert measure.average_power_mw(time, v, -table["i(v1)"], 0, 400e-12) == pytest.approx(0.045, rel=1e-3)


def test_names_are_lower_cased(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" TIME  V(OUTP)\n 0 1\n 1e-12 2\n")
    table = measure.read_table(path)
    assert list(table) == ["time", "v(outp)"]
    assert table["v(outp)"].tolist() == [1.0, 2.0]


# --- bad inputs --------------------------------------------------------------------------------------

def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "nothing.txt")


def test_missing_column_raises():
    table = measure.read_table(CASES / "wrdata_sample.txt")
    with pytest.raises(MeasureError, match="v\\(out\\)"):
        table["v(out)"]


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (" time v(a)\n", "no data"),
    (" v(a) time\n 0 1\n", "expected 'time'"),
    (" time v(a) v(a)\n 0 1 2\n", "repeated"),
    (" time v(a)\n 0 1\n\n 2e-12 3\n", "empty line"),
    (" time v(a)\n 0 1\n 1e-12\n", "1 fields"),
    (" time v(a)\n 0 1\n 1e-12 1.2.3\n", "not a number"),
    (" time v(a)\n 0 1\n 1e-12 #@!\n", "not a number"),
    (" time v(a)\n 0 1\n 1e-12 nan\n", "nan"),
    (" time v(a)\n 0 1\n 1e-12 inf\n", "inf"),
    (" time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n", "not strictly increasing"),
    (" time v(a)\n 0 1\n 0 2\n", "at least 2 points"),
    (" time v(a)\n 0 1\n 1e-12 2\n 1e-12 3\n 5e-13 4\n", "not strictly increasing"),
])
def test_garbled_file_raises(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path)


def bad_signal_calls(time, v):
    return [
        lambda: measure.cycle_phases_deg(time, v, F_INJ, T_END, 20),
        lambda: measure.spur_dbc(time, v, F_INJ, T_END, 20),
        lambda: measure.spectrum(time, v, T_END, 20, F_INJ),
        lambda: measure.swing_mv(time, v, F_OUT, 1e-9, T_END),
        lambda: measure.average_power_mw(time, v, np.ones_like(v), 1e-9, T_END),
        lambda: measure.vce_max(time, {"q1": (v, np.zeros_like(v))}),
    ]


@pytest.mark.parametrize("call", range(6))
def test_nan_in_a_signal_raises(call):
    v = np.cos(W_OUT * T)
    v[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        bad_signal_calls(T, v)[call]()


@pytest.mark.parametrize("call", range(6))
def test_time_not_increasing_raises(call):
    time = T.copy()
    time[100] = time[99]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        bad_signal_calls(time, np.cos(W_OUT * time))[call]()


@pytest.mark.parametrize("call", range(6))
def test_mismatched_lengths_raise(call):
    with pytest.raises(MeasureError, match="shape"):
        bad_signal_calls(T, np.cos(W_OUT * T)[:-1])[call]()


@pytest.mark.parametrize("call", [
    lambda v: measure.swing_mv(T, v, F_OUT, -1e-9, T_END),
    lambda v: measure.swing_mv(T, v, F_OUT, 1e-9, T_END + 1e-9),
    lambda v: measure.swing_mv(T, v, F_OUT, 5e-9, 4e-9),
    lambda v: measure.average_power_mw(T, v, v, -1e-9, T_END),
    lambda v: measure.average_power_mw(T, v, v, 1e-9, 2 * T_END),
    lambda v: measure.vce_max(T, {"q1": (v, v)}, t_start=-1e-9),
    lambda v: measure.vce_max(T, {"q1": (v, v)}, t_start=2 * T_END),
    lambda v: measure.cycle_phases_deg(T, v, F_INJ, T_END + 1e-9, 20),
    lambda v: measure.spur_dbc(T, v, F_INJ, T_END + 1e-9, 20),
])
def test_window_outside_the_data_raises(call):
    with pytest.raises(MeasureError, match="outside the data|increasing pair"):
        call(np.cos(W_OUT * T))


@pytest.mark.parametrize("call", [
    lambda v: measure.cycle_phases_deg(T, v, F_INJ, T_END, 26),
    lambda v: measure.spur_dbc(T, v, F_INJ, T_END, 26),
    lambda v: measure.spectrum(T, v, T_END, 26, F_INJ),
    lambda v: measure.cycle_phases_deg(T, v, F_INJ, 5e-9, 20),
])
def test_more_cycles_than_the_data_holds_raises(call):
    with pytest.raises(MeasureError, match="the data holds"):
        call(np.cos(W_OUT * T))


def test_whole_cycles_of_the_data_are_enough():
    assert measure.cycle_phases_deg(T, np.cos(W_OUT * T), F_INJ, T_END, 25).shape == (25,)


def test_window_shorter_than_an_output_period_raises():
    with pytest.raises(MeasureError, match="no whole output period"):
        measure.swing_mv(T, np.cos(W_OUT * T), F_OUT, 1e-9, 1.05e-9)


@pytest.mark.parametrize("cycles", [0, -3, 2.5, True])
def test_bad_cycle_count_raises(cycles):
    with pytest.raises(MeasureError, match="cycles"):
        measure.cycle_phases_deg(T, np.cos(W_OUT * T), F_INJ, T_END, cycles)


@pytest.mark.parametrize("f_inj", [0.0, -F_INJ, np.nan])
def test_bad_frequency_raises(f_inj):
    with pytest.raises(MeasureError, match="f_inj"):
        measure.spur_dbc(T, np.cos(W_OUT * T), f_inj, T_END, 20)


def test_no_carrier_raises():
    with pytest.raises(MeasureError, match="no carrier"):
        measure.spur_dbc(T, np.zeros_like(T), F_INJ, T_END, 20)


def test_no_devices_raises():
    with pytest.raises(MeasureError, match="no devices"):
        measure.vce_max(T, {})


@pytest.mark.parametrize("phases", [[], [1.0, np.nan]])
def test_bad_phases_raise(phases):
    with pytest.raises(MeasureError):
        measure.drift_deg(phases)


# --- output frequency ----------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [9.6e9, 10.4e9, 12.5e9])
def test_frequency_of_a_sine(frequency):
    v = 0.3 * np.sin(2 * np.pi * frequency * T + 0.4)
    assert measure.frequency_hz(T, v, 2e-9, T_END) == pytest.approx(frequency, rel=2e-4)


def test_frequency_reads_only_its_window():
    # 10 GHz for the first 5 ns, then 11 GHz with a continuous phase
    phase = np.where(T < 5e-9, 2 * np.pi * 10e9 * T, 2 * np.pi * (10e9 * 5e-9 + 11e9 * (T - 5e-9)))
    v = np.sin(phase)
    assert measure.frequency_hz(T, v, 0.0, 4.9e-9) == pytest.approx(10e9, rel=1e-3)
    assert measure.frequency_hz(T, v, 5.1e-9, T_END) == pytest.approx(11e9, rel=1e-3)


def test_frequency_counts_rising_crossings_only():
    # A square wave of 1 GHz: one rising and one falling crossing a period, read as 1 GHz, not 2
    v = np.sign(np.sin(2 * np.pi * 1e9 * T + 0.1))
    assert measure.frequency_hz(T, v, 0.0, T_END) == pytest.approx(1e9, rel=2e-3)


def test_frequency_without_two_crossings_raises():
    with pytest.raises(MeasureError, match="fewer than two rising zero crossings"):
        measure.frequency_hz(T, np.full(T.size, 0.2), 0.0, T_END)
    with pytest.raises(MeasureError, match="NaN"):
        measure.frequency_hz(T, np.full(T.size, np.nan), 0.0, T_END)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.frequency_hz(T, np.sin(W_OUT * T), 0.0, 2 * T_END)


# --- lock time and tuning curve ------------------------------------------------------------------------

T_LONG = nonuniform_time(t_end=40e-9, step=2e-12, seed=3)


def settling_phase(t_lock, offset_hz):
    """Output phase that slips at OFFSET_HZ until T_LOCK and then holds: a pull-in ending at T_LOCK."""
    slipping = 2 * np.pi * offset_hz * np.minimum(T_LONG, t_lock)
    return 0.4 * np.cos(W_OUT * T_LONG + slipping)


@pytest.mark.parametrize("t_lock", [12e-9, 25e-9])
def test_lock_time_of_a_pull_in(t_lock):
    # 100 MHz of slip moves the phase 14.4 degrees a tone cycle, so the first quiet window of 20 cycles
    # starts at the first whole cycle after T_LOCK
    found = measure.lock_time(T_LONG, settling_phase(t_lock, 100e6), F_INJ)
    first_quiet = np.ceil(t_lock * F_INJ) / F_INJ
    assert found == pytest.approx(first_quiet + 20 / F_INJ, abs=1.01 / F_INJ)


def test_lock_time_of_a_locked_record_is_its_first_window():
    assert measure.lock_time(T_LONG, 0.4 * np.cos(W_OUT * T_LONG + 1), F_INJ) == pytest.approx(20 / F_INJ)


def test_lock_time_of_a_record_that_never_locks_is_none():
    assert measure.lock_time(T_LONG, settling_phase(1.0, 10e6), F_INJ) is None


def test_lock_time_counts_a_relock_from_its_last_slip():
    # locked, then a slip between 15 and 18 ns, then locked again
    slip = 2 * np.pi * 100e6 * np.clip(T_LONG - 15e-9, 0, 3e-9)
    found = measure.lock_time(T_LONG, 0.4 * np.cos(W_OUT * T_LONG + slip), F_INJ)
    assert found == pytest.approx(np.ceil(18e-9 * F_INJ) / F_INJ + 20 / F_INJ, abs=1.01 / F_INJ)


def test_lock_time_needs_a_window_of_cycles():
    short = nonuniform_time(t_end=5e-9)
    with pytest.raises(MeasureError, match="fewer than the 20"):
        measure.lock_time(short, np.cos(W_OUT * short), F_INJ)


def sweep(gain_hz_per_v, sign=1):
    """A VCO whose frequency follows a VCTRL ramp from 0.2 to 1.0 V over the record."""
    vctrl = 0.2 + 0.8 * T_LONG / T_LONG[-1]
    frequency = 10e9 + sign * gain_hz_per_v * (vctrl - 0.6)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(frequency[1:] * np.diff(T_LONG))])
    return vctrl, np.sin(phase)


@pytest.mark.parametrize("sign", [1, -1])
def test_tuning_curve_follows_the_ramp_in_either_sense(sign):
    vctrl, vdiff = sweep(1.2e9, sign)
    control, tuning = measure.tuning_curve(T_LONG, vdiff, vctrl, 1e-9, T_LONG[-1])
    assert np.all(np.diff(control) >= 0)
    assert tuning == pytest.approx(10e9 + sign * 1.2e9 * (control - 0.6), rel=2e-3)
    # 4 % above 10 GHz sits 0.333 V from 0.6 V on the side the gain's sign gives
    assert measure.control_for(10.4e9, control, tuning) == pytest.approx(0.6 + sign * 0.4 / 1.2, abs=5e-3)
    assert measure.control_for(9.6e9, control, tuning) == pytest.approx(0.6 - sign * 0.4 / 1.2, abs=5e-3)


def test_control_outside_the_curve_fails():
    vctrl, vdiff = sweep(0.5e9)
    control, tuning = measure.tuning_curve(T_LONG, vdiff, vctrl, 1e-9, T_LONG[-1])
    with pytest.raises(MeasureError, match="outside the tuning curve"):
        measure.control_for(10.4e9, control, tuning)
    with pytest.raises(MeasureError, match="flat"):
        measure.control_for(10e9, [0.2, 0.8], [10e9, 10e9])
    with pytest.raises(MeasureError, match="NaN"):
        measure.control_for(10e9, [0.2, np.nan], [9e9, 11e9])


def test_tuning_curve_without_crossings_fails():
    with pytest.raises(MeasureError, match="fewer than three"):
        measure.tuning_curve(T_LONG, np.full(T_LONG.size, 0.1), T_LONG, 0.0, T_LONG[-1])


def test_rows_at_one_printed_time_keep_the_last(tmp_path):
    # ngspice writes several rows at a breakpoint whose times agree to wrdata's 11 digits
    path = tmp_path / "breakpoint.txt"
    path.write_text(" time v(a)\n 0 1\n 1.7040000000e-07 2\n 1.7040000000e-07 3\n 1.7040000000e-07 4\n 2e-07 5\n")
    table = measure.read_table(path)
    assert list(table["time"]) == [0, 1.704e-07, 2e-07]
    assert list(table["v(a)"]) == [1, 4, 5]


# --- one turn of samples -------------------------------------------------------------------------

TURN = np.radians(np.arange(-180, 180, 30.0))


def turn_signal(theta):
    return 0.1 * np.sin(theta - 0.3) + 0.02 * np.cos(3 * theta) + 0.005


def test_a_turn_is_interpolated_exactly_between_its_samples():
    at = np.radians([-97.0, 1.0, 44.0, 171.0])
    assert measure.turn_interpolant(TURN, turn_signal(TURN), at) == pytest.approx(turn_signal(at), abs=1e-12)
    slope = 0.1 * np.cos(at - 0.3) - 0.06 * np.sin(3 * at)
    assert measure.turn_interpolant(TURN, turn_signal(TURN), at, derivative=True) == pytest.approx(slope, abs=1e-12)


def test_a_turn_that_starts_elsewhere_gives_the_same_curve():
    shifted = TURN + np.radians(10)
    at = np.radians([-50.0, 20.0])
    assert measure.turn_interpolant(shifted, turn_signal(shifted), at) == pytest.approx(turn_signal(at), abs=1e-12)


@pytest.mark.parametrize("theta, values", [
    (TURN[:-1], turn_signal(TURN[:-1])),
    (TURN, np.where(TURN > 0, np.nan, 0.0)),
    (TURN[:3], turn_signal(TURN[:3])),
])
def test_a_turn_that_is_not_whole_or_finite_is_refused(theta, values):
    with pytest.raises(measure.MeasureError):
        measure.turn_interpolant(theta, values, 0.0)
