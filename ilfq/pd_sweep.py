"""The model's PD and injector sweep: PD characteristic, injection, PD kick and class-C noise."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from ilfq import decks, injector, loop_blocks, measure, ngspice

BENCH = "model_pd.sp"
NOISE_BENCH = "model_class_c_noise.sp"
TONE = 0.6325
HARMONIC = 4

# Two tone cycles from 5 ns on. Averaged from 18 ns instead, a sweep at tt, 11 GHz moved its null by
# 0.05 degree, K_PD by 0.6 %, V_pk by 0.1 % and the injector's mean current by 3.3 %
START = 5e-9
CYCLES = 2
# The tone-off run reads only the current that the tank drives, which has settled to 0.01 % by 2 ns
OFF_START = 2e-9

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15
GRID = 3600
HELD_TOLERANCE = 0.01


# --- sweep arithmetic ----------------------------------------------------------------------------

def turn_step(theta):
    """The step of THETA (degrees), which must be one turn at equal steps."""
    theta = numpy.asarray(theta, dtype=float)
    if theta.ndim != 1 or len(theta) < 4 or not numpy.all(numpy.isfinite(theta)):
        raise measure.MeasureError(f"the sweep needs four or more finite phases, got {theta!r}")
    step = theta[1] - theta[0]
    if step <= 0 or not numpy.allclose(numpy.diff(theta), step) or abs(len(theta) * step - 360) > 1e-6:
        raise measure.MeasureError(f"the sweep is not one turn at equal steps ({len(theta)} points from "
                                   f"{theta[0]:g} to {theta[-1]:g} degrees)")
    return float(step)


def finite(name, values):
    values = numpy.asarray(values)
    if not numpy.all(numpy.isfinite(values)):
        raise measure.MeasureError(f"{name} holds a value that is not a number")
    return values


def wrapped(degrees):
    return (numpy.asarray(degrees, dtype=float) + 180) % 360 - 180


def falling_zero(theta, values, wrap=False):
    """THETA where VALUES fall through zero, linear between neighbours on the closed turn.

    With WRAP the values are angles in degrees, and their jump from -180 to +180 is no crossing.
    Exactly one falling zero must be found.
    """
    step = turn_step(theta)
    values = finite("the sweep", numpy.asarray(values, dtype=float))
    if values.shape != numpy.shape(theta):
        raise measure.MeasureError(f"{values.size} values for {len(theta)} phases")
    found = []
    for index, value in enumerate(values):
        change = values[(index + 1) % len(values)] - value
        if wrap:
            change = (change + 180) % 360 - 180
        following = value + change
        if value > 0 >= following:
            found.append(theta[index] + step * value / (value - following))
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} falling zeros over the turn, expected one")
    return float(wrapped(found[0]))


def at_theta(theta, values, point):
    """VALUES at POINT (degrees), linear between the neighbouring phases of the turn."""
    turn_step(theta)
    values = finite("the sweep", numpy.asarray(values, dtype=float))
    return float(numpy.interp(point, theta, values, period=360))


def trigonometric(theta, values, grid=GRID):
    """The turn's trigonometric interpolant and its slope per radian on GRID points from -180 degrees.

    The PD's third harmonic is about 4 % of its fundamental and its fifth 0.5 %, so 30 degree steps are
    enough, where a central difference over them would read K_PD about 5 % low.
    """
    points = numpy.arange(grid) * 360 / grid - 180
    radians = numpy.radians(theta)
    curve = measure.turn_interpolant(radians, values, numpy.radians(points))
    slope = measure.turn_interpolant(radians, values, numpy.radians(points), derivative=True)
    return points, curve, slope


def pd_figures(theta, vd):
    """The PD's null (VD falling through zero, degrees), K_PD there (V/rad) and V_pk (V)."""
    turn_step(theta)
    vd = finite("VD", numpy.asarray(vd, dtype=float))
    points, curve, slope = trigonometric(theta, vd)
    null = falling_zero(points, curve)
    at_null = float(numpy.interp(null, points, slope, period=360))
    if not at_null < 0:
        raise measure.MeasureError(f"VD's slope at its falling zero is {at_null:g} V/rad")
    return {"pd_null_deg": null, "kpd_v_per_rad": -at_null, "vpk_v": float(numpy.ptp(curve) / 2)}


