"""Pull-in of the whole ILFQ on transistors from the loop's own rest, with the tone 4 % either side of it."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ilfq import bands, decks, measure, ngspice, sweeps, trim

ROOT = ngspice.ROOT
TEMPLATE = ROOT / "benches/pull_in.sp"
OFFSET = 0.04
FOUTS = (10.0, 11.0, 12.0)
CORNERS = ("tt", "slow", "fast")
CROSSED = ROOT / "tests/faults/pd_outputs_crossed.patch"
ERRORS = (decks.BenchError, measure.MeasureError, ngspice.SimulationError)

# Tone-off sweep: the oscillator starts with VCTRL held low, then VCTRL ramps slowly enough that each
# output period sees a nearly constant control
SWEEP_HOLD = 15e-9
SWEEP_RAMP = 60e-9
SWEEP_SPAN = (0.1, 0.9)
SWEEP_CODES = 3
CURVE_HALF_WIDTH = 15e-3

# Rest run. The tone stays within 2.5 to 3.0 GHz, where the PD's lag RC still holds its null (pd-null
# at both ends). Ratios other than 4 can catch the loop too: at tt a 2.5 GHz tone held the 12 GHz
# band at 5 f_inj, and a 2.953 GHz tone held the 10 GHz band at 3.5 f_inj from 0.44 % away. The tone
# therefore keeps the rest 8 % from every whole ratio of 3 to 7, twice the starts, and 1.5 % from
# the half ratios. We aim it with a short run of the loop with the tone off, which cannot be caught
# and lands 0.2 to 1.6 % from the rest with the tone. A rest too near a ratio, or held at any ratio
# p/q with q up to 4, is run again from there with a tone chosen for its frequency, or for 3 % either
# side where a whole ratio held it.
REST_STOP = 250e-9
REST_OFF_STOP = 150e-9
RATIOS = tuple((half / 2, 0.08 if half % 2 == 0 else 0.015) for half in range(5, 15))
REST_SPREAD = 0.005
REST_HELD = 2e-4
REST_HELD_SPAN = 0.03
REST_NUDGE = 2e-3
REST_TRIES = 3
TONE_STEP = 1e6
REST_WINDOW = 20e-9

# VCTRL tail fit. The bins average out the tone-rate ripple; the fit starts after the power-up kick
# and the PD replica's base bias have settled.
FIT_FROM = 60e-9
FIT_BIN = 5e-9
FIT_BINS = 12
FIT_TOLERANCE = 5e-3
FIT_LEFT = 20e-3
TAU_RANGE = (2e-9, 2e-6)

# Pull-in runs
PULL_IN_STOP = 210e-9
EARLY_WINDOW = (5e-9, 15e-9)
LATE_WINDOW = 10e-9
LIMIT_NS = 200.0

# Re-lock run at one point: the tone is switched off once the loop has held lock for a while
RELOCK_AT = ("tt", 11.0)
RELOCK_MARGIN = 20e-9
RELOCK_GAP = 100e-9
RELOCK_AFTER = 150e-9
RELOCK_DROP = 100e-9

LEGEND = """\
Each rest line gives the loop's settled VCTRL with the tone far from lock, the output frequency measured
there, the tone-off sweep's frequency at that VCTRL, the loop's rest with the tone off, and the rest run's
tone with its least clear ratio (8 % needed from whole ratios, 1.5 % from half ratios). A start's side is
4 f_inj against the rest's measured frequency. Early (5 to 15 ns) and end (the last 10 ns) are the output
frequency against 4 f_inj.

