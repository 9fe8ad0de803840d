"""Bench lockrange: lock edges of the injection with VCTRL held at VDD/2, on transistors.

Held runs give the free-running frequency with the tone 5 % away and its creep after power-up.
Each test run starts the tone at that centre, where the oscillator locks as it starts, moves it to
the test offset with its phase continuous, holds it and judges the drift of the last 20 tone cycles.
The edges are bracketed and then bisected until each is known to within 5 % of the range.
"""

import math
import os
import sys
from dataclasses import dataclass

import numpy

from ilfq import bands, decks, figures, lock, measure, model, pd_sweep, tank

FOUT_GHZ = 11.0
TEMPLATE = decks.ROOT / "benches/lockrange.sp"
LOCKED_DEG = 5.0
DETUNE = 0.05

# run timeline, shared by every run of a bench; near an edge 50 held cycles gave the same verdicts as
# 100 at tt, 11 GHz
SWEEP_START = 6e-9
SWEEP_TIME = 8e-9
HOLD_CYCLES = 50
FIT_START = 10e-9
FIT_RMS_DEG = 10.0

# search, as fractions of the free-running frequency
FIRST_SPAN = 0.003
GUESS_BRACKET = (0.7, 1.4)
WIDEST_SPAN = 0.03
TOLERANCE = 0.05
MAX_STEPS = 24


class NotBracketed(decks.BenchError):
    pass


@dataclass
class Timeline:
    """Times of every run of one bench, in cycles of its nominal tone F_INJ."""
    f_inj: float
    hold_cycles: int = HOLD_CYCLES
    sweep_start: float = SWEEP_START
    sweep_time: float = SWEEP_TIME

    @property
    def stop(self):
        return self.sweep_start + self.sweep_time + (self.hold_cycles + figures.DRIFT_CYCLES) / self.f_inj

    @property
    def reference(self):
        """Middle of the judged cycles."""
        return self.stop - figures.DRIFT_CYCLES / (2 * self.f_inj)

    def overrides(self):
        return dict(tsweep=self.sweep_start, tramp=self.sweep_time, tstop=self.stop, tref=self.reference)


@dataclass
class Creep:
    """Free-running output frequency f_out + slope dt + curve dt^2 + cube dt^3, with dt = t - t_ref."""
    f_out: float
    slope: float = 0.0
    curve: float = 0.0
    cube: float = 0.0
    t_ref: float = 0.0

    def cycles(self, time):
        """Output cycles gained on f_out since t_ref."""
        dt = numpy.asarray(time) - self.t_ref
        return self.slope * dt ** 2 / 2 + self.curve * dt ** 3 / 3 + self.cube * dt ** 4 / 4

    def overrides(self):
        """The tone's share of the creep, for the deck."""
        quarter = 1 / measure.OUTPUT_HARMONIC
        return dict(fslope=quarter * self.slope, fcurve=quarter * self.curve, fcube=quarter * self.cube)


# --- judgement -----------------------------------------------------------------------------------

def last_cycles(time, f_inj):
    """Start and end of the last 20 whole tone cycles of a run."""
    t_end = int(time[-1] * f_inj * (1 + 1e-9)) / f_inj
    return t_end - figures.DRIFT_CYCLES / f_inj, t_end


def drift_deg(waves, f_inj, creep=None):
    """Output phase drift over the last 20 whole tone cycles, against four times the tone's own phase.

    F_INJ is the tone at the judged cycles. A tone that follows CREEP moves its phase by CREEP's
    cycles, which we take off first.
    """
    _, t_end = last_cycles(waves["time"], f_inj)
    phases = measure.cycle_phases_deg(waves["time"], waves["vdiff"], f_inj, t_end, figures.DRIFT_CYCLES)
    if creep is not None:
        middles = t_end - (figures.DRIFT_CYCLES - numpy.arange(figures.DRIFT_CYCLES) - 0.5) / f_inj
        phases = phases - 360 * creep.cycles(middles)
    return measure.drift_deg(phases)


def fit_creep(waves, t_start, t_ref, rms_limit=FIT_RMS_DEG):
    """Free-running frequency and its creep, from the output phase of a run that is not locked.

    The phase is taken per cycle of a quarter of the mean output frequency and fitted with a quartic
    in time; the beat with a detuned tone leaves a ripple of a few degrees on it. A cubic missed the
    creep's turn in runs longer than about 45 ns.
    """
    time, vdiff = waves["time"], waves["vdiff"]
    f_mean = measure.frequency_hz(time, vdiff, t_start, time[-1])
    f_ref = f_mean / measure.OUTPUT_HARMONIC
    t_end = int(time[-1] * f_ref * (1 + 1e-9)) / f_ref
    count = int((t_end - t_start) * f_ref)
    if count < 8:
        raise measure.MeasureError(f"{count} cycles from {t_start * 1e9:g} ns to the end, too few to fit the creep")
    phases = measure.cycle_phases_deg(time, vdiff, f_ref, t_end, count) / 360
    middles = t_end - (count - numpy.arange(count) - 0.5) / f_ref
    ns = (middles - t_ref) * 1e9
    fitted = numpy.polyfit(ns, phases, 4)
    quartic, cubic, square, linear, _ = fitted
    residual = 360 * (phases - numpy.polyval(fitted, ns))
    rms = float(numpy.sqrt(numpy.mean(residual ** 2)))
    if not rms < rms_limit:
        raise measure.MeasureError(f"the free-running phase leaves a fit of its creep by {rms:.1f} deg rms, "
                                   f"so it does not run free")
    return Creep(4 * f_ref + linear * 1e9, 2 * square * 1e18, 3 * cubic * 1e27, 4 * quartic * 1e36, t_ref)


