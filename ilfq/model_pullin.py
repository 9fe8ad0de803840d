"""The model's pull-in from the rests of the transistor pull-in record, side by side with it."""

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


class RecordError(ValueError):
    pass


def starts(text):
    """The pull-in starts of a transistor record from the rest (pullin.read_record's entries, re-lock
    runs left out)."""
    try:
        found = [entry for entry in pullin.read_record(text) if entry["side"] != "re-lock"]
    except model_bench.measure.MeasureError as error:
        raise RecordError(str(error)) from None
    if not found:
        raise RecordError("no start lines in the record")
    return found


def model_start(loop, start):
    """The model's offset that rests it at the record's rest VCTRL, and its tone: the record's tone
    against its rest frequency, applied to the model's own frequency at that VCTRL."""
    v_os = model.offset_for_rest(loop, start["vctrl"])
    if v_os is None:
        raise model.ModelError(f"no offset rests the model at {start['vctrl']:.4f} V")
    f_ref = float(model.free_running(loop, start["vctrl"])) * 4 * start["f_inj"] / start["f_rest"]
    return v_os, f_ref


def point(group, work):
    """The model's lock times for the starts of one corner, band, code and wiring."""
    first = group[0]
    crossed = first["wiring"] != "built"
    label = f"{first['corner']}_{first['fout_ghz']:g}ghz_code{first['code']}" + ("_crossed" if crossed else "")
    folder = Path(work) / label
    folder.mkdir(parents=True, exist_ok=True)
    cells = pullin.patched_cells(pullin.CROSSED, folder) if crossed else ROOT / "cells"
    setup = decks.standalone(first["corner"], first["fout_ghz"], folder, "model_pullin", cells=cells)
    log = decks.logger(folder / "model.log")
    temperature = ngspice.CORNERS[first["corner"]]["temp"] + model_bench.KELVIN
    loop, _ = model_bench.block_runs(setup, log, temperature, code=first["code"])
    results = []
    for start in group:
        if start["failed"]:
            results.append((start, None, "no start"))
            continue
        try:
            v_os, f_ref = model_start(loop, start)
        except model.ModelError as error:
            results.append((start, None, str(error)))
            continue
        phases, _ = model.simulate(loop, [f_ref], [v_os], HORIZON, start=[start["vctrl"]])
        results.append((start, model.lock_times(phases, [f_ref])[0], None))
    return results


def describe_transistors(start):
    if start["failed"]:
        return "failed"
    if start["locked_ns"] is not None:
        return f"locked at {start['locked_ns']:6.1f} ns"
    return f"not locked, {start['end_pct']:+.2f} % at the end" if start["end_pct"] is not None else "not locked"


def describe_model(seconds, note):
    if note:
        return note if note == "no start" else f"failed: {note}"
    return f"locked at {seconds * 1e9:6.1f} ns" if seconds is not None else f"not locked within {HORIZON * 1e9:.0f} ns"


def agreement(rows):
    """How many starts agree on lock or not, and the largest time error where both lock, of the
    starts that ran on both."""
    both = [(start, seconds) for start, seconds, note in rows if not start["failed"] and not note]
    same = sum((start["locked_ns"] is not None) == (seconds is not None) for start, seconds in both)
    errors = [abs(seconds * 1e9 / start["locked_ns"] - 1) for start, seconds in both
              if start["locked_ns"] is not None and seconds is not None]
    return same, len(both), max(errors) if errors else None


def compare(record, work, jobs):
    groups = {}
    for start in starts(Path(record).read_text()):
        groups.setdefault((start["corner"], start["fout_ghz"], start["code"], start["wiring"]), []).append(start)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda group: point(group, work), groups.values()))
    lines = []
    rows = [row for group in results for row in group]
    for start, seconds, note in rows:
        rest = f"{start['vctrl']:.4f} V" if start["vctrl"] is not None else "none    "
        where = (f"{start['corner']:4s} {start['fout_ghz']:4.1f} GHz {start['wiring']:18s} {start['side']}  "
                 f"code {start['code']:2d}  rest {rest}")
        lines.append(f"{where}  transistors: {describe_transistors(start):28s}  model: {describe_model(seconds, note)}")
    same, count, error = agreement(rows)
    lines.append("")
    lines.append(f"lock or not agrees at {same} of {count} starts; where both lock the model's time is within "
                 + (f"{100 * error:.0f} % of the transistors'" if error is not None else "- (none lock in both)"))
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
    text = (f"The model from the transistor record's rests: VCTRL and the loop capacitor at the record's rest, "
            f"the offset that rests the model there, and the tone 4 % from the model's frequency at that rest "
            f"as the record's is from its own, {HORIZON * 1e9:.0f} ns; the transistor runs start at power-up. "
            f"Model block runs: {netlist}; the crossed rows' runs are schematic, from a patched copy of the cells\n\n"
            + text)
    if options.record:
        sweeps.write_record(options.record, "ilfq.model_pullin", argv or sys.argv[1:], text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