"""
LINE = re.compile(r"^(?P<corner>\w+)\s+(?P<fout>[\d.]+) GHz\s+(?P<wiring>\S+)\s+(?P<side>[+-]\d+ %|re-lock)\s+"
                  r"code\s+(?P<code>\d+)(?:\s+rest (?P<vctrl>[\d.]+) V (?P<f_rest>[\d.]+) GHz\s+"
                  r"f_inj (?P<f_inj>[\d.]+) GHz)?\s+(?P<result>\S.*)$")


@dataclass
class Settling:
    final: float
    tau: float
    left: float
    spread: float


@dataclass
class Rest:
    vctrl: float
    frequency: float
    sweep: float
    off_vctrl: float
    off_frequency: float
    f_inj: float
    ratio: float
    margin: float
    settling: Settling


# --- measurements --------------------------------------------------------------------------------

def bin_means(time, values, start, width):
    """Time-weighted means of VALUES over the whole bins of WIDTH from START to the end of the record:
    (bin centres, means)."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise measure.MeasureError(f"time and values must be 1-D of the same length, got {time.shape} "
                                   f"and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("the record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time is not strictly increasing")
    if not (width > 0 and time[0] <= start):
        raise measure.MeasureError(f"bins of {width:g} s from {start:g} s do not fit a record from {time[0]:g} s")
    count = int(np.floor((time[-1] - start) / width * (1 + 1e-9)))
    if count < 1:
        raise measure.MeasureError(f"the record ends at {time[-1]:g} s, before one bin from {start:g} s")

    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    edges = start + width * np.arange(count + 1)
    return edges[:-1] + width / 2, np.diff(np.interp(edges, time, area)) / width


def exponential_fit(t, y, taus=TAU_RANGE):
    """Least squares of y = final + step exp(-(t - t[0]) / tau): (final, step, tau, rms residual)."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.size < 4 or t.shape != y.shape or not np.all(np.isfinite(y)):
        raise measure.MeasureError(f"an exponential fit needs four or more finite points, got {y.size}")

    def solve(log_tau):
        basis = np.column_stack([np.ones_like(t), np.exp(-(t - t[0]) / np.exp(log_tau))])
        coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
        return float(np.sqrt(np.mean((y - basis @ coefficients) ** 2))), coefficients

    # grid, then golden section between the best point's neighbours
    grid = np.linspace(*np.log(taus), 200)
    best = int(np.argmin([solve(log_tau)[0] for log_tau in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(left)[0] < solve(right)[0]:
            high = right
        else:
            low = left
    log_tau = (low + high) / 2
    rms, (final, step) = solve(log_tau)
    return float(final), float(step), float(np.exp(log_tau)), rms


def settling(time, values, start=FIT_FROM, width=FIT_BIN):
    """The value that a record's exponential tail settles to, confirmed by the tail's first two thirds."""
    centres, means = bin_means(time, values, start, width)
    if means.size < FIT_BINS:
        raise measure.MeasureError(f"{means.size} bins of {width * 1e9:g} ns from {start * 1e9:g} ns, "
                                   f"fewer than the {FIT_BINS} of a tail fit")
    final, step, tau, rms = exponential_fit(centres, means)
    part = 2 * means.size // 3
    spread = exponential_fit(centres[:part], means[:part])[0] - final
    left = -step * math.exp(-(time[-1] - centres[0]) / tau)

    problem = None
    if rms > FIT_TOLERANCE:
        problem = f"the tail is no exponential: {rms * 1e3:.1f} mV rms from the fit"
    elif abs(spread) > FIT_TOLERANCE:
        problem = f"the tail's first two thirds settle {spread * 1e3:+.1f} mV from the whole tail's {final:.4f}"
    elif abs(left) > FIT_LEFT:
        problem = f"{left * 1e3:+.1f} mV still to go at {time[-1] * 1e9:.0f} ns (tau {tau * 1e9:.0f} ns)"
    if problem is None:
        return Settling(final, tau, left, spread)

    # A tail that starts at its rest only wanders, and an exponential through it extrapolates
    # anywhere. Where every bin lies within the tolerance of the last third, that mean is the rest.
    last = float(np.mean(means[part:]))
    if np.all(np.abs(means - last) <= FIT_TOLERANCE):
        return Settling(last, math.nan, 0.0, float(np.mean(means[means.size // 3:part])) - last)
    raise measure.MeasureError(problem)


def curve_at(vctrl, control, frequency, half_width=CURVE_HALF_WIDTH):
    """Frequency of a tuning curve at VCTRL, from a straight line through its points within HALF_WIDTH."""
    control, frequency = np.asarray(control, dtype=float), np.asarray(frequency, dtype=float)
    if control.size < 2 or control.shape != frequency.shape:
        raise measure.MeasureError("the tuning curve needs two or more matching points")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(frequency))):
        raise measure.MeasureError("the tuning curve holds NaN or infinity")
    if not control.min() <= vctrl <= control.max():
        raise measure.MeasureError(f"VCTRL {vctrl:.4f} V is outside the tuning curve's "
                                   f"{control.min():.4f}..{control.max():.4f} V")
    near = np.abs(control - vctrl) <= half_width
    if np.count_nonzero(near) < 5:
        raise measure.MeasureError(f"fewer than five points of the tuning curve within {half_width * 1e3:g} mV "
                                   f"of {vctrl:.4f} V")
    return float(np.polyfit(control[near] - vctrl, frequency[near], 1)[1])


def rest_frequency(measured, v_measured, v_rest, control, frequency):
    """The frequency measured at V_MEASURED, moved along the tone-off curve to the rest's VCTRL."""
    return measured + curve_at(v_rest, control, frequency) - curve_at(v_measured, control, frequency)


