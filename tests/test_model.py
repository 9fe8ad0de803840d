import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfq import model  # noqa: E402
from ilfq.model import ModelError  # noqa: E402

F_OUT = 11e9
F_INJ = F_OUT / 4
PATH_FREQUENCY = np.geomspace(1e6, 3e10, 400)


def network_path(pd_pole=2e9, gm=5e-3, r_out=2e3, mirror_pole=3.5e9, c_vctrl=0.8e-12, r_zero=70.0, c_loop=30e-12):
    """VCTRL per volt of ideal PD output through the PD node, the OTA and its load, as the physical loop."""
    s = 2j * math.pi * PATH_FREQUENCY
    node = 1 / (1 + s / (2 * math.pi * pd_pole))
    current = gm * (0.5 + 0.5 / (1 + s / (2 * math.pi * mirror_pole)))
    load = 1 / (1 / r_out + s * c_vctrl + 1 / (r_zero + 1 / (s * c_loop)))
    return node * current * load


def make_loop(**changes):
    """A loop whose parts are known: 10 %/V of tuning, a sine PD of 100 mV peak with its null at the
    injection's in-phase point, a 5 mS OTA with A = 10, and the path of those parts."""
    theta = np.radians(np.arange(-180, 180, 30.0))
    in_phase = np.radians(-20.0)
    ota_input = np.linspace(-0.2, 0.2, 161)
    parameters = dict(
        f_out=F_OUT, temperature=300.0,
        f0=F_OUT, r_p=400.0, q=12.0, amplitude=0.45, noise_factor=3.0, z3=60.0, z5=45.0,
        control=np.linspace(0.0, 1.2, 25), frequency=F_OUT * (1 + 0.1 * (np.linspace(0.0, 1.2, 25) - 0.6)),
        c_varactor=0.7e-12,
        i3=0.6e-3, i4=0.4e-3, i5=0.3e-3, injector_noise=1e-22, replica_noise=1e-22, replica_i4=0.2e-3,
        pd_theta=theta, pd_output=-0.1 * np.sin(theta - in_phase), in_phase=in_phase, k_pd=0.1,
        kick3=2e-6, kick5=1e-6, ripple=5e-3, ripple_transfer=0.2,
        path_frequency=PATH_FREQUENCY, path=network_path(), pd_pole=2e9,
        ota_input=ota_input, ota_current=0.8e-3 * np.tanh(5e-3 * ota_input / 0.8e-3),
        v_mid=0.6, r_out=2e3, mirror_pole=3.5e9, c_ota=0.1e-12, r_zero=70.0, c_loop=30e-12,
        control_low=0.05, control_high=1.15,
        offset_sigma=0.5e-3, ftl_noise=10e-9,
    )
    parameters.update(changes)
    # an injection of fixed size and phase, drawn at the trough when the tank sits at in_phase
    if "injected" not in changes:
        parameters["injected"] = np.full(theta.shape, -parameters["i4"] * np.exp(1j * parameters["in_phase"]))
    if "tank_voltage" not in changes:
        parameters["tank_voltage"] = 0.225 * np.exp(1j * parameters["pd_theta"])
    return model.Loop(**parameters)


# --- injection -------------------------------------------------------------------------------------

def test_adler_range_for_a_known_current_and_q():
    # I_osc = 0.4 V / 400 ohm = 1 mA; half of 0.5 mA drives the differential mode
    assert model.lock_range(11e9, 12, 0.5e-3, 0.4, 400) == pytest.approx(11e9 / 24 * 0.25, rel=1e-12)


def test_adler_range_halves_with_twice_the_q_and_doubles_with_twice_the_current():
    base = model.lock_range(11e9, 12, 0.5e-3, 0.4, 400)
    assert model.lock_range(11e9, 24, 0.5e-3, 0.4, 400) == pytest.approx(base / 2)
    assert model.lock_range(11e9, 12, 1.0e-3, 0.4, 400) == pytest.approx(2 * base)


def test_kvco_of_a_straight_curve():
    assert model.kvco(make_loop(), 0.6) == pytest.approx(0.1 * F_OUT, rel=1e-9)


