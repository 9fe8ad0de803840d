"""Known answers and bad inputs for the PD and injector sweep's arithmetic."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilfq import pd_sweep  # noqa: E402
from ilfq.measure import MeasureError, Table  # noqa: E402

F_INJ = 2.75e9
THETA = -180 + 30.0 * np.arange(12)
CYCLES = 2
T_END = 6e-9 + CYCLES / F_INJ


def nonuniform_time(t_end=T_END, step=1e-12, seed=5):
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.7, int(1.2 * t_end / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < t_end - 0.1 * step], t_end)


def wrap(degrees):
    return (degrees + 180) % 360 - 180


# --- turn and interpolation ----------------------------------------------------------------------

def test_turn_step_of_a_whole_turn():
    assert pd_sweep.turn_step(THETA) == pytest.approx(30)
    assert pd_sweep.turn_step(-180 + 15.0 * np.arange(24)) == pytest.approx(15)


@pytest.mark.parametrize("theta", [THETA[:-1], np.append(THETA[:-1], 160.0), np.arange(0, 180, 15.0),
                                   np.append(THETA[:-1], np.nan)])
def test_a_sweep_that_is_not_a_whole_turn_at_equal_steps_fails(theta):
    with pytest.raises(MeasureError):
        pd_sweep.turn_step(theta)


def test_interpolation_between_phases_and_across_the_wrap():
    values = 2.0 + 0.01 * THETA
    assert pd_sweep.at_theta(THETA, values, -17.5) == pytest.approx(2.0 - 0.175, abs=1e-12)
    # from +150 to -180 (one turn on) the value steps from 3.5 to 0.2
    values = np.where(THETA == 150, 3.5, np.where(THETA == -180, 0.2, 1.0))
    assert pd_sweep.at_theta(THETA, values, 170.0) == pytest.approx(3.5 + (0.2 - 3.5) * 20 / 30)
    assert pd_sweep.at_theta(THETA, values, -190.0) == pytest.approx(3.5 + (0.2 - 3.5) * 20 / 30)


def test_interpolation_refuses_a_nan():
    with pytest.raises(MeasureError):
        pd_sweep.at_theta(THETA, np.where(THETA == 0, np.nan, 1.0), 10.0)


# --- PD null, K_PD and V_pk ----------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.12, -0.12])
@pytest.mark.parametrize("offset", [0.03, -0.05])
def test_null_and_slope_of_a_sine_with_offset(amplitude, offset):
    centre = 25.0
    vd = offset + amplitude * np.cos(np.radians(THETA - centre)) + 0.004 * np.cos(np.radians(3 * THETA))
    found = pd_sweep.pd_figures(THETA, vd)

    # on a fine grid of the same curve: where it falls through zero and its slope there
    fine = np.linspace(-180, 180, 360001)
    curve = offset + amplitude * np.cos(np.radians(fine - centre)) + 0.004 * np.cos(np.radians(3 * fine))
    falling = np.flatnonzero((curve[:-1] > 0) & (curve[1:] <= 0))
    assert len(falling) == 1
    null = fine[falling[0]]
    slope = np.gradient(curve, np.radians(fine))[falling[0]]
    assert slope < 0
    assert wrap(found["pd_null_deg"] - null) == pytest.approx(0, abs=0.02)
    assert found["kpd_v_per_rad"] == pytest.approx(-slope, rel=1e-3)
    assert found["vpk_v"] == pytest.approx(np.ptp(curve) / 2, rel=1e-3)


def test_a_swapped_sign_moves_the_null_half_a_turn():
    vd = 0.1 * np.sin(np.radians(40 - THETA))
    assert pd_sweep.pd_figures(THETA, vd)["pd_null_deg"] == pytest.approx(40, abs=0.01)
    assert wrap(pd_sweep.pd_figures(THETA, -vd)["pd_null_deg"]) == pytest.approx(-140, abs=0.01)


def test_a_characteristic_with_no_falling_zero_fails():
    with pytest.raises(MeasureError, match="falling zeros"):
        pd_sweep.pd_figures(THETA, 0.15 + 0.1 * np.cos(np.radians(THETA)))


def test_a_characteristic_with_a_nan_fails():
    with pytest.raises(MeasureError):
        pd_sweep.pd_figures(THETA, np.where(THETA == 60, np.nan, np.cos(np.radians(THETA))))


# --- injected current and its in-phase point -----------------------------------------------------

def synthetic_injection(in_phase=-20.0, amplitude=0.23, admittance=3.6e-3 * np.exp(1j * np.radians(38))):
    """Port phasors of a tone-locked injection whose trough-relative phase falls with theta, on top of
    the current that the tank drives through a fixed admittance, and the tone-off run at theta 0."""
    v4 = amplitude * np.exp(1j * np.radians(THETA))
    drawn = -(150e-6 + 10e-6 * np.cos(np.radians(THETA))) * np.exp(1j * np.radians(in_phase))
    return drawn + admittance * v4, v4, admittance * amplitude, amplitude + 0j


@pytest.mark.parametrize("in_phase", [-20.0, 95.0, -170.0])
def test_in_phase_point_with_the_tank_driven_part_taken_out(in_phase):
    port, v4, off_port, off_v4 = synthetic_injection(in_phase)
    current = pd_sweep.injected(port, v4, off_port, off_v4)
    assert pd_sweep.in_phase_deg(THETA, current, v4) == pytest.approx(in_phase, abs=0.01)


def test_the_tank_driven_part_left_in_moves_the_in_phase_point():
    # a tank-driven part smaller than the injection, so that the sum still has its one zero
    port, v4, off_port, off_v4 = synthetic_injection(-20.0, admittance=0.4e-3 * np.exp(1j * np.radians(38)))
    assert abs(wrap(pd_sweep.in_phase_deg(THETA, port, v4) + 20)) > 10
    current = pd_sweep.injected(port, v4, off_port, off_v4)
    assert pd_sweep.in_phase_deg(THETA, current, v4) == pytest.approx(-20, abs=0.01)


def test_injection_needs_the_tank():
    port, v4, off_port, _ = synthetic_injection()
    with pytest.raises(MeasureError):
        pd_sweep.injected(port, v4, off_port, 0j)


# --- harmonics and one run's figures -------------------------------------------------------------

@pytest.mark.parametrize("third, fifth", [(200e-6, 50e-6), (50e-6, 200e-6)])
def test_harmonic_magnitudes(third, fifth):
    time = nonuniform_time()
    w = 2 * np.pi * F_INJ
    current = (3e-4 + 1e-3 * np.cos(w * time) + third * np.cos(3 * w * time + 0.4)
               + 150e-6 * np.cos(4 * w * time - 1.0) + fifth * np.cos(5 * w * time + 2.0))
    found = pd_sweep.harmonics(time, current, F_INJ, T_END, CYCLES, (3, 4, 5))
    assert abs(found[3]) == pytest.approx(third, rel=2e-3)
    assert abs(found[4]) == pytest.approx(150e-6, rel=2e-3)
    assert abs(found[5]) == pytest.approx(fifth, rel=2e-3)


def synthetic_waves(time=None):
    time = nonuniform_time() if time is None else time
    w = 2 * np.pi * F_INJ
    common = 100e-6 * np.cos(3 * w * time) + 1e-3 * np.cos(4 * w * time)
    differential = 20e-6 * np.cos(3 * w * time + 0.3) + 45e-6 * np.cos(5 * w * time - 0.7)
    pulse = np.exp(12 * (np.cos(w * time - 0.5) - 1))
    waves = {
        "time": time,
        "v(vdp)": 0.80 - 0.005 - 0.004 * np.cos(w * time) + 0.09 * np.cos(w * time + 1.0),
        "v(vdn)": 0.80 + 0.005 + 0.004 * np.cos(w * time) + 0.09 * np.cos(w * time + 1.0),
        "v(outp)": 1.2 + 0.23 * np.cos(4 * w * time + np.radians(30)),
        "iport": 1e-4 * np.cos(4 * w * time),
        "ipp": common + differential,
        "ipn": common - differential,
        "ic": 2e-3 * pulse,
        "icr": 1.4e-3 * pulse,
        "v(xinj.col)": 1.0 - 0.3 * np.cos(w * time - 0.5),
        "v(xinj.e2)": 0.38 + 0.01 * np.cos(w * time),
        "v(xpd.sx)": 0.7 - 0.2 * pulse,
        "v(xpd.sr)": 0.12 + 0 * time,
    }
    return Table(waves)


def test_one_run_figures():
    found = pd_sweep.point_figures(synthetic_waves(), F_INJ, T_END)
    assert found["vd"] == pytest.approx(0.010, abs=1e-6)
    assert abs(found["ripple"]) == pytest.approx(0.008, rel=2e-3)
    assert abs(found["ripple_cm"]) == pytest.approx(0.09, rel=2e-3)
    assert np.degrees(np.angle(found["v4"])) == pytest.approx(30, abs=0.1)
    assert abs(found["kick"][3]) == pytest.approx(20e-6, rel=2e-3)
    assert abs(found["kick"][5]) == pytest.approx(45e-6, rel=2e-3)
    assert found["ic_peak"] == pytest.approx(2e-3, rel=1e-3)
    assert found["icr_peak"] == pytest.approx(1.4e-3, rel=1e-3)
    assert found["col_at_peak"] == pytest.approx(0.7, abs=1e-3)
    assert found["sx_at_peak"] == pytest.approx(0.5, abs=1e-3)
    assert found["e2_mean"] == pytest.approx(0.38, abs=1e-6)
    # the mean of exp(k (cos - 1)) is exp(-k) I0(k)
    assert found["ic_mean"] == pytest.approx(2e-3 * math.exp(-12) * np.i0(12), rel=1e-3)


def test_one_run_with_a_missing_vector_fails():
    waves = synthetic_waves()
    del waves["icr"]
    with pytest.raises(MeasureError, match="icr"):
        pd_sweep.point_figures(waves, F_INJ, T_END)


def test_one_run_that_stops_early_fails():
    waves = synthetic_waves(nonuniform_time(T_END - 0.2e-9))
    with pytest.raises(MeasureError):
        pd_sweep.point_figures(waves, F_INJ, T_END)


# --- the sweep's figures from synthetic runs -----------------------------------------------------

def synthetic_points(in_phase=-10.0, null=-35.0):
    port, v4, off_port, off_v4 = synthetic_injection(in_phase)
    points = []
    for index, phase in enumerate(THETA):
        points.append({
            "vd": 0.13 * np.sin(np.radians(null - phase)), "v4": v4[index],
            "port": {3: 230e-6 + 1e-6 * phase, 4: port[index], 5: 50e-6 + 0j},
            "kick": {3: 28e-6 + 0.1e-6 * phase, 5: 48e-6 + 0j},
            "ripple": 0.027 + 0.0001 * phase, "ripple_cm": 0.097 + 0j,
            "ic_mean": 350e-6 + 0.1e-6 * phase, "ic_peak": 1.9e-3 + 1e-6 * phase,
            "col_at_peak": 1.0, "e2_mean": 0.38,
            "icr_mean": 219e-6 + 0.01e-6 * phase, "icr_peak": 1.36e-3 - 1e-6 * phase, "icr4": 129e-6 + 0j,
            "sx_at_peak": 0.55 + 0.001 * phase, "sr_mean": 0.12,
        })
    return points, {"port": {4: off_port}, "v4": off_v4}


def test_sweep_figures_at_the_in_phase_point_and_the_null():
    points, off = synthetic_points(in_phase=-10.0, null=-35.0)
    found, held = pd_sweep.sweep_figures(THETA, points, off, F_INJ)
    assert found["in_phase_deg"] == pytest.approx(-10, abs=0.01)
    assert found["pd_null_deg"] == pytest.approx(-35, abs=0.01)
    assert found["kpd_v_per_rad"] == pytest.approx(0.13, rel=1e-3)
    assert found["i3_a"] == pytest.approx(230e-6 - 10e-6, rel=1e-6)
    assert found["i4_a"] == pytest.approx(150e-6 + 10e-6 * np.cos(np.radians(10)), rel=2e-3)
    assert found["injector_peak_a"] == pytest.approx(1.9e-3 - 10e-6, rel=1e-6)
    assert found["replica_peak_a"] == pytest.approx(1.36e-3 + 35e-6, rel=1e-6)
    assert found["kick3_a"] == pytest.approx(28e-6 - 3.5e-6, rel=1e-6)
    assert found["ripple_v"] == pytest.approx(0.027 - 0.0035, rel=1e-6)
    assert found["replica_current_a"] == pytest.approx(219e-6 - 0.01e-6 * 15, rel=1e-6)
    assert found["injector_i4_a"] == found["i4_a"]
    assert held["ipkinj"] == found["injector_peak_a"]
    assert held["vsx"] == pytest.approx(0.55 - 0.035, abs=1e-9)
    assert held["replica_mean"] == pytest.approx(219e-6 - 0.35e-6, rel=1e-6)


# --- class-C noise -------------------------------------------------------------------------------

def write_noise_table(path, frequency, density):
    path.write_text(" frequency         onoise_spectrum  \n" f" {frequency:.10e}  {density:.10e} \n")


def test_noise_is_read_as_a_power_density(tmp_path):
    # ngspice writes A/sqrt(Hz) for a current read as 1 V/A
    write_noise_table(tmp_path / "noise.txt", 11e9, 3e-11)
    assert pd_sweep.collector_psd(tmp_path / "noise.txt", 11e9) == pytest.approx(9e-22, rel=1e-9, abs=0)


def test_noise_table_at_another_frequency_fails(tmp_path):
    write_noise_table(tmp_path / "noise.txt", 10e9, 3e-11)
    with pytest.raises(MeasureError):
        pd_sweep.collector_psd(tmp_path / "noise.txt", 11e9)


def test_noise_table_with_a_nan_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" frequency  onoise_spectrum\n 1.1e10  nan\n")
    with pytest.raises(MeasureError):
        pd_sweep.collector_psd(tmp_path / "noise.txt", 11e9)


def test_cycle_average_weights_by_the_duty():
    assert pd_sweep.cycle_averaged(9e-22, 350e-6, 1.75e-3) == pytest.approx(1.8e-22, rel=1e-12, abs=0)
    assert pd_sweep.cycle_averaged(9e-22, 1.75e-3, 1.75e-3) == pytest.approx(9e-22, rel=1e-12, abs=0)


@pytest.mark.parametrize("arguments", [(9e-22, 2e-3, 1e-3), (0.0, 3e-4, 1e-3), (9e-22, float("nan"), 1e-3),
                                       (9e-22, 3e-4, 0.0)])
def test_cycle_average_refuses_bad_inputs(arguments):
    with pytest.raises(MeasureError):
        pd_sweep.cycle_averaged(*arguments)


class NoiseRunner:
    """Stands in for decks.Runner: writes the noise bench's tables and log into a folder."""

    def __init__(self, folder, held_injector=1.9e-3, rppd_ratio=1.0, injector=3e-11, replica=2.9e-11):
        self.folder, self.held_injector = folder, held_injector
        self.rppd_ratio, self.densities = rppd_ratio, {"injector": injector, "replica": replica}

    def run_block(self, label, bench, overrides):
        assert bench == pd_sweep.NOISE_BENCH
        f_out = 4 * overrides["finj"]
        for device, density in self.densities.items():
            write_noise_table(self.folder / f"{device}_noise.txt", f_out, density)
        resistance = 840.0
        thermal = math.sqrt(4 * pd_sweep.BOLTZMANN * 300.15 * resistance * self.rppd_ratio)
        write_noise_table(self.folder / "rppd_noise.txt", f_out, thermal)
        log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
               f"held_injector = {self.held_injector:.10e}\nheld_replica = {1.36e-3:.10e}\nrtest = {resistance}\n")
        return self.folder, log


