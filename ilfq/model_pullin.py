"""The model's pull-in from the starts of the transistor pull-in record, side by side with it."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ilfq import decks, model, model_bench, ngspice, pullin, sweeps

ROOT = ngspice.ROOT
RECORD = ROOT / "records" / "pull_in.txt"
HORIZON = 210e-9
LINE = re.compile(r"^(?P<corner>\w+)\s+(?P<fout>[\d.]+) GHz(?P<crossed> pd_outputs_crossed)?\s+(?P<side>[+-]4) %\s+"
                  r"code\s+(?P<code>\d+)\s+VCTRL (?P<vctrl>[\d.]+) V\s+(?P<rest>.*)$")


class RecordError(ValueError):
    pass


def starts(text):
    """The starts of a transistor pull-in record: dicts of corner, fout, crossed, side, code, VCTRL and
    what the transistors did (seconds to lock, 'not locked', or 'failed')."""
    found = []
    for line in text.splitlines():
        matched = LINE.match(line)
        if not matched:
            continue
        rest = matched["rest"]
        locked = re.search(r"locked at\s+([\d.]+) ns", rest)
        if locked:
            result = float(locked[1]) * 1e-9
        elif "not locked" in rest:
            result = "not locked"
        elif "failed" in rest:
            result = "failed"
        else:
            raise RecordError(f"cannot read the result of: {line}")
        found.append({"corner": matched["corner"], "fout": float(matched["fout"]), "crossed": bool(matched["crossed"]),
                      "side": int(matched["side"]), "code": int(matched["code"]), "vctrl": float(matched["vctrl"]),
                      "transistors": result})
    if not found:
        raise RecordError("no start lines in the record")
    return found


def point(group, work):
    """The model's lock times for the starts of one corner, band, code and wiring."""
    first = group[0]
    label = f"{first['corner']}_{first['fout']:g}ghz_code{first['code']}" + ("_crossed" if first["crossed"] else "")
    folder = Path(work) / label
    folder.mkdir(parents=True, exist_ok=True)
    cells = pullin.patched_cells(pullin.CROSSED, folder) if first["crossed"] else ROOT / "cells"
    setup = decks.standalone(first["corner"], first["fout"], folder, "model_pullin", cells=cells)
    log = decks.logger(folder / "model.log")
    temperature = ngspice.CORNERS[first["corner"]]["temp"] + model_bench.KELVIN
    loop, _ = model_bench.block_runs(setup, log, temperature, code=first["code"])
    times = model.pull_in_from(loop, [start["vctrl"] for start in group], HORIZON)
    return [(start, seconds) for start, seconds in zip(group, times)]


def describe(result):
    if isinstance(result, float):
        return f"locked at {result * 1e9:6.1f} ns"
    return f"{result:>16s}" if isinstance(result, str) else f"not locked within {HORIZON * 1e9:.0f} ns"


def compare(record, work, jobs):
    groups = {}
    for start in starts(Path(record).read_text()):
        groups.setdefault((start["corner"], start["fout"], start["code"], start["crossed"]), []).append(start)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda group: point(group, work), groups.values()))
    lines = []
    for rows in results:
        for start, seconds in rows:
            where = (f"{start['corner']:4s} {start['fout']:4.1f} GHz{' crossed' if start['crossed'] else '        '} "
                     f"{start['side']:+d} %  code {start['code']:2d}  VCTRL {start['vctrl']:.3f} V")
            lines.append(f"{where}  transistors: {describe(start['transistors']):24s}  model: {describe(seconds)}")
    return "".join(line + "\n" for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.model_pullin", description=__doc__)
    parser.add_argument("--transistors", default=str(RECORD), help="the transistor pull-in record")
    parser.add_argument("--work", default=str(ROOT / "build" / "model_pullin"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--record", help="write the comparison here, after the command line")
    options = parser.parse_args(argv)
    try:
        text = compare(options.transistors, options.work, options.jobs)
    except (RecordError, OSError, decks.BenchError, ngspice.SimulationError, model.ModelError,
            model_bench.measure.MeasureError) as error:
        print(f"model_pullin: {error}", file=sys.stderr)
        return 1
    drawn = [cell for cell in os.environ.get("ILFQ_EXTRACTED", "").split(",") if cell]
    netlist = f"extracted {', '.join(drawn)}, the rest schematic" if drawn else "every cell schematic"
    text = (f"The model from the transistor record's starts: VCTRL and the loop capacitor at the record's VCTRL, "
            f"the tone at f_out / 4, no offset, {HORIZON * 1e9:.0f} ns; the transistor runs start at power-up. "
            f"Model block runs: {netlist}; the crossed rows' runs are schematic, from a patched copy of the cells\n\n"
            + text)
    if options.record:
        sweeps.write_record(options.record, "ilfq.model_pullin", argv or sys.argv[1:], text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
