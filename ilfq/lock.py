"""Bench lock: tester trim of the band code, then 100 tone cycles of the whole ILFQ from the trimmed control."""

import argparse
import math
import os
import re
import resource
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy

from ilfq import bands, blocks, figures, measure, ngspice, trim

ROOT = ngspice.ROOT
TEMPLATE = ROOT / "benches/lock_typ.sp"
TOP = ROOT / "cells/ilfq.spice"
COIL = ROOT / "models/inductor3.spice"
CELLS = ["ilfq_vco", "ilfq_inj", "ilfq_pd", "ilfq_lpf", "ilfq_ota", "ilfq_bias"]
WAVES = "lock_typ.txt"
PROBE = "xdut.vctrl"

SETTLE_FIRST = 50e-9
SETTLE_LIMIT = 150e-9
FAR_OFF = 0.02
FINAL_CYCLES = 100

# Closed-loop runs start at power-up, VCTRL at its start value by .ic. From an operating point with
# the oscillator at rest the HBT models stopped 2 of about 20 runs in their first 3 ns (the VCO
# pair's thermal node, and the PD replica at tt, 11 GHz, code 7)
POWERUP = 1

INCLUDE_CELLS = re.compile(r"(?im)^\.include\s+['\"]?\S*cells/ilfq\.spice['\"]?\s*$")
INCLUDE_BANDS = re.compile(r"(?im)^\.include\s+['\"]?\S*bands\.inc['\"]?\s*$")
END = re.compile(r"(?im)^\.end\s*$")
SAVE = re.compile(r"(?im)^save\s.*$")
WRDATA = re.compile(r"(?im)^wrdata\s.*$")


class BenchError(RuntimeError):
    pass


@dataclass
class Setup:
    header: Path
    netlist: Path
    vdd: float
    fout_ghz: float
    work: Path
    corner: str
    top: Path = TOP

    @property
    def f_inj(self):
        return self.fout_ghz * 1e9 / 4


# --- inputs --------------------------------------------------------------------------------------

def fout_from(value, where):
    try:
        fout_ghz = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{where} {value!r} is not a number of GHz") from None
    low, high = trim.F_INJ_HZ
    if not (math.isfinite(fout_ghz) and low <= fout_ghz * 1e9 / 4 <= high):
        raise BenchError(f"{where} {value} GHz puts the tone at {fout_ghz / 4:g} GHz, "
                         f"outside {low / 1e9:g}..{high / 1e9:g} GHz")
    return fout_ghz


