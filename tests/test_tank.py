import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfq import tank  # noqa: E402
from ilfq.measure import MeasureError, Table  # noqa: E402

VDD = 1.2
GATE_DC = 0.98
T_START, T_RAMP = 5e-9, 10e-9
STEP = 2e-12


# --- tank -----------------------------------------------------------------------------------------

def write_impedance(path, frequency, impedance):
    rows = [f" {f:.10e}  {z.real:.10e}  {z.imag:.10e}" for f, z in zip(frequency, impedance)]
    path.write_text(" frequency         zre               zim              \n" + "\n".join(rows) + "\n")


def rlc(frequency, r=174.0, l=457e-12, c=445e-15):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / r + 1j * (omega * c - 1 / (omega * l))


def test_resonance_of_a_parallel_rlc_written_as_the_ac_run_writes_it(tmp_path):
    frequency = np.linspace(6e9, 20e9, 1401)
    write_impedance(tmp_path / "ac_off.txt", frequency, 1 / rlc(frequency))
    read, impedance = tank.read_impedance(tmp_path / "ac_off.txt")
    found = tank.resonance(read, 1 / impedance)
    f0 = 1 / (2 * np.pi * np.sqrt(457e-12 * 445e-15))
    assert found["f0_hz"] == pytest.approx(f0, rel=1e-3)
    assert 1 / found["g_s"] == pytest.approx(174.0, rel=0.01)
    assert found["c_f"] == pytest.approx(445e-15, rel=0.01)
    assert found["l_h"] == pytest.approx(457e-12, rel=0.01)
    assert found["q"] == pytest.approx(2 * np.pi * f0 * 445e-15 * 174.0, rel=0.01)


def test_impedance_at_the_tone_harmonics(tmp_path):
    f_inj = 2.75e9
    frequency = np.array([3, 4, 5]) * f_inj
    write_impedance(tmp_path / "z.txt", frequency, 1 / rlc(frequency))
    found = tank.harmonic_impedances(*tank.read_impedance(tmp_path / "z.txt"), f_inj)
    for harmonic in (3, 4, 5):
        assert found[harmonic] == pytest.approx(abs(1 / rlc(harmonic * f_inj)), rel=0.01)
    assert found[4] > 3 * found[3]
    with pytest.raises(MeasureError):
        tank.harmonic_impedances(*tank.read_impedance(tmp_path / "z.txt"), 2.5e9)


def test_a_susceptance_without_a_rising_zero_fails():
    frequency = np.linspace(6e9, 20e9, 141)
    capacitor = 1 / 174.0 + 1j * 2 * np.pi * frequency * 445e-15
    with pytest.raises(MeasureError):
        tank.resonance(frequency, capacitor)
    with pytest.raises(MeasureError):
        tank.resonance(frequency, np.conj(rlc(frequency)))


def test_a_tank_that_gains_instead_of_losing_fails():
    frequency = np.linspace(6e9, 20e9, 141)
    with pytest.raises(MeasureError):
        tank.resonance(frequency, rlc(frequency) - 2 / 174.0)


def test_an_impedance_file_with_a_nan_or_a_missing_column_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency zre zim\n 6e9 1.0 2.0\n 7e9 nan 2.0\n")
    with pytest.raises(MeasureError):
        tank.read_impedance(path)
    path.write_text(" frequency zre\n 6e9 1.0\n 7e9 1.5\n")
    with pytest.raises(MeasureError):
        tank.read_impedance(path)
    with pytest.raises(MeasureError):
        tank.read_impedance(tmp_path / "absent.txt")


# --- noise ----------------------------------------------------------------------------------------

def test_noise_factor_is_the_ratio_of_the_powers():
    assert tank.noise_ratio(3e-11, 1e-11) == pytest.approx(9.0)
    assert tank.noise_ratio(1e-11, 3e-11) == pytest.approx(1 / 9)
    for bad in (0.0, float("nan"), -1e-11):
        with pytest.raises(MeasureError):
            tank.noise_ratio(bad, 1e-11)
        with pytest.raises(MeasureError):
            tank.noise_ratio(1e-11, bad)


