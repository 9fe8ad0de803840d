import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ilfq import design_point, model  # noqa: E402
from ilfq.design_point import Factors  # noqa: E402
from test_model import PATH_FREQUENCY, make_loop, network_path  # noqa: E402


def test_state_path_is_the_network_of_the_loops_parts():
    loop = make_loop()
    gm = model.ota_gm(loop)
    expected = network_path(gm=gm, r_out=loop.r_out, c_vctrl=loop.c_varactor + loop.c_ota)
    assert np.allclose(design_point.state_path(loop, PATH_FREQUENCY), expected, rtol=1e-9)
    gap, angle = design_point.path_agreement(make_loop(path=expected))
    assert gap < 1e-6 and angle < 1e-6


def test_state_path_follows_the_loops_polarity():
    loop = make_loop()
    crossed = make_loop(path=-loop.path)
    assert np.allclose(design_point.state_path(crossed, PATH_FREQUENCY), -design_point.state_path(loop, PATH_FREQUENCY))


def test_path_agreement_sees_a_gain_error():
    loop = make_loop()
    gap, _ = design_point.path_agreement(make_loop(path=2 * design_point.state_path(loop, PATH_FREQUENCY)))
    assert gap == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_scales_reach_the_parts_they_name():
    loop = make_loop()
    doubled = design_point.variant(loop, Factors(vpk=2.0))
    assert doubled.k_pd == pytest.approx(2 * loop.k_pd)
    assert model.pd_characteristic(doubled, 0.3) == pytest.approx(2 * model.pd_characteristic(loop, 0.3))
    assert model.f_lock(design_point.variant(loop, Factors(f_l=2.0))) == pytest.approx(2 * model.f_lock(loop), rel=1e-6)
    faster = design_point.variant(loop, Factors(gm=2.0))
    assert model.ota_gm(faster) == pytest.approx(2 * model.ota_gm(loop))
    assert model.ota_gm(faster) * faster.r_out == pytest.approx(model.ota_gm(loop) * loop.r_out)
    gained = design_point.variant(loop, Factors(gain=6.0))
    assert model.ota_gm(gained) * gained.r_out == pytest.approx(6.0)
    flatter = design_point.variant(loop, Factors(kvco=0.5))
    vctrl = model.lock_control(loop)
    assert model.kvco(flatter, vctrl) == pytest.approx(0.5 * model.kvco(loop, vctrl), rel=1e-6)


def test_values_replace_the_measured_ones_and_rebuild_the_path():
    loop = make_loop()
    changed = design_point.variant(loop, Factors(pd_pole=5e8, r_zero=40.0, c_loop=60e-12, v_e=2e-3))
    assert (changed.pd_pole, changed.r_zero, changed.c_loop) == (5e8, 40.0, 60e-12)
    assert changed.offset_sigma == pytest.approx(0.5e-3)
    assert np.allclose(changed.path, design_point.state_path(changed, PATH_FREQUENCY))
    # the slower PD pole lags more at 440 MHz
    assert abs(np.angle(model.path_at(changed, 4.4e8))) > abs(np.angle(model.path_at(loop, 4.4e8)))


def test_centring_puts_mid_rail_at_the_band():
    loop = make_loop(frequency=make_loop().frequency * 1.03)
    centred = design_point.variant(loop, Factors(centred=True))
    assert model.free_running(centred, centred.v_mid) == pytest.approx(centred.f_out, rel=1e-9)


def test_a_bad_value_fails():
    with pytest.raises(model.ModelError):
        design_point.variant(make_loop(), Factors(pd_pole=-1e9))


def test_trim_puts_the_rest_at_the_locked_control():
    # the OTA's output held at v_mid carries current with no input, so the untrimmed rest is off
    loop = make_loop(ota_current=make_loop().ota_current + 20e-6)
    trim = design_point.trimmed_offset(loop)
    assert model.rest(loop, trim) == pytest.approx(model.lock_control(loop), abs=1e-3)
    # the trim stands in for what the PD gives at the lock point against its mean over a turn; 20 uA
    # against 5 mS moves that lock point by nearly 4 mV of PD output
    theta, _ = model.static_phase(loop)
    expected = float(model.pd_characteristic(loop, theta)) - model.pd_mean(loop)
    assert trim == pytest.approx(expected, abs=2e-5)
    assert 3e-3 < abs(trim) < 4.2e-3


def test_trim_fails_where_no_offset_moves_the_rest():
    loop = make_loop(ota_current=np.zeros(161))
    with pytest.raises(design_point.DesignError):
        design_point.trimmed_offset(loop)


def test_pull_in_from_the_trimmed_rest_of_a_strong_loop():
    starts = design_point.pull_in_trimmed(make_loop(), 0.0, offset=0.002, horizon=100e-9)
    assert len(starts) == 6 and all(seconds is not None for _, _, seconds in starts)
    assert sorted(side for side, _, _ in starts) == [-1, -1, -1, 1, 1, 1]


def test_no_pull_in_without_a_detector():
    loop = make_loop(pd_output=np.zeros(12), k_pd=1e-9)
    starts = design_point.pull_in_trimmed(loop, 0.0, offset=0.04, horizon=100e-9)
    assert all(seconds is None for _, _, seconds in starts)


PASSING = dict(locked=6, starts=6, pull_in_ns=100.0, k_p_mhz=150.0, pm_lock_deg=55.0, pm_free_deg=45.0)


@pytest.mark.parametrize("name, value", [("locked", 5), ("pull_in_ns", 151.0), ("k_p_mhz", 181.0),
                                         ("pm_lock_deg", 49.0), ("pm_free_deg", 39.0)])
def test_each_target_can_fail_a_point(name, value):
    assert design_point.meets(PASSING)
    assert not design_point.meets(PASSING | {name: value})


def test_a_line_says_what_was_swept():
    text = design_point.line("tt 10.0 " + Factors(r_zero=40.0, centred=True).label(),
                             PASSING | {"lag_deg": 60.0, "k_pct": 0.8, "x_per_v": 4.0, "leak_ns": 100.0})
    assert "r_zero=40" in text and "centred" in text and text.endswith("meets")
    assert Factors().label() == "as built"