def from_signoff(environ, fout_ghz=None):
    """The setup that signoff hands a command bench through its environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
               if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run under signoff, or give --corner")
    if fout_ghz is None:
        if not environ.get("SIGNOFF_FOUT_GHZ"):
            raise BenchError("SIGNOFF_FOUT_GHZ not set and no --fout-ghz given")
        fout_ghz = fout_from(environ["SIGNOFF_FOUT_GHZ"], "SIGNOFF_FOUT_GHZ")
    header, netlist = Path(environ["SIGNOFF_HEADER"]).resolve(), Path(environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"SIGNOFF_VDD {vdd} is not a positive supply")
    work = Path(environ["SIGNOFF_DIR"]).resolve()
    return Setup(header, netlist, vdd, fout_ghz, work, environ.get("SIGNOFF_CORNER", "?"))


def standalone(corner, fout_ghz, work=None, bench="lock", cells=ROOT / "cells", seed=None):
    """Kit header and cell files for a run by hand, in a new folder under build/ unless WORK is given.

    CELLS is the folder of the leaf cells and the top level, a patched copy for a planted fault. SEED
    draws one mismatch sample.
    """
    if corner not in ngspice.CORNERS:
        raise BenchError(f"unknown corner {corner!r}; known: {', '.join(ngspice.CORNERS)}")
    if work is None:
        parent = ROOT / "build" / bench
        parent.mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix=f"{corner}_{fout_ghz:g}ghz_", dir=parent))
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    header = work / "header.spice"
    header.write_text(ngspice.kit_header(corner, seed) + f'.include "{COIL}"\n')
    texts = []
    for cell in CELLS:
        # the cells folder itself gives the drawn cells' extraction where ILFQ_EXTRACTED names them
        try:
            path = blocks.cell_file(cell) if Path(cells) == ROOT / "cells" else Path(cells) / f"{cell}.spice"
            texts.append(path.read_text())
        except ngspice.SimulationError as error:
            raise BenchError(str(error)) from None
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error.strerror}") from None
    netlist = work / "cells.spice"
    netlist.write_text("\n".join(texts))
    return Setup(header, netlist, ngspice.CORNERS[corner]["vdd"], fout_ghz, work, corner, Path(cells) / "ilfq.spice")


def arguments(bench, about):
    parser = argparse.ArgumentParser(prog=f"python3 -m ilfq.{bench}", description=about)
    parser.add_argument("--corner", help="run by hand at this corner (tt, slow, fast) instead of under signoff")
    parser.add_argument("--fout-ghz", help="output frequency in GHz (default: SIGNOFF_FOUT_GHZ)")
    parser.add_argument("--work", help="work folder for a run by hand (default: a new folder under build/)")
    parser.add_argument("--seed", type=int, help="with --corner: one mismatch sample, drawn with this seed")
    return parser


def setup_from(options, environ, bench, default_fout=None):
    fout_ghz = fout_from(options.fout_ghz, "--fout-ghz") if options.fout_ghz is not None else None
    if options.corner is None:
        if options.work is not None or options.seed is not None:
            raise BenchError("--work and --seed need --corner; under signoff they come from its environment")
        if fout_ghz is None and not environ.get("SIGNOFF_FOUT_GHZ") and default_fout is not None:
            fout_ghz = default_fout
        return from_signoff(environ, fout_ghz)
    if fout_ghz is None:
        if default_fout is None:
            raise BenchError("--corner needs --fout-ghz")
        fout_ghz = default_fout
    return standalone(options.corner, fout_ghz, options.work, bench, seed=options.seed)


# --- decks ---------------------------------------------------------------------------------------

def number(value):
    return f"{value:.12g}"


def build_deck(template, header, netlist, band_lines, overrides, extra=(), probes=(), title="lock", top=TOP):
    """The lock_typ deck with our models, cells and band table in place of its includes, and its parameters overridden.

    The overrides go in one .param line just before .end, because ngspice takes the last value of a name.
    """
    lines = template.splitlines()
    if not lines:
        raise BenchError("the deck template is empty")
    body = "\n".join(lines[1:])

    # the cells' include becomes models, cells and the top-level wiring
    if len(INCLUDE_CELLS.findall(body)) != 1:
        raise BenchError("the deck template needs exactly one line '.include ../cells/ilfq.spice'")
    if len(INCLUDE_BANDS.findall(body)) != 1:
        raise BenchError("the deck template needs exactly one line '.include bands.inc'")
    cells = "\n".join(f'.include "{path}"' for path in (header, netlist, top))
    body = INCLUDE_CELLS.sub(lambda _: cells, body)
    body = INCLUDE_BANDS.sub(lambda _: "\n".join(band_lines), body)
    if probes:
        body = add_probes(body, probes)

    tail = list(extra) + [".param " + " ".join(f"{name}={number(value)}" for name, value in overrides.items())]
    ends = list(END.finditer(body))
    if ends:
        body = body[:ends[-1].start()] + "\n".join(tail) + "\n" + body[ends[-1].start():]
    else:
        body += "\n" + "\n".join(tail) + "\n.end"
    return f"* {title}\n{body}\n"


def add_probes(body, nodes):
    """Save and write out the voltages of more nodes, after the columns that the deck writes already."""
    for command, pattern, words in (("save", SAVE, nodes), ("wrdata", WRDATA, [f"v({node})" for node in nodes])):
        if len(pattern.findall(body)) != 1:
            raise BenchError(f"the deck template needs exactly one '{command}' line")
        body = pattern.sub(lambda found: " ".join([found[0].rstrip(), *words]), body)
    return body


def band_lines(path=bands.TABLE):
    bands.read_bands(path)
    return [line for line in Path(path).read_text().splitlines() if line.strip()]


def read_template():
    try:
        return TEMPLATE.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {TEMPLATE}: {error.strerror}") from None


class Runner:
    """Runs decks built from the lock_typ template, each in a numbered folder of the work folder."""

    def __init__(self, setup, log, probes=()):
        self.setup = setup
        self.log = log
        self.probes = list(probes)
        self.template = read_template()
        self.bands = band_lines()
        self.count = 0
        self.cpu = 0.0

    def run(self, label, overrides, extra=()):
        """Simulate, and return the waveform file and its table."""
        self.count += 1
        folder = self.setup.work / f"{self.count:02d}_{label}"
        deck = build_deck(self.template, self.setup.header, self.setup.netlist, self.bands, overrides,
                          extra, self.probes, title=f"{label} at {self.setup.corner}", top=self.setup.top)
        before = cpu_seconds()
        try:
            ngspice.run(deck, folder, minutes=30)
        finally:
            self.cpu += cpu_seconds() - before
        self.log(f"{folder.name}: {overrides['tstop'] * 1e9:.1f} ns in {cpu_seconds() - before:.0f} s CPU")
        waves = measure.read_table(folder / WAVES)
        stop = waves["time"][-1]
        if abs(stop - overrides["tstop"]) > 1e-3 * overrides["tstop"]:
            raise BenchError(f"{folder.name}: the run ends at {stop * 1e9:.2f} ns, "
                             f"not at the {overrides['tstop'] * 1e9:.2f} ns asked for")
        return folder / WAVES, waves


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime


def logger(path):
    def log(line):
        print(line, file=sys.stderr, flush=True)
        with open(path, "a") as file:
            file.write(line + "\n")
    return log


# --- trim and final run --------------------------------------------------------------------------

def settle_runner(runner, vdd, f_inj):
    """run(code) for ilfq.trim: a closed-loop run at CODE from power-up, VCTRL started at a set value.

    A run is 50 ns first and is made again to 150 ns only when VTEST has not settled, or when the output
    is within FAR_OFF of 4 x f_inj but not locked yet, to save CPU time. An unlocked code whose output is
    further off is not run longer: far from lock the loop relaxes towards the OTA's balance point and
    does not pull in.
    It starts VCTRL from the last locked code's VCTRL, or from mid-rail. Each code's table is kept in
    run.records.
    """
    state = {"vstart": vdd / 2}

    def run(code):
        for tstop in (SETTLE_FIRST, SETTLE_LIMIT):
            overrides = dict(finj=f_inj, code=code, tstop=tstop, vstart=state["vstart"], powerup=POWERUP)
            _, waves = runner.run(f"settle_code{code}_{tstop * 1e9:.0f}ns", overrides)
            run.records[code] = waves
            drift, f_out = trim.judge(waves, f_inj)
            if drift >= trim.LOCKED_DEG and abs(f_out / (4 * f_inj) - 1) > FAR_OFF:
                runner.log(f"code {code}: not locked and {100 * (f_out / (4 * f_inj) - 1):+.1f} % off, "
                           f"so not run longer")
                break
            if drift >= trim.LOCKED_DEG:
                # near lock and still slipping or settling, whatever VTEST shows
                continue
            try:
                trim.settled(waves["time"], waves["v(vtest)"], limit=SETTLE_LIMIT, blank=trim.START_BLANK)
            except trim.NotSettled as error:
                runner.log(f"code {code}: {error}")
                continue
            break
        if drift < trim.LOCKED_DEG:
            state["vstart"] = end_average(waves, f"v({PROBE})", f_inj)
        return waves

    run.records = {}
    return run


def end_average(waves, column, f_inj, cycles=figures.DRIFT_CYCLES):
    """Average of a column over the last whole tone cycles of a run."""
    time = waves["time"]
    t_end = int(time[-1] * f_inj * (1 + 1e-9)) / f_inj
    inside = (time >= t_end - cycles / f_inj) & (time <= t_end)
    if inside.sum() < 2:
        raise measure.MeasureError(f"fewer than two samples in the last {cycles} tone cycles")
    value = waves[column][inside]
    return float(numpy.trapezoid(value, time[inside]) / (time[inside][-1] - time[inside][0]))


def final_run(runner, code, vstart, f_inj):
    """100 tone cycles from power-up with VCTRL started at the trimmed value and the output phase free."""
    overrides = dict(finj=f_inj, code=code, tstop=FINAL_CYCLES / f_inj, vstart=vstart, powerup=POWERUP)
    return runner.run(f"final_code{code}", overrides)


def checked(found):
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"no finite value for {', '.join(bad)}")
    return found


def lock(setup, log):
    f_inj = setup.f_inj
    start = bands.start_code(setup.fout_ghz, bands.read_bands())
    runner = Runner(setup, log, probes=[PROBE])
    log(f"lock: {setup.corner}, VDD {setup.vdd:g} V, tone {f_inj / 1e9:.4f} GHz, start code {start}")

    settle = settle_runner(runner, setup.vdd, f_inj)
    result = trim.trim(f_inj, settle, setup.vdd, start=start, log=log)
    vctrl = end_average(settle.records[result.code], f"v({PROBE})", f_inj)
    log(f"trim: code {result.code}, VTEST {result.vtest:.4f} V, VCTRL {vctrl:.4f} V")

    path, waves = final_run(runner, result.code, vctrl, f_inj)
    log(f"lock: {runner.count} runs, {runner.cpu / 60:.1f} CPU-minutes in ngspice")
    found = figures.lock_figures(path, f_inj, setup.vdd)
    first = result.steps[0]
    chosen = next(step for step in result.steps if step.code == result.code)
    printed = {
        "drift_deg": found["drift_deg"],
        "spur_dbc": found["spur_dbc"],
        "vctrl_pct": 100 * result.vtest / setup.vdd,
        "vctrl_untrimmed_pct": 100 * first.vtest / setup.vdd,
        "vout_mv": found["vout_mv"],
        "vce_max_v": found["vce_max_v"],
        "vce_inj_v": found["vce_inj_v"],
        "power_mw": found["power_mw"],
        "code": result.code,
        "trim_steps": len(result.steps),
        "trim_unlocked_steps": sum(not step.locked for step in result.steps),
        "settle_trimmed_ns": chosen.settle_time * 1e9,
        "cpu_minutes": runner.cpu / 60,
    }
    return checked(printed), waves


def plot_spectrum(waves, f_inj, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = waves["time"]
    cycles = int(time[-1] * f_inj * (1 + 1e-9))
    frequencies, level = measure.spectrum(time, waves["vdiff"], cycles / f_inj, figures.SPUR_CYCLES, f_inj)
    shown = frequencies <= 8 * f_inj
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    axes.plot(frequencies[shown] / 1e9, level[shown], lw=0.8)
    for harmonic in (3, 4, 5):
        axes.axvline(harmonic * f_inj / 1e9, color="grey", lw=0.5, ls=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-100, 5)
    axes.set_title(f"output spectrum, last {figures.SPUR_CYCLES} tone cycles, tone {f_inj / 1e9:.4f} GHz")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


FAILURES = (BenchError, ngspice.SimulationError, trim.TrimError, measure.MeasureError, bands.BandError)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = arguments("lock", "Trim the band code, then measure the lock over 100 tone cycles.")
    parser.add_argument("--plot", help="write the output spectrum to this PNG")
    options = parser.parse_args(argv)
    try:
        setup = setup_from(options, environ, "lock")
        log = logger(setup.work / "trim.log")
        found, waves = lock(setup, log)
        if options.plot:
            plot_spectrum(waves, setup.f_inj, options.plot)
    except FAILURES as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    figures.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
