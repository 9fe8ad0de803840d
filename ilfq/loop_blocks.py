"""Block benches of the tracking loop's path: PD, filter and OTA, each figure returned as a dict."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from ilfq import blocks, measure, ngspice

ROOT = ngspice.ROOT
F_INJ = blocks.F_INJ
FREQUENCIES = (100e6, 200e6, 300e6, 400e6, 480e6, 500e6)
SEEDS = 30
BOLTZMANN = 1.380649e-23


def read_sweep(path, first="frequency"):
    """A wrdata table whose first column is a sweep variable, as a dict of arrays."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    if len(lines) < 2 or not lines[0].split():
        raise measure.MeasureError(f"{path}: no header or no data")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != first:
        raise measure.MeasureError(f"{path}: first column is {names[0]!r}, expected {first!r}")
    try:
        data = numpy.atleast_2d(numpy.array([[float(x) for x in line.split()] for line in lines[1:]]))
    except ValueError:
        raise measure.MeasureError(f"{path}: a row that is not numbers") from None
    if data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise measure.MeasureError(f"{path}: rows do not match the header {names}, or hold NaN")
    return measure.Table(zip(names, data.T.copy()))


def run(bench, corner, work, overrides=None, seed=None):
    deck = blocks.deck(bench, corner, overrides or {})
    if seed is not None:
        deck = deck.replace(ngspice.kit_header(corner), ngspice.kit_header(corner, seed=seed), 1)
    folder = Path(work) / (Path(bench).stem + ("" if seed is None else f"_seed{seed}"))
    return folder, ngspice.run(deck, folder, Path(bench).stem)


# PD

def pd_figures(corner, work, f_inj=F_INJ):
    """V_pk, K_PD and the null against the injector, from the pd_null sweep."""
    return blocks.pd_null(corner, work, f_inj=f_inj)


# small-signal path

def path_response(frequency, drive, output, frequencies=FREQUENCIES):
    """Gain and lag of OUTPUT against the low-frequency value of DRIVE (complex arrays over FREQUENCY).

    The drive's lowest-frequency point is taken as the ideal PD output, so the PD node's own pole is
    part of the lag. Lag is positive for a delayed output."""
    reference = drive[0]
    if abs(reference) == 0 or not numpy.all(numpy.diff(frequency) > 0):
        raise measure.MeasureError("no drive at the first frequency, or frequencies not rising")
    if frequencies[-1] > frequency[-1] or frequencies[0] < frequency[0]:
        raise measure.MeasureError("requested frequency outside the sweep")
    ratio = output / reference
    phase = numpy.unwrap(numpy.angle(ratio))
    rows = {}
    for f in frequencies:
        gain = numpy.interp(numpy.log(f), numpy.log(frequency), abs(ratio))
        lag = -numpy.degrees(numpy.interp(numpy.log(f), numpy.log(frequency), phase))
        rows[f] = (float(gain), float(lag))
    return rows


def corner_frequency(frequency, response):
    """First frequency where |response| falls below its first value over sqrt 2."""
    magnitude = abs(response)
    below = numpy.nonzero(magnitude < magnitude[0] / numpy.sqrt(2))[0]
    if len(below) == 0:
        raise measure.MeasureError("response never falls 3 dB within the sweep")
    i = below[0]
    return float(numpy.exp(numpy.interp(magnitude[0] / numpy.sqrt(2), [magnitude[i], magnitude[i - 1]],
                                         [numpy.log(frequency[i]), numpy.log(frequency[i - 1])])))


def sampling_lag(beat, f_out):
    """Half a tone period of sampling delay, in degrees at the beat frequency."""
    return 360 * beat / (2 * f_out / 4)