def clearance(f_inj, low, high=None):
    """How clear the free-running frequencies LOW to HIGH keep of every ratio r x F_INJ in RATIOS, as the
    least distance over the clearance it needs (1 or more passes), and that ratio."""
    high = low if high is None else high
    if not (math.isfinite(f_inj) and math.isfinite(low) and math.isfinite(high) and 0 < low <= high and f_inj > 0):
        raise measure.MeasureError(f"tone {f_inj!r} and frequencies {low!r} to {high!r} are no positive, "
                                   f"increasing numbers")
    found = []
    for ratio, need in RATIOS:
        line = ratio * f_inj
        distance = 0.0 if low <= line <= high else min(abs(line / low - 1), abs(line / high - 1))
        found.append((distance / need, ratio))
    return min(found)


def rest_tone(low, high=None, limits=trim.F_INJ_HZ):
    """The tone within LIMITS that keeps the free-running frequencies LOW to HIGH clearest of RATIOS."""
    tones = np.arange(limits[0], limits[1] + TONE_STEP / 2, TONE_STEP)
    found = [clearance(tone, low, high)[0] for tone in tones]
    return float(tones[int(np.argmax(found))])


def held(frequency, f_inj, denominators=4, tolerance=REST_HELD):
    """The ratio (p, q) with q up to DENOMINATORS that FREQUENCY / F_INJ lies within TOLERANCE of, or None."""
    if not (math.isfinite(frequency) and math.isfinite(f_inj) and frequency > 0 and f_inj > 0):
        raise measure.MeasureError(f"frequency {frequency!r} and tone {f_inj!r} are no positive numbers")
    ratio = frequency / f_inj
    for q in range(1, denominators + 1):
        p = round(ratio * q)
        if p > 0 and abs(ratio * q / p - 1) < tolerance:
            return p, q
    return None


def offset_tone(f_rest, side, offset=OFFSET):
    """The tone that puts 4 f_inj OFFSET above (SIDE +1) or below (SIDE -1) F_REST."""
    if side not in (1, -1):
        raise measure.MeasureError(f"side must be +1 or -1, got {side!r}")
    if not (math.isfinite(f_rest) and f_rest > 0):
        raise measure.MeasureError(f"rest frequency {f_rest!r} is not a positive number")
    return f_rest * (1 + side * offset) / 4


def relock_times(time, vdiff, f_inj, tdrop, tback):
    """Lock time before TDROP, the offset over the last part of the gap, and the time to re-lock after TBACK."""
    time, vdiff = np.asarray(time, dtype=float), np.asarray(vdiff, dtype=float)
    if not (0 < tdrop < tback < time[-1]):
        raise measure.MeasureError(f"the tone gap {tdrop:g}..{tback:g} s does not fit the record to {time[-1]:g} s")
    before, after = time <= tdrop, time >= tback
    locked = measure.lock_time(time[before], vdiff[before], f_inj)
    drift = measure.frequency_hz(time, vdiff, tback - LATE_WINDOW, tback) / (4 * f_inj) - 1
    again = measure.lock_time(time[after], vdiff[after], f_inj)
    return locked, drift, None if again is None else again - tback


# --- the record ----------------------------------------------------------------------------------

