"""Behavioural model of the ILFQ: injection lock, frequency-tracking loop, spur and phase noise.

Every parameter is a figure of a block run at one corner and band (ilfq.model_bench); nothing here is
typed in from a simulation. Phases are in radians of output phase unless a name says degrees, and theta
is the output's phase against four times the tone, zero where the injector's pulse is in phase with
the oscillator's own current (Adler's angle).
"""

import math
from dataclasses import dataclass, fields
from functools import cached_property

import numpy as np

from ilfq import measure

BOLTZMANN = 1.380649e-23
OFFSET_SIGMAS = 4.0
PULL_IN_OFFSET = 0.04
NOISE_OFFSET = 1e6
TONE_NOISE_DBC = -140.0
HARMONIC = 4
LOCKED_DEG = 5.0
DRIFT_CYCLES = 20
STEPS_PER_CYCLE = 16
HORIZON = 400e-9


class ModelError(ValueError):
    pass


@dataclass
class Loop:
    """The loop at one corner and band. Arrays are numpy arrays; everything else a float in SI units."""

    f_out: float              # band centre, four times the tone at lock
    temperature: float        # kelvin

    # tank and oscillator (tail off for the tank's own figures)
    f0: float
    r_p: float                # differential parallel resistance
    q: float
    amplitude: float          # differential, zero to peak, while running
    noise_factor: float
    z3: float                 # |Z| of the differential tank at 3 and 5 f_inj
    z5: float
    control: np.ndarray       # free-running frequency against VCTRL, tone absent
    frequency: np.ndarray
    c_varactor: float         # on VCTRL while running

    # injector at its in-phase point, and its current over the PD's turn
    i3: float
    i4: float
    i5: float
    injected: np.ndarray      # injected current at 4 f_inj at each pd_theta, complex, tank-driven part out
    tank_voltage: np.ndarray  # V(OUTP) at 4 f_inj at each pd_theta, complex
    injector_noise: float     # cycle-averaged collector noise current PSD near f_out, A^2/Hz
    replica_noise: float
    replica_i4: float

    # PD against the bench's tank phase; in_phase is the bench phase of Adler's zero
    pd_theta: np.ndarray
    pd_output: np.ndarray     # mean VDN - VDP
    in_phase: float
    k_pd: float               # V/rad at the loop's null
    kick3: float              # PD's differential current into the tank at 3 and 5 f_inj
    kick5: float
    ripple: float             # VDN - VDP at f_inj at the null
    ripple_transfer: float    # |VCTRL / (VDN - VDP)| at f_inj, filter and OTA

    # path from the PD output to VCTRL (small signal, through the top level), and the OTA
    path_frequency: np.ndarray
    path: np.ndarray          # VCTRL per volt of ideal PD output, complex
    pd_pole: float            # PD output node
    ota_input: np.ndarray     # OTA's output current into VCTRL against its input, output held at v_mid
    ota_current: np.ndarray
    v_mid: float
    r_out: float              # OTA's output resistance, A / gm
    mirror_pole: float
    c_ota: float              # OTA's own capacitance on VCTRL
    r_zero: float
    c_loop: float
    control_low: float        # the OTA's output range, the rails of VCTRL
    control_high: float

    # offset and noise at the PD output
    offset_sigma: float
    ftl_noise: float          # V/sqrt(Hz) at NOISE_OFFSET, referred to the PD output

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            finite = np.all(np.isfinite(value)) if isinstance(value, np.ndarray) else math.isfinite(value)
            if not finite:
                raise ModelError(f"parameter {field.name} is not finite: {value!r}")
        positive = ("f_out", "temperature", "f0", "r_p", "q", "amplitude", "noise_factor", "z3", "z5",
                    "c_varactor", "i4", "replica_i4", "k_pd", "pd_pole", "r_out", "mirror_pole", "r_zero",
                    "c_loop", "offset_sigma", "ftl_noise")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ModelError(f"parameter {name} must be positive, got {getattr(self, name)!r}")
        if self.control.shape != self.frequency.shape or self.control.size < 3 or np.any(np.diff(self.control) <= 0):
            raise ModelError("the tuning curve needs three or more points at rising VCTRL")
        if self.ota_input.shape != self.ota_current.shape or np.any(np.diff(self.ota_input) <= 0):
            raise ModelError("the OTA's transfer needs points at rising input")
        if self.path.shape != self.path_frequency.shape or np.any(np.diff(self.path_frequency) <= 0):
            raise ModelError("the path response needs points at rising frequency")
        step = np.diff(self.pd_theta)
        if (self.pd_theta.shape != self.pd_output.shape or self.injected.shape != self.pd_theta.shape
                or self.tank_voltage.shape != self.pd_theta.shape or len(step) < 3 or not np.allclose(step, step[0])
                or not math.isclose(step[0] * len(self.pd_theta), 2 * math.pi, rel_tol=1e-6)):
            raise ModelError("the PD characteristic needs one turn at equal steps")

    @cached_property
    def characteristic(self):
        """The PD characteristic's spectrum over the turn."""
        return measure.turn_spectrum(self.pd_theta, self.pd_output)

    @cached_property
    def injection(self):
        """The injection's pull over the turn as a spectrum, in Hz."""
        return injection_spectrum(self.f0, self.q, self.amplitude, self.r_p, self.pd_theta, self.injected,
                                  self.tank_voltage)

    @property
    def f_inj(self):
        return self.f_out / HARMONIC

    @property
    def sign(self):
        """+1 where a rise of VDN - VDP raises VCTRL, as the top level wires the OTA."""
        return 1.0 if self.path[0].real > 0 else -1.0