# --- search --------------------------------------------------------------------------------------

def bracket(locked, sign, guess=None, first=FIRST_SPAN, widest=WIDEST_SPAN):
    """Largest offset known to lock and smallest known not to, on the side SIGN, as magnitudes."""
    inside = 0.0
    if guess:
        inner = min(GUESS_BRACKET[0] * guess, widest)
        if not locked(sign * inner):
            return inside, inner
        inside, outside = inner, min(GUESS_BRACKET[1] * guess, widest)
    else:
        outside = min(first, widest)
    while locked(sign * outside):
        inside = outside
        if outside >= widest:
            side = "below" if sign < 0 else "above"
            raise NotBracketed(f"still locked {100 * widest:g} % {side} the centre, so the edge lies outside "
                               f"the searched span")
        outside = min(2 * outside, widest)
    return inside, outside


def lock_range(locked, guess=None, first=FIRST_SPAN, widest=WIDEST_SPAN, tolerance=TOLERANCE, steps=MAX_STEPS):
    """Lower and upper lock edges as signed offsets from the centre, which must lock.

    LOCKED(offset) judges one run. GUESS, a one-sided range, sets the first bracket of the lower side,
    and the lower edge found sets the upper side's. Each side is bisected in turn until half its
    bracket is within TOLERANCE of its own locked offset, and then both until it is within TOLERANCE
    of the range that is known to lock.
    """
    if not locked(0.0):
        raise decks.BenchError("the centre tone does not lock with the control held")

    brackets = {}
    done = 0

    def half(sign):
        inside, outside = brackets[sign]
        return (outside - inside) / 2

    def bisect(sign, spread):
        nonlocal done
        while half(sign) > tolerance * spread():
            if done == steps:
                raise decks.BenchError(f"the lock edges are still not within {100 * tolerance:g} % of the range "
                                      f"after {steps} bisections (brackets {brackets[-1]} below, "
                                      f"{brackets.get(1)} above)")
            done += 1
            inside, outside = brackets[sign]
            middle = (inside + outside) / 2
            brackets[sign] = (middle, outside) if locked(sign * middle) else (inside, middle)

    for sign in (-1, 1):
        brackets[sign] = bracket(locked, sign, guess, first, widest)
        bisect(sign, lambda: brackets[sign][0])
        guess = sum(brackets[sign]) / 2
    for sign in sorted(brackets, key=half, reverse=True):
        bisect(sign, lambda: (brackets[-1][0] + brackets[1][0]) / 2)
    return -sum(brackets[-1]) / 2, sum(brackets[1]) / 2


# --- runs ----------------------------------------------------------------------------------------

def free_running(runner, code, vhold, timeline, log):
    """Free-running frequency with the tone 5 % away, and its creep with the tone absent.

    With the tone 5 % away the output runs about 0.2 % lower, but that shift builds up over the first
    20 ns and bends the creep, while a locked output creeps as the free one without the tone does. So
    the creep comes from a run without the tone, which also places the detuned tone 5 % above the output.
    """
    common = dict(timeline.overrides(), code=code, vhold=vhold, powerup=decks.POWERUP)
    _, waves = runner.run("free_running_no_tone", dict(common, finj=timeline.f_inj, finj0=timeline.f_inj, atone=0))
    alone = fit_creep(waves, FIT_START, timeline.reference)

    tone = alone.f_out * (1 + DETUNE) / measure.OUTPUT_HARMONIC
    _, waves = runner.run("free_running_detuned", dict(common, finj=tone, finj0=tone))
    detuned = fit_creep(waves, FIT_START, timeline.reference)
    away = measure.OUTPUT_HARMONIC * tone / detuned.f_out - 1
    if not abs(away) >= DETUNE / 2:
        raise decks.BenchError(f"the output runs at {detuned.f_out / 1e9:.4f} GHz, within {100 * DETUNE / 2:g} % "
                              f"of a tone put {100 * DETUNE:g} % above it")
    log(f"free running at {alone.f_out / 1e9:.5f} GHz with the tone absent and {detuned.f_out / 1e9:.5f} GHz "
        f"with it {100 * away:.1f} % above, at {alone.t_ref * 1e9:.1f} ns, creeping by {alone.slope * 1e-15:.3f} "
        f"MHz/ns")
    return Creep(detuned.f_out, alone.slope, alone.curve, alone.cube, alone.t_ref)