def read_record(text):
    """The start and re-lock lines of a record, as dicts; a line whose result cannot be read raises."""
    found = []
    for line in text.splitlines():
        matched = LINE.match(line)
        if not matched:
            continue
        entry = {"corner": matched["corner"], "fout_ghz": float(matched["fout"]), "wiring": matched["wiring"],
                 "side": matched["side"], "code": int(matched["code"]), "locked_ns": None, "end_pct": None,
                 "relock_ns": None, "failed": None}
        for name in ("vctrl", "f_rest", "f_inj"):
            entry[name] = float(matched[name]) if matched[name] else None
        result = matched["result"]
        failed = re.match(r"(failed|no rest): (.*)$", result)
        if failed:
            entry["failed"] = failed[2]
        elif entry["vctrl"] is None:
            raise measure.MeasureError(f"no rest in: {line}")
        elif matched["side"] == "re-lock":
            again = re.search(r"re-locked\s+([\d.]+) ns after", result)
            if not (again or re.search(r"not re-locked|not locked by", result)):
                raise measure.MeasureError(f"cannot read the re-lock of: {line}")
            entry["relock_ns"] = float(again[1]) if again else None
        else:
            parts = re.match(r"early\s+[-+][\d.]+ %\s+(?:locked at\s+(?P<ns>[\d.]+) ns(?: \(beyond \d+ ns\))?|"
                             r"not locked)\s+end\s+(?P<end>[-+][\d.]+) %$", result)
            if not parts:
                raise measure.MeasureError(f"cannot read the result of: {line}")
            entry["locked_ns"] = float(parts["ns"]) if parts["ns"] else None
            entry["end_pct"] = float(parts["end"])
        found.append(entry)
    if not found:
        raise measure.MeasureError("no start lines in the record")
    return found


# --- runs ----------------------------------------------------------------------------------------

def tuning(runner, code, setup):
    """Free-running frequency against VCTRL at CODE, tone absent and VCTRL driven by the bench."""
    low, high = (share * setup.vdd for share in SWEEP_SPAN)
    stop = SWEEP_HOLD + SWEEP_RAMP
    ramp = (f"vhold {decks.PROBE} 0 pwl(0 {decks.number(low)} {decks.number(SWEEP_HOLD)} {decks.number(low)} "
            f"{decks.number(stop)} {decks.number(high)})")
    # from rest, the tank nodes 50 mV apart at the operating point, so the oscillator starts without
    # the tone; from a supply ramp the varactor gate bias still creeps through the sweep
    kick = f".ic v(outp)={decks.number(setup.vdd + 0.025)} v(outn)={decks.number(setup.vdd - 0.025)}"
    overrides = dict(finj=setup.f_inj, code=code, tstop=stop, vstart=low, powerup=0, atone=0)
    _, waves = runner.run(f"sweep_code{code}", overrides, [ramp, kick])
    return measure.tuning_curve(waves["time"], waves["vdiff"], waves[f"v({decks.PROBE})"], SWEEP_HOLD, stop)


def starts(runner, setup, log):
    """The band code whose tone-off tuning holds 4 x f_inj x (1 +- 4 %), and VCTRL for each side.

    We start at the band table's code and step once or twice towards the side that the curve misses,
    as the trim would: a higher code adds capacitance and lowers the curve. The datasheet's pull-in
    plot still starts this way.
    """
    code = bands.start_code(setup.fout_ghz, bands.read_bands())
    target = 4 * setup.f_inj
    tried = []
    for _ in range(SWEEP_CODES):
        control, frequency = tuning(runner, code, setup)
        tried.append(code)
        log(f"code {code}: free-running {frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz "
            f"for VCTRL {control.min():.3f} to {control.max():.3f} V")
        high, low = target * (1 + OFFSET), target * (1 - OFFSET)
        if frequency.max() < high and frequency.min() <= low:
            code -= 1
        elif frequency.min() > low and frequency.max() >= high:
            code += 1
        else:
            return code, {side: measure.control_for(target * (1 + side * OFFSET), control, frequency)
                          for side in (1, -1)}
        if code in tried or code not in bands.CODES:
            break
    raise decks.BenchError(f"no code of {tried} tunes over 4 x f_inj +- {100 * OFFSET:g} % "
                          f"within VCTRL {SWEEP_SPAN[0]:g} to {SWEEP_SPAN[1]:g} x VDD")


def end_point(time, vdiff, vctrl):
    """The frequency and the mean VCTRL over the last REST_WINDOW of a run."""
    window = time[-1] - REST_WINDOW
    return measure.frequency_hz(time, vdiff, window, time[-1]), float(bin_means(time, vctrl, window, REST_WINDOW)[1][-1])


def describe_tail(found, stop=None):
    if math.isnan(found.tau):
        return "flat tail"
    return f"tau {found.tau * 1e9:.0f} ns, {found.left * 1e3:+.1f} mV to go" + (f" at {stop * 1e9:.0f} ns" if stop else "")