def loop_ac(corner, work, current=None):
    """Gain and lag from the PD output to VCTRL, and the poles of the PD node and the filter."""
    overrides = {"iavg": current} if current is not None else {}
    folder, _ = run("loop_ac.sp", corner, work, overrides)
    table = read_sweep(folder / "loop_ac.txt")
    frequency = table["frequency"]
    drive = table["vdre"] + 1j * table["vdim"]
    filtered = table["vfre"] + 1j * table["vfim"]
    control = table["vcre"] + 1j * table["vcim"]
    figures = {"pd_load_diff_ohm": float(drive[0].real)}
    for f, (gain, lag) in path_response(frequency, drive, control).items():
        figures[f"gain_{f / 1e6:.0f}mhz"] = gain
        figures[f"lag_{f / 1e6:.0f}mhz_deg"] = lag
    for f_out, beat in ((10e9, 400e6), (12e9, 480e6)):
        figures[f"lag_with_sampling_{f_out / 1e9:.0f}ghz_deg"] = figures[f"lag_{beat / 1e6:.0f}mhz_deg"] + sampling_lag(beat, f_out)
    figures["pd_node_pole_mhz"] = corner_frequency(frequency, drive) / 1e6
    figures["lpf_pole_mhz"] = corner_frequency(frequency, filtered / drive) / 1e6
    return figures


# OTA

def ota_figures(corner, work):
    """gm, DC gain, output range, loop filter values and port capacitances of the OTA."""
    folder, log = run("ota_dc.sp", corner, work)
    return ota_from(folder, log, ngspice.CORNERS[corner]["vdd"])


def ota_from(folder, log, supply):
    """The OTA's figures from a finished ota_dc run; with its transfer as arrays too (differential input,
    and the current into VCTRL with the output held at mid-rail)."""
    dc = read_sweep(Path(folder) / "ota_dc.txt", first="v-sweep")
    differential = 2 * dc["v-sweep"]
    control = dc["v(vctrl)"]
    slope = numpy.gradient(control, differential)
    gain = slope.max()
    inside = slope >= gain / 2
    # iout is the current the hold source drives into the OTA's output
    current = numpy.gradient(dc["iout"], differential)
    middle = numpy.argmin(abs(differential))
    ac = read_sweep(Path(folder) / "ota_ac.txt")
    omega = 2 * numpy.pi * ac["frequency"]
    # the loop filter branch looks like a small capacitance too; the rest is the OTA's devices
    r_zero = 1 / (ac["youtre"][-1] - ac["youtre"][0])
    c_loop = ac["youtim"][0] / omega[0]
    c_vctrl = ac["youtim"][-1] / omega[-1]
    c_branch = (1 / (r_zero + 1 / (1j * omega[-1] * c_loop))).imag / omega[-1]
    found = ngspice.values(log)
    if "supply" not in found:
        raise measure.MeasureError("the OTA bench printed no supply current")
    return {"gm_ms": float(abs(current[middle]) * 1e3), "dc_gain": float(gain),
            "range_low_v": float(control[inside].min()), "range_high_v": float(control[inside].max()),
            "range_low_pct": float(100 * control[inside].min() / supply),
            "range_high_pct": float(100 * control[inside].max() / supply),
            "swing_low_v": float(control.min()), "swing_high_v": float(control.max()),
            "balance_v": float(control[middle]),
            "c_vctrl_ff": float(c_vctrl * 1e15), "c_vctrl_devices_ff": float((c_vctrl - c_branch) * 1e15),
            "c_input_ff": float(ac["yinim"][-1] / omega[-1] * 1e15),
            "c_loop_pf": float(c_loop * 1e12), "r_zero_ohm": float(r_zero),
            "power_mw": float(abs(found["supply"]) * supply / 3 * 1e3),
            "input_v": differential, "current_a": -dc["iout"]}


# noise

def noise_figures(corner, work, frequency=1e6):
    """Noise at the OTA input at FREQUENCY, and the check that the rppd loads make thermal noise."""
    folder, log = run("loop_noise.sp", corner, work)
    return noise_from(folder, log, ngspice.CORNERS[corner]["temp"] + 273.15, frequency)


