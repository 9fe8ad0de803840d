"""Block benches at one corner: the PD null against the injector's in-phase point, and the VCO tuning."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from ilfq import measure, ngspice

ROOT = ngspice.ROOT
F_INJ = 2.75e9
CELLS = ["ilfq_vco", "ilfq_inj", "ilfq_pd", "ilfq_lpf", "ilfq_ota", "ilfq_bias"]


# The drawn cells' netlists that make extract leaves for simulation
EXTRACTED = {cell: f"{cell}_sim.spice" for cell in ("ilfq_pd", "ilfq_lpf", "ilfq_ota")}


def cell_file(cell):
    """A cell's schematic, or its extraction in build/extracted/ where ILFQ_EXTRACTED names the cell
    (a comma-separated list, for runs on the drawn cells); a named extraction that is missing fails."""
    extracted = [c for c in os.environ.get("ILFQ_EXTRACTED", "").split(",") if c]
    unknown = set(extracted) - set(EXTRACTED)
    if unknown:
        raise ngspice.SimulationError(f"ILFQ_EXTRACTED names no drawn cell: {sorted(unknown)}")
    if cell in extracted:
        path = ROOT / "build" / "extracted" / EXTRACTED[cell]
        if not path.exists():
            raise ngspice.SimulationError(f"no extraction of {cell} at {path}; run signoff extract")
        return path
    return ROOT / "cells" / f"{cell}.spice"


def deck(bench, corner, overrides):
    """A bench deck with the kit's models, the cells as files, and parameter overrides at its end."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    body = re.sub(r"(?m)^\.include \.\./cells/\S+\n", "", body)
    cells = "\n".join(f".include {cell_file(cell)}" for cell in CELLS)
    params = "\n".join(f".param {name}={value}" for name, value in overrides.items())
    return (f"* {bench}\n{ngspice.kit_header(corner)}.include {ROOT}/models/inductor3.spice\n{cells}\n"
            + body.replace("\n.end\n", f"\n{params}\n.end\n"))