def rest(runner, setup, code, curve, log):
    """The closed loop's VCTRL from power-up with the tone far from lock, and the frequency there.

    The loop runs about 2.7 % above the tone-off sweep at the same VCTRL (tt, 11 GHz, tone on or off),
    so the frequency is measured over the last 20 ns of a run and only moved along the sweep's slope to
    the settled VCTRL.
    """
    control, frequency = curve
    probe = f"v({decks.PROBE})"

    # tone off, to aim the tone; a tail that does not settle still aims it
    overrides = dict(finj=setup.f_inj, code=code, tstop=REST_OFF_STOP, vstart=setup.vdd / 2, powerup=decks.POWERUP,
                     atone=0)
    _, waves = runner.run("rest_tone_off", overrides)
    f_off, v_off = end_point(waves["time"], waves["vdiff"], waves[probe])
    try:
        off = settling(waves["time"], waves[probe])
        f_off, v_off = rest_frequency(f_off, v_off, off.final, control, frequency), off.final
        log(f"tone off: VCTRL {v_off:.4f} V ({describe_tail(off)}), {f_off / 1e9:.4f} GHz")
    except measure.MeasureError as error:
        log(f"tone off: {v_off:.4f} V, {f_off / 1e9:.4f} GHz at the end, {error}")

    # tone on
    vstart, low, high = v_off, f_off * (1 - REST_SPREAD), f_off * (1 + REST_SPREAD)
    tried = []
    for attempt in range(1, REST_TRIES + 1):
        f_inj = rest_tone(low, high)
        if f_inj in tried:
            break
        tried.append(f_inj)
        overrides = dict(finj=f_inj, code=code, tstop=REST_STOP, vstart=vstart, powerup=decks.POWERUP)
        try:
            _, waves = runner.run(f"rest_{attempt}", overrides)
        except ngspice.SimulationError as error:
            # the PD replica's HBT model stops a run now and then; a tone a few MHz away runs through
            log(f"rest {attempt}: tone {f_inj / 1e9:.5f} GHz, {error}")
            low, high = low * (1 + REST_NUDGE), high * (1 + REST_NUDGE)
            continue
        measured, v_measured = end_point(waves["time"], waves["vdiff"], waves[probe])
        try:
            found = settling(waves["time"], waves[probe])
        except measure.MeasureError as error:
            log(f"rest {attempt}: tone {f_inj / 1e9:.5f} GHz, {v_measured:.4f} V, {measured / 1e9:.4f} GHz at the "
                f"end, {error}")
            vstart, low, high = v_measured, measured, measured
            continue

        f_rest = rest_frequency(measured, v_measured, found.final, control, frequency)
        margin, ratio = clearance(f_inj, f_rest)
        caught = held(measured, f_inj)
        log(f"rest {attempt}: tone {f_inj / 1e9:.5f} GHz, VCTRL {found.final:.4f} V ({describe_tail(found)}), "
            f"{f_rest / 1e9:.4f} GHz, {ratio:g} f_inj {100 * (ratio * f_inj / f_rest - 1):+.1f} % from it "
            f"({margin:.2f} x its clearance)" + (f", held at {caught[0]}/{caught[1]} f_inj" if caught else ""))
        if margin >= 1 and not caught:
            return Rest(found.final, f_rest, curve_at(found.final, control, frequency), v_off, f_off, f_inj,
                        ratio, margin, found)
        span = REST_HELD_SPAN if caught and caught[1] == 1 else 0.0
        vstart, low, high = found.final, f_rest * (1 - span), f_rest * (1 + span)
    raise decks.BenchError(f"no rest clear of the tone's ratios after tones at "
                           f"{', '.join(f'{tone / 1e9:g}' for tone in tried)} GHz")


def pull_in(runner, setup, code, start, side):
    """Run from power-up at the rest with 4 f_inj OFFSET to SIDE: (lock time, early and end offsets)."""
    f_inj = offset_tone(start.frequency, side)
    overrides = dict(finj=f_inj, code=code, tstop=PULL_IN_STOP, vstart=start.vctrl, powerup=decks.POWERUP)
    _, waves = runner.run(f"pullin_{'above' if side > 0 else 'below'}", overrides)
    time, vdiff = waves["time"], waves["vdiff"]
    early = measure.frequency_hz(time, vdiff, *EARLY_WINDOW) / (4 * f_inj) - 1
    late = measure.frequency_hz(time, vdiff, time[-1] - LATE_WINDOW, time[-1]) / (4 * f_inj) - 1
    return measure.lock_time(time, vdiff, f_inj), early, late


