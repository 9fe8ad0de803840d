"""Pull-in budget of the tracking loop from block runs: range and time at 10 and 12 GHz."""

import math

OTA_GAIN_COUNTED = 18.0  # half the LV nMOS self-gain; the kit's LV pMOS gds is not physical at long L
OFFSET_SIGMAS = 4.0
PULL_IN_OFFSET = 0.04


def sampling_lag_deg(f_beat, f_inj):
    """The PD samples once per tone period, a delay of half a period on average."""
    return 360.0 * f_beat * 0.5 / f_inj


def proportional(kvco_hz_per_v, v_pk, gain, phase_deg, f_beat, f_inj):
    """K_P in hertz and its lag phi in degrees at the beat, from the measured path PD output -> VCTRL.

    GAIN and PHASE_DEG are the path's AC gain (V/V) and phase at F_BEAT; the lag adds the sampling delay.
    """
    return kvco_hz_per_v * v_pk * gain, -phase_deg + sampling_lag_deg(f_beat, f_inj)


def pull_in_range(kvco_hz_per_v, v_pk, k_hz, v_os, gain=OTA_GAIN_COUNTED):
    """Largest free-running offset (Hz) the loop pulls in from: sqrt(2 Kvco A V_pk K) - Kvco A V_os."""
    if k_hz <= 0:
        return 0.0
    return math.sqrt(2 * kvco_hz_per_v * gain * v_pk * k_hz) - kvco_hz_per_v * gain * v_os


def pull_in_time(df0_hz, kvco_hz_per_v, v_pk, gm, c_loop, k_hz):
    """About df0^2 / (f_I K), with f_I = Kvco V_pk gm / C_L the integrator's slew in Hz/s."""
    if k_hz <= 0:
        return math.inf
    slew = kvco_hz_per_v * v_pk * gm / c_loop
    return df0_hz ** 2 / (slew * k_hz)


def budget_point(f_out, kvco_hz_per_v, v_pk, f_lock, gain, phase_deg, gm, c_loop, v_os, a_counted=OTA_GAIN_COUNTED):
    """Every figure of the budget at one band: the path at the 4 % beat, K, the range and the time from 4 %."""
    f_inj = f_out / 4
    f_beat = PULL_IN_OFFSET * f_out
    k_p, lag = proportional(kvco_hz_per_v, v_pk, gain, phase_deg, f_beat, f_inj)
    k_hz = f_lock + k_p * math.cos(math.radians(lag))
    reach = pull_in_range(kvco_hz_per_v, v_pk, k_hz, v_os, a_counted)
    return {
        "kvco_pct_per_v": 100 * kvco_hz_per_v / f_out,
        "f_lock_pct": 100 * f_lock / f_out,
        "k_p_pct": 100 * k_p / f_out,
        "lag_deg": lag,
        "k_pct": 100 * k_hz / f_out,
        "offset_cost_pct": 100 * kvco_hz_per_v * a_counted * v_os / f_out,
        "pull_in_pct": 100 * reach / f_out,
        "pull_in_ns": 1e9 * pull_in_time(f_beat, kvco_hz_per_v, v_pk, gm, c_loop, k_hz),
    }
