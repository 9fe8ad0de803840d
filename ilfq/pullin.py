"""Pull-in of the whole ILFQ on transistors from a free-running offset of 4 % either side of 4 x f_inj."""

import argparse
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ilfq import bands, decks, measure, ngspice, sweeps

ROOT = ngspice.ROOT
OFFSET = 0.04
FOUTS = (10.0, 11.0, 12.0)
CORNERS = ("tt", "slow", "fast")
CROSSED = ROOT / "tests/faults/pd_outputs_crossed.patch"

# Tone-off sweep: the oscillator starts with VCTRL held low, then VCTRL ramps slowly enough that each
# output period sees a nearly constant control
SWEEP_HOLD = 15e-9
SWEEP_RAMP = 60e-9
SWEEP_SPAN = (0.1, 0.9)
SWEEP_CODES = 3

PULL_IN_STOP = 210e-9
EARLY_WINDOW = (5e-9, 15e-9)
LATE_WINDOW = 10e-9
LIMIT_NS = 200.0


def tuning(runner, code, setup):
    """Free-running frequency against VCTRL at CODE, tone absent and VCTRL driven by the bench."""
    low, high = (share * setup.vdd for share in SWEEP_SPAN)
    stop = SWEEP_HOLD + SWEEP_RAMP
    ramp = (f"vhold {decks.PROBE} 0 pwl(0 {decks.number(low)} {decks.number(SWEEP_HOLD)} {decks.number(low)} "
            f"{decks.number(stop)} {decks.number(high)})")
    # from rest, the tank nodes 50 mV apart at the operating point, so the oscillator starts without
    # the tone; from a supply ramp the varactor gate bias still creeps through the sweep
    kick = f".ic v(outp)={decks.number(setup.vdd + 0.025)} v(outn)={decks.number(setup.vdd - 0.025)}"
    overrides = dict(finj=setup.f_inj, code=code, tstop=stop, vstart=low, powerup=0, atone=0)
    _, waves = runner.run(f"sweep_code{code}", overrides, [ramp, kick])
    return measure.tuning_curve(waves["time"], waves["vdiff"], waves[f"v({decks.PROBE})"], SWEEP_HOLD, stop)


def starts(runner, setup, log):
    """The band code whose tuning holds 4 x f_inj x (1 +- 4 %), and VCTRL for each side.

    We start at the band table's code and step once or twice towards the side that the curve misses,
    as the trim would: a higher code adds capacitance and lowers the curve.
    """
    code = bands.start_code(setup.fout_ghz, bands.read_bands())
    target = 4 * setup.f_inj
    tried = []
    for _ in range(SWEEP_CODES):
        control, frequency = tuning(runner, code, setup)
        tried.append(code)
        log(f"code {code}: free-running {frequency.min() / 1e9:.4f} to {frequency.max() / 1e9:.4f} GHz "
            f"for VCTRL {control.min():.3f} to {control.max():.3f} V")
        high, low = target * (1 + OFFSET), target * (1 - OFFSET)
        if frequency.max() < high and frequency.min() <= low:
            code -= 1
        elif frequency.min() > low and frequency.max() >= high:
            code += 1
        else:
            return code, {side: measure.control_for(target * (1 + side * OFFSET), control, frequency)
                          for side in (1, -1)}
        if code in tried or code not in bands.CODES:
            break
    raise decks.BenchError(f"no code of {tried} tunes over 4 x f_inj +- {100 * OFFSET:g} % "
                          f"within VCTRL {SWEEP_SPAN[0]:g} to {SWEEP_SPAN[1]:g} x VDD")


def pull_in(runner, setup, code, vstart, side):
    """Time from power-up, VCTRL started at VSTART, to lock, and the offsets seen early and at the end."""
    overrides = dict(finj=setup.f_inj, code=code, tstop=PULL_IN_STOP, vstart=vstart, powerup=decks.POWERUP)
    _, waves = runner.run(f"pullin_{'above' if side > 0 else 'below'}", overrides)
    time, vdiff = waves["time"], waves["vdiff"]
    target = 4 * setup.f_inj
    # the offset that the closed loop shows early on and at the end, beside the tone-off sweep's
    early = measure.frequency_hz(time, vdiff, *EARLY_WINDOW) / target - 1
    late = measure.frequency_hz(time, vdiff, time[-1] - LATE_WINDOW, time[-1]) / target - 1
    return measure.lock_time(time, vdiff, setup.f_inj), early, late


