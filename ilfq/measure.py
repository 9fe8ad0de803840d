"""Figures of merit from the quadrupler benches' waveforms (numpy only).

The benches write waveforms with ngspice's `wrdata` after `set wr_singlescale` and `set wr_vecnames`:
one header line of vector names (the first is `time`), then whitespace-separated numbers, time first,
at non-uniform steps. Every function raises MeasureError on bad input rather than return a wrong figure.

Phases are referred to absolute time: a carrier cos(2*pi*f*t + phi) has phase phi.
"""

from pathlib import Path

import numpy as np

POINTS_PER_OUTPUT_PERIOD = 128  # uniform resample for the correlations and DFTs (64 at least)
OUTPUT_HARMONIC = 4  # f_out = 4 * f_inj


class MeasureError(ValueError):
    pass


class Table(dict):
    """Vector name to array; asking for a vector that the file does not hold raises MeasureError."""

    def __missing__(self, name):
        raise MeasureError(f"no vector {name!r} in the waveforms; they hold {', '.join(self)}")


def read_table(path):
    """Lower-cased vector names to arrays, including "time" (a Table: a missing name raises MeasureError)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise MeasureError(f"cannot read waveform file {path}: {err.strerror or err}") from None
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: no header line of vector names")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, expected 'time'")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: empty line")
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}: {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row, col = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path}:{row + 2}: {names[col]} is {data[row, col]}")
    # ngspice writes several rows at one breakpoint whose times differ below wrdata's 11 digits; the
    # last of them stands for that time, and _check_time still refuses a time that goes back
    data = data[np.append(data[1:, 0] != data[:-1, 0], True)]
    table = Table(zip(names, data.T.copy()))
    _check_time(table["time"], where=str(path))
    return table


def cycle_phases_deg(time, vdiff, f_inj, t_end, cycles):
    """Output phase against 4*f_inj for each of the `cycles` tone cycles ending at t_end, unwrapped, in degrees.

    Each value is the angle of the correlation of vdiff with exp(-j*2*pi*4*f_inj*t) over one tone cycle.
    """
    t, v = _record(time, vdiff, f_inj, t_end, cycles)
    product = (v * np.exp(-2j * np.pi * OUTPUT_HARMONIC * f_inj * t)).reshape(cycles, -1)
    return np.degrees(np.unwrap(np.angle(product.sum(axis=1))))


def drift_deg(phases):
    """Spread (max minus min) of the phases, in degrees."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasureError(f"phases must be a non-empty 1-D array of finite values, got {phases!r}")
    return float(np.ptp(phases))


def spur_dbc(time, vdiff, f_inj, t_end, cycles):
    """Sidebands at 3*f_inj and 5*f_inj against the carrier at 4*f_inj, in dBc: (worst, lower, upper).

    A rectangular-window DFT over exactly `cycles` whole tone cycles ending at t_end.
    """
    t, v = _record(time, vdiff, f_inj, t_end, cycles)
    lower, carrier, upper = (abs(np.sum(v * np.exp(-2j * np.pi * k * f_inj * t))) for k in (3, 4, 5))
    if carrier == 0:
        raise MeasureError(f"no carrier at {OUTPUT_HARMONIC * f_inj:g} Hz to refer the sidebands to")
    with np.errstate(divide="ignore"):
        lower, upper = (float(20 * np.log10(side / carrier)) for side in (lower, upper))
    return max(lower, upper), lower, upper


def swing_mv(time, vdiff, f_out, t_start, t_end):
    """Smallest half peak-to-peak over the whole output periods from t_start to t_end, in mV."""
    time, vdiff = _check_signal(time, vdiff)
    _check_positive(f_out=f_out)
    t_start, t_end = _check_window(time, t_start, t_end)
    periods = int(np.floor((t_end - t_start) * f_out * (1 + 1e-9)))
    if periods < 1:
        raise MeasureError(f"window {t_start:g}..{t_end:g} s holds no whole output period of {1 / f_out:g} s")
    swings = []
    for edge in t_start + np.arange(periods) / f_out:
        first, last = np.searchsorted(time, [edge, edge + 1 / f_out], side="left")
        inside = np.concatenate([vdiff[first:last], np.interp([edge, edge + 1 / f_out], time, vdiff)])
        swings.append(np.ptp(inside) / 2)
    return 1e3 * float(min(swings))


