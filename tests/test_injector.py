"""Known answers and bad inputs for the measurements in ilfq/injector.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfq import injector  # noqa: E402
from ilfq.measure import MeasureError  # noqa: E402

F_INJ = 2.75e9
CYCLES = 8
T_END = CYCLES / F_INJ


def nonuniform_time(t_end=T_END, step=1e-12, seed=3):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(1.2 * t_end / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < t_end - 0.1 * step], t_end)


T = nonuniform_time()


# --- phasors and phases --------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [30.0, -150.0])
def test_phasor_reads_amplitude_and_phase(phase):
    signal = 0.5 + 2e-4 * np.cos(2 * np.pi * 4 * F_INJ * T + np.radians(phase)) + 1e-3 * np.cos(2 * np.pi * F_INJ * T)
    value = injector.phasor(T, signal, 4 * F_INJ, F_INJ, T_END, CYCLES)
    assert abs(value) == pytest.approx(2e-4, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(phase, abs=0.2)


def test_phasor_refuses_a_frequency_between_harmonics():
    with pytest.raises(MeasureError, match="whole harmonic"):
        injector.phasor(T, np.cos(2 * np.pi * F_INJ * T), 3.5 * F_INJ, F_INJ, T_END, CYCLES)


def test_current_drawn_at_the_trough_is_in_phase():
    v_outp = 0.2 * np.exp(1j * 0.3)
    assert injector.in_phase_error_deg(-1e-4 * np.exp(1j * 0.3), v_outp) == pytest.approx(0, abs=1e-9)
    assert injector.in_phase_error_deg(1e-4 * np.exp(1j * 0.3), v_outp) == pytest.approx(180, abs=1e-9) or \
        injector.in_phase_error_deg(1e-4 * np.exp(1j * 0.3), v_outp) == pytest.approx(-180, abs=1e-9)
    leading = -1e-4 * np.exp(1j * (0.3 + np.radians(20)))
    assert injector.in_phase_error_deg(leading, v_outp) == pytest.approx(20, abs=1e-6)


def test_phase_needs_both_signals():
    with pytest.raises(MeasureError):
        injector.in_phase_error_deg(0, 0.2)


def test_pulse_angle_follows_the_pulse_delay():
    # Pulse centred at tone phase 0 against a tank whose trough is there too, then delayed by 10 degrees
    # of tone, which is 40 degrees of output phase earlier for the tank
    tank = 1.2 - 0.2 * np.cos(2 * np.pi * 4 * F_INJ * T)
    first = injector.pulse_angle_deg(T, np.exp(8 * (np.cos(2 * np.pi * F_INJ * T) - 1)), tank, F_INJ, T_END, CYCLES)
    late = injector.pulse_angle_deg(T, np.exp(8 * (np.cos(2 * np.pi * F_INJ * T - np.radians(10)) - 1)), tank,
                                    F_INJ, T_END, CYCLES)
    assert (late - first + 180) % 360 - 180 == pytest.approx(-40, abs=0.5)


# --- pulse VCE -----------------------------------------------------------------------------------

def test_pulse_vce_is_read_at_the_current_peak():
    phase = 2 * np.pi * F_INJ * T
    current = 2e-3 * np.exp(10 * (np.cos(phase) - 1))
    vce = 0.8 - 0.3 * np.cos(phase) + 0.1 * np.sin(phase)
    assert injector.pulse_vce(T, current, vce, F_INJ, T_END, CYCLES) == pytest.approx(0.5, abs=2e-3)


def test_pulse_vce_refuses_a_short_record():
    with pytest.raises(MeasureError):
        injector.pulse_vce(T, T * 0, T * 0, F_INJ, T_END, 2 * CYCLES)


# --- Adler range ---------------------------------------------------------------------------------

def test_adler_range_known_value():
    # 200 uA into one node, 0.4 V differential, 0.45 nH at 11 GHz: 100 uA x 31.1 ohm / 0.8 V = 0.389 %
    assert injector.adler_pct(200e-6, 0.4, 11e9) == pytest.approx(0.3888, rel=1e-3)
    assert injector.adler_pct(-200e-6j, 0.4, 11e9) == pytest.approx(0.3888, rel=1e-3)
    assert injector.adler_pct(200e-6, 0.8, 11e9) == pytest.approx(0.3888 / 2, rel=1e-3)


def test_adler_range_refuses_no_swing():
    with pytest.raises(MeasureError):
        injector.adler_pct(200e-6, 0.0, 11e9)


# --- settling ------------------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-9, 4001)
    value = 100e-6 * (1 - np.exp(-time / 2e-9))
    settled, final = injector.settle_time(time, value)
    assert final == pytest.approx(100e-6, rel=1e-3)
    assert settled == pytest.approx(2e-9 * np.log(20), abs=0.02e-9)


def test_settle_time_of_a_falling_overshoot():
    time = np.linspace(0, 20e-9, 4001)
    value = 0.9 * (1 + 0.5 * np.exp(-time / 1e-9))
    settled, _ = injector.settle_time(time, value)
    assert settled == pytest.approx(1e-9 * np.log(10), abs=0.02e-9)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 20e-9, 4001)
    with pytest.raises(MeasureError, match="final window"):
        injector.settle_time(time, np.where(time > 19e-9, 2.0, 1.0))


def test_settle_time_refuses_a_zero_final_value():
    time = np.linspace(0, 20e-9, 4001)
    with pytest.raises(MeasureError, match="zero"):
        injector.settle_time(time, 0 * time)


# --- free-running frequency ----------------------------------------------------------------------

def test_free_running_frequency():
    time = nonuniform_time(30e-9)
    waves = {"time": time, "vdiff": 0.3 * np.sin(2 * np.pi * 10.9e9 * time)}
    assert injector.free_running(waves, 5e-9) == pytest.approx(10.9e9, rel=1e-4)


def test_free_running_needs_an_oscillation():
    time = nonuniform_time(30e-9)
    with pytest.raises(MeasureError, match="does not oscillate"):
        injector.free_running({"time": time, "vdiff": 1e-3 + 0 * time}, 5e-9)
