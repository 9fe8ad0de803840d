"""Bench lockrange: lock edges of the injection alone, with VCTRL held at the band code's free-running point."""

import os
import sys

import numpy

from ilfq import bands, decks, figures, lock, measure, trim

FOUT_GHZ = 11.0
SPANS = (0.015, 0.03)
STEPS = 4
CYCLES = 70
LOCKED_DEG = 5.0
END_SPREAD_V = 2e-3
PROBE = "xdut.vctrl"


class NotBracketed(decks.BenchError):
    pass


def last_cycles(time, f_inj):
    """Start and end of the last 20 whole tone cycles of a run."""
    t_end = int(time[-1] * f_inj * (1 + 1e-9)) / f_inj
    return t_end - figures.DRIFT_CYCLES / f_inj, t_end


def drift_deg(waves, f_inj):
    """Output phase drift over the last 20 whole tone cycles of a run."""
    _, t_end = last_cycles(waves["time"], f_inj)
    phases = measure.cycle_phases_deg(waves["time"], waves["vdiff"], f_inj, t_end, figures.DRIFT_CYCLES)
    return measure.drift_deg(phases)


def average(time, value, t_start, t_end):
    inside = (time >= t_start) & (time <= t_end)
    if inside.sum() < 2:
        raise measure.MeasureError(f"fewer than two samples from {t_start:g} to {t_end:g} s")
    return float(numpy.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def edge(locked, inside, outside, steps=STEPS):
    """Bisect between a locked tone INSIDE and an unlocked one OUTSIDE; the middle of the last bracket."""
    for _ in range(steps):
        middle = (inside + outside) / 2
        if locked(middle):
            inside = middle
        else:
            outside = middle
    return (inside + outside) / 2


def lock_range(locked, centre, spans=SPANS, steps=STEPS):
    """Lower and upper lock edges around CENTRE, which must lock with the control held.

    Each side tries the spans in turn until a tone does not lock, then bisects between it and the
    last tone that did.
    """
    if not locked(centre):
        raise decks.BenchError("the centre tone does not lock with the control held")
    edges = []
    for sign in (-1, 1):
        inside = centre
        for span in spans:
            outside = centre * (1 + sign * span)
            if not locked(outside):
                break
            inside = outside
        else:
            side = "below" if sign < 0 else "above"
            raise NotBracketed(f"still locked {spans[-1] * 100:g}% {side} the centre tone, "
                               f"so the edge lies outside the searched span")
        edges.append(edge(locked, inside, outside, steps))
    return tuple(edges)


def free_running_point(runner, setup, code, log):
    """VCTRL of the settled closed loop at the band code: there the free-running output sits at 4 x f_inj.

    Settling is judged on VTEST, as the tester sees it, because VCTRL itself carries the detector's
    ripple across the zero resistor. We hold the average of VCTRL over the last 20 tone cycles, not the
    value at the first quiet window that trim.settled reports, because the loop can still creep after it.
    A loop still creeping at the end of the settle run gets one run more, to 150 ns, from where it ended.
    """
    run = lock.settle_runner(runner, setup.vdd, setup.f_inj)
    waves = run(code)
    if end_spread(waves, setup.f_inj) >= END_SPREAD_V and waves["time"][-1] < lock.SETTLE_LIMIT * (1 - 1e-9):
        vstart = average(waves["time"], waves[f"v({PROBE})"], *last_cycles(waves["time"], setup.f_inj))
        overrides = dict(finj=setup.f_inj, code=code, tstop=lock.SETTLE_LIMIT, vstart=vstart, powerup=decks.POWERUP)
        _, waves = runner.run(f"settle_code{code}_again", overrides)

    time, vtest = waves["time"], waves["v(vtest)"]
    try:
        settle_time, _ = trim.settled(time, vtest, blank=trim.START_BLANK)
    except trim.NotSettled as error:
        raise decks.BenchError(f"VTEST at code {code}: {error}") from None
    spread = end_spread(waves, setup.f_inj)
    if not spread < END_SPREAD_V:
        raise decks.BenchError(f"VTEST at code {code} still moves by {spread * 1e3:.1f} mV over the last "
                              f"{figures.DRIFT_CYCLES} tone cycles of the settle run")

    hold = average(time, waves[f"v({PROBE})"], *last_cycles(time, setup.f_inj))
    drift = drift_deg(waves, setup.f_inj)
    log(f"code {code}: VTEST quiet after {settle_time * 1e9:.1f} ns, VCTRL {hold:.4f} V at the end, "
        f"drift {drift:.2f} deg")
    if not drift < LOCKED_DEG:
        raise decks.BenchError(f"the closed loop at code {code} is not locked at the centre tone "
                              f"(drift {drift:.1f} deg), so there is no lock range to measure")
    return hold


def end_spread(waves, f_inj):
    time, vtest = waves["time"], waves["v(vtest)"]
    t_start, t_end = last_cycles(time, f_inj)
    return float(numpy.ptp(vtest[(time >= t_start) & (time <= t_end)]))


def held_runner(runner, code, hold, log):
    """locked(f_inj): a run with VCTRL held, short because only the last 20 cycles are judged."""
    def locked(f_inj):
        overrides = dict(finj=f_inj, code=code, tstop=CYCLES / f_inj, vstart=hold, powerup=decks.POWERUP)
        _, waves = runner.run(f"held_{f_inj / 1e6:.3f}mhz", overrides, [f"vhold {PROBE} 0 dc {decks.number(hold)}"])
        drift = drift_deg(waves, f_inj)
        verdict = drift < LOCKED_DEG
        log(f"tone {f_inj / 1e9:.6f} GHz: drift {drift:.2f} deg, {'locked' if verdict else 'not locked'}")
        return verdict
    return locked


def lockrange(setup, log):
    code = bands.start_code(setup.fout_ghz, bands.read_bands())
    runner = decks.Runner(setup, log, probes=[PROBE])
    log(f"lockrange: {setup.corner}, VDD {setup.vdd:g} V, tone {setup.f_inj / 1e9:.4f} GHz, code {code}")

    hold = free_running_point(runner, setup, code, log)
    lower, upper = lock_range(held_runner(runner, code, hold, log), setup.f_inj)
    log(f"lockrange: {runner.count} runs, {runner.cpu / 60:.1f} CPU-minutes in ngspice")
    centre = (upper + lower) / 2
    found = {
        "range_pct": 100 * (upper - lower) / 2 / centre,
        "lower_ghz": 4 * lower / 1e9,
        "upper_ghz": 4 * upper / 1e9,
        "vctrl_held_v": hold,
        "code": code,
    }
    return decks.checked(found)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = decks.arguments("lockrange", "Lock edges of the injection with VCTRL held.")
    options = parser.parse_args(argv)
    try:
        setup = decks.setup_from(options, environ, "lockrange", default_fout=FOUT_GHZ)
        found = lockrange(setup, decks.logger(setup.work / "lockrange.log"))
    except lock.FAILURES as error:
        print(f"lockrange: {error}", file=sys.stderr)
        return 1
    figures.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