def frequency_hz(time, signal, t_start, t_end):
    """Mean frequency from the rising zero crossings between t_start and t_end (linear interpolation)."""
    time, signal = _check_signal(time, signal)
    t_start, t_end = _check_window(time, t_start, t_end)
    inside = (time >= t_start) & (time <= t_end)
    t, v = time[inside], signal[inside]
    rising = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if len(rising) < 2:
        raise MeasureError(f"fewer than two rising zero crossings from {t_start:g} to {t_end:g} s")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def lock_time(time, vdiff, f_inj, cycles=20, limit_deg=5.0):
    """End of the first window of CYCLES tone cycles from which every later window drifts less than LIMIT_DEG.

    The output phase is taken once per tone cycle from the start of the record. Returns None when the
    last window drifts LIMIT_DEG or more, so the record never locked.
    """
    time, vdiff = _check_signal(time, vdiff)
    _check_positive(f_inj=f_inj)
    held = int(np.floor((time[-1] - time[0]) * f_inj * (1 + 1e-9)))
    if held < cycles:
        raise MeasureError(f"the record holds {held} tone cycles, fewer than the {cycles} of a lock window")
    t_end = time[0] + held / f_inj
    phases = cycle_phases_deg(time, vdiff, f_inj, t_end, held)
    locked = locked_cycles(phases, cycles, limit_deg)
    return None if locked is None else float(time[0] + locked / f_inj)