def relock(runner, code, start, f_inj, t_lock):
    """Lock, then the tone off for RELOCK_GAP and back: (tdrop, tback, lock time, gap offset, re-lock time)."""
    tdrop = math.ceil((t_lock + RELOCK_MARGIN) * 1e9) * 1e-9 if t_lock is not None else RELOCK_DROP
    tback = tdrop + RELOCK_GAP
    overrides = dict(finj=f_inj, code=code, tstop=tback + RELOCK_AFTER, vstart=start.vctrl,
                     powerup=decks.POWERUP, tdrop=tdrop, tback=tback)
    _, waves = runner.run("relock", overrides)
    return (tdrop, tback, *relock_times(waves["time"], waves["vdiff"], f_inj, tdrop, tback))


def patched_cells(patch, work):
    """A copy of cells/ with PATCH applied, for a planted fault."""
    copy = Path(work).resolve() / "patched"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT / "cells", copy / "cells")
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(Path(patch).resolve())],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise decks.BenchError(f"{patch} does not apply: {done.stdout}{done.stderr}".strip())
    return copy / "cells"


# --- one point -----------------------------------------------------------------------------------

def percent(value, digits):
    """VALUE in %, rounded, without a negative zero."""
    return round(100 * value, digits) + 0.0


def describe_start(locked, early, late):
    text = f"early {percent(early, 1):+5.1f} %  "
    if locked is None:
        text += "not locked"
    else:
        text += f"locked at {locked * 1e9:6.1f} ns"
        if locked * 1e9 > LIMIT_NS:
            text += f" (beyond {LIMIT_NS:.0f} ns)"
    return text + f"  end {percent(late, 2):+6.2f} %"


def describe_relock(tdrop, tback, locked, drift, again):
    if locked is None:
        return f"not locked by the tone's drop at {tdrop * 1e9:.0f} ns"
    text = (f"locked at {locked * 1e9:.1f} ns, tone off {tdrop * 1e9:.0f} to {tback * 1e9:.0f} ns, "
            f"{percent(drift, 2):+.2f} % at its return, ")
    if again is None:
        return text + f"not re-locked within {RELOCK_AFTER * 1e9:.0f} ns"
    return text + f"re-locked {again * 1e9:.1f} ns after"