def point_figures(waves, f_inj):
    """VDN-VDP, the injector's phase against OUTP and the replica's current, averaged over 24 tone periods."""
    time = waves["time"]
    # 24 tone periods fit in the run down to 2.5 GHz
    grid = numpy.linspace(10e-9, 10e-9 + 24 / f_inj, 24 * 512, endpoint=False)
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise measure.MeasureError(f"the run covers {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                                   f"not the window from 10 ns on")
    vd = numpy.interp(grid, time, waves["v(vdn)"] - waves["v(vdp)"]).mean()
    angle = injection_phase_deg(grid, numpy.interp(grid, time, waves["ic"]),
                                numpy.interp(grid, time, waves["v(outp)"]), f_inj)
    return float(vd), angle, float(numpy.interp(grid, time, waves["icr"]).mean())


def pd_point(corner, theta, work, f_inj=F_INJ):
    folder = Path(work) / f"pd_null_{theta:+.0f}"
    ngspice.run(deck("pd_null.sp", corner, {"theta": theta, "finj": f_inj}), folder, "pd_null")
    return (theta, *point_figures(measure.read_table(folder / "pd_null.txt"), f_inj))


def null_figures(theta, vd, angle):
    """The PD's null, the injector's in-phase point, their difference and K_PD from a sweep of theta.

    THETA is a whole turn in degrees at equal steps, VD the PD output (VDN-VDP) in volts and ANGLE the
    injector's phase against OUTP in degrees. The loop settles where VD falls through zero, the way the
    top level wires the OTA. The injector's phase falls as theta rises, so its wrap from -180 to +180
    is a rise and is passed over. The first point is repeated one turn on, so a null near +-180
    degrees is found too.
    """
    theta, vd, angle = (numpy.asarray(values, dtype=float) for values in (theta, vd, angle))
    step = theta[1] - theta[0] if len(theta) > 1 else 0.0
    if (step <= 0 or not len(theta) == len(vd) == len(angle) or abs(len(theta) * step - 360) > 1e-6
            or not numpy.allclose(numpy.diff(theta), step)):
        raise ValueError(f"the sweep is not one turn at equal steps ({len(theta)} points)")
    if not numpy.all(numpy.isfinite(vd)) or not numpy.all(numpy.isfinite(angle)):
        raise ValueError("the sweep holds a value that is not a number")
    closed = numpy.append(theta, theta[0] + 360)
    null = (zero_crossing(closed, numpy.append(vd, vd[0]), rising=False) + 180) % 360 - 180
    in_phase = (zero_crossing(closed, numpy.append(angle, angle[0]), rising=False) + 180) % 360 - 180
    nearest = numpy.argmin(abs((theta - null + 180) % 360 - 180))
    slope = (vd[(nearest + 1) % len(vd)] - vd[nearest - 1]) / (2 * numpy.radians(step))
    return {"pd_null_deg": float(null), "injector_in_phase_deg": float(in_phase),
            "null_error_deg": float((null - in_phase + 180) % 360 - 180),
            "kpd_mv_per_rad": float(abs(slope) * 1e3), "vpk_mv": float((vd.max() - vd.min()) / 2 * 1e3)}


def injection_phase_deg(grid, collector, outp, f_inj):
    """Phase of the injector's pulse against the OUTP trough, in degrees of output phase.

    The oscillator's own pair draws its current from OUTP at the trough, so an injector pulse drawn
    there is in phase with it and this returns zero. The pulse timing comes from the collector current's
    tone-rate component, because at 4 f_inj the tank's swing drives a displacement current through the
    collector-base capacitance that is no injection. GRID is uniform and holds whole tone periods.
    """
    tone = numpy.mean(collector * numpy.exp(-2j * numpy.pi * f_inj * grid))
    tank = numpy.mean(outp * numpy.exp(-2j * numpy.pi * 4 * f_inj * grid))
    if abs(tone) == 0 or abs(tank) == 0:
        raise ValueError("no tone-rate collector current or no output swing to take a phase from")
    return float(numpy.degrees(numpy.angle(numpy.exp(4j * numpy.angle(tone)) / -tank)))


def zero_crossing(x, y, rising):
    """x where y crosses zero between neighbouring points, in the given direction."""
    for i in range(len(x) - 1):
        if (y[i] < 0 <= y[i + 1]) if rising else (y[i] > 0 >= y[i + 1]):
            return x[i] + (x[i + 1] - x[i]) * y[i] / (y[i] - y[i + 1])
    raise ValueError("no crossing in the sweep")


def pd_null(corner, work, step=15, f_inj=F_INJ):
    """V_pk, K_PD and the null against the injector's in-phase point, from a sweep of output phase."""
    thetas = list(range(-180, 180, step))
    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(lambda theta: pd_point(corner, theta, work, f_inj), thetas))
    for theta, v, a, _ in rows:
        print(f"theta {theta:+5.0f} deg  VDN-VDP {v * 1e3:+7.2f} mV  injector pulse against V(OUTP) {a:+7.1f} deg")
    figures = null_figures([row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows])
    figures["replica_current_ua"] = float(numpy.mean([row[3] for row in rows])) * 1e6
    for name in ("pd_null_deg", "injector_in_phase_deg", "null_error_deg"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"kpd_mv_per_rad = {figures['kpd_mv_per_rad']:.1f}")
    return figures


VCO_FIGURES = ["f_ghz", "vmax", "startup_ns", "tail_min", "core_ma", "loop_gain", "cvctrl_ff", "cvctrl_rest_ff"]
# Band codes at typical for 10, 11 and 12 GHz at mid-rail, from this bench's band sweep
VCO_CODES = {10: 11, 11: 6, 12: 2}
# Control points as fractions of VDD: the 20 to 80 % span, and mid-rail with +-5 % of VDD for Kvco
CONTROLS = (0.2, 0.45, 0.5, 0.55, 0.8)


def vco_point(corner, code, fraction, work):
    folder = Path(work) / f"vco_{code}_{fraction:.2f}"
    vdd = ngspice.CORNERS[corner]["vdd"]
    log = ngspice.run(deck("vco_tune.sp", corner, {"code": code, "vc": round(fraction * vdd, 4)}), folder, "vco_tune")
    found = ngspice.values(log)
    missing = [name for name in VCO_FIGURES if name not in found]
    if missing:
        raise measure.MeasureError(f"vco_tune at code {code}, {fraction:.2f} VDD printed no {', '.join(missing)}")
    return {name: found[name] for name in VCO_FIGURES}