# --- injection --------------------------------------------------------------------------------------

def lock_range(f0, q, i_injected, amplitude, r_p):
    """Adler's one-sided lock range f_L = f0 / (2 Q) x I_inj / I_osc, in Hz.

    The injected current goes into one tank node, so half of it drives the differential mode, and the
    oscillator's own current I_osc = V / R_p is the one that holds the differential swing V against the
    tank's loss.
    """
    oscillator = amplitude / r_p
    return f0 / (2 * q) * (i_injected / 2) / oscillator


def adler(loop):
    """Adler's one-sided lock range from the injector's current at its in-phase point, in Hz."""
    return lock_range(loop.f0, loop.q, loop.i4, loop.amplitude, loop.r_p)


def injection_spectrum(f0, q, amplitude, r_p, theta, injected, tank_voltage):
    """The injection's pull on the output frequency over the turn THETA, as a spectrum in Hz:
    (f0 / 2Q) (I_q / 2) / I_osc, where I_q is the injected current's part in quadrature with the
    oscillator's own current (drawn from OUTP at its trough), positive where it leads, and
    I_osc = V / R_p."""
    own = -tank_voltage / abs(tank_voltage)
    quadrature = (np.asarray(injected) / own).imag
    return measure.turn_spectrum(theta, f0 / (2 * q) / 2 / (amplitude / r_p) * quadrature)


def edges(spectrum, points=720):
    """The least and greatest pull over the turn of a pull spectrum, in Hz."""
    values = measure.turn_value(spectrum, np.linspace(-math.pi, math.pi, points, endpoint=False))
    return float(values.min()), float(values.max())


def pull(loop, theta, derivative=False):
    """The injection's pull on the output frequency at Adler's angle THETA, in Hz (or its slope per
    radian): (f0 / 2Q) (I_q / 2) / I_osc with the measured quadrature current I_q. For a current of
    fixed size this is -f_L sin(theta); ours is weaker away from the in-phase point, where the pulse
    meets the tank at another phase."""
    return measure.turn_value(loop.injection, np.asarray(theta) + loop.in_phase, derivative)


def lock_edges(loop):
    """The tone's lowest and highest offset from the free-running frequency (times four) that the
    injection holds, in Hz: the least and greatest pull over the turn."""
    return edges(loop.injection)