def noise_from(folder, log, temperature, frequency=1e6):
    """The loop_noise figures from a finished run at TEMPERATURE (kelvin)."""
    table = read_sweep(Path(folder) / "loop_noise.txt")
    density = numpy.interp(numpy.log(frequency), numpy.log(table["frequency"]), table["inoise_spectrum"])
    resistor = read_sweep(Path(folder) / "rppd_noise.txt")
    found = ngspice.values(log)
    if "rtest" not in found:
        raise measure.MeasureError("the noise bench printed no test resistance")
    thermal = numpy.sqrt(4 * BOLTZMANN * temperature * found["rtest"])
    ratio = numpy.interp(numpy.log(frequency), numpy.log(resistor["frequency"]), resistor["onoise_spectrum"]) / thermal
    if not 0.8 < ratio < 1.25:
        raise measure.MeasureError(f"rppd noise is {ratio:.2f} of 4kTR; the resistor model makes no thermal noise")
    return {"noise_nv_per_rthz": float(density * 1e9), "rppd_noise_to_4ktr": float(ratio)}


# offset

def mean_over(time, values, start, length):
    grid = numpy.linspace(start, start + length, 4096, endpoint=False)
    if time[0] > start or time[-1] < start + length:
        raise measure.MeasureError("the run does not cover the averaging window")
    return float(numpy.interp(grid, time, values).mean())


def zero_of(x, y):
    """x where y crosses zero, by linear interpolation; one crossing required."""
    sign = numpy.sign(y)
    crossings = numpy.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(crossings) != 1:
        raise measure.MeasureError(f"{len(crossings)} zero crossings, expected one")
    i = crossings[0]
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def offset_sample(corner, seed, work):
    folder, _ = run("loop_offset.sp", corner, work, seed=seed)
    wave = measure.read_table(folder / "pd_offset.txt")
    pd = mean_over(wave["time"], wave["vd"], 10e-9, 16 / F_INJ)
    ota = read_sweep(folder / "ota_offset.txt", first="v-sweep")
    # the held OTA carries no current at its input offset; referred to VDN - VDP the sign flips
    ota_offset = -2 * zero_of(ota["v-sweep"], ota["iout"])
    return pd, ota_offset


def offset_figures(corner, work, seeds=SEEDS):
    """V_os at the PD output from SEEDS mismatch samples, PD and OTA together."""
    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(lambda seed: offset_sample(corner, seed, work), range(1, seeds + 1)))
    repeat = offset_sample(corner, 1, Path(work) / "repeat")
    if repeat != rows[0]:
        raise measure.MeasureError(f"seed 1 gave {rows[0]} and then {repeat}: mismatch draws are not repeatable")
    found = offset_statistics(rows)
    return {"samples": seeds, "vos_mean_mv": found["mean_v"] * 1e3, "vos_sigma_mv": found["sigma_v"] * 1e3,
            "vos_4sigma_mv": 4 * found["sigma_v"] * 1e3, "pd_sigma_mv": found["pd_sigma_v"] * 1e3,
            "ota_sigma_mv": found["ota_sigma_v"] * 1e3, "vos_worst_mv": found["worst_v"] * 1e3}


def offset_statistics(rows):
    """Mean, sigma and worst of the PD's and OTA's offsets (V, one pair of a sample) and their sum."""
    if rows[0] == rows[1]:
        raise measure.MeasureError("seeds 1 and 2 gave the same offsets: the mismatch sections are not active")
    pd = numpy.array([row[0] for row in rows])
    ota = numpy.array([row[1] for row in rows])
    total = pd + ota
    return {"mean_v": float(total.mean()), "sigma_v": float(total.std(ddof=1)), "worst_v": float(abs(total).max()),
            "pd_sigma_v": float(pd.std(ddof=1)), "ota_sigma_v": float(ota.std(ddof=1))}


BENCHES = {"pd-null": pd_figures, "loop-ac": loop_ac, "ota-dc": ota_figures, "loop-noise": noise_figures,
           "loop-offset": offset_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.loop_blocks")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--finj", type=float, default=None, help="tone frequency in Hz (pd-null only)")
    parser.add_argument("--work", default=None)
    args = parser.parse_args(argv)
    work = Path(args.work or ROOT / "build" / args.bench / args.corner)
    options = {}
    if args.finj is not None:
        if args.bench != "pd-null":
            parser.error("--finj applies to pd-null only")
        options["f_inj"] = args.finj
        work = work.with_name(f"{args.corner}_{args.finj / 1e9:g}ghz")
    try:
        figures = BENCHES[args.bench](args.corner, work, **options)
    except (ngspice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not isinstance(value, numpy.ndarray):
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