def tuning(freq, vdd, low=0.2, high=0.8, step=0.05):
    """Tuning about mid-rail and Kvco at mid-rail, from frequencies keyed by control as a fraction of VDD."""
    for fraction in (low, 0.5 - step, 0.5, 0.5 + step, high):
        if fraction not in freq:
            raise ValueError(f"no frequency at {fraction:.2f} VDD")
        if not freq[fraction] > 0:
            raise ValueError(f"frequency at {fraction:.2f} VDD is {freq[fraction]}")
    mid = freq[0.5]
    kvco = (freq[0.5 + step] - freq[0.5 - step]) / (2 * step * vdd)
    return {"down_pct": 100 * (freq[low] / mid - 1), "up_pct": 100 * (freq[high] / mid - 1),
            "kvco_hz_per_v": kvco, "kvco_pct_per_v": 100 * kvco / mid}


def vco_tune(corner, work, codes=None):
    codes = codes or VCO_CODES
    vdd = ngspice.CORNERS[corner]["vdd"]
    points = [(code, fraction) for code in codes.values() for fraction in CONTROLS]
    extra = {0, 1, 15} | {code + 1 for code in codes.values()}
    points += [(code, 0.5) for code in sorted(extra - set(codes.values()))]
    with ThreadPoolExecutor(2) as pool:
        rows = dict(zip(points, pool.map(lambda point: vco_point(corner, *point, work), points)))

    print(f"VCO at {corner}, VDD {vdd} V")
    for (code, fraction), row in sorted(rows.items()):
        print(f"code {code:2d}  VCTRL {fraction * vdd:.3f} V  f {row['f_ghz']:7.3f} GHz  swing {row['vmax'] * 1e3:4.0f} mV  "
              f"start-up {row['startup_ns']:5.2f} ns  loop gain {row['loop_gain']:4.2f}  tail {row['tail_min']:.3f} V  "
              f"core {row['core_ma']:.2f} mA  C_VCTRL {row['cvctrl_ff']:4.0f} fF running, {row['cvctrl_rest_ff']:4.0f} fF at rest")

    print("band_ghz  code  down_pct  up_pct  kvco_mhz_per_v  kvco_pct_per_v  overlap_steps")
    for band, code in codes.items():
        freq = {fraction: rows[code, fraction]["f_ghz"] * 1e9 for fraction in CONTROLS}
        figures = tuning(freq, vdd)
        step = abs(freq[0.5] - rows[code + 1, 0.5]["f_ghz"] * 1e9)
        overlap = (freq[0.8] - freq[0.2]) / step - 1
        print(f"{band:8d}  {code:4d}  {figures['down_pct']:+8.2f}  {figures['up_pct']:+6.2f}  "
              f"{figures['kvco_hz_per_v'] / 1e6:14.0f}  {figures['kvco_pct_per_v']:14.2f}  {overlap:13.2f}")
    top = rows[0, 0.5]["f_ghz"], rows[1, 0.5]["f_ghz"]
    print(f"band_top_ghz = {top[0]:.3f}")
    print(f"band_bottom_ghz = {rows[15, 0.5]['f_ghz']:.3f}")
    print(f"top_step_pct = {100 * (top[0] / top[1] - 1):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.blocks")
    parser.add_argument("bench", choices=["pd-null", "vco-tune"])
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--work", default=None)
    parser.add_argument("--codes", default=None, help="VCO band codes for 10, 11 and 12 GHz, as 11,6,2")
    args = parser.parse_args(argv)
    work = Path(args.work or ROOT / "build" / args.bench / args.corner)
    try:
        if args.bench == "pd-null":
            pd_null(args.corner, work)
        else:
            codes = dict(zip((10, 11, 12), map(int, args.codes.split(",")))) if args.codes else None
            vco_tune(args.corner, work, codes)
    except (ngspice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