def injected(port, v4, off_port, off_v4):
    """The injector's injected current at 4 f_inj: the port phasor less the part that the tank drives.

    The tank source is linear, so the tone-off run's phasor, rotated and scaled with the tank's own
    phasor, gives the tank-driven part at every phase.
    """
    port, v4 = finite("the port current", numpy.asarray(port, dtype=complex)), numpy.asarray(v4, dtype=complex)
    if off_v4 == 0 or numpy.any(v4 == 0):
        raise measure.MeasureError("no tank voltage to scale the tank-driven current with")
    return port - off_port * v4 / off_v4


def in_phase_deg(theta, current, v4):
    """The tank phase at which the injected current is drawn from OUTP at its trough."""
    errors = [injector.in_phase_error_deg(complex(i), complex(v)) for i, v in zip(current, v4)]
    return falling_zero(theta, errors, wrap=True)


def harmonics(time, signal, f_inj, t_end, cycles, orders):
    """Complex amplitudes of SIGNAL at the given multiples of f_inj, over whole tone cycles."""
    return {order: injector.phasor(time, signal, order * f_inj, f_inj, t_end, cycles) for order in orders}


def collector_psd(path, frequency):
    """The PSD in A^2/Hz from a wrdata noise table whose output is a current read as 1 V per ampere;
    ngspice writes the spectral density, in units per root hertz."""
    table = loop_blocks.read_sweep(path)
    # ngspice hands the bench's frequency to .noise with six digits, so the row matches to 1e-4
    at = numpy.flatnonzero(numpy.isclose(table["frequency"], frequency, rtol=1e-4))
    if at.size != 1:
        raise measure.MeasureError(f"{path}: no single row at {frequency / 1e9:g} GHz")
    density = float(table["onoise_spectrum"][at[0]])
    if not density > 0:
        raise measure.MeasureError(f"{path}: noise density {density!r} is not positive")
    return density ** 2


def cycle_averaged(peak_psd, mean_current, peak_current):
    """A class-C device's noise over the cycle from its PSD at the pulse peak, weighted by the duty.

    This is an estimate. Shot noise scales with the current, so the weighting is exact for it. The
    base network's part scales with gm squared, which falls faster than the current away from the
    peak, so for that part it is an upper bound.
    """
    for name, value in (("peak PSD", peak_psd), ("mean current", mean_current), ("peak current", peak_current)):
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"{name} must be a positive number, got {value!r}")
    if mean_current > peak_current:
        raise measure.MeasureError(f"mean current {mean_current:g} A exceeds the peak {peak_current:g} A")
    return peak_psd * mean_current / peak_current


# --- bench runs ----------------------------------------------------------------------------------

def point_figures(waves, f_inj, t_end, cycles=CYCLES):
    """Means, peaks and phasors of one run over the CYCLES tone cycles that end at T_END."""
    time = waves["time"]
    if abs(time[-1] - t_end) > 1e-3 / f_inj:
        raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.3f} ns, not at {t_end * 1e9:.3f} ns")

    def record(name):
        return measure._record(time, waves[name], f_inj, t_end, cycles)[1]

    vdp, vdn = waves["v(vdp)"], waves["v(vdn)"]
    collector, replica = record("ic"), record("icr")
    peak, replica_peak = numpy.argmax(collector), numpy.argmax(replica)
    return {
        "vd": float(numpy.mean(measure._record(time, vdn - vdp, f_inj, t_end, cycles)[1])),
        "ripple": injector.phasor(time, vdn - vdp, f_inj, f_inj, t_end, cycles),
        "ripple_cm": injector.phasor(time, (vdn + vdp) / 2, f_inj, f_inj, t_end, cycles),
        "v4": injector.phasor(time, waves["v(outp)"], HARMONIC * f_inj, f_inj, t_end, cycles),
        "port": harmonics(time, waves["iport"], f_inj, t_end, cycles, (3, 4, 5)),
        "kick": harmonics(time, (waves["ipp"] - waves["ipn"]) / 2, f_inj, t_end, cycles, (3, 5)),
        "ic_mean": float(collector.mean()), "ic_peak": float(collector[peak]),
        "col_at_peak": float(record("v(xinj.col)")[peak]), "e2_mean": float(record("v(xinj.e2)").mean()),
        "icr_mean": float(replica.mean()), "icr_peak": float(replica[replica_peak]),
        "icr4": injector.phasor(time, waves["icr"], HARMONIC * f_inj, f_inj, t_end, cycles),
        "sx_at_peak": float(record("v(xpd.sx)")[replica_peak]), "sr_mean": float(record("v(xpd.sr)").mean()),
    }


