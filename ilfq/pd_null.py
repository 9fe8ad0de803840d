"""Bench pd_null: the PD's null against the injector's in-phase point on signoff's netlists, 11 GHz."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from ilfq import decks, measure, ngspice
from ilfq.blocks import null_figures, point_figures

ROOT = ngspice.ROOT
TEMPLATE = ROOT / "benches/pd_null.sp"
FOUT_GHZ = 11.0
STEP_DEG = 30
# The bench's other blocks, which are never drawn for this row; they come from cells/ when signoff's
# netlist lacks them, so the row stands on the PD's extraction alone
AROUND = ("ilfq_inj", "ilfq_bias", "ilfq_lpf")


# --- run -----------------------------------------------------------------------------------------

def sweep(setup, jobs=2):
    template = TEMPLATE.read_text()
    netlist = setup.work / "cells_around.spice"
    netlist.write_text(decks.with_blocks(setup.netlist.read_text(), AROUND))
    theta = list(range(-180, 180, STEP_DEG))

    def point(angle):
        folder = setup.work / f"pd_null_{angle:+04d}"
        deck = decks.block_deck(template, setup.header, netlist, {"theta": angle, "finj": setup.f_inj})
        ngspice.run(deck, folder, "pd_null")
        return point_figures(measure.read_table(folder / "pd_null.txt"), setup.f_inj)

    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(point, theta))
    for angle, (vd, phase, _) in zip(theta, rows):
        print(f"theta {angle:+5d} deg  VDN-VDP {vd * 1e3:+7.2f} mV  injector pulse against V(OUTP) {phase:+7.1f} deg")
    found = null_figures(theta, [row[0] for row in rows], [row[1] for row in rows])
    found["replica_current_ua"] = float(numpy.mean([row[2] for row in rows]) * 1e6)
    return found


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = decks.arguments("pd_null", "PD null against the injector's in-phase point, and K_PD, at one corner.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    options = parser.parse_args(argv)
    try:
        setup = decks.setup_from(options, environ, "pd_null", default_fout=FOUT_GHZ)
        found = sweep(setup, options.jobs)
    except (decks.BenchError, ngspice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"pd_null: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
