"""Bench pd_null: the PD's null against the injector's in-phase point on signoff's netlists, 11 GHz."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from ilfq import blocks, lock, measure, ngspice

ROOT = ngspice.ROOT
TEMPLATE = ROOT / "benches/pd_null.sp"
SCHEMATIC = ROOT / "cells/ilfq_pd.spice"
FOUT_GHZ = 11.0
STEP_DEG = 15
CELL_INCLUDE = re.compile(r"(?im)^\.include\s+['\"]?\S*cells/\S+\.spice['\"]?[ \t]*\n")
END = re.compile(r"(?im)^\.end\s*$")
# The instance parameters of an HBT that set its thermal model, not its geometry
THERMAL = ("selft", "dtemp")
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


def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?\n(.*?)^\.ends\b", joined)
    if not found:
        raise BenchError(f"no .subckt {name}")
    return [line for line in found[1].splitlines() if line.strip() and not line.startswith("*")]


def thermal_settings(schematic, cell="ilfq_pd"):
    """The thermal parameters of each npn13G2 in the schematic, by instance name."""
    settings = {}
    for line in subcircuit(schematic, cell):
        words = line.split()
        if any(word.lower() == "npn13g2" for word in words):
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            settings[words[0].lower()] = {key: values[key] for key in THERMAL if key in values}
    return settings


def restore_thermal(netlist, settings, cell="ilfq_pd"):
    """The netlist with each HBT's thermal parameters from the schematic put back where it lacks them.

    Magic's extraction keeps the replica's name but drops selft and dtemp, which would switch its
    self-heating back on, so the drawn replica would not be the schematic's device.
    """
    names = {line.split()[0].lower() for line in subcircuit(netlist, cell)}
    lines = netlist.split("\n")
    inside = False
    for name, values in settings.items():
        if name not in names:
            raise BenchError(f"the netlist's {cell} has no {name}, the schematic's npn13G2")
    for i, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower() in settings:
            have = {word.split("=", 1)[0].lower() for word in words if "=" in word}
            extra = [f"{key}={value}" for key, value in settings[words[0].lower()].items() if key not in have]
            lines[i] = " ".join([line.rstrip(), *extra]) if extra else line
    return "\n".join(lines)


# --- figures -------------------------------------------------------------------------------------

def point_figures(waves, f_inj):
    """VDN-VDP, the injector's phase against OUTP and the replica's current, averaged over 24 tone periods."""
    time = waves["time"]
    grid = numpy.linspace(10e-9, 10e-9 + 24 / f_inj, 24 * 512, endpoint=False)
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise measure.MeasureError(f"the run covers {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                                   f"not the window from 10 ns on")
    vd = numpy.interp(grid, time, waves["v(vdn)"] - waves["v(vdp)"]).mean()
    angle = blocks.injection_phase_deg(grid, numpy.interp(grid, time, waves["ic"]),
                                       numpy.interp(grid, time, waves["v(outp)"]), f_inj)
    return float(vd), angle, float(numpy.interp(grid, time, waves["icr"]).mean())


def null_figures(theta, vd, angle, step=STEP_DEG):
    """The PD's null, the injector's in-phase point, their difference and K_PD from a sweep of theta.

    THETA is a whole turn in degrees at STEP, VD the PD output (VDN-VDP) in volts and ANGLE the
    injector's phase against OUTP in degrees. The loop settles where VD falls through zero; the
    injector's phase falls as theta rises, and its wrap from -180 to +180 is a rise, so it is passed
    over. The first point is repeated one turn on, so a null near +-180 degrees is found too.
    """
    theta, vd, angle = (numpy.asarray(values, dtype=float) for values in (theta, vd, angle))
    if not (len(theta) == len(vd) == len(angle) == round(360 / step)) or not numpy.allclose(numpy.diff(theta), step):
        raise ValueError(f"the sweep is not one turn of {round(360 / step)} points at {step} degree steps")
    if not numpy.all(numpy.isfinite(vd)) or not numpy.all(numpy.isfinite(angle)):
        raise ValueError("the sweep holds a value that is not a number")
    closed = numpy.append(theta, theta[0] + 360)
    null = (blocks.zero_crossing(closed, numpy.append(vd, vd[0]), rising=False) + 180) % 360 - 180
    in_phase = (blocks.zero_crossing(closed, numpy.append(angle, angle[0]), rising=False) + 180) % 360 - 180
    nearest = numpy.argmin(abs((theta - null + 180) % 360 - 180))
    slope = (vd[(nearest + 1) % len(vd)] - vd[nearest - 1]) / (2 * numpy.radians(step))
    return {"pd_null_deg": float(null), "injector_in_phase_deg": float(in_phase),
            "null_error_deg": float((null - in_phase + 180) % 360 - 180),
            "kpd_mv_per_rad": float(abs(slope) * 1e3), "vpk_mv": float((vd.max() - vd.min()) / 2 * 1e3)}


# --- run -----------------------------------------------------------------------------------------

def sweep(setup, jobs=2):
    template = TEMPLATE.read_text()
    netlist = setup.work / "cells_thermal.spice"
    text = with_blocks(setup.netlist.read_text())
    netlist.write_text(restore_thermal(text, thermal_settings(SCHEMATIC.read_text())))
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