def run_point(runner, f_inj, amplitude, theta, tone=TONE):
    t_end = (START if tone else OFF_START) + CYCLES / f_inj
    label = f"pd_{theta:+07.2f}" if tone else "pd_tone_off"
    folder, _ = runner.run_block(label, BENCH, {"finj": f_inj, "theta": theta, "amp": amplitude, "tone": tone,
                                                "tstop": t_end})
    return point_figures(measure.read_table(folder / "model_pd.txt"), f_inj, t_end)


def sweep_figures(theta, points, off, f_inj):
    """Every figure of the sweep from its points (point_figures of each phase and of the tone-off run),
    and the levels for the noise bench."""
    theta = numpy.asarray(theta, dtype=float)
    turn_step(theta)

    def column(name):
        return numpy.array([point[name] for point in points])

    vd = finite("VD", column("vd"))
    v4 = column("v4")
    port = {order: numpy.array([point["port"][order] for point in points]) for order in (3, 4, 5)}
    current = injected(port[4], v4, off["port"][4], off["v4"])
    in_phase = in_phase_deg(theta, current, v4)
    found = {"theta_deg": theta, "vd_v": vd, "in_phase_deg": in_phase, "injected_a": current, "tank_v": v4}
    found |= pd_figures(theta, vd)
    null = found["pd_null_deg"]

    for order, name in ((3, "i3_a"), (4, "i4_a"), (5, "i5_a")):
        magnitude = abs(current) if order == 4 else abs(port[order])
        found[name] = at_theta(theta, magnitude, in_phase)
    for order in (3, 5):
        found[f"kick{order}_a"] = at_theta(theta, abs(numpy.array([p["kick"][order] for p in points])), null)
    found["ripple_v"] = at_theta(theta, abs(column("ripple")), null)
    found["ripple_cm_v"] = at_theta(theta, abs(column("ripple_cm")), null)
    found["replica_current_a"] = float(numpy.mean(finite("the replica current", column("icr_mean"))))
    found["injector_current_a"] = at_theta(theta, column("ic_mean"), in_phase)
    found["injector_peak_a"] = at_theta(theta, column("ic_peak"), in_phase)
    found["replica_peak_a"] = at_theta(theta, column("icr_peak"), null)
    found["injector_i4_a"] = found["i4_a"]
    found["replica_i4_a"] = at_theta(theta, abs(column("icr4")), null)

    # levels that hold each device at its pulse peak in the noise bench
    held = {
        "ipkinj": found["injector_peak_a"], "vcol": at_theta(theta, column("col_at_peak"), in_phase),
        "ve2": at_theta(theta, column("e2_mean"), in_phase),
        "ipkrep": found["replica_peak_a"], "vsx": at_theta(theta, column("sx_at_peak"), null),
        "vsr": at_theta(theta, column("sr_mean"), null),
        "replica_mean": at_theta(theta, column("icr_mean"), null),
    }
    return found, held


def analysis_temperature(log):
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if not found:
        raise measure.MeasureError("the noise bench reported no analysis temperature")
    return float(found[-1]) + KELVIN


def noise_figures(runner, f_inj, held):
    """PSD of each class-C device's collector noise current at f_out with the device held at its pulse peak.

    The injector is read in its OUTP branch, as its injected current is. The replica's collector is held
    by a source whose current is read, so its whole noise current is seen there.
    """
    overrides = {"finj": f_inj} | {name: held[name] for name in ("ipkinj", "vcol", "ve2", "ipkrep", "vsx", "vsr")}
    folder, log = runner.run_block("class_c_noise", NOISE_BENCH, overrides)
    values = ngspice.values(log)
    for name, target in (("held_injector", held["ipkinj"]), ("held_replica", held["ipkrep"])):
        if name not in values:
            raise measure.MeasureError(f"the noise bench printed no {name}")
        if abs(values[name] / target - 1) > HELD_TOLERANCE:
            raise measure.MeasureError(f"{name} is {values[name] * 1e3:.3f} mA, not the pulse peak of "
                                       f"{target * 1e3:.3f} mA: the base current search failed")

    f_out = HARMONIC * f_inj
    if "rtest" not in values:
        raise measure.MeasureError("the noise bench printed no test resistance")
    thermal = 4 * BOLTZMANN * analysis_temperature(log) * values["rtest"]
    ratio = collector_psd(folder / "rppd_noise.txt", f_out) / thermal
    if not 0.8 < ratio < 1.25:
        raise measure.MeasureError(f"rppd noise is {ratio:.2f} of 4kTR; the resistor model makes no thermal noise")

    found = {}
    for device, peak in (("injector", held["ipkinj"]), ("replica", held["ipkrep"])):
        density = collector_psd(folder / f"{device}_noise.txt", f_out)
        # both devices show 1.4 to 2 times their shot noise 2 q I here, so a tenth of it means no noise model
        if density < 0.1 * 2 * ELECTRON * peak:
            raise measure.MeasureError(f"the {device}'s noise, {density:.3g} A^2/Hz, is under a tenth of its "
                                       f"shot noise at {peak * 1e3:.2f} mA")
        found[device] = density
    return found