def f_lock(loop):
    """The one-sided lock range, half the span between the edges, in Hz."""
    low, high = lock_edges(loop)
    return (high - low) / 2


def free_running(loop, vctrl):
    return np.interp(vctrl, loop.control, loop.frequency)


def kvco(loop, vctrl, span=0.02):
    """Slope of the tuning curve at VCTRL, Hz/V, over +-SPAN V."""
    low, high = free_running(loop, vctrl - span), free_running(loop, vctrl + span)
    return (high - low) / (2 * span)


# --- tracking loop, large signal ---------------------------------------------------------------------

def pd_characteristic(loop, theta, derivative=False):
    """Mean VDN - VDP at Adler's angle THETA (or its slope in V/rad), from the measured turn."""
    return measure.turn_value(loop.characteristic, np.asarray(theta) + loop.in_phase, derivative)


def ota(loop, v_in, vctrl):
    """OTA output current into VCTRL: its transfer with the output at v_mid, less the finite-gain leak."""
    return np.interp(v_in, loop.ota_input, loop.ota_current) - (vctrl - loop.v_mid) / loop.r_out


def pd_slope(loop, theta):
    """dv_pd/dtheta at THETA, V/rad."""
    return float(pd_characteristic(loop, theta, derivative=True))


def ota_gm(loop):
    """The OTA's transconductance at zero input, from its measured transfer."""
    return float(np.interp(0.0, loop.ota_input, np.gradient(loop.ota_current, loop.ota_input)))


def pd_mean(loop):
    """The PD output's mean over a turn: what the OTA sees while the phase slips fast."""
    return float(np.mean(loop.pd_output))