def thermal(ohm, kelvin=300.15):
    return np.sqrt(4 * 1.380649e-23 * kelvin * ohm)


def test_resistor_noise_check():
    found = {"rppd_noise": thermal(2400), "plain_noise": thermal(2000), "rppd_ohm": 2400, "plain_ohm": 2000}
    assert tank.resistor_noise(found) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        tank.resistor_noise(found | {"rppd_noise": 0.0})
    with pytest.raises(MeasureError):
        tank.resistor_noise(found | {"rppd_noise": thermal(2400) / 2})
    with pytest.raises(MeasureError):
        tank.resistor_noise(found | {"plain_noise": float("nan")})


def test_printed_values_must_all_be_there():
    text = "\n".join(f"{name} = 1.5" for name in tank.PRINTED)
    assert tank.printed(text)["vgate_dc"] == 1.5
    with pytest.raises(MeasureError):
        tank.printed(text.replace("noise_on = 1.5", ""))
    with pytest.raises(MeasureError):
        tank.printed(text.replace("f_zero = 1.5", "f_zero = nan"))


# --- ramps ----------------------------------------------------------------------------------------

def law(control):
    return 11e9 + 1.0e9 * np.tanh((control - 0.6) / 0.15)


def ramp():
    time = np.arange(0, T_START + 2 * T_RAMP + STEP / 2, STEP)
    control = np.interp(time, [0, T_START, T_START + T_RAMP, T_START + 2 * T_RAMP], [0, 0, VDD, 0])
    return time, control


def lagged(time, values, tau, gain=1.0, relax=False):
    """A first-order lag of a piecewise-linear input, exact between samples; with RELAX, the gate's
    kick-and-relax instead (GAIN times the input's steps, decaying with TAU)."""
    out = np.zeros_like(values)
    if not relax:
        out[0] = values[0]
    decay = np.exp(-np.diff(time) / tau)
    slopes = np.diff(values) / np.diff(time)
    for n, (d, s) in enumerate(zip(decay, slopes)):
        if relax:
            out[n + 1] = out[n] * d + gain * s * tau * (1 - d)
        else:
            out[n + 1] = values[n + 1] - s * tau + (out[n] - values[n] + s * tau) * d
    return out


def waves_for(frequency, control, time, gate=None, amplitude=0.45, capacitance=600e-15, leakage=5e-6):
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    slope = np.gradient(control, time)
    return Table({"time": time, "vdiff": amplitude * np.sin(phase + 0.3), "v(vctrl)": control,
                  "vgate": GATE_DC + (np.zeros_like(time) if gate is None else gate),
                  "icore": 4.4e-3 + 1e-3 * np.sin(2 * phase),
                  "ivctrl": capacitance * slope + leakage + 50e-6 * np.sin(2 * phase)})


def test_averaging_the_ramps_removes_a_first_order_lag():
    time, control = ramp()
    waves = waves_for(law(lagged(time, control, 0.15e-9)), control, time)
    curves = tank.ramp_curves(waves, VDD, GATE_DC, T_START, T_RAMP)
    expected = law(curves["control"])
    assert curves["gate_weight"] == 1.0
    assert np.max(abs(curves["frequency"] / expected - 1)) < 1e-3
    for name in ("frequency_up", "frequency_down"):
        assert np.max(abs(curves[name] / expected - 1)) > 5e-3
    assert np.all(curves["frequency_up"] < expected + 1e6)
    assert np.all(curves["frequency_down"] > expected - 1e6)
    assert curves["amplitude"] == pytest.approx(0.45, rel=5e-3)
    assert curves["core"] == pytest.approx(4.4e-3, rel=1e-3)


