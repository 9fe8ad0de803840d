"""The VCO and its tank for the loop model, from one run of benches/model_vco.sp."""

import os
import sys

import numpy

from ilfq import bands, decks, loop_blocks, measure, ngspice

BENCH = "model_vco.sp"
MID = 0.5
SPAN = (0.1, 0.9)
GRID_STEP = 0.01
FIT_HALF_WIDTH = 0.02
KVCO_HALF_WIDTH = 0.05
# Against VCTRL held for 60 ns from rest at 0.48, 0.6 and 0.72 V (tt, code 6) these ramps read the
# frequency 0.01 to 0.04 % low, the swing within 0.1 % and the core current within 0.4 %
T_START = 5e-9
T_RAMP = 10e-9
HARMONICS = (3, 4, 5)
WEIGHTS = numpy.linspace(0.5, 1.2, 36)
WEIGHT_SPAN = (0.25, 0.75)
GATE_STILL = 1e-3
PRINTED = ["rppd_noise", "plain_noise", "rppd_ohm", "plain_ohm", "core_off", "core_on", "f_zero", "noise_f",
           "noise_off", "noise_on", "vgate_dc"]


# --- small-signal tank ---------------------------------------------------------------------------

def read_impedance(path):
    """Frequency and complex differential impedance from an AC table (frequency, zre, zim)."""
    table = loop_blocks.read_sweep(path)
    impedance = table["zre"] + 1j * table["zim"]
    if numpy.any(impedance == 0):
        raise measure.MeasureError(f"{path}: the impedance is zero at a point")
    return table["frequency"], impedance


