"""Injector and bias block benches: injected current into a driven tank, lock range with the control held,
and bias start-up."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from ilfq import measure, ngspice

ROOT = ngspice.ROOT
COIL_L_DIFF = 0.45e-9
LOCKED_DEG = 5.0
DRIFT_CYCLES = 20
SPUR_CYCLES = 40
SETTLE_TOLERANCE = 0.05
SWEEP_END = 20e-9


def say(line):
    print(line, flush=True)


# --- measurements --------------------------------------------------------------------------------

def phasor(time, signal, frequency, f_inj, t_end, cycles):
    """Complex amplitude a of SIGNAL at FREQUENCY, signal ~ Re(a exp(j w t)), over whole tone cycles."""
    measure._check_positive(frequency=frequency)
    harmonic = frequency / f_inj
    if abs(harmonic - round(harmonic)) > 1e-6:
        raise measure.MeasureError(f"{frequency:g} Hz is not a whole harmonic of the tone at {f_inj:g} Hz")
    t, v = measure._record(time, signal, f_inj, t_end, cycles)
    return complex(2 * numpy.mean(v * numpy.exp(-2j * numpy.pi * frequency * t)))


def in_phase_error_deg(i_inj, v_outp):
    """Angle of the injected current's fourth harmonic against the OUTP trough, wrapped to +-180 degrees.

    Zero when the injector draws its pulse from OUTP at the trough, in phase with the oscillator's own
    current. Positive when the current leads.
    """
    if i_inj == 0 or v_outp == 0:
        raise measure.MeasureError("no injected current or no tank voltage to compare phases")
    return float((math.degrees(numpy.angle(i_inj / -v_outp)) + 180) % 360 - 180)


def pulse_vce(time, current, vce, f_inj, t_end, cycles):
    """Smallest VCE at the collector current's peak in each of the tone cycles ending at t_end."""
    t, i = measure._record(time, current, f_inj, t_end, cycles)
    _, v = measure._record(time, vce, f_inj, t_end, cycles)
    peaks = numpy.argmax(i.reshape(cycles, -1), axis=1)
    at_peak = v.reshape(cycles, -1)[numpy.arange(cycles), peaks]
    return float(at_peak.min())


def pulse_angle_deg(time, current, v_outp, f_inj, t_end, cycles):
    """The device current's pulse timing against V(OUTP), as ilfq.blocks reads it: four times the angle
    of its tone-rate component, which the tank does not drive, against the tank's phase."""
    tone = phasor(time, current, f_inj, f_inj, t_end, cycles)
    tank = phasor(time, v_outp, 4 * f_inj, f_inj, t_end, cycles)
    if tone == 0 or tank == 0:
        raise measure.MeasureError("no tone-rate current or no tank voltage")
    return float(numpy.degrees(numpy.angle(numpy.exp(4j * numpy.angle(-tone)) / tank)))


def adler_pct(i4, v_diff, f_out, l_diff=COIL_L_DIFF):
    """One-sided lock range in % of f_out for a fourth-harmonic current I4 into one tank node.

    Adler's f_L = f0 / (2 Q) x I_inj / I_osc with I_osc = V / R_p and R_p = Q w0 L, so f_L / f0 =
    w0 L I_inj / (2 V) in the differential mode, where a current into one node counts half.
    """
    measure._check_positive(v_diff=v_diff, f_out=f_out, l_diff=l_diff)
    if not math.isfinite(abs(i4)):
        raise measure.MeasureError(f"I4 is {i4!r}")
    return 100 * (abs(i4) / 2) * 2 * math.pi * f_out * l_diff / (2 * v_diff)


