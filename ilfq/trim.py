"""Tester trim: the band code whose settled VTEST sits at mid-rail, then the offset code that rests the
unlocked loop at that band's locked VTEST."""

import math
import sys
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from ilfq import measure

F_INJ_HZ = (2.5e9, 3.0e9)


class TrimError(RuntimeError):
    pass


class NotSettled(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    vtest: float
    steps: list


def to_stderr(line):
    print(line, file=sys.stderr, flush=True)


def settled(time, vtest, window=5e-9, tolerance=2e-3, limit=150e-9, blank=0.0):
    """First time after BLANK at which VTEST has moved by less than TOLERANCE over the WINDOW before it."""
    time = np.asarray(time, dtype=float)
    vtest = np.asarray(vtest, dtype=float)
    if time.ndim != 1 or time.shape != vtest.shape or len(time) < 2:
        raise ValueError(f"time and VTEST must be matching records of two or more points, "
                         f"got shapes {time.shape} and {vtest.shape}")
    if not (np.isfinite(time).all() and np.isfinite(vtest).all()):
        raise ValueError("the VTEST record holds a NaN or infinite value")
    if (np.diff(time) < 0).any():
        raise ValueError("the time axis of the VTEST record runs backwards")
    if limit < window:
        raise ValueError(f"the settling limit {limit * 1e9:.1f} ns is shorter than the window {window * 1e9:.1f} ns")

    length = time[-1] - time[0]
    if length < window * (1 - 1e-9):
        raise NotSettled(f"the record is {length * 1e9:.1f} ns long, "
                         f"shorter than the {window * 1e9:.1f} ns settling window")

    # Candidates from one window to the limit. The slack keeps a sample that lands exactly
    # one window in, give or take rounding of the time axis.
    elapsed = time - time[0]
    candidates = np.flatnonzero((elapsed >= (blank + window) * (1 - 1e-9)) & (elapsed <= limit * (1 + 1e-9)))
    if not len(candidates):
        raise NotSettled(f"the record has no sample between {(blank + window) * 1e9:.1f} and {limit * 1e9:.1f} ns")
    opening = np.searchsorted(time, time - window, side="right")
    edge = np.interp(time - window, time, vtest)

    for index in candidates:
        inside = vtest[opening[index]:index + 1]
        spread = max(inside.max(), edge[index]) - min(inside.min(), edge[index])
        if spread < tolerance:
            return float(time[index]), float(vtest[index])

    moved = f"it moved {spread * 1e3:.1f} mV over the last {window * 1e9:.1f} ns"
    if length < limit * (1 - 1e-9):
        raise NotSettled(f"the record ends at {length * 1e9:.1f} ns before VTEST settles ({moved})")
    raise NotSettled(f"VTEST has not settled by {limit * 1e9:.1f} ns ({moved})")


# Each settle run starts at power-up. The bias is up within about 3 ns, the oscillator starts and the
# injection takes hold within about 10 ns, and VTEST jumps meanwhile, so the tester reads only after this.
START_BLANK = 15e-9

LOCKED_DEG = 5.0
CODE_STEP = 0.03
DRIFT_CYCLES = 20


class Step(NamedTuple):
    code: int
    vtest: float
    settle_time: float
    locked: bool
    f_out: float
    drift_deg: float


def judge(waves, f_inj):
    """Drift of the output phase over the last 20 whole tone cycles, and the output frequency over them."""
    time, vdiff = waves["time"], waves["vdiff"]
    cycles = int(time[-1] * f_inj * (1 + 1e-9))
    t_end = cycles / f_inj
    phases = measure.cycle_phases_deg(time, vdiff, f_inj, t_end, DRIFT_CYCLES)
    f_out = measure.frequency_hz(time, vdiff, t_end - DRIFT_CYCLES / f_inj, t_end)
    return measure.drift_deg(phases), f_out


def measure_code(code, run, f_inj):
    """Lock from the output first, as a counter on the LO would tell; VTEST is read only when locked."""
    try:
        waves = run(code)
    except Exception as error:
        raise TrimError(f"trim: the run at code {code} failed: {error}") from error
    try:
        drift, f_out = judge(waves, f_inj)
        time, vtest = waves["time"], waves["v(vtest)"]
        if not drift < LOCKED_DEG:
            return Step(code, float(vtest[-1]), float("nan"), False, f_out, drift)
        settle_time, value = settled(time, vtest, blank=START_BLANK)
    except NotSettled as error:
        raise TrimError(f"trim: at code {code}, locked, but {error}") from error
    except (ValueError, measure.MeasureError) as error:
        raise TrimError(f"trim: the run at code {code} gave a bad record: {error}") from error
    return Step(code, value, settle_time, True, f_out, drift)


def describe(step, f_target):
    if step.locked:
        return (f"trim: code {step.code:2d}  locked (drift {step.drift_deg:.2f} deg)  VTEST {step.vtest:.4f} V  "
                f"settled at {step.settle_time * 1e9:.1f} ns")
    return (f"trim: code {step.code:2d}  not locked (drift {step.drift_deg:.0f} deg)  output "
            f"{step.f_out / 1e9:.4f} GHz, {100 * (step.f_out / f_target - 1):+.2f} % from 4 x f_inj")


def trim(f_inj_hz, run, vdd, start, codes=range(16), log=to_stderr):
    """Step the band code from START until the settled VTEST of a locked code crosses VDD/2.

    A locked code steps towards mid-rail and the nearer of the last two locked codes is kept. An unlocked
    code steps towards the frequency that its output shows, by as many codes as its offset spans: a
    higher code adds tank capacitance, so an output above 4 x f_inj asks for a higher code. A locked
    code whose neighbour on the way to mid-rail does not lock is kept.
    """
    low, high = F_INJ_HZ
    if not low <= f_inj_hz <= high:
        raise TrimError(f"trim: injection tone {f_inj_hz / 1e9:.2f} GHz is outside "
                        f"{low / 1e9:.2f}..{high / 1e9:.2f} GHz")
    if not vdd > 0:
        raise TrimError(f"trim: VDD {vdd} V is not a positive supply")
    codes = list(codes)
    if start not in codes:
        raise TrimError(f"trim: start code {start} is outside codes {codes[0]}..{codes[-1]}")

    middle = vdd / 2
    f_target = 4 * f_inj_hz
    steps = []
    index = codes.index(start)
    while True:
        step = measure_code(codes[index], run, f_inj_hz)
        steps.append(step)
        log(describe(step, f_target))
        previous = steps[-2] if len(steps) > 1 else None

        if step.locked:
            above = step.vtest > middle
            if previous is not None and previous.locked and above != (previous.vtest > middle):
                nearer = min(steps[-2:], key=lambda each: abs(each.vtest - middle))
                return TrimResult(nearer.code, nearer.vtest, steps)
            # VTEST rises with the code
            direction = -1 if above else 1
            index += direction
        else:
            if previous is not None and previous.locked:
                return TrimResult(previous.code, previous.vtest, steps)
            direction = 1 if step.f_out > f_target else -1
            # as many whole codes as the output's offset spans, taking a code as CODE_STEP (the largest
            # step in the bank, so the jump falls short rather than past), and never past the end of
            # the range while a code short of it is left
            jump = max(1, int(abs(step.f_out / f_target - 1) / CODE_STEP))
            target = min(max(index + direction * jump, 0), len(codes) - 1)
            index = target if target != index else index + direction

        if not 0 <= index < len(codes):
            end = "lowest" if direction < 0 else "highest"
            if step.locked:
                side = "above" if step.vtest > middle else "below"
                raise TrimError(f"trim: VTEST {step.vtest:.2f} V is still {side} mid-rail {middle:.2f} V "
                                f"at code {step.code}, the {end} code")
            raise TrimError(f"trim: code {step.code}, the {end} code, does not lock "
                            f"(output {step.f_out / 1e9:.4f} GHz against {f_target / 1e9:.4f} GHz)")
        earlier = next((each for each in steps if each.code == codes[index]), None)
        if earlier is not None:
            if step.locked and not earlier.locked:
                return TrimResult(step.code, step.vtest, steps)
            raise TrimError(f"trim: code {earlier.code} again after code {step.code}: "
                            f"no code between them locks")


# --- offset code -------------------------------------------------------------------------------------

OFFSET_CODES = range(32)
OFFSET_START = 16
OFFSET_PROBE = 8


class OffsetResult(NamedTuple):
    code: int
    rest: float
    steps: list


def offset_trim(read_rest, target, start=OFFSET_START, codes=OFFSET_CODES, log=to_stderr):
    """Step the offset code until the unlocked loop's rest VTEST sits nearest TARGET, the band's locked
    VTEST. READ_REST(code) gives the settled rest VTEST with the tone detuned far from lock.

    A higher code raises VDN - VDP, and so the rest. The first two reads (START, then OFFSET_PROBE codes
    towards TARGET) give the rest's step a code, from which we jump to the code that should cross, and
    then step one code at a time until the rest crosses TARGET, keeping the nearer of the last two.
    """
    codes = list(codes)
    if start not in codes:
        raise TrimError(f"offset trim: start code {start} is outside codes {codes[0]}..{codes[-1]}")
    if not math.isfinite(target):
        raise TrimError(f"offset trim: target VTEST {target!r} is not a number")
    read = {}

    def rest_at(code):
        if code not in read:
            try:
                value = float(read_rest(code))
            except NotSettled as error:
                raise TrimError(f"offset trim: at code {code} the rest never settled: {error}") from error
            except Exception as error:
                raise TrimError(f"offset trim: the rest run at code {code} failed: {error}") from error
            if not math.isfinite(value):
                raise TrimError(f"offset trim: the rest at code {code} is not a number")
            read[code] = value
            log(f"offset trim: code {code:2d}  rest VTEST {value:.4f} V  against {target:.4f} V")
        return read[code]

    first = rest_at(start)
    direction = 1 if first < target else -1
    probe = min(max(start + direction * OFFSET_PROBE, codes[0]), codes[-1])
    if probe == start:
        raise TrimError(f"offset trim: the rest {first:.4f} V needs a code beyond {start}, the end of the range")
    slope = (rest_at(probe) - first) / (probe - start)
    if not slope > 0:
        raise TrimError(f"offset trim: the rest does not rise with the code ({first:.4f} V at code {start}, "
                        f"{read[probe]:.4f} V at code {probe})")
    code = min(max(int(round(start + (target - first) / slope)), codes[0]), codes[-1])

    # one code at a time until the rest crosses the target
    while True:
        value = rest_at(code)
        step = 1 if value < target else -1
        neighbour = code + step
        if neighbour not in codes:
            side = "below" if step > 0 else "above"
            raise TrimError(f"offset trim: the rest {value:.4f} V is still {side} {target:.4f} V at code {code}, "
                            f"the end of the range")
        other = rest_at(neighbour)
        if (other < target) != (value < target) or other == target:
            nearer = min((code, neighbour), key=lambda each: abs(read[each] - target))
            steps = [(each, read[each]) for each in read]
            return OffsetResult(nearer, read[nearer], steps)
        code = neighbour