# --- small signal ------------------------------------------------------------------------------------

def flat_path(level):
    return np.full(PATH_FREQUENCY.shape, complex(level))


def test_margin_of_an_integrator_with_the_sampling_delay():
    # with the injection absent and a flat path, L = w_c exp(-s T/2) / s: margin 90 - w_c T/2
    loop = make_loop(path=flat_path(1.0))
    w_c = 2 * math.pi * model.kvco(loop, 0.6) * loop.k_pd
    margin, crossover = model.phase_margin(loop, 0.0, 0.6, injection=False)
    assert crossover == pytest.approx(w_c / (2 * math.pi), rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(w_c / (2 * F_INJ)), abs=0.05)


def test_margin_with_the_injection_pole():
    # an injector current for f_L = 50 MHz: I4 = 2 f_L (2 Q) I_osc / f0
    f_l = 50e6
    loop = make_loop(path=flat_path(1.0), i4=2 * f_l * 24 * (0.45 / 400) / F_OUT)
    assert model.f_lock(loop) == pytest.approx(f_l, rel=1e-6)
    p0 = 2 * math.pi * model.kvco(loop, 0.6) * loop.k_pd
    w_l = 2 * math.pi * f_l
    w_c = math.sqrt(p0 ** 2 - w_l ** 2)
    margin, crossover = model.phase_margin(loop, 0.0, 0.6)
    assert crossover == pytest.approx(w_c / (2 * math.pi), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan2(w_c, w_l) + w_c / (2 * F_INJ)), abs=0.05)


def test_a_reversed_loop_has_no_margin():
    with pytest.raises(ModelError, match="positive feedback"):
        model.phase_margin(make_loop(path=flat_path(-1.0)), 0.0, 0.6, injection=False)
    with pytest.raises(ModelError, match="right half-plane"):
        model.phase_margin(make_loop(path=flat_path(-1.0)), math.pi, 0.6)


def test_the_characteristic_and_its_slope_between_samples():
    loop = make_loop()
    theta = np.radians([-95.0, 0.0, 13.0, 170.0])
    assert model.pd_characteristic(loop, theta) == pytest.approx(-0.1 * np.sin(theta), abs=1e-12)
    assert [model.pd_slope(loop, t) for t in theta] == pytest.approx(-0.1 * np.cos(theta), abs=1e-12)


def test_a_loop_that_never_reaches_unity_gain_fails():
    with pytest.raises(ModelError, match="unity"):
        model.phase_margin(make_loop(path=flat_path(1e-12)), 0.0, 0.6, injection=False)


# --- lock point --------------------------------------------------------------------------------------

def test_static_phase_follows_the_offset_over_k_pd():
    # a high-gain OTA holds the PD output at minus the offset, so sin(theta) = v_os / k_pd
    loop = make_loop(r_out=2e6)
    theta, residual = model.static_phase(loop, v_os=20e-3)
    assert math.sin(theta) == pytest.approx(0.2, abs=0.005)
    assert residual == pytest.approx(model.f_lock(loop) * math.sin(theta), rel=1e-6)


def test_static_phase_takes_the_stable_null_not_the_other():
    theta, _ = model.static_phase(make_loop(r_out=2e6))
    assert abs(theta) < math.radians(2)


def test_a_crossed_pd_holds_the_anti_phase_point_where_its_proportional_path_outweighs_the_injection():
    # the top level's polarity reversed: the falling null of -v_pd is half a turn away, and it holds
    # only while K_P (38.5 MHz a radian here) exceeds f_L
    weak = make_loop(r_out=2e6, path=-network_path(), i4=0.05e-3)
    assert model.f_lock(weak) < 20e6
    theta, _ = model.static_phase(weak)
    assert abs(abs(theta) - math.pi) < math.radians(5)
    with pytest.raises(ModelError, match="no stable lock point"):
        model.static_phase(make_loop(r_out=2e6, path=-network_path(), i4=0.4e-3))


# --- pull-in -----------------------------------------------------------------------------------------