def settle_time(time, value, tolerance=SETTLE_TOLERANCE, final_window=2e-9):
    """First time after which VALUE stays within TOLERANCE of its final value (the mean of its last
    FINAL_WINDOW seconds): (time, final)."""
    time, value = measure._check_signal(time, value)
    if time[-1] - time[0] <= 2 * final_window:
        raise measure.MeasureError(f"run of {time[-1] - time[0]:g} s is too short to read a final value")
    final = float(numpy.mean(value[time >= time[-1] - final_window]))
    if final == 0:
        raise measure.MeasureError("final value is zero, so no relative band can be drawn")
    outside = numpy.flatnonzero(abs(value - final) > tolerance * abs(final))
    if outside.size == 0:
        return float(time[0]), final
    if outside[-1] >= time.size - 1 or time[outside[-1] + 1] >= time[-1] - final_window:
        raise measure.MeasureError("value still outside the band in the final window")
    return float(time[outside[-1] + 1]), final


def drift_deg(time, vdiff, f_inj, t_end, cycles=DRIFT_CYCLES):
    return measure.drift_deg(measure.cycle_phases_deg(time, vdiff, f_inj, t_end, cycles))


def whole_cycles_end(time, f_inj):
    return int(time[-1] * f_inj * (1 + 1e-9)) / f_inj


# --- decks ---------------------------------------------------------------------------------------

def deck(bench, corner, overrides, seed=None):
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    body = re.sub(r"(?m)^\.include \.\./(\S+)\n", lambda found: f".include {ROOT}/{found.group(1)}\n", body)
    params = "\n".join(f".param {name}={value}" for name, value in overrides.items())
    return f"* {bench} at {corner}\n{ngspice.kit_header(corner, seed)}" + body.replace("\n.end\n", f"\n{params}\n.end\n")


def simulate(bench, corner, overrides, folder, table):
    ngspice.run(deck(bench, corner, overrides), folder, Path(bench).stem)
    return measure.read_table(Path(folder) / table)


# --- injector into a driven tank -----------------------------------------------------------------

def drive_point(corner, work, f_inj, amp, theta, tone):
    folder = Path(work) / f"drive_{f_inj / 1e9:.3f}_{theta:+.1f}_{'on' if tone else 'off'}"
    waves = simulate("inj_drive.sp", corner, dict(finj=f_inj, amp=amp, theta=theta, tone=tone), folder,
                     "inj_drive.txt")
    time = waves["time"]
    t_end = whole_cycles_end(time, f_inj)
    cycles = 8
    return {
        "i4": phasor(time, waves["iport"], 4 * f_inj, f_inj, t_end, cycles),
        "v4": phasor(time, waves["v(outp)"], 4 * f_inj, f_inj, t_end, cycles),
        "ic_avg": float(numpy.mean(measure._record(time, waves["ic"], f_inj, t_end, cycles)[1])),
        "supply_avg": float(numpy.mean(measure._record(time, waves["isupply"], f_inj, t_end, cycles)[1])),
        "vce_pulse": pulse_vce(time, waves["ic"], waves["vce"], f_inj, t_end, cycles),
        "vce_max": float(measure._record(time, waves["vce"], f_inj, t_end, cycles)[1].max()),
        "ic_peak": float(measure._record(time, waves["ic"], f_inj, t_end, cycles)[1].max()),
        "vbb": float(numpy.mean(measure._record(time, waves["v(vbb)"], f_inj, t_end, cycles)[1])),
        "pulse_deg": pulse_angle_deg(time, waves["ic"], waves["v(outp)"], f_inj, t_end, cycles),
    }


