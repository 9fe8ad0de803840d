"""Block benches at one corner: the PD null against the injector's in-phase point, and the VCO tuning."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from ilfq import measure, ngspice

ROOT = ngspice.ROOT
F_INJ = 2.75e9
CELLS = ["ilfq_vco", "ilfq_inj", "ilfq_pd", "ilfq_lpf", "ilfq_ota", "ilfq_bias"]


def deck(bench, corner, overrides):
    """A bench deck with the kit's models, the cells as files, and parameter overrides at its end."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    body = re.sub(r"(?m)^\.include \.\./cells/\S+\n", "", body)
    cells = "\n".join(f".include {ROOT}/cells/{cell}.spice" for cell in CELLS)
    params = "\n".join(f".param {name}={value}" for name, value in overrides.items())
    return (f"* {bench}\n{ngspice.kit_header(corner)}.include {ROOT}/models/inductor3.spice\n{cells}\n"
            + body.replace("\n.end\n", f"\n{params}\n.end\n"))


def pd_point(corner, theta, work, f_inj=F_INJ):
    folder = Path(work) / f"pd_null_{theta:+.0f}"
    ngspice.run(deck("pd_null.sp", corner, {"theta": theta, "finj": f_inj}), folder, "pd_null")
    waves = measure.read_table(folder / "pd_null.txt")
    time = waves["time"]
    # 24 tone periods fit in the run down to 2.5 GHz
    t_end = 10e-9 + 24 / f_inj
    grid = numpy.linspace(10e-9, t_end, 24 * 512, endpoint=False)
    vd = numpy.interp(grid, time, waves["v(vdn)"] - waves["v(vdp)"]).mean()
    current = -numpy.interp(grid, time, waves["ic"])
    outp = numpy.interp(grid, time, waves["v(outp)"])

    # Pulse timing from the collector current's tone-rate component: at 4 f_inj the tank's swing
    # drives a displacement current through the collector-base capacitance that is no injection
    tone = numpy.mean(current * numpy.exp(-2j * numpy.pi * f_inj * grid))
    tank = numpy.mean(outp * numpy.exp(-2j * numpy.pi * 4 * f_inj * grid))
    angle = numpy.degrees(numpy.angle(numpy.exp(4j * numpy.angle(tone)) / tank))
    replica = numpy.interp(grid, time, waves["icr"]).mean()
    return theta, vd, angle, replica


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
    x = numpy.array([row[0] for row in rows])
    vd = numpy.array([row[1] for row in rows])
    angle = numpy.array([row[2] for row in rows])
    for theta, v, a, _ in rows:
        print(f"theta {theta:+5.0f} deg  VDN-VDP {v * 1e3:+7.2f} mV  injector pulse against V(OUTP) {a:+7.1f} deg")

    # The loop settles where VDN-VDP rises through zero, the way its OTA is wired. The injector's phase
    # falls as theta rises, so its wrap from -180 to +180 is a rise and is passed over. The first point
    # is repeated one turn on, so a null near +-180 degrees is found too.
    closed = numpy.append(x, x[0] + 360)
    null = (zero_crossing(closed, numpy.append(vd, vd[0]), rising=True) + 180) % 360 - 180
    in_phase = (zero_crossing(closed, numpy.append(angle, angle[0]), rising=False) + 180) % 360 - 180
    error = (null - in_phase + 180) % 360 - 180
    nearest = numpy.argmin(abs((x - null + 180) % 360 - 180))
    step_rad = numpy.radians(step)
    slope = (vd[(nearest + 1) % len(vd)] - vd[nearest - 1]) / (2 * step_rad)
    figures = {"pd_null_deg": null, "injector_in_phase_deg": in_phase, "null_error_deg": error,
               "kpd_mv_per_rad": abs(slope) * 1e3, "vpk_mv": (vd.max() - vd.min()) / 2 * 1e3,
               "replica_current_ua": float(numpy.mean([row[3] for row in rows])) * 1e6}
    for name in ("pd_null_deg", "injector_in_phase_deg", "null_error_deg"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"kpd_mv_per_rad = {figures['kpd_mv_per_rad']:.1f}")
    return figures


def vco_point(corner, code, vc, work):
    folder = Path(work) / f"vco_{code}_{vc}"
    log = ngspice.run(deck("vco_tune.sp", corner, {"code": code, "vc": vc}), folder, "vco_tune")
    found = ngspice.values(log)
    return code, vc, found["f_ghz"], found["vmax"]


def vco_tune(corner, work, codes=(0, 1, 7, 8, 14, 15), controls=(0.24, 0.6, 0.96)):
    points = [(code, vc) for code in codes for vc in controls]
    with ThreadPoolExecutor(4) as pool:
        rows = list(pool.map(lambda point: vco_point(corner, *point, work), points))
    table = {(code, vc): f for code, vc, f, _ in rows}
    for code, vc, f, swing in rows:
        print(f"code {code:2d}  VCTRL {vc:.2f} V  f {f:7.3f} GHz  swing {swing * 1e3:5.0f} mV")
    low, mid, high = controls
    for code in codes:
        print(f"code {code:2d}: tuning {100 * (table[code, low] / table[code, mid] - 1):+.1f} % / "
              f"{100 * (table[code, high] / table[code, mid] - 1):+.1f} % about mid-rail")
    top = codes[0], codes[1]
    print(f"top_step_pct = {100 * (table[top[0], mid] / table[top[1], mid] - 1):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.blocks")
    parser.add_argument("bench", choices=["pd-null", "vco-tune"])
    parser.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--work", default=None)
    args = parser.parse_args(argv)
    work = Path(args.work or ROOT / "build" / args.bench / args.corner)
    try:
        (pd_null if args.bench == "pd-null" else vco_tune)(args.corner, work)
    except (ngspice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
