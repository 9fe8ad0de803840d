"""Bench pd_null: the PD's null against the injector's in-phase point on signoff's netlists, 11 GHz."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from ilfq import lock, measure, ngspice
from ilfq.blocks import null_figures, point_figures

ROOT = ngspice.ROOT
TEMPLATE = ROOT / "benches/pd_null.sp"
FOUT_GHZ = 11.0
STEP_DEG = 30
CELL_INCLUDE = re.compile(r"(?im)^\.include\s+['\"]?\S*cells/\S+\.spice['\"]?[ \t]*\n")
END = re.compile(r"(?im)^\.end\s*$")
# The bench's other blocks, which are never drawn for this row; they come from cells/ when signoff's
# netlist lacks them, so the row stands on the PD's extraction alone
AROUND = ("ilfq_inj", "ilfq_bias", "ilfq_lpf")


class BenchError(RuntimeError):
    pass


# --- decks ---------------------------------------------------------------------------------------

def build_deck(template, header, netlist, overrides):
    """The pd_null deck with the header and netlist in place of its cells, and the overrides last."""
    lines = template.split("\n", 1)
    if len(lines) < 2 or not CELL_INCLUDE.search(lines[1]):
        raise BenchError("the deck template has no '.include ../cells/...' line to replace")
    body = CELL_INCLUDE.sub("", lines[1])
    body = f'.include "{header}"\n.include "{netlist}"\n' + body
    params = ".param " + " ".join(f"{name}={value:.12g}" for name, value in overrides.items())
    ends = list(END.finditer(body))
    if not ends:
        raise BenchError("the deck template has no .end line")
    at = ends[-1].start()
    return f"{lines[0]}\n{body[:at]}{params}\n{body[at:]}"


def with_blocks(netlist, folder=ROOT / "cells", names=AROUND):
    """The netlist with the schematic of each block in NAMES that it does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    texts = [netlist]
    for block in names:
        if block.lower() not in defined:
            path = Path(folder) / f"{block}.spice"
            try:
                texts.append(path.read_text())
            except OSError as error:
                raise BenchError(f"cannot read {path}: {error.strerror}") from None
    return "\n".join(texts)


# --- run -----------------------------------------------------------------------------------------

def sweep(setup, jobs=2):
    template = TEMPLATE.read_text()
    netlist = setup.work / "cells_around.spice"
    netlist.write_text(with_blocks(setup.netlist.read_text()))
    theta = list(range(-180, 180, STEP_DEG))

    def point(angle):
        folder = setup.work / f"pd_null_{angle:+04d}"
        deck = build_deck(template, setup.header, netlist, {"theta": angle, "finj": setup.f_inj})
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
    parser = lock.arguments("pd_null", "PD null against the injector's in-phase point, and K_PD, at one corner.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    options = parser.parse_args(argv)
    try:
        setup = lock.setup_from(options, environ, "pd_null", default_fout=FOUT_GHZ)
        found = sweep(setup, options.jobs)
    except (BenchError, lock.BenchError, ngspice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"pd_null: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