def patched_cells(patch, work):
    """A copy of cells/ with PATCH applied, for a planted fault."""
    copy = Path(work) / "patched"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT / "cells", copy / "cells")
    done = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(Path(patch).resolve())],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise decks.BenchError(f"{patch} does not apply: {done.stdout}{done.stderr}".strip())
    return copy / "cells"


def one_point(corner, fout_ghz, work, patch=None, log=print):
    """Both sides at one corner and band: the printed lines, one a side."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cells = patched_cells(patch, work) if patch else ROOT / "cells"
    setup = decks.standalone(corner, fout_ghz, work, "pullin", cells=cells)
    runner = decks.Runner(setup, log, probes=[decks.PROBE])
    label = f"{corner:4s} {fout_ghz:4.1f} GHz" + (f" {Path(patch).stem}" if patch else "")
    try:
        code, controls = starts(runner, setup, log)
    except (decks.BenchError, measure.MeasureError, ngspice.SimulationError) as error:
        return [f"{label}  no start: {error}"]
    lines = []
    for side, vstart in controls.items():
        where = f"{label}  {side * 100 * OFFSET:+.0f} %  code {code:2d}  VCTRL {vstart:.3f} V"
        try:
            locked, early, late = pull_in(runner, setup, code, vstart, side)
        except (decks.BenchError, measure.MeasureError, ngspice.SimulationError) as error:
            lines.append(f"{where}  failed: {error}")
            continue
        where += f"  {100 * early:+5.1f} % at 5-15 ns"
        if locked is None:
            lines.append(f"{where}  not locked within {PULL_IN_STOP * 1e9:.0f} ns, {100 * late:+5.2f} % at the end")
        else:
            verdict = "within" if locked * 1e9 <= LIMIT_NS else "beyond"
            lines.append(f"{where}  locked at {locked * 1e9:6.1f} ns ({verdict} {LIMIT_NS:.0f} ns)")
    lines.append(f"{label}  {runner.count} runs, {runner.cpu / 60:.1f} CPU-minutes")
    return lines


def sweep_all(jobs, record, work):
    """Every corner and band from both sides, and at tt with the PD outputs crossed, JOBS at a time."""
    points = [(corner, fout, None) for corner in CORNERS for fout in FOUTS]
    points += [("tt", fout, CROSSED) for fout in FOUTS]

    def job(point):
        corner, fout, patch = point
        folder = Path(work) / f"{corner}_{fout:g}ghz{'_crossed' if patch else ''}"
        command = [sys.executable, "-m", "ilfq.pullin", "--corner", corner, "--fout-ghz", str(fout),
                   "--work", str(folder)] + (["--patch", str(patch)] if patch else [])
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        lines = done.stdout.splitlines()
        if done.returncode != 0 or not lines:
            lines.append(f"{corner} {fout:g} GHz: the run exited with {done.returncode}: "
                         f"{done.stderr.strip().splitlines()[-1:] or ''}")
        return lines

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(job, points))
    text = "".join(line + "\n" for lines in results for line in lines)
    if record:
        sweeps.write_record(record, "ilfq.pullin", sys.argv[1:], text)
    print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.pullin", description=__doc__)
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--fout-ghz", type=float)
    parser.add_argument("--patch", help="a planted fault to apply to a copy of the cells")
    parser.add_argument("--work", help="work folder (default: a new folder under build/pullin)")
    parser.add_argument("--all", action="store_true", help="every corner and band, and the crossed PD at tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record", help="with --all: write the results here, after the command line")
    options = parser.parse_args(argv)
    if options.all:
        work = Path(options.work or ROOT / "build" / "pullin")
        sweep_all(options.jobs, options.record, work)
        return 0
    if options.corner is None or options.fout_ghz is None:
        parser.error("give --corner and --fout-ghz, or --all")
    if options.work is None:
        (ROOT / "build" / "pullin").mkdir(parents=True, exist_ok=True)
    work = options.work or tempfile.mkdtemp(prefix=f"{options.corner}_{options.fout_ghz:g}ghz_",
                                            dir=ROOT / "build" / "pullin")
    log_path = Path(work) / "pullin.log"
    Path(work).mkdir(parents=True, exist_ok=True)

    def log(line):
        with open(log_path, "a") as file:
            file.write(line + "\n")
    lines = one_point(options.corner, options.fout_ghz, work, options.patch, log)
    print("\n".join(lines))
    return 0 if not any("failed" in line or "no start" in line for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