def drive(corner, work, f_out, amp, log=None):
    """Injected I4 at the in-phase point.

    The tank's own current through the injector's branch (coupling cap, feed, device capacitance) is
    read from a tone-off run, scaled to each tone-on run's tank phasor and taken off.
    """
    log = log or say
    f_inj = f_out / 4
    vdd = ngspice.CORNERS[corner]["vdd"]
    off = drive_point(corner, work, f_inj, amp, 0.0, 0)
    theta = 0.0
    for _ in range(3):
        on = drive_point(corner, work, f_inj, amp, theta, 0.6325)
        i_inj = on["i4"] - off["i4"] * on["v4"] / off["v4"]
        error = in_phase_error_deg(i_inj, on["v4"])
        log(f"theta {theta:+7.2f} deg: |I4| {abs(i_inj) * 1e6:6.1f} uA, {error:+6.1f} deg from the trough, "
            f"VCE at the pulse {on['vce_pulse']:.3f} V")
        if abs(error) < 2:
            break
        # the pulse is fixed by the tone, so advancing the tank by the error brings its trough there
        theta += error
    else:
        raise measure.MeasureError(f"in-phase point not found: still {error:+.1f} deg after three runs")
    return {
        "i4_ua": abs(i_inj) * 1e6,
        "in_phase_error_deg": error,
        "theta_deg": theta,
        "device_theta_deg": theta + on["pulse_deg"],
        "adler_pct": adler_pct(i_inj, 2 * amp, f_out),
        "vce_pulse_v": on["vce_pulse"],
        "vce_max_on_v": on["vce_max"],
        "vce_max_off_v": off["vce_max"],
        "ic_on_ua": on["ic_avg"] * 1e6,
        "ic_off_ua": off["ic_avg"] * 1e6,
        "ic_peak_ma": on["ic_peak"] * 1e3,
        "power_on_mw": on["supply_avg"] * vdd * 1e3,
        "vbb_v": on["vbb"],
    }


# --- lock range with the control held ------------------------------------------------------------

def held_point(corner, work, code, vctrl, f_inj, tone, cycles, label, f_start=None):
    """A run whose tone sweeps from F_START to F_INJ over 12 to 20 ns and then holds for CYCLES."""
    folder = Path(work) / label
    overrides = dict(code=code, vc=vctrl, finj=f_inj, finj0=f_start or f_inj, tone=tone,
                     tstop=SWEEP_END + cycles / f_inj)
    return simulate("inj_lock.sp", corner, overrides, folder, "inj_lock.txt")


def free_running(waves, t_start):
    """Free-running frequency from the zero crossings of vdiff after t_start."""
    time, vdiff = waves["time"], waves["vdiff"]
    keep = time >= t_start
    t, v = time[keep], vdiff[keep]
    rising = numpy.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if rising.size < 10:
        raise measure.MeasureError("fewer than 10 rising zero crossings: the VCO does not oscillate")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def lock_verdict(waves, f_inj):
    time, vdiff = waves["time"], waves["vdiff"]
    t_end = whole_cycles_end(time, f_inj)
    drift = drift_deg(time, vdiff, f_inj, t_end)
    spur, _, _ = measure.spur_dbc(time, vdiff, f_inj, t_end, SPUR_CYCLES)
    swing = measure.swing_mv(time, vdiff, 4 * f_inj, t_end - DRIFT_CYCLES / f_inj, t_end)
    vce = measure._record(time, waves["vce"], f_inj, t_end, DRIFT_CYCLES)[1]
    return drift, spur, swing, float(vce.min()), float(vce.max())


DETUNE = 0.05