def held_runner(runner, code, vhold, creep, timeline, log):
    """locked(offset): one run whose tone follows CREEP, moved to OFFSET (a fraction) from the centre."""
    centre = creep.f_out / measure.OUTPUT_HARMONIC

    def locked(offset):
        tone = centre * (1 + offset)
        overrides = dict(finj=tone, finj0=centre, **timeline.overrides(), **creep.overrides(), code=code,
                         vhold=vhold, powerup=decks.POWERUP)
        _, waves = runner.run(f"held_{100 * offset:+.4f}pct", overrides)
        drift = drift_deg(waves, tone, creep)
        verdict = drift < LOCKED_DEG
        log(f"offset {100 * offset:+.4f} %: drift {drift:.2f} deg, {'locked' if verdict else 'not locked'}")
        return verdict

    return locked


def lockrange(setup, log, guess_pct=None, hold_cycles=HOLD_CYCLES):
    if guess_pct is not None and not (math.isfinite(guess_pct) and guess_pct > 0):
        raise decks.BenchError(f"the guessed lock range {guess_pct!r} % is not a positive number")
    timeline = Timeline(setup.f_inj, hold_cycles)
    code = bands.start_code(setup.fout_ghz, bands.read_bands())
    vhold = setup.vdd / 2
    runner = decks.Runner(setup, log, template=TEMPLATE)
    log(f"lockrange: {setup.corner}, VDD {setup.vdd:g} V, {setup.fout_ghz:g} GHz, code {code}, VCTRL held at "
        f"{vhold:g} V, runs of {timeline.stop * 1e9:.1f} ns")

    predicted = model_range(decks.Runner(setup, log), code, log)
    log(f"model: lock edges {predicted['model_lower_pct']:+.4f} and {predicted['model_upper_pct']:+.4f} %")

    creep = free_running(runner, code, vhold, timeline, log)
    locked = held_runner(runner, code, vhold, creep, timeline, log)
    lower, upper = lock_range(locked, guess_pct / 100 if guess_pct else predicted["model_range_pct"] / 100)
    log(f"lockrange: {runner.count} runs, {runner.cpu / 60:.1f} CPU-minutes in ngspice")
    range_pct = 100 * (upper - lower) / 2
    found = {
        "range_pct": range_pct,
        "error_pct": error_pct(predicted["model_range_pct"], range_pct),
        "lower_pct": 100 * lower,
        "upper_pct": 100 * upper,
        "f_free_ghz": creep.f_out / 1e9,
        "vctrl_held_v": vhold,
        "code": code,
        "runs": runner.count,
        "cpu_minutes": (runner.cpu + predicted.pop("cpu_s")) / 60,
    }
    return decks.checked(found | predicted)


def model_range(runner, code, log):
    """The model's lock edges at the band code with VCTRL at mid-rail, from the same block runs as the
    model bench's: the tank, and the injector's current over a turn of the tank's phase."""
    oscillator = tank.tank_figures(runner, code, runner.setup.f_inj, log=log)
    f_free = oscillator["f_run_hz"]
    detector = pd_sweep.pd_sweep(runner, f_free / 4, oscillator["amplitude_v"] / 2, log=log)
    spectrum = model.injection_spectrum(oscillator["f0_hz"], oscillator["q"], oscillator["amplitude_v"],
                                        oscillator["r_p_ohm"], numpy.radians(detector["theta_deg"]),
                                        detector["injected_a"], detector["tank_v"])
    low, high = model.edges(spectrum)
    adler = model.lock_range(oscillator["f0_hz"], oscillator["q"], detector["i4_a"], oscillator["amplitude_v"],
                             oscillator["r_p_ohm"])
    return {"model_range_pct": 100 * (high - low) / 2 / f_free, "model_lower_pct": 100 * low / f_free,
            "model_upper_pct": 100 * high / f_free, "model_adler_in_phase_pct": 100 * adler / f_free,
            "cpu_s": runner.cpu}


def error_pct(model_pct, range_pct):
    """How far a model's one-sided lock range lies from the one on transistors, in % of the latter."""
    if not (math.isfinite(model_pct) and model_pct > 0):
        raise decks.BenchError(f"the model's lock range {model_pct!r} % is not a positive number")
    if not (math.isfinite(range_pct) and range_pct > 0):
        raise decks.BenchError(f"the lock range on transistors {range_pct!r} % is not a positive number")
    return 100 * abs(model_pct - range_pct) / range_pct


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = decks.arguments("lockrange", "Lock edges of the injection with VCTRL held.")
    parser.add_argument("--guess-pct", type=float, help="predicted one-sided lock range in %%, for the first bracket")
    options = parser.parse_args(argv)
    try:
        setup = decks.setup_from(options, environ, "lockrange", default_fout=FOUT_GHZ)
        found = lockrange(setup, decks.logger(setup.work / "lockrange.log"), options.guess_pct)
    except lock.FAILURES as error:
        print(f"lockrange: {error}", file=sys.stderr)
        return 1
    figures.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