def resonance(frequency, admittance):
    """Resonance of a parallel tank from its admittance, where the susceptance rises through zero: f0,
    the conductance there, C from half the susceptance slope, L and Q."""
    frequency = numpy.asarray(frequency, dtype=float)
    admittance = numpy.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 2:
        raise measure.MeasureError("the admittance needs two or more points matching its frequencies")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(admittance))):
        raise measure.MeasureError("the admittance holds NaN or infinity")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise measure.MeasureError("the frequencies do not rise")

    susceptance = admittance.imag
    rising = numpy.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if len(rising) != 1:
        raise measure.MeasureError(f"the susceptance rises through zero {len(rising)} times from "
                                   f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, not once")
    i = rising[0]
    f0 = frequency[i] - susceptance[i] * (frequency[i + 1] - frequency[i]) / (susceptance[i + 1] - susceptance[i])
    conductance = float(numpy.interp(f0, frequency, admittance.real))
    if not conductance > 0:
        raise measure.MeasureError(f"the tank's conductance at {f0 / 1e9:.4f} GHz is {conductance:g} S, not a loss")

    omega = 2 * numpy.pi * f0
    capacitance = (susceptance[i + 1] - susceptance[i]) / (2 * numpy.pi * (frequency[i + 1] - frequency[i])) / 2
    return {"f0_hz": float(f0), "g_s": conductance, "c_f": float(capacitance),
            "l_h": float(1 / (omega ** 2 * capacitance)), "q": float(omega * capacitance / conductance)}


def harmonic_impedances(frequency, impedance, f_inj, harmonics=HARMONICS):
    """|Z| at each harmonic of the tone, from a sweep that holds exactly those frequencies."""
    measure._check_positive(f_inj=f_inj)
    found = {}
    for harmonic in harmonics:
        at = numpy.flatnonzero(abs(numpy.asarray(frequency) - harmonic * f_inj) <= 1e-6 * harmonic * f_inj)
        if len(at) != 1:
            raise measure.MeasureError(f"the harmonic sweep has no point at {harmonic} x {f_inj / 1e9:g} GHz")
        found[harmonic] = float(abs(impedance[at[0]]))
    return found


def noise_ratio(on, off):
    """Noise factor from the noise current densities with the tail on and off (A/rtHz, as ngspice
    writes them)."""
    for name, value in (("on", on), ("off", off)):
        if not (numpy.isfinite(value) and value > 0):
            raise measure.MeasureError(f"the noise current with the tail {name} is {value!r}")
    return float((on / off) ** 2)


def resistor_noise(found):
    """The rppd's noise power per ohm against a plain resistor's, which is 1 where the kit's model
    makes thermal noise."""
    for name in ("rppd_noise", "plain_noise", "rppd_ohm", "plain_ohm"):
        if not (numpy.isfinite(found[name]) and found[name] > 0):
            raise measure.MeasureError(f"{name} is {found[name]!r}, so the resistor noise check has no answer")
    ratio = (found["rppd_noise"] / found["plain_noise"]) ** 2 * found["plain_ohm"] / found["rppd_ohm"]
    if not 0.8 < ratio < 1.25:
        raise measure.MeasureError(f"the rppd makes {ratio:.2f} of the thermal noise of a plain resistor of "
                                   f"its value, so the noise factor would be wrong")
    return float(ratio)


# --- ramps ---------------------------------------------------------------------------------------

def periods(waves, t_start, t_end):
    """Each whole output period from T_START to T_END: VCTRL at its middle, and its frequency, gate
    common mode, zero-to-peak swing and core current, and the crossings that bound the periods."""
    time = waves["time"]
    vdiff, control, gate, core = (waves[name] for name in ("vdiff", "v(vctrl)", "vgate", "icore"))
    t_start, t_end = measure._check_window(time, t_start, t_end)
    inside = numpy.flatnonzero((time >= t_start) & (time < t_end))
    rising = inside[(vdiff[inside] < 0) & (vdiff[inside + 1] >= 0)]
    if len(rising) < 3:
        raise measure.MeasureError(f"fewer than three rising zero crossings from {t_start:g} to {t_end:g} s")
    crossings = time[rising] - vdiff[rising] * (time[rising + 1] - time[rising]) / (vdiff[rising + 1] - vdiff[rising])

    def means(values):
        integral = numpy.concatenate([[0.0], numpy.cumsum((values[1:] + values[:-1]) / 2 * numpy.diff(time))])
        return numpy.diff(numpy.interp(crossings, time, integral)) / numpy.diff(crossings)

    peaks = numpy.maximum.reduceat(vdiff, rising + 1)[:-1]
    troughs = numpy.minimum.reduceat(vdiff, rising + 1)[:-1]
    return {"vctrl": numpy.interp((crossings[1:] + crossings[:-1]) / 2, time, control),
            "frequency": 1 / numpy.diff(crossings), "gate": means(gate),
            "amplitude": (peaks - troughs) / 2, "core": means(core), "edges": crossings}


def on_grid(control, values, grid, half_width):
    """VALUES at each GRID point of CONTROL, from a least-squares line through the points within
    HALF_WIDTH of it."""
    control, values = numpy.asarray(control, dtype=float), numpy.asarray(values, dtype=float)
    if not (numpy.all(numpy.isfinite(control)) and numpy.all(numpy.isfinite(values))):
        raise measure.MeasureError("the ramp's periods hold NaN or infinity")
    found = []
    for point in grid:
        near = abs(control - point) <= half_width
        if near.sum() < 3:
            raise measure.MeasureError(f"{near.sum()} output periods within {half_width * 1e3:.0f} mV of "
                                       f"control {point:.3f} V, so the ramp does not cover the span")
        found.append(numpy.polyfit(control[near] - point, values[near], 1)[1])
    return numpy.array(found)


def effective(rows, weight, gate_dc):
    """VCTRL less WEIGHT times the gates' departure from their DC bias.

    The varactor gates' common mode follows a VCTRL step by about a tenth and settles back through the
    gate bias network with a time constant near 17 ns (tt), longer than a ramp. The DC bias is where a
    long hold settles.
    """
    return rows["vctrl"] - weight * (rows["gate"] - gate_dc)


def gate_weight(up, down, gate_dc, grid, half_width):
    """The weight of the gate correction that makes the up and down tuning curves agree best.

    The varactors' source and drain sit on VCTRL and their body on VSS, so VCTRL also moves their
    threshold, and the frequency follows VCTRL about a tenth more strongly than the gates (weight
    near 0.9 at tt). Where the gates hardly move the weight is 1. GRID should keep to the steep part of
    the curve, where the weight shows and every weight tried still covers it.
    """
    moved = max(abs(rows["gate"] - gate_dc).max() for rows in (up, down))
    if moved < GATE_STILL:
        return 1.0
    mismatch = []
    for weight in WEIGHTS:
        curves = [on_grid(effective(rows, weight, gate_dc), rows["frequency"], grid, half_width) for rows in (up, down)]
        mismatch.append(numpy.sqrt(numpy.mean((curves[0] - curves[1]) ** 2)))
    best = int(numpy.argmin(mismatch))
    if best in (0, len(WEIGHTS) - 1):
        raise measure.MeasureError(f"the up and down ramps agree best with a gate weight of {WEIGHTS[best]:g}, "
                                   f"at the end of the {WEIGHTS[0]:g}..{WEIGHTS[-1]:g} searched")
    low, centre, high = mismatch[best - 1:best + 2]
    step = WEIGHTS[1] - WEIGHTS[0]
    return float(WEIGHTS[best] + step * (low - high) / (2 * (low - 2 * centre + high)))


def ramp_curves(waves, vdd, gate_dc, t_start, t_ramp, span=SPAN, step=GRID_STEP, half_width=FIT_HALF_WIDTH):
    """Frequency, swing and core current against the corrected control on a grid over SPAN (fractions
    of VDD), from the up ramp, the down ramp and their average, and the gate weight.

    The lag that the gate correction leaves shifts the two ramps opposite ways, so averaging them at
    equal control takes out its first order.
    """
    measure._check_positive(vdd=vdd, t_ramp=t_ramp)
    grid = vdd * numpy.linspace(span[0], span[1], int(round((span[1] - span[0]) / step)) + 1)
    up = periods(waves, t_start, t_start + t_ramp)
    down = periods(waves, t_start + t_ramp, t_start + 2 * t_ramp)
    steep = grid[(grid >= vdd * WEIGHT_SPAN[0]) & (grid <= vdd * WEIGHT_SPAN[1])]
    weight = gate_weight(up, down, gate_dc, steep, half_width * vdd)
    curves = {"control": grid, "gate_weight": weight, "up": up, "down": down}
    for name, rows in (("up", up), ("down", down)):
        control = effective(rows, weight, gate_dc)
        for key in ("frequency", "amplitude", "core"):
            curves[f"{key}_{name}"] = on_grid(control, rows[key], grid, half_width * vdd)
    for key in ("frequency", "amplitude", "core"):
        curves[key] = (curves[f"{key}_up"] + curves[f"{key}_down"]) / 2

    steps = numpy.diff(curves["frequency"])
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        sense = numpy.sign(curves["frequency"][-1] - curves["frequency"][0])
        at = grid[1:][steps * sense <= 0]
        raise measure.MeasureError("the tuning curve is not monotonic, at VCTRL "
                                   + ", ".join(f"{value:.3f}" for value in at[:4]) + " V")
    return curves


def local_slope(control, frequency, centre, half_width):
    """Slope of a least-squares line through the curve's points within HALF_WIDTH of CENTRE."""
    control, frequency = numpy.asarray(control, dtype=float), numpy.asarray(frequency, dtype=float)
    near = abs(control - centre) <= half_width * (1 + 1e-9)
    if near.sum() < 3:
        raise measure.MeasureError(f"fewer than three curve points within {half_width:g} V of {centre:g} V")
    if not numpy.all(numpy.isfinite(frequency[near])):
        raise measure.MeasureError("the curve holds NaN or infinity")
    return float(numpy.polyfit(control[near] - centre, frequency[near], 1)[0])


def control_capacitance(waves, up, down, weight, gate_dc, low, high):
    """Capacitance on VCTRL from the charge its source delivers over the periods of the up and the down
    ramp (UP, DOWN) whose corrected control lies in LOW..HIGH volts. The two ramps separate it from a
    DC current.

    Within a ramp the gates follow VCTRL mostly by their coupling, so this is near the value that the
    loop sees above 10 MHz, not the static one.
    """
    time, control, current = waves["time"], waves["v(vctrl)"], waves["ivctrl"]
    charge = numpy.concatenate([[0.0], numpy.cumsum((current[1:] + current[:-1]) / 2 * numpy.diff(time))])
    rows, delivered = [], []
    for name, ramp in (("up", up), ("down", down)):
        level = effective(ramp, weight, gate_dc)
        inside = numpy.flatnonzero((level >= low) & (level <= high))
        if len(inside) < 2:
            raise measure.MeasureError(f"fewer than two output periods of the {name} ramp with the control "
                                       f"in {low:.3f}..{high:.3f} V")
        first, last = ramp["edges"][inside[0]], ramp["edges"][inside[-1] + 1]
        rows.append([numpy.interp(last, time, control) - numpy.interp(first, time, control), last - first])
        delivered.append(numpy.interp(last, time, charge) - numpy.interp(first, time, charge))
    if not rows[0][0] > 0 > rows[1][0]:
        raise measure.MeasureError("VCTRL does not rise through the window on the up ramp and fall on the down ramp")
    capacitance, leakage = numpy.linalg.solve(numpy.array(rows), numpy.array(delivered))
    return float(capacitance), float(leakage)


# --- the run -------------------------------------------------------------------------------------

def printed(text):
    found = ngspice.values(text)
    missing = [name for name in PRINTED if name not in found]
    if missing:
        raise measure.MeasureError(f"{BENCH} printed no {', '.join(missing)}")
    bad = [name for name in PRINTED if not numpy.isfinite(found[name])]
    if bad:
        raise measure.MeasureError(f"{BENCH} printed no number for {', '.join(bad)}")
    return {name: found[name] for name in PRINTED}


def tank_figures(runner, code, f_inj, log=print):
    """Tank, noise and tuning figures of the VCO at band CODE with the tone (F_INJ) absent, in SI units."""
    if isinstance(code, bool) or not isinstance(code, (int, numpy.integer)) or not 0 <= code <= 15:
        raise decks.BenchError(f"band code {code!r} is not a whole number in 0..15")
    measure._check_positive(f_inj=f_inj)
    vdd = runner.setup.vdd
    before = runner.cpu
    overrides = {"code": int(code), "finj": f_inj, "mid": MID, "t_start": T_START, "t_ramp": T_RAMP, "powerup": 0}
    folder, text = runner.run_block(f"vco_code{int(code)}", BENCH, overrides)
    found = printed(text)
    rppd = resistor_noise(found)

    # tank, tail off
    frequency, impedance = read_impedance(folder / "ac_off.txt")
    tank = resonance(frequency, 1 / impedance)
    f0 = tank["f0_hz"]
    for name in ("f_zero", "noise_f"):
        if abs(found[name] - f0) > 1e-4 * f0:
            raise measure.MeasureError(f"{BENCH} put {name} at {found[name] / 1e9:.5f} GHz, but the resonance "
                                       f"is at {f0 / 1e9:.5f} GHz")
    if not found["core_off"] < 0.25 * found["core_on"]:
        raise measure.MeasureError(f"the core draws {found['core_off'] * 1e3:.2f} mA with the tail off and "
                                   f"{found['core_on'] * 1e3:.2f} mA with it on, so the tail did not turn off")
    z = harmonic_impedances(*read_impedance(folder / "z_harmonics.txt"), f_inj)
    frequency_on, impedance_on = read_impedance(folder / "ac_on.txt")

    # running
    waves = measure.read_table(folder / "tran.txt")
    stop = T_START + 2 * T_RAMP
    if abs(waves["time"][-1] - stop) > 1e-3 * stop:
        raise measure.MeasureError(f"the transient ends at {waves['time'][-1] * 1e9:.2f} ns, not {stop * 1e9:.2f} ns")
    curves = ramp_curves(waves, vdd, found["vgate_dc"], T_START, T_RAMP)
    mid, half = MID * vdd, KVCO_HALF_WIDTH * vdd
    capacitance, _ = control_capacitance(waves, curves["up"], curves["down"], curves["gate_weight"],
                                         found["vgate_dc"], mid - half, mid + half)

    def at_mid(key):
        return float(numpy.interp(mid, curves["control"], curves[key]))

    figures = {
        "f0_hz": f0,
        "r_p_ohm": 1 / tank["g_s"],
        "c_tank_f": tank["c_f"],
        "l_tank_h": tank["l_h"],
        "q": tank["q"],
        "z3_ohm": z[3], "z4_ohm": z[4], "z5_ohm": z[5],
        "g_tail_on_s": float(numpy.interp(f0, frequency_on, (1 / impedance_on).real)),
        "noise_factor": noise_ratio(found["noise_on"], found["noise_off"]),
        "noise_tail_off_a2_per_hz": found["noise_off"] ** 2,
        "noise_tail_on_a2_per_hz": found["noise_on"] ** 2,
        "rppd_noise_to_thermal": rppd,
        "amplitude_v": at_mid("amplitude"),
        "f_run_hz": at_mid("frequency"),
        "core_current_a": at_mid("core"),
        "control_v": curves["control"],
        "frequency_hz": curves["frequency"],
        "kvco_hz_per_v": local_slope(curves["control"], curves["frequency"], mid, half),
        "c_vctrl_f": capacitance,
        "gate_weight": curves["gate_weight"],
        "cpu_s": runner.cpu - before,
    }
    log(f"{folder.name}: code {int(code)}, f0 {f0 / 1e9:.4f} GHz, running {figures['f_run_hz'] / 1e9:.4f} GHz "
        f"at mid-rail, {figures['cpu_s']:.1f} s CPU")
    return figures


# --- by hand -------------------------------------------------------------------------------------

UNITS = [("f0_hz", 1e-9, "GHz"), ("r_p_ohm", 1, "ohm"), ("c_tank_f", 1e15, "fF"), ("l_tank_h", 1e12, "pH"),
         ("q", 1, ""), ("z3_ohm", 1, "ohm"), ("z4_ohm", 1, "ohm"), ("z5_ohm", 1, "ohm"),
         ("g_tail_on_s", 1e3, "mS"), ("noise_factor", 1, ""), ("noise_tail_off_a2_per_hz", 1, "A^2/Hz"),
         ("noise_tail_on_a2_per_hz", 1, "A^2/Hz"), ("rppd_noise_to_thermal", 1, ""), ("amplitude_v", 1e3, "mV"),
         ("f_run_hz", 1e-9, "GHz"), ("core_current_a", 1e3, "mA"), ("kvco_hz_per_v", 1e-9, "GHz/V"),
         ("c_vctrl_f", 1e15, "fF"), ("gate_weight", 1, ""), ("cpu_s", 1, "s")]


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = decks.arguments("tank", "The VCO's tank, noise and tuning figures for the loop model.")
    parser.add_argument("--code", type=int, help="band code (default: the band table's code for the output frequency)")
    options = parser.parse_args(argv)
    try:
        setup = decks.setup_from(options, environ, "tank")
        log = decks.logger(setup.work / "tank.log")
        code = options.code if options.code is not None else bands.start_code(setup.fout_ghz, bands.read_bands())
        figures = tank_figures(decks.Runner(setup, log), code, setup.f_inj, log=log)
    except (decks.BenchError, ngspice.SimulationError, measure.MeasureError, bands.BandError) as error:
        print(f"tank: {error}", file=sys.stderr)
        return 1

    print(f"tank at {setup.corner}, VDD {setup.vdd:g} V, code {code}, tone absent ({setup.f_inj / 1e9:g} GHz for Z)")
    for name, scale, unit in UNITS:
        print(f"{name} = {figures[name] * scale:.6g} {unit}".rstrip())
    print(f"kvco_pct_per_v = {100 * figures['kvco_hz_per_v'] / figures['f_run_hz']:.2f}")
    print("vctrl_v  frequency_ghz")
    for control, frequency in list(zip(figures["control_v"], figures["frequency_hz"]))[::5]:
        print(f"{control:7.3f}  {frequency / 1e9:13.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
