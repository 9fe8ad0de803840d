import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfq import budget  # noqa: E402

# The worked case at 10 GHz, slow: Kvco 10.4 %/V, V_pk 120 mV, f_L 0.35 %, K_P 0.7 % lagging 63 degrees,
# A 18, V_os 2 mV, gm 8 mS, C_L 60 pF
F_OUT = 10e9
KVCO = 0.104 * F_OUT
V_PK = 0.120
GM = 8e-3
C_LOOP = 60e-12


def k_hz(f_lock=0.0035 * F_OUT, k_p=0.007 * F_OUT, lag=63.0):
    return f_lock + k_p * math.cos(math.radians(lag))


def test_worked_range():
    reach = budget.pull_in_range(KVCO, V_PK, k_hz(), 0.0)
    assert reach / F_OUT == pytest.approx(0.0548, abs=0.0005)
    with_offset = budget.pull_in_range(KVCO, V_PK, k_hz(), 2e-3)
    assert (reach - with_offset) / F_OUT == pytest.approx(0.0037, abs=0.0001)
    assert with_offset / F_OUT == pytest.approx(0.051, abs=0.001)


def test_worked_time_from_four_percent():
    assert budget.pull_in_time(0.04 * F_OUT, KVCO, V_PK, GM, C_LOOP, k_hz()) == pytest.approx(144e-9, rel=0.02)


def test_time_grows_with_the_square_of_the_offset():
    one = budget.pull_in_time(0.02 * F_OUT, KVCO, V_PK, GM, C_LOOP, k_hz())
    two = budget.pull_in_time(0.04 * F_OUT, KVCO, V_PK, GM, C_LOOP, k_hz())
    assert two == pytest.approx(4 * one)


def test_a_lag_beyond_90_degrees_works_against_the_injection():
    assert k_hz(lag=120) < k_hz(f_lock=0.0035 * F_OUT, k_p=0.0)
    assert budget.pull_in_range(KVCO, V_PK, -1.0, 0.0) == 0.0
    assert budget.pull_in_time(0.04 * F_OUT, KVCO, V_PK, GM, C_LOOP, -1.0) == math.inf


def test_sampling_lag_at_a_four_percent_beat():
    # half a tone period: 28.8 degrees at 400 MHz against 2.5 GHz and at 480 MHz against 3.0 GHz
    assert budget.sampling_lag_deg(400e6, 2.5e9) == pytest.approx(28.8)
    assert budget.sampling_lag_deg(480e6, 3.0e9) == pytest.approx(28.8)


def test_proportional_path_sign_and_size():
    # gm R_Z = 8 mS x 70 ohm = 0.56 V/V lagging 34.2 degrees: K_P 70 MHz, lag 63 degrees with sampling
    k_p, lag = budget.proportional(KVCO, V_PK, 0.56, -34.2, 400e6, 2.5e9)
    assert k_p == pytest.approx(69.9e6, rel=1e-3)
    assert lag == pytest.approx(63.0)
    _, lead = budget.proportional(KVCO, V_PK, 0.56, +34.2, 400e6, 2.5e9)
    assert lead == pytest.approx(-5.4)


def test_budget_point_reproduces_the_worked_case():
    point = budget.budget_point(F_OUT, KVCO, V_PK, 0.0035 * F_OUT, 0.56, -34.2, GM, C_LOOP, 2e-3)
    assert point["k_pct"] == pytest.approx(0.668, abs=0.005)
    assert point["pull_in_pct"] == pytest.approx(5.1, abs=0.1)
    assert point["offset_cost_pct"] == pytest.approx(0.374, abs=0.005)
    assert point["pull_in_ns"] == pytest.approx(144, rel=0.02)


def test_kvco_of_a_straight_curve_in_either_sense():
    control = [0.2, 0.4, 0.6, 0.8, 1.0]
    rising = [9.0e9, 9.5e9, 10.0e9, 10.5e9, 11.0e9]
    assert budget.kvco_at(control, rising, 10e9) == pytest.approx(2.5e9, rel=1e-6)
    assert budget.kvco_at(control, rising[::-1], 10e9) == pytest.approx(-2.5e9, rel=1e-6)


def test_kvco_outside_the_curve_fails():
    with pytest.raises(budget.measure.MeasureError):
        budget.kvco_at([0.2, 0.4], [9.9e9, 10.1e9], 10e9, span=0.02)