def one_point(corner, fout_ghz, work, patch=None, log=print):
    """Rest and both starts at one corner, band and wiring, and the re-lock at RELOCK_AT: the printed lines."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cells = patched_cells(patch, work) if patch else ROOT / "cells"
    setup = decks.standalone(corner, fout_ghz, work, "pullin", cells=cells)
    runner = decks.Runner(setup, log, probes=[decks.PROBE], template=TEMPLATE)
    label = f"{corner:4s} {fout_ghz:4.1f} GHz  {Path(patch).stem if patch else 'built'}"
    code = bands.start_code(fout_ghz, bands.read_bands())
    sides = {1: f"{100 * OFFSET:+.0f} %", -1: f"{-100 * OFFSET:+.0f} %"}
    relocks = (corner, fout_ghz) == RELOCK_AT and not patch
    lines = []

    try:
        curve = tuning(runner, code, setup)
        start = rest(runner, setup, code, curve, log)
    except ERRORS as error:
        names = [*sides.values()] + (["re-lock"] if relocks else [])
        lines += [f"{label}  {name}  code {code:2d}  no rest: {error}" for name in names]
        start = None
    if start:
        settled = start.settling
        lines.append(f"{label}  rest  code {code:2d}  VCTRL {start.vctrl:.4f} V  {start.frequency / 1e9:.4f} GHz "
                     f"(sweep {start.sweep / 1e9:.4f} GHz)  tone off {start.off_vctrl:.4f} V "
                     f"{start.off_frequency / 1e9:.4f} GHz  f_inj {start.f_inj / 1e9:.5f} GHz, {start.ratio:g} f_inj "
                     f"{100 * (start.ratio * start.f_inj / start.frequency - 1):+.1f} % ({start.margin:.2f} x its "
                     f"clearance)  {describe_tail(settled, REST_STOP)}")
        locks = {}
        for side, name in sides.items():
            f_inj = offset_tone(start.frequency, side)
            where = (f"{label}  {name}  code {code:2d}  rest {start.vctrl:.4f} V {start.frequency / 1e9:.4f} GHz  "
                     f"f_inj {f_inj / 1e9:.5f} GHz")
            try:
                locked, early, late = pull_in(runner, setup, code, start, side)
            except ERRORS as error:
                lines.append(f"{where}  failed: {error}")
                continue
            locks[side] = locked
            lines.append(f"{where}  {describe_start(locked, early, late)}")

        if relocks:
            # from the -4 % start where it locked, else with the tone at the rest
            if locks.get(-1) is not None:
                f_inj, t_lock = offset_tone(start.frequency, -1), locks[-1]
            else:
                f_inj, t_lock = start.frequency / 4, None
            where = (f"{label}  re-lock  code {code:2d}  rest {start.vctrl:.4f} V {start.frequency / 1e9:.4f} GHz  "
                     f"f_inj {f_inj / 1e9:.5f} GHz")
            try:
                lines.append(f"{where}  {describe_relock(*relock(runner, code, start, f_inj, t_lock))}")
            except ERRORS as error:
                lines.append(f"{where}  failed: {error}")

    lines.append(f"{label}  {runner.count} runs, {runner.cpu / 60:.1f} CPU-minutes")
    return [line.replace(f"{ROOT}/", "") for line in lines]


def failed(lines):
    return any("failed:" in line or "no rest:" in line for line in lines)


# --- every point ---------------------------------------------------------------------------------

def sweep_all(jobs, record, work):
    """Every corner and band, and at tt with the PD outputs crossed, JOBS points at a time."""
    points = [(corner, fout, None) for corner in CORNERS for fout in FOUTS]
    points += [("tt", fout, CROSSED) for fout in FOUTS]

    def job(point):
        corner, fout, patch = point
        folder = Path(work).resolve() / f"{corner}_{fout:g}ghz{'_crossed' if patch else ''}"
        command = [sys.executable, "-m", "ilfq.pullin", "--corner", corner, "--fout-ghz", str(fout),
                   "--work", str(folder)] + (["--patch", str(patch)] if patch else [])
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        lines = done.stdout.splitlines()
        if done.returncode != 0 and not failed(lines):
            tail = done.stderr.strip().splitlines()[-1:] or [""]
            lines.append(f"{corner:4s} {fout:4.1f} GHz  {Path(patch).stem if patch else 'built'}  "
                         f"failed: the run exited with {done.returncode}: {tail[0]}")
        return [line.replace(f"{ROOT}/", "") for line in lines]

    # the re-lock point is the longest, so it goes first
    order = sorted(points, key=lambda point: (point[:2] != RELOCK_AT or point[2] is not None))
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(order, pool.map(job, order)))
    text = LEGEND + "".join(line + "\n" for point in points for line in results[point])
    if record:
        sweeps.write_record(record, "ilfq.pullin", sys.argv[1:], text)
    print(text, end="")
    return 1 if failed(text.splitlines()) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.pullin", description=__doc__)
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--fout-ghz", type=float)
    parser.add_argument("--patch", help="a planted fault to apply to a copy of the cells")
    parser.add_argument("--work", help="work folder (default: a new folder under build/pullin)")
    parser.add_argument("--all", action="store_true", help="every corner and band, and the crossed PD at tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record", help="with --all: write the results here, after the command line")
    options = parser.parse_args(argv)
    if options.all:
        return sweep_all(options.jobs, options.record, options.work or ROOT / "build" / "pullin")
    if options.corner is None or options.fout_ghz is None:
        parser.error("give --corner and --fout-ghz, or --all")
    if options.work is None:
        (ROOT / "build" / "pullin").mkdir(parents=True, exist_ok=True)
    work = options.work or tempfile.mkdtemp(prefix=f"{options.corner}_{options.fout_ghz:g}ghz_",
                                            dir=ROOT / "build" / "pullin")
    log_path = Path(work) / "pullin.log"
    Path(work).mkdir(parents=True, exist_ok=True)

    def log(line):
        with open(log_path, "a") as file:
            file.write(line + "\n")
    lines = one_point(options.corner, options.fout_ghz, work, options.patch, log)
    print("\n".join(lines))
    return 1 if failed(lines) else 0


if __name__ == "__main__":
    sys.exit(main())