def lockrange(corner, work, code, vctrl, cycles=60, log=None, steps=3):
    """Lock edges by moving the tone against the held control.

    The free-running frequency comes from a run with the tone 5 % away. Each side steps the tone out
    by 0.2, 0.4 and 0.8 % until it does not lock, then bisects between the last locked and the first
    unlocked tone.
    """
    log = log or say
    free = held_point(corner, work, code, vctrl, 2.75e9, 0, 20, "free")
    f_off = free_running(free, 15e-9)
    # With the tone present, 5 % away from lock, the free-running frequency is 0.2 to 0.3 % lower than
    # with it absent, about the lock range, so the centre comes from that run
    detuned = f_off / 4 * (1 + DETUNE)
    waves = held_point(corner, work, code, vctrl, detuned, 0.6325, 40, "free_detuned", f_start=detuned)
    f_free = free_running(waves, SWEEP_END)
    centre = f_free / 4
    log(f"code {code}, VCTRL {vctrl:.3f} V: free running at {f_off / 1e9:.4f} GHz with the tone absent, "
        f"{f_free / 1e9:.4f} GHz with it {100 * DETUNE:.0f} % away")

    def run(f_inj, label):
        waves = held_point(corner, work, code, vctrl, f_inj, 0.6325, cycles, label, f_start=centre)
        drift, spur, swing, vce_min, vce_max = lock_verdict(waves, f_inj)
        log(f"{label}: tone {f_inj / 1e9:.6f} GHz ({100 * (4 * f_inj / f_free - 1):+.3f} %), drift {drift:.2f} deg, "
            f"spur {spur:.1f} dBc, swing {swing:.0f} mV, injector VCE {vce_min:.3f} to {vce_max:.3f} V")
        return drift < LOCKED_DEG, drift, spur, swing

    centre_result = run(centre, "centre")
    if not centre_result[0]:
        raise measure.MeasureError(f"not locked at the free-running tone (drift {centre_result[1]:.1f} deg)")

    edges = []
    for sign in (-1, 1):
        inside, outside = 0.0, None
        for span in (0.002, 0.004, 0.008):
            if run(centre * (1 + sign * span), f"span{sign * span * 100:+.2f}")[0]:
                inside = span
            else:
                outside = span
                break
        if outside is None:
            raise measure.MeasureError(f"still locked {sign * 0.8:+.1f} % away, so the edge is outside the search")
        for _ in range(steps):
            middle = (inside + outside) / 2
            if run(centre * (1 + sign * middle), f"bisect{sign * middle * 100:+.3f}")[0]:
                inside = middle
            else:
                outside = middle
        edges.append((inside + outside) / 2)

    # the FTL holds the output where the injection pulls nothing, the middle of the range
    middle = centre * (1 + (edges[1] - edges[0]) / 2)
    middle_result = run(middle, "middle")
    return {
        "f_free_ghz": f_free / 1e9,
        "lower_pct": -100 * edges[0],
        "upper_pct": 100 * edges[1],
        "range_pct": 100 * (edges[0] + edges[1]) / 2,
        "spur_free_dbc": centre_result[2],
        "spur_middle_dbc": middle_result[2],
        "swing_mv": middle_result[3],
    }


# --- bias start-up -------------------------------------------------------------------------------

BIAS_OUTPUTS = ("i(vmvco)", "i(vminj)", "i(vmpd)", "i(vmota)", "v(vbb)", "v(xinj.b)", "v(xpd.g)")


def bias_startup(corner, work, log=None):
    log = log or say
    waves = simulate("bias_startup.sp", corner, {}, Path(work) / "bias_startup", "bias_startup.txt")
    time = waves["time"]
    ramp_end = 100e-12
    found = {}
    for name in BIAS_OUTPUTS:
        settled, final = settle_time(time, waves[name])
        late = (settled - ramp_end) * 1e9
        label = re.sub(r"\W", "", name)
        log(f"{name}: final {final * (1e6 if name.startswith('i') else 1):.4g} "
            f"{'uA' if name.startswith('i') else 'V'}, within 5 % from {late:.2f} ns after the ramp")
        found[f"{label}_ns"] = late
    found["worst_ns"] = max(found.values())
    found["vbb_v"] = float(numpy.mean(waves["v(vbb)"][time >= time[-1] - 2e-9]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.injector")
    parser.add_argument("bench", choices=["drive", "lockrange", "bias"])
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--fout-ghz", type=float, default=11.0)
    parser.add_argument("--amp", type=float, default=0.185, help="tank amplitude at OUTP, V (drive)")
    parser.add_argument("--code", type=int, default=5)
    parser.add_argument("--vctrl", type=float, default=0.6)
    parser.add_argument("--work", default=None)
    args = parser.parse_args(argv)
    work = Path(args.work or ROOT / "build" / f"inj_{args.bench}" / f"{args.corner}_{args.fout_ghz:g}")
    try:
        if args.bench == "drive":
            found = drive(args.corner, work, args.fout_ghz * 1e9, args.amp)
        elif args.bench == "lockrange":
            found = lockrange(args.corner, work, args.code, args.vctrl)
        else:
            found = bias_startup(args.corner, work)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