def test_pull_in_from_inside_the_lock_range_is_immediate():
    # a strong injection (f_L near 2.6 %) holds a 1 % offset at once: the first 20-cycle window locks
    loop = make_loop(i4=15e-3)
    assert model.f_lock(loop) > 0.02 * F_OUT
    starts = model.pull_in(loop, offset=0.01, horizon=30e-9)
    for _, _, seconds in starts:
        assert seconds is not None and seconds <= 25 * 4 / (F_OUT * 0.99)


def test_pull_in_beyond_the_bound_never_locks():
    # an OTA of a thousandth the gm cannot move VCTRL, and 4 % is far outside f_L
    loop = make_loop(ota_current=0.8e-6 * np.tanh(5e-3 * np.linspace(-0.2, 0.2, 161) / 0.8e-3), r_out=2e6)
    starts = model.pull_in(loop, horizon=60e-9)
    assert all(seconds is None for _, _, seconds in starts)


def test_the_loop_pulls_in_where_the_tracking_loop_is_strong_and_the_offset_small():
    loop = make_loop(offset_sigma=0.1e-3, r_out=2e4)
    starts = model.pull_in(loop, horizon=150e-9)
    assert all(seconds is not None for _, _, seconds in starts)


def test_the_rest_is_v_bal_plus_a_times_the_offset():
    loop = make_loop()
    v_bal = model.rest(loop)
    a = 5e-3 * loop.r_out
    assert model.rest(loop, 2e-3) - v_bal == pytest.approx(a * 2e-3, rel=0.02)
    assert model.rest(loop, -2e-3) - v_bal == pytest.approx(-a * 2e-3, rel=0.02)


# --- spur ------------------------------------------------------------------------------------------

def test_spur_sum_takes_the_larger_sideband_in_either_order():
    terms = {"a": (1e-2, 2e-3), "b": (1e-3, 3e-2)}
    assert model.spur_sum(terms) == pytest.approx(0.032)
    assert model.spur_sum({"b": (3e-2, 1e-3), "a": (2e-3, 1e-2)}) == pytest.approx(0.032)


def test_spur_terms_of_known_parts():
    loop = make_loop()
    terms = model.spur_terms(loop, 0.6, residual=2.75e6)
    assert terms["harmonic"] == pytest.approx((0.3e-3 * 60 / 0.45, 0.15e-3 * 45 / 0.45))
    assert terms["kick"] == pytest.approx((2e-6 * 60 / 0.45, 1e-6 * 45 / 0.45))
    assert terms["ripple"][0] == pytest.approx(1.1e9 * 5e-3 * 0.2 / (2 * F_INJ), rel=1e-6)
    assert terms["offset"] == pytest.approx((1e-3, 1e-3))


# --- phase noise ------------------------------------------------------------------------------------

def test_leeson_of_a_known_tank():
    loop = make_loop()
    power = 0.45 ** 2 / 800
    expected = 2 * 3 * model.BOLTZMANN * 300 / power * (F_OUT / (24 * 1e6)) ** 2
    assert model.leeson(loop) == pytest.approx(expected, rel=1e-12)


def test_the_tone_times_four_passes_inside_the_loop_and_the_oscillator_is_suppressed():
    loop = make_loop()
    theta, _ = model.static_phase(loop)
    terms = model.noise_terms(loop, theta, model.lock_control(loop, theta))
    assert model.dbc(terms["tone"]) == pytest.approx(-140 + 20 * math.log10(4), abs=0.2)
    assert terms["vco"] < model.leeson(loop) / 100


def test_ftl_noise_maps_through_k_pd():
    loop = make_loop()
    theta, _ = model.static_phase(loop)
    vctrl = model.lock_control(loop, theta)
    quiet = model.noise_terms(loop, theta, vctrl)["ftl"]
    loud = model.noise_terms(replace(loop, ftl_noise=20e-9), theta, vctrl)["ftl"]
    assert loud / quiet == pytest.approx(4, rel=1e-9)
    # the injection takes its share: the PD's noise passes as P / (P + w_L) at 1 MHz
    p0 = 2 * math.pi * model.kvco(loop, vctrl) * 0.1 * abs(np.interp(1e6, PATH_FREQUENCY, network_path()))
    share = p0 / (p0 + model.injection_pole(loop, theta))
    assert model.dbc(quiet) == pytest.approx(model.dbc((10e-9 / 0.1 * share) ** 2 / 2), abs=0.2)