def locked_cycles(phases, cycles=20, limit_deg=5.0):
    """Tone cycles from the first phase to the end of the first window of CYCLES phases (degrees, one a
    tone cycle) from which every later window spreads less than LIMIT_DEG; None if the last one does not."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < cycles or not np.all(np.isfinite(phases)):
        raise MeasureError(f"need {cycles} or more finite phases, one a tone cycle")
    windows = np.lib.stride_tricks.sliding_window_view(phases, cycles)
    drifts = np.ptp(windows, axis=1)
    if not drifts[-1] < limit_deg:
        return None
    unlocked = np.flatnonzero(drifts >= limit_deg)
    first = unlocked[-1] + 1 if len(unlocked) else 0
    return int(first + cycles)


def tuning_curve(time, vdiff, vctrl, t_start, t_end):
    """Frequency of each output period from t_start to t_end against VCTRL at its middle, sorted by VCTRL."""
    time, vdiff = _check_signal(time, vdiff)
    _, vctrl = _check_signal(time, vctrl, what="VCTRL")
    t_start, t_end = _check_window(time, t_start, t_end)
    inside = np.flatnonzero((time >= t_start) & (time <= t_end))
    t, v = time[inside], vdiff[inside]
    rising = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if len(rising) < 3:
        raise MeasureError(f"fewer than three rising zero crossings from {t_start:g} to {t_end:g} s")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    middles = (crossings[1:] + crossings[:-1]) / 2
    control = np.interp(middles, time, vctrl)
    frequency = 1 / np.diff(crossings)
    order = np.argsort(control, kind="stable")
    return control[order], frequency[order]


def control_for(frequency, control, tuning):
    """VCTRL at which a monotonic tuning curve reaches FREQUENCY (linear between its points)."""
    control, tuning = np.asarray(control, dtype=float), np.asarray(tuning, dtype=float)
    if control.ndim != 1 or control.shape != tuning.shape or control.size < 2:
        raise MeasureError("the tuning curve needs two or more matching points")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(tuning))):
        raise MeasureError("the tuning curve holds NaN or infinity")
    slope = np.sign(tuning[-1] - tuning[0])
    if slope == 0:
        raise MeasureError("the tuning curve is flat")
    if not tuning.min() <= frequency <= tuning.max():
        raise MeasureError(f"{frequency / 1e9:.4f} GHz is outside the tuning curve's "
                           f"{tuning.min() / 1e9:.4f}..{tuning.max() / 1e9:.4f} GHz")
    order = np.argsort(slope * tuning, kind="stable")
    return float(np.interp(slope * frequency, slope * tuning[order], control[order]))


def vce_max(time, devices, t_start=0.0):
    """Largest collector-to-emitter voltage over all devices from t_start on: (value, device name)."""
    time = _check_time(time)
    if not devices:
        raise MeasureError("no devices given")
    if not time[0] - _slack(time) <= t_start <= time[-1]:
        raise MeasureError(f"t_start {t_start:g} s is outside the data {time[0]:g}..{time[-1]:g} s")
    keep = time >= t_start
    best = None
    for name, (collector, emitter) in devices.items():
        _, vc = _check_signal(time, collector, what=f"{name} collector")
        _, ve = _check_signal(time, emitter, what=f"{name} emitter")
        value = float(np.max(vc[keep] - ve[keep]))
        if best is None or value > best[0]:
            best = (value, name)
    return best


def average_power_mw(time, v_supply, i_drawn, t_start, t_end):
    """Time-weighted average of v*i from t_start to t_end (trapezoid on the non-uniform grid), in mW."""
    time, v = _check_signal(time, v_supply, what="supply voltage")
    _, i = _check_signal(time, i_drawn, what="supply current")
    t_start, t_end = _check_window(time, t_start, t_end)
    inside = (time > t_start) & (time < t_end)
    t = np.concatenate([[t_start], time[inside], [t_end]])
    p = np.concatenate([np.interp([t_start], time, v * i), (v * i)[inside], np.interp([t_end], time, v * i)])
    return 1e3 * float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(t)) / (t_end - t_start))


def spectrum(time, vdiff, t_end, cycles, f_inj):
    """One-sided magnitude spectrum over the whole-cycle record, in dB against the carrier at 4*f_inj."""
    t, v = _record(time, vdiff, f_inj, t_end, cycles)
    magnitude = np.abs(np.fft.rfft(v))
    carrier = magnitude[OUTPUT_HARMONIC * cycles]
    if carrier == 0:
        raise MeasureError(f"no carrier at {OUTPUT_HARMONIC * f_inj:g} Hz to refer the spectrum to")
    frequencies = np.fft.rfftfreq(v.size, t[1] - t[0])
    return frequencies, 20 * np.log10(np.maximum(magnitude, carrier * 1e-15) / carrier)


# --- checks and the uniform record ---------------------------------------------------------------

def _record(time, vdiff, f_inj, t_end, cycles):
    """vdiff resampled uniformly over `cycles` whole tone cycles ending at t_end (t_end itself excluded)."""
    time, vdiff = _check_signal(time, vdiff)
    _check_positive(f_inj=f_inj)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    t_start = t_end - cycles / f_inj
    if t_start < time[0] - _slack(time):
        held = int(np.floor((t_end - time[0]) * f_inj))
        raise MeasureError(f"asked for {cycles} tone cycles ending at {t_end:g} s, the data holds {held}")
    _check_window(time, t_start, t_end)
    points = cycles * OUTPUT_HARMONIC * POINTS_PER_OUTPUT_PERIOD
    t = t_start + np.arange(points) * ((t_end - t_start) / points)
    return t, np.interp(t, time, vdiff)


def _check_time(time, where="time"):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"{where}: time must be a 1-D array of at least 2 points, got shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise MeasureError(f"{where}: time holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        at = int(np.argmax(np.diff(time) <= 0))
        raise MeasureError(f"{where}: time is not strictly increasing at index {at + 1} "
                           f"({time[at]:g} then {time[at + 1]:g})")
    return time


def _check_signal(time, values, what="signal"):
    time = _check_time(time)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError(f"{what} has shape {values.shape}, time has {time.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} holds NaN or infinity")
    return time, values


def _check_positive(**numbers):
    for name, number in numbers.items():
        if not (np.isfinite(number) and number > 0):
            raise MeasureError(f"{name} must be a positive number, got {number!r}")


def _slack(time):
    """Rounding allowance at the window edges (a bench's t_end may differ from the last step by an ulp)."""
    return 1e-9 * (time[-1] - time[0])


def _check_window(time, t_start, t_end):
    if not (np.isfinite(t_start) and np.isfinite(t_end) and t_start < t_end):
        raise MeasureError(f"window {t_start!r}..{t_end!r} s is not an increasing pair of times")
    if t_start < time[0] - _slack(time) or t_end > time[-1] + _slack(time):
        raise MeasureError(f"window {t_start:g}..{t_end:g} s is outside the data {time[0]:g}..{time[-1]:g} s")
    return max(t_start, time[0]), min(t_end, time[-1])


def turn_spectrum(theta, values):
    """Harmonic orders and weighted complex amplitudes of one turn of samples (THETA in radians at equal
    steps), for turn_value."""
    theta, values = np.asarray(theta, dtype=float), np.asarray(values, dtype=float)
    count = len(values)
    if theta.shape != values.shape or count < 4 or not np.all(np.isfinite(values)):
        raise MeasureError(f"a turn needs four or more finite samples at its phases, got {count}")
    step = theta[1] - theta[0]
    if not (np.allclose(np.diff(theta), step) and abs(step * count - 2 * np.pi) < 1e-6):
        raise MeasureError("the samples are not one turn at equal steps")
    orders = np.arange(count // 2 + 1)
    weight = np.where((orders == 0) | (2 * orders == count), 1.0, 2.0)
    return orders, weight * np.fft.rfft(values) / count * np.exp(-1j * orders * theta[0])


def turn_value(spectrum, at, derivative=False):
    """The trigonometric interpolant of a turn's spectrum at AT (radians), or its slope per radian: exact
    for samples with no harmonic above N/2 - 1 of N points."""
    orders, amplitudes = spectrum
    rotation = np.exp(1j * np.multiply.outer(np.asarray(at, dtype=float), orders))
    return (amplitudes * rotation * (1j * orders if derivative else 1)).real.sum(axis=-1)


def turn_interpolant(theta, values, at, derivative=False):
    return turn_value(turn_spectrum(theta, values), at, derivative)