def test_the_gate_correction_takes_out_the_slow_gate_lag():
    time, control = ramp()
    gate = lagged(time, control, 17e-9, gain=0.1, relax=True)
    weight = 0.9
    waves = waves_for(law(control - weight * gate), control, time, gate)
    curves = tank.ramp_curves(waves, VDD, GATE_DC, T_START, T_RAMP)
    expected = law(curves["control"])
    assert curves["gate_weight"] == pytest.approx(weight, abs=0.02)
    assert np.max(abs(curves["frequency"] / expected - 1)) < 1e-3

    # a gate bias read 20 mV off shows as a control offset of the weight times that
    shifted = tank.ramp_curves(waves, VDD, GATE_DC - 0.02, T_START, T_RAMP)
    assert np.max(abs(shifted["frequency"] / expected - 1)) > 5e-3


def test_capacitance_on_vctrl_from_the_two_ramps():
    time, control = ramp()
    waves = waves_for(law(control), control, time, capacitance=600e-15, leakage=5e-6)
    curves = tank.ramp_curves(waves, VDD, GATE_DC, T_START, T_RAMP)
    capacitance, leakage = tank.control_capacitance(waves, curves["up"], curves["down"], 1.0, GATE_DC, 0.54, 0.66)
    assert capacitance == pytest.approx(600e-15, rel=0.01)
    assert leakage == pytest.approx(5e-6, rel=0.05)

    waves = waves_for(law(control), control, time, capacitance=600e-15, leakage=-20e-6)
    capacitance, leakage = tank.control_capacitance(waves, curves["up"], curves["down"], 1.0, GATE_DC, 0.54, 0.66)
    assert capacitance == pytest.approx(600e-15, rel=0.01)
    assert leakage == pytest.approx(-20e-6, rel=0.05)
    with pytest.raises(MeasureError):
        tank.control_capacitance(waves, curves["down"], curves["up"], 1.0, GATE_DC, 0.54, 0.66)


def test_a_curve_that_is_not_monotonic_fails():
    time, control = ramp()
    bumped = law(control) - 0.4e9 * np.exp(-((control - 0.8) / 0.03) ** 2)
    with pytest.raises(MeasureError, match="monotonic"):
        tank.ramp_curves(waves_for(bumped, control, time), VDD, GATE_DC, T_START, T_RAMP)


def test_a_ramp_that_stops_short_fails():
    time, control = ramp()
    short = np.minimum(control, 0.8)
    with pytest.raises(MeasureError):
        tank.ramp_curves(waves_for(law(short), short, time), VDD, GATE_DC, T_START, T_RAMP)


def test_missing_vectors_and_nan_in_the_waves_fail():
    time, control = ramp()
    waves = waves_for(law(control), control, time)
    del waves["vgate"]
    with pytest.raises(MeasureError):
        tank.ramp_curves(waves, VDD, GATE_DC, T_START, T_RAMP)
    waves = waves_for(law(control), control, time)
    waves["icore"][len(time) // 2] = np.nan
    with pytest.raises(MeasureError):
        tank.ramp_curves(waves, VDD, GATE_DC, T_START, T_RAMP)
    with pytest.raises(MeasureError):
        tank.on_grid([0.1, 0.2, np.nan, 0.4], [1, 2, 3, 4], [0.2], 0.2)


# --- Kvco -----------------------------------------------------------------------------------------

def test_kvco_of_a_known_curve():
    control = np.linspace(0.12, 1.08, 81)
    curve = 11e9 + 5e9 * (control - 0.6) + 8e9 * (control - 0.6) ** 2
    assert tank.local_slope(control, curve, 0.6, 0.06) == pytest.approx(5e9, rel=1e-6)
    assert tank.local_slope(control, 22e9 - curve, 0.6, 0.06) == pytest.approx(-5e9, rel=1e-6)
    assert tank.local_slope(control, curve, 0.3, 0.06) == pytest.approx(5e9 - 2 * 8e9 * 0.3, rel=1e-6)
    with pytest.raises(MeasureError):
        tank.local_slope(control, curve, 0.6, 0.005)