def settled_control(loop, v_in):
    """VCTRL at which the OTA's current is zero for input V_IN, within its output range."""
    low, high = loop.control_low, loop.control_high
    for _ in range(60):
        middle = (low + high) / 2
        if ota(loop, v_in, middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def rest(loop, v_os=0.0):
    """VCTRL of the unlocked loop at rest, with the PD at its mean over a turn plus V_OS: V_bal + A
    (mean + V_os) in small signal."""
    return settled_control(loop, loop.sign * (pd_mean(loop) + v_os))


def offset_for_rest(loop, vctrl, span=0.2):
    """The offset at the PD output (within +-SPAN V) that rests the unlocked loop at VCTRL, as the offset
    trim sets it; None where no offset in the span does."""
    low, high = -span, span
    direction = rest(loop, high) - rest(loop, low)
    if direction == 0:
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if (rest(loop, middle) - vctrl) * direction > 0:
            high = middle
        else:
            low = middle
    found = (low + high) / 2
    return found if abs(rest(loop, found) - vctrl) <= 1e-3 else None


def derivatives(loop, state, f_ref, held):
    """Time derivatives of the state (theta, v_d, mirror current, VCTRL, C_L voltage).

    HELD is the PD's sample of this tone period, the characteristic at the period's start plus the
    offset. The filter's sections (tens of GHz) are taken as wires; the PD output node, the OTA's mirror
    and the VCTRL node keep their poles.
    """
    theta, v_d, mirror, vctrl, v_l = state
    pair = ota(loop, loop.sign * v_d, loop.v_mid)
    leak = (vctrl - loop.v_mid) / loop.r_out
    out = pair / 2 + mirror - leak
    through_zero = (vctrl - v_l) / loop.r_zero
    return np.array([
        2 * math.pi * (free_running(loop, vctrl) - f_ref + pull(loop, theta)),
        2 * math.pi * loop.pd_pole * (held - v_d),
        2 * math.pi * loop.mirror_pole * (pair / 2 - mirror),
        (out - through_zero) / (loop.c_varactor + loop.c_ota),
        through_zero / loop.c_loop,
    ])


def simulate(loop, f_ref, v_os, horizon=HORIZON, theta0=0.0, start=None):
    """Integrate the loop with the tone at f_ref / 4, every start at once, from its rest or from VCTRL
    and the loop capacitor at START.

    F_REF, V_OS and START are arrays of one value a start. Returns the phase at the start of each tone
    period (radians, shape cycles x starts) and VCTRL at the end. Fixed-step fourth-order Runge-Kutta
    with STEPS_PER_CYCLE steps a tone period, and the PD's sample held over each period. VCTRL and the
    loop capacitor stop at the OTA's output range, where its output stage runs out of headroom.
    """
    f_ref, v_os = np.atleast_1d(np.asarray(f_ref, dtype=float)), np.atleast_1d(np.asarray(v_os, dtype=float))
    if f_ref.shape != v_os.shape:
        raise ModelError("one reference frequency and one offset a start")
    f_inj = f_ref / HARMONIC
    # every start steps in its own tone period, so time is counted in tone cycles
    dt = 1 / (f_inj * STEPS_PER_CYCLE)
    cycles = int(horizon * f_inj.min())
    resting = np.array([rest(loop, value) for value in v_os]) if start is None else np.asarray(start, dtype=float)
    mean = pd_mean(loop) + v_os
    pair = ota(loop, loop.sign * mean, loop.v_mid)
    state = np.array([np.full_like(f_ref, theta0), mean, pair / 2, resting, resting])
    phases = np.empty((cycles, len(f_ref)))
    for cycle in range(cycles):
        phases[cycle] = state[0]
        held = pd_characteristic(loop, state[0]) + v_os
        for _ in range(STEPS_PER_CYCLE):
            k1 = derivatives(loop, state, f_ref, held)
            k2 = derivatives(loop, state + dt / 2 * k1, f_ref, held)
            k3 = derivatives(loop, state + dt / 2 * k2, f_ref, held)
            k4 = derivatives(loop, state + dt * k3, f_ref, held)
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            state[3:] = np.clip(state[3:], loop.control_low, loop.control_high)
    return phases, state[3]


def pull_in(loop, offset=PULL_IN_OFFSET, sigmas=OFFSET_SIGMAS, horizon=HORIZON):
    """Time to lock from the loop's rest with the free-running frequency OFFSET above and below four
    times the tone, at each sign of the offset at SIGMAS sigma. Returns a list of
    (side, offset voltage, seconds or None)."""
    starts = [(side, sign * sigmas * loop.offset_sigma) for side in (1, -1) for sign in (1, -1)]
    v_os = np.array([v for _, v in starts])
    f_rest = free_running(loop, np.array([rest(loop, v) for v in v_os]))
    f_ref = f_rest / (1 + np.array([side for side, _ in starts]) * offset)
    phases, _ = simulate(loop, f_ref, v_os, horizon)
    return [(side, v, seconds) for (side, v), seconds in zip(starts, lock_times(phases, f_ref))]


def lock_times(phases, f_ref):
    """Seconds to lock of each start (None where it never does), from the phases that simulate returns."""
    found = []
    for index in range(phases.shape[1]):
        cycles = measure.locked_cycles(np.degrees(np.unwrap(phases[:, index])), DRIFT_CYCLES, LOCKED_DEG)
        found.append(None if cycles is None else cycles * HARMONIC / f_ref[index])
    return found


def pull_in_from(loop, vctrl, horizon=HORIZON):
    """Time to lock (or None) with the tone at f_out / 4, no offset, and VCTRL and the loop capacitor
    started at each value of VCTRL: the starts of a transistor run that sets VCTRL at power-up."""
    vctrl = np.atleast_1d(np.asarray(vctrl, dtype=float))
    f_ref = np.full(vctrl.shape, loop.f_out)
    phases, _ = simulate(loop, f_ref, np.zeros(vctrl.shape), horizon, start=vctrl)
    return lock_times(phases, f_ref)


def static_phase(loop, v_os=0.0):
    """Adler's angle and the residual free-running offset in lock at f_out, with the loop settled.

    In lock the OTA carries no current, so VCTRL = v_mid + r_out I(v_pd(theta) + v_os), and the
    injection takes up what is left: f_free(VCTRL) - f_out + pull(theta) = 0. With theta and the loop
    capacitor's voltage as states and the proportional path R_Z gm taken as instant, the Jacobian's
    determinant is (2 pi / tau) (-pull' - Kvco A s v_pd'), so a root needs that error to fall with
    theta, and its trace 2 pi (Kvco R_Z gm s v_pd' + pull') - 1 / tau must be negative: a crossed PD
    holds the anti-phase point only where its proportional path outweighs the injection. We take the
    stable root nearest theta = 0. The residual free-running offset is f_free - f_out = -pull(theta)."""

    def error(theta):
        v_in = loop.sign * (pd_characteristic(loop, theta) + v_os)
        vctrl = settled_control(loop, v_in)
        return free_running(loop, vctrl) - loop.f_out + pull(loop, theta)

    # one turn, pairs taken cyclically, on points clear of the symmetric angles
    grid = np.linspace(-math.pi, math.pi, 720, endpoint=False) + 1e-3
    values = np.array([error(theta) for theta in grid])
    roots = []
    for i in range(len(grid)):
        low, high = grid[i], grid[(i + 1) % len(grid)] + (2 * math.pi if i + 1 == len(grid) else 0)
        falling = values[(i + 1) % len(grid)] < values[i]
        if not (values[i] * values[(i + 1) % len(grid)] <= 0 and falling):
            continue
        for _ in range(50):
            middle = (low + high) / 2
            if error(low) * error(middle) <= 0:
                high = middle
            else:
                low = middle
        theta = ((low + high) / 2 + math.pi) % (2 * math.pi) - math.pi
        proportional = kvco(loop, settled_control(loop, loop.sign * pd_characteristic(loop, theta))) \
            * loop.r_zero * loop.sign * ota_gm(loop) * pd_slope(loop, theta)
        trace = 2 * math.pi * (proportional + pull(loop, theta, derivative=True)) - 1 / leak_time(loop)
        if trace < 0:
            roots.append(theta)
    if not roots:
        raise ModelError("no stable lock point: the loop cannot hold the output at the tone")
    theta = min(roots, key=abs)
    return theta, -float(pull(loop, theta))


def leak_time(loop):
    """The loop capacitor's time constant against the OTA's output resistance, C_L r_out."""
    return loop.c_loop * loop.r_out


# --- tracking loop, small signal --------------------------------------------------------------------

def path_at(loop, frequency):
    """The measured path response at FREQUENCY, interpolated in log frequency, magnitude and phase."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < loop.path_frequency[0]) or np.any(frequency > loop.path_frequency[-1]):
        raise ModelError(f"{frequency} Hz is outside the path run's "
                         f"{loop.path_frequency[0]:g} to {loop.path_frequency[-1]:g} Hz")
    log_f = np.log(loop.path_frequency)
    magnitude = np.interp(np.log(frequency), log_f, np.log(np.abs(loop.path)))
    phase = np.interp(np.log(frequency), log_f, np.unwrap(np.angle(loop.path)))
    return np.exp(magnitude + 1j * phase)


def forward(loop, frequency, theta, vctrl):
    """P(s): the output frequency (rad/s) that the tracking loop takes off per radian of phase at THETA,
    through the PD's slope there, its sampling (half a tone period) and the path."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    sampling = np.exp(-s / (2 * loop.f_inj))
    return -2 * math.pi * kvco(loop, vctrl) * pd_slope(loop, theta) * path_at(loop, frequency) * sampling


def injection_pole(loop, theta):
    """The injection's own pole at THETA, -2 pi pull'(theta) in rad/s (w_L cos(theta) for a current of
    fixed size)."""
    return -2 * math.pi * float(pull(loop, theta, derivative=True))


def loop_gain(loop, frequency, theta, vctrl, injection=True):
    """Open-loop gain of the loop locked at THETA, P(s) / (s + the injection's pole), or P(s) / s with
    the injection absent."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return forward(loop, frequency, theta, vctrl) / (s + (injection_pole(loop, theta) if injection else 0.0))


def phase_margin(loop, theta, vctrl, injection=True, points=2000):
    """Phase margin (degrees) and crossover (Hz) of the loop gain: 180 plus its phase where |L| = 1,
    with the phase unwrapped from the low end of the path run."""
    if injection and injection_pole(loop, theta) < 0:
        raise ModelError("the injection's pole is in the right half-plane at this lock point, so the loop "
                         "has no phase margin")
    frequency = np.geomspace(loop.path_frequency[0], loop.path_frequency[-1], points)
    if not forward(loop, frequency[0], theta, vctrl).real > 0:
        raise ModelError("the tracking loop is positive feedback at this lock point")
    gain = loop_gain(loop, frequency, theta, vctrl, injection)
    magnitude = np.abs(gain)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or len(below) == 0:
        raise ModelError("the loop gain does not cross unity within the path run")
    i = below[-1]
    where = (math.log(magnitude[i])) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
    crossover = math.exp(math.log(frequency[i]) + where * (math.log(frequency[i + 1]) - math.log(frequency[i])))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    angle = phase[i] + where * (phase[i + 1] - phase[i])
    return 180 + angle, crossover


# --- spur ------------------------------------------------------------------------------------------

def spur_terms(loop, vctrl, residual):
    """Each term of the sidebands at f_out -+ f_inj as a magnitude relative to the carrier, lower and
    upper, in lock at VCTRL with the residual free-running offset RESIDUAL (Hz). They are all locked to
    the tone, so a sideband's terms add as magnitudes. The residual offset makes the phase a sawtooth
    between the injector's pulses, 2 pi df / f_inj peak to peak, whose first sidebands are df / f_inj."""
    carrier = loop.amplitude
    fm = kvco(loop, vctrl) * loop.ripple * loop.ripple_transfer / (2 * loop.f_inj)
    offset = abs(residual) / loop.f_inj
    return {
        "harmonic": ((loop.i3 / 2) * loop.z3 / carrier, (loop.i5 / 2) * loop.z5 / carrier),
        "kick": (loop.kick3 * loop.z3 / carrier, loop.kick5 * loop.z5 / carrier),
        "ripple": (fm, fm),
        "offset": (offset, offset),
    }


def spur_sum(terms):
    """The larger sideband of the magnitudes summed term by term, as a ratio to the carrier."""
    lower = sum(pair[0] for pair in terms.values())
    upper = sum(pair[1] for pair in terms.values())
    return max(lower, upper)


def lock_control(loop, theta=None):
    """VCTRL in lock at Adler's angle THETA (the static one if not given)."""
    if theta is None:
        theta, _ = static_phase(loop)
    return settled_control(loop, loop.sign * pd_characteristic(loop, theta))


# --- phase noise -----------------------------------------------------------------------------------

def leeson(loop, offset=NOISE_OFFSET):
    """The free-running oscillator's phase noise, (2 F k T / P_s) (f0 / (2 Q df))^2, as a ratio per Hz."""
    power = loop.amplitude ** 2 / (2 * loop.r_p)
    return 2 * loop.noise_factor * BOLTZMANN * loop.temperature / power * (loop.f0 / (2 * loop.q * offset)) ** 2


def noise_terms(loop, theta, vctrl, offset=NOISE_OFFSET, tone_dbc=TONE_NOISE_DBC):
    """Each contribution to the output's phase noise at OFFSET as a ratio per Hz (single sideband).

    With P(s) the forward path and w_L the injection, the output follows four times the tone through
    (P + w_L) / (s + P + w_L), the injector's timing through w_L / (...), the replica's timing and the
    FTL's noise through P / (...), and the oscillator's own noise through s / (...). The class-C
    devices' figures are estimates from .noise (see ilfq.pd_sweep)."""
    omega_l = injection_pole(loop, theta)
    s = 2j * math.pi * offset
    p = forward(loop, offset, theta, vctrl)
    denominator = s + p + omega_l
    tone = 10 ** (tone_dbc / 10) * HARMONIC ** 2
    return {
        "tone": tone * abs((p + omega_l) / denominator) ** 2,
        "injector": loop.injector_noise / loop.i4 ** 2 * abs(omega_l / denominator) ** 2,
        "replica": loop.replica_noise / loop.replica_i4 ** 2 * abs(p / denominator) ** 2,
        "ftl": (loop.ftl_noise / loop.k_pd) ** 2 / 2 * abs(p / denominator) ** 2,
        "vco": leeson(loop, offset) * abs(s / denominator) ** 2,
    }


def dbc(ratio):
    return 10 * math.log10(ratio)


# --- the rows --------------------------------------------------------------------------------------

def figures(loop, horizon=HORIZON):
    """Everything the model bench prints, the rows' figures first, and notes on what could not be
    worked out. Pull-in needs no lock point; the rest do, so a loop with no stable lock point (or no
    phase margin) leaves those figures out and says why, and their rows read as not measured."""
    notes = []
    starts = pull_in(loop, horizon=horizon)
    times = [horizon if t is None else t for _, _, t in starts]
    found = {"pullin_ns": 1e9 * max(times), "pullin_locked_starts": sum(t is not None for _, _, t in starts)}
    for side, v_os, t in starts:
        name = f"pullin_{'above' if side > 0 else 'below'}_{'plus' if v_os > 0 else 'minus'}_ns"
        found[name] = 1e9 * (horizon if t is None else t)
        if t is None:
            notes.append(f"{name}: not locked within {1e9 * horizon:.0f} ns, printed as that time")
    low, high = lock_edges(loop)
    found |= {
        "horizon_ns": 1e9 * horizon,
        "lock_range_pct": 100 * (high - low) / 2 / loop.f_out,
        "lock_low_pct": 100 * low / loop.f_out,
        "lock_high_pct": 100 * high / loop.f_out,
        "adler_in_phase_pct": 100 * adler(loop) / loop.f_out,
        "vctrl_rest_v": rest(loop),
        "rest_offset_pct": 100 * (free_running(loop, rest(loop)) / loop.f_out - 1),
        "offset_4sigma_mv": 1e3 * OFFSET_SIGMAS * loop.offset_sigma,
    }
    try:
        theta, residual = static_phase(loop)
    except ModelError as error:
        notes.append(f"no lock point, so no margin, spur or phase noise: {error}")
        return found, notes
    vctrl = lock_control(loop, theta)
    found |= {
        "static_phase_deg": math.degrees(theta),
        "residual_offset_pct": 100 * residual / loop.f_out,
        "vctrl_lock_v": vctrl,
        "kvco_pct_per_v": 100 * kvco(loop, vctrl) / loop.f_out,
        "k_pd_mv_per_rad": -1e3 * pd_slope(loop, theta),
        "k_p_mhz": kvco(loop, vctrl) * abs(pd_slope(loop, theta) * path_at(loop, PULL_IN_OFFSET * loop.f_out)) / 1e6,
    }
    for name, injection in (("phase_margin", True), ("phase_margin_free", False)):
        try:
            margin, crossover = phase_margin(loop, theta, vctrl, injection)
        except ModelError as error:
            notes.append(f"{name}: {error}")
            continue
        found[f"{name}_deg"] = margin
        found[f"{name.replace('phase_margin', 'crossover')}_mhz"] = crossover / 1e6
    terms = spur_terms(loop, vctrl, residual)
    found["spur_dbc"] = 20 * math.log10(spur_sum(terms))
    for name, (lower, upper) in terms.items():
        found[f"spur_{name}_dbc"] = 20 * math.log10(max(lower, upper, 1e-30))
    noise = noise_terms(loop, theta, vctrl)
    found["pn_1mhz_dbc"] = dbc(sum(noise.values()))
    for name, value in noise.items():
        found[f"pn_{name}_dbc"] = dbc(value)
    return found, notes
