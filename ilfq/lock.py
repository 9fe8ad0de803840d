"""Bench lock: tester trim of the band code, then 100 tone cycles of the whole ILFQ from the trimmed control."""

import os
import sys

import numpy

from ilfq import bands, figures, measure, ngspice, trim
from ilfq.decks import POWERUP, PROBE, BenchError, Runner, arguments, checked, logger, setup_from

SETTLE_FIRST = 50e-9
SETTLE_LIMIT = 150e-9
FAR_OFF = 0.02
FINAL_CYCLES = 100


# --- trim and final run --------------------------------------------------------------------------

def settle_runner(runner, vdd, f_inj):
    """run(code) for ilfq.trim: a closed-loop run at CODE from power-up, VCTRL started at a set value.

    A run is 50 ns first and is made again to 150 ns only when VTEST has not settled, or when the output
    is within FAR_OFF of 4 x f_inj but not locked yet, to save CPU time. An unlocked code whose output is
    further off is not run longer: far from lock the loop relaxes towards the OTA's balance point and
    does not pull in.
    It starts VCTRL from the last locked code's VCTRL, or from mid-rail. Each code's table is kept in
    run.records.
    """
    state = {"vstart": vdd / 2}

    def run(code):
        for tstop in (SETTLE_FIRST, SETTLE_LIMIT):
            overrides = dict(finj=f_inj, code=code, tstop=tstop, vstart=state["vstart"], powerup=POWERUP)
            _, waves = runner.run(f"settle_code{code}_{tstop * 1e9:.0f}ns", overrides)
            run.records[code] = waves
            drift, f_out = trim.judge(waves, f_inj)
            if drift >= trim.LOCKED_DEG and abs(f_out / (4 * f_inj) - 1) > FAR_OFF:
                runner.log(f"code {code}: not locked and {100 * (f_out / (4 * f_inj) - 1):+.1f} % off, "
                           f"so not run longer")
                break
            if drift >= trim.LOCKED_DEG:
                # near lock and still slipping or settling, whatever VTEST shows
                continue
            try:
                trim.settled(waves["time"], waves["v(vtest)"], limit=SETTLE_LIMIT, blank=trim.START_BLANK)
            except trim.NotSettled as error:
                runner.log(f"code {code}: {error}")
                continue
            break
        if drift < trim.LOCKED_DEG:
            state["vstart"] = end_average(waves, f"v({PROBE})", f_inj)
        return waves

    run.records = {}
    return run


def end_average(waves, column, f_inj, cycles=figures.DRIFT_CYCLES):
    """Average of a column over the last whole tone cycles of a run."""
    time = waves["time"]
    t_end = int(time[-1] * f_inj * (1 + 1e-9)) / f_inj
    inside = (time >= t_end - cycles / f_inj) & (time <= t_end)
    if inside.sum() < 2:
        raise measure.MeasureError(f"fewer than two samples in the last {cycles} tone cycles")
    value = waves[column][inside]
    return float(numpy.trapezoid(value, time[inside]) / (time[inside][-1] - time[inside][0]))


def final_run(runner, code, vstart, f_inj):
    """100 tone cycles from power-up with VCTRL started at the trimmed value and the output phase free."""
    overrides = dict(finj=f_inj, code=code, tstop=FINAL_CYCLES / f_inj, vstart=vstart, powerup=POWERUP)
    return runner.run(f"final_code{code}", overrides)


def lock(setup, log):
    f_inj = setup.f_inj
    start = bands.start_code(setup.fout_ghz, bands.read_bands())
    runner = Runner(setup, log, probes=[PROBE])
    log(f"lock: {setup.corner}, VDD {setup.vdd:g} V, tone {f_inj / 1e9:.4f} GHz, start code {start}")

    settle = settle_runner(runner, setup.vdd, f_inj)
    result = trim.trim(f_inj, settle, setup.vdd, start=start, log=log)
    vctrl = end_average(settle.records[result.code], f"v({PROBE})", f_inj)
    log(f"trim: code {result.code}, VTEST {result.vtest:.4f} V, VCTRL {vctrl:.4f} V")

    path, waves = final_run(runner, result.code, vctrl, f_inj)
    log(f"lock: {runner.count} runs, {runner.cpu / 60:.1f} CPU-minutes in ngspice")
    found = figures.lock_figures(path, f_inj, setup.vdd)
    first = result.steps[0]
    chosen = next(step for step in result.steps if step.code == result.code)
    printed = {
        "drift_deg": found["drift_deg"],
        "spur_dbc": found["spur_dbc"],
        "vctrl_pct": 100 * result.vtest / setup.vdd,
        "vctrl_untrimmed_pct": 100 * first.vtest / setup.vdd,
        "vout_mv": found["vout_mv"],
        "vce_max_v": found["vce_max_v"],
        "vce_inj_v": found["vce_inj_v"],
        "power_mw": found["power_mw"],
        "code": result.code,
        "trim_steps": len(result.steps),
        "trim_unlocked_steps": sum(not step.locked for step in result.steps),
        "settle_trimmed_ns": chosen.settle_time * 1e9,
        "cpu_minutes": runner.cpu / 60,
    }
    return checked(printed), waves


def plot_spectrum(waves, f_inj, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = waves["time"]
    cycles = int(time[-1] * f_inj * (1 + 1e-9))
    frequencies, level = measure.spectrum(time, waves["vdiff"], cycles / f_inj, figures.SPUR_CYCLES, f_inj)
    shown = frequencies <= 8 * f_inj
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    axes.plot(frequencies[shown] / 1e9, level[shown], lw=0.8)
    for harmonic in (3, 4, 5):
        axes.axvline(harmonic * f_inj / 1e9, color="grey", lw=0.5, ls=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-100, 5)
    axes.set_title(f"output spectrum, last {figures.SPUR_CYCLES} tone cycles, tone {f_inj / 1e9:.4f} GHz")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


FAILURES = (BenchError, ngspice.SimulationError, trim.TrimError, measure.MeasureError, bands.BandError)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = arguments("lock", "Trim the band code, then measure the lock over 100 tone cycles.")
    parser.add_argument("--plot", help="write the output spectrum to this PNG")
    options = parser.parse_args(argv)
    try:
        setup = setup_from(options, environ, "lock")
        log = logger(setup.work / "trim.log")
        found, waves = lock(setup, log)
        if options.plot:
            plot_spectrum(waves, setup.f_inj, options.plot)
    except FAILURES as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    figures.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
