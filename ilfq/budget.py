"""Pull-in budget of the tracking loop from block runs: range and time at 10 and 12 GHz."""

import math
from pathlib import Path

from ilfq import bands, measure, ngspice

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


# --- block runs ----------------------------------------------------------------------------------

def kvco_at(control, frequency, f_target, span=0.02):
    """Local Kvco (Hz/V) of a tuning curve at F_TARGET, from the points within +-SPAN of it."""
    low = measure.control_for(f_target * (1 - span), control, frequency)
    high = measure.control_for(f_target * (1 + span), control, frequency)
    if high == low:
        raise measure.MeasureError("the tuning curve does not move within the span")
    return 2 * span * f_target / (high - low)


def corner_runs(corner, work, log):
    """Every block run of the budget at one corner, and the budget at 10 and 12 GHz."""
    from ilfq import decks, injector, loop_blocks, pullin

    work = Path(work) / corner
    found = {}
    found.update(loop_blocks.pd_figures(corner, work / "pd"))
    found.update(loop_blocks.ota_figures(corner, work / "ota"))
    found.update(loop_blocks.loop_ac(corner, work / "ac"))
    found.update(loop_blocks.offset_figures(corner, work / "offset"))
    rows = {}
    for fout in FOUTS:
        setup = decks.standalone(corner, fout, work / f"{fout:g}ghz", "budget")
        runner = decks.Runner(setup, log, probes=[decks.PROBE])
        code = bands.start_code(fout, bands.read_bands())
        control, frequency = pullin.tuning(runner, code, setup)
        kvco = kvco_at(control, frequency, fout * 1e9)
        # The lock range comes from the injector's lock bench, whose tone starts on the free-running
        # frequency and sweeps to the test tone, because the lockrange bench's held runs start with the
        # varactor gate bias still creeping after power-up
        try:
            vctrl = measure.control_for(fout * 1e9, control, frequency)
            f_lock = injector.lockrange(corner, work / f"{fout:g}ghz_range", code, vctrl, log=log)["range_pct"]
        except (ngspice.SimulationError, measure.MeasureError) as error:
            log(f"{corner} {fout:g} GHz: lock range not measured: {error}")
            f_lock = 0.0
        beat = f"{PULL_IN_OFFSET * fout * 1e3:.0f}mhz"
        arguments = (fout * 1e9, kvco, found["vpk_mv"] / 1e3, f_lock / 100 * fout * 1e9,
                     found[f"gain_{beat}"], -found[f"lag_{beat}_deg"], found["gm_ms"] / 1e3,
                     found["c_loop_pf"] * 1e-12, found["vos_4sigma_mv"] / 1e3)
        point = budget_point(*arguments)
        simulated = budget_point(*arguments, a_counted=found["dc_gain"])
        rows[fout] = dict(point, code=code, pull_in_simulated_a_pct=simulated["pull_in_pct"])
    return found, rows


BLOCK_FIGURES = [("vpk_mv", "V_pk (mV)"), ("kpd_mv_per_rad", "K_PD (mV/rad)"), ("null_error_deg", "PD null error (deg)"),
                 ("vos_mean_mv", "offset mean (mV)"), ("vos_4sigma_mv", "offset 4 sigma (mV)"),
                 ("gm_ms", "OTA gm (mS)"), ("dc_gain", "OTA DC gain, simulated"), ("r_zero_ohm", "R_Z (ohm)"),
                 ("c_loop_pf", "C_L (pF)"), ("c_vctrl_ff", "C on VCTRL from the OTA (fF)"),
                 ("pd_node_pole_mhz", "PD output pole (MHz)"), ("gain_400mhz", "path gain at 400 MHz"),
                 ("lag_400mhz_deg", "path lag at 400 MHz (deg)"), ("gain_480mhz", "path gain at 480 MHz"),
                 ("lag_480mhz_deg", "path lag at 480 MHz (deg)")]
BAND_FIGURES = [("code", "band code"), ("kvco_pct_per_v", "Kvco at 4 f_inj (%/V)"),
                ("f_lock_pct", "f_L, control held (%; 0 where not measured, see the log)"),
                ("k_p_pct", "K_P (%)"), ("lag_deg", "lag phi with sampling (deg)"), ("k_pct", "K = f_L + K_P cos phi (%)"),
                ("offset_cost_pct", "offset cost at 4 sigma (%)"), ("pull_in_pct", "predicted pull-in (%)"),
                ("pull_in_ns", "predicted time from 4 % (ns)"),
                ("pull_in_simulated_a_pct", "predicted pull-in with the simulated DC gain (%)")]
FOUTS = (10.0, 12.0)


def table(results):
    corners = list(results)
    lines = ["| Block figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for key, label in BLOCK_FIGURES:
        lines.append(f"| {label} | " + " | ".join(f"{results[c][0][key]:.4g}" for c in corners) + " |")
    heads = [f"{c} {fout:g} GHz" for c in corners for fout in FOUTS]
    lines += ["", "| Budget | " + " | ".join(heads) + " |", "|---" * (len(heads) + 1) + "|"]
    for key, label in BAND_FIGURES:
        lines.append(f"| {label} | " + " | ".join(f"{results[c][1][fout][key]:.4g}" for c in corners for fout in FOUTS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import sys
    from concurrent.futures import ThreadPoolExecutor

    parser = argparse.ArgumentParser(prog="python3 -m ilfq.budget", description=__doc__)
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--work", default=str(ngspice.ROOT / "build" / "budget"))
    parser.add_argument("--record", help="write the tables here, after the command line")
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    log_path = Path(options.work) / "budget.log"
    log_path.parent.mkdir(parents=True, exist_ok=True)

    notes = []

    def log(line):
        if "not measured" in line:
            notes.append(line)
        with open(log_path, "a") as file:
            file.write(line + "\n")
    try:
        with ThreadPoolExecutor(len(corners)) as pool:
            results = dict(zip(corners, pool.map(lambda corner: corner_runs(corner, options.work, log), corners)))
    except (ngspice.SimulationError, measure.MeasureError, ValueError, KeyError, RuntimeError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    text = (f"A counted as {OTA_GAIN_COUNTED:g}, offset at {OFFSET_SIGMAS:g} sigma of 30 samples, "
            f"pull-in from {100 * PULL_IN_OFFSET:g} %; schematic block runs, f_L and Kvco from whole-circuit runs\n"
            + "".join(f"{line}\n" for line in notes)
            + "\n"
            + table(results))
    if options.record:
        from ilfq.sweeps import write_record
        write_record(options.record, "ilfq.budget", argv or sys.argv[1:], text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