HELD = {"ipkinj": 1.9e-3, "vcol": 1.0, "ve2": 0.38, "ipkrep": 1.36e-3, "vsx": 0.55, "vsr": 0.12}


def test_noise_figures_in_amperes_squared_per_hertz(tmp_path):
    found = pd_sweep.noise_figures(NoiseRunner(tmp_path), F_INJ, HELD)
    assert found["injector"] == pytest.approx(9e-22, rel=1e-6, abs=0)
    assert found["replica"] == pytest.approx(2.9e-11 ** 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("runner", [dict(held_injector=1.7e-3), dict(rppd_ratio=0.0), dict(rppd_ratio=0.5),
                                    dict(injector=1e-13)])
def test_noise_figures_refuse_a_run_that_did_not_check_out(tmp_path, runner):
    with pytest.raises(MeasureError):
        pd_sweep.noise_figures(NoiseRunner(tmp_path, **runner), F_INJ, HELD)


def test_noise_figures_need_the_analysis_temperature(tmp_path):
    runner = NoiseRunner(tmp_path)
    folder, log = runner.run_block("noise", pd_sweep.NOISE_BENCH, {"finj": F_INJ})
    runner.run_block = lambda *arguments: (folder, log.replace("TEMP", "T"))
    with pytest.raises(MeasureError, match="temperature"):
        pd_sweep.noise_figures(runner, F_INJ, HELD)


def test_the_noise_row_matches_a_frequency_written_with_six_digits(tmp_path):
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1.1115800000e+10 3e-11\n")
    assert pd_sweep.collector_psd(tmp_path / "noise.txt", 4 * 2778960139.71) == pytest.approx(9e-22)
    with pytest.raises(MeasureError, match="no single row"):
        pd_sweep.collector_psd(tmp_path / "noise.txt", 1.1e10)