def pd_sweep(runner, f_inj, amplitude, steps=12, log=print):
    """The PD characteristic, the injection and the PD's kick over one turn of the tank's phase, and the
    class-C devices' noise, driven at AMPLITUDE a side (V) at 4 F_INJ."""
    if not (isinstance(steps, int) and steps >= 4):
        raise measure.MeasureError(f"steps must be a whole number of at least 4, got {steps!r}")
    before = runner.cpu
    theta = -180 + 360 * numpy.arange(steps) / steps
    with ThreadPoolExecutor(2) as pool:
        off = pool.submit(run_point, runner, f_inj, amplitude, 0.0, 0)
        points = list(pool.map(lambda phase: run_point(runner, f_inj, amplitude, float(phase)), theta))
        off = off.result()

    found, held = sweep_figures(theta, points, off, f_inj)
    current = injected(numpy.array([p["port"][4] for p in points]), numpy.array([p["v4"] for p in points]),
                       off["port"][4], off["v4"])
    for phase, point, inj in zip(theta, points, current):
        log(f"theta {phase:+7.1f} deg: VDN-VDP {point['vd'] * 1e3:+8.2f} mV, injected I4 {abs(inj) * 1e6:6.1f} uA "
            f"{injector.in_phase_error_deg(inj, point['v4']):+7.1f} deg from the trough")

    log(f"noise bench: injector at {held['ipkinj'] * 1e3:.3f} mA with its collector at {held['vcol']:.3f} V, "
        f"replica at {held['ipkrep'] * 1e3:.3f} mA with its collector at {held['vsx']:.3f} V")
    noise = noise_figures(runner, f_inj, held)
    for device, mean, peak in (("injector", found["injector_current_a"], found["injector_peak_a"]),
                               ("replica", held["replica_mean"], found["replica_peak_a"])):
        density = found[f"{device}_noise_a2_hz"] = cycle_averaged(noise[device], mean, peak)
        fourth = found[f"{device}_i4_a"]
        log(f"{device}: S_pk {noise[device]:.3g} A^2/Hz at {peak * 1e3:.3f} mA, mean {mean * 1e6:.1f} uA, "
            f"I4 {fourth * 1e6:.1f} uA, S_avg / I4^2 {10 * math.log10(density / fourth ** 2):.1f} dBc/Hz")
    found["cpu_s"] = runner.cpu - before
    return found


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = decks.arguments("pd_sweep", "PD and injector sweep of the model at one corner and band.")
    parser.add_argument("--amp", type=float, required=True, help="tank amplitude a side, zero to peak, V")
    parser.add_argument("--steps", type=int, default=12, help="tank phases over the turn")
    options = parser.parse_args(argv)
    try:
        setup = decks.setup_from(options, environ, "pd_sweep")
        log = decks.logger(setup.work / "pd_sweep.log")
        runner = decks.Runner(setup, log)
        found = pd_sweep(runner, setup.f_inj, options.amp, options.steps, log)
    except (decks.BenchError, ngspice.SimulationError, measure.MeasureError) as error:
        print(f"pd_sweep: {error}", file=sys.stderr)
        return 1
    print("theta_deg  vd_mv")
    for phase, value in zip(found["theta_deg"], found["vd_v"]):
        print(f"{phase:9.1f}  {value * 1e3:+8.3f}")
    for name, value in found.items():
        if not isinstance(value, numpy.ndarray):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