# --- parameters -------------------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    dict(q=float("nan")),
    dict(i4=0.0),
    dict(k_pd=-0.1),
    dict(control=np.linspace(1.2, 0.0, 25)),
    dict(pd_theta=np.radians(np.arange(-180, 150, 30.0)), pd_output=np.zeros(11)),
    dict(path=np.full(PATH_FREQUENCY.shape, np.nan + 0j)),
])
def test_garbled_parameters_are_refused(changes):
    with pytest.raises(ModelError):
        make_loop(**changes)


def test_the_figures_of_a_known_loop():
    loop = make_loop(offset_sigma=0.1e-3, r_out=2e4)
    found, notes = model.figures(loop, horizon=150e-9)
    assert notes == []
    assert found["pullin_locked_starts"] == 4
    assert found["pullin_ns"] < 150
    assert found["lock_range_pct"] == pytest.approx(100 * model.f_lock(make_loop()) / F_OUT)
    theta, _ = model.static_phase(loop)
    margin, _ = model.phase_margin(loop, theta, model.lock_control(loop, theta))
    assert found["phase_margin_deg"] == pytest.approx(margin)
    assert found["spur_dbc"] > max(found[f"spur_{name}_dbc"] for name in ("harmonic", "kick", "ripple", "offset"))


def test_vctrl_stops_at_the_otas_output_range():
    # an offset of 40 mV at A = 100 would ask for 4 V; the loop rests on the rail and cannot lock from
    # below, and VCTRL never leaves the range
    loop = make_loop(offset_sigma=10e-3, r_out=2e4)
    assert model.rest(loop, 40e-3) == pytest.approx(loop.control_high, abs=1e-6)
    _, vctrl = model.simulate(loop, np.array([10.5e9]), np.array([-40e-3]), horizon=40e-9)
    assert loop.control_low <= vctrl[0] <= loop.control_high


def test_a_loop_with_no_lock_point_still_gives_its_pull_in_and_says_why_the_rest_is_missing():
    # crossed, with the injection stronger than the proportional path: no stable point at all
    found, notes = model.figures(make_loop(path=-network_path(), r_out=2e4), horizon=40e-9)
    assert "pullin_ns" in found and "phase_margin_deg" not in found and "pn_1mhz_dbc" not in found
    assert any("no lock point" in note for note in notes)


def test_a_fixed_injection_pulls_as_adler_says():
    loop = make_loop()
    theta = np.radians([-90.0, -30.0, 0.0, 45.0])
    assert model.pull(loop, theta) == pytest.approx(-model.adler(loop) * np.sin(theta), rel=1e-9, abs=1e-3)
    low, high = model.lock_edges(loop)
    assert (low, high) == pytest.approx((-model.adler(loop), model.adler(loop)), rel=1e-4)


def test_an_injection_that_weakens_away_from_the_in_phase_point_narrows_the_range_on_both_sides():
    # the injected current falls to half at quadrature, evenly in theta, and keeps its phase
    base = make_loop()
    weaker = make_loop(injected=base.injected * (0.75 + 0.25 * np.cos(2 * (base.pd_theta - base.in_phase))))
    low, high = model.lock_edges(weaker)
    assert high == pytest.approx(-low, rel=1e-3)
    assert 0.5 * model.adler(base) < high < 0.75 * model.adler(base)


def test_an_injection_stronger_on_one_side_moves_the_centre():
    base = make_loop()
    lopsided = make_loop(injected=base.injected * (1 + 0.3 * np.sin(base.pd_theta - base.in_phase)))
    low, high = model.lock_edges(lopsided)
    assert abs(high) != pytest.approx(abs(low), rel=0.05)
