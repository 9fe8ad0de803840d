"""The datasheet's plots (doc/plot_NAME.png) and the table of the locked output's lines."""

import argparse
import csv
import math
import os
import re
import shutil
import sys
import textwrap
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from ilfq import bands, decks, figures, lock, measure, model, model_bench, ngspice, pullin, sweeps, tank

ROOT = ngspice.ROOT
DRAWN = "ilfq_pd,ilfq_lpf,ilfq_ota"
NAMES = ("spectrum", "lines", "pull_in", "tuning", "phase_noise", "spur", "pull_in_times")

CORNER = "tt"
FOUT_GHZ = 11.0
SIZE = (7.0, 4.2)
DPI = 100
FOOTER_WIDTH = 130

LINES = tuple(range(1, 8))
SPECTRUM_SPAN = 8
SPUR_AGREEMENT_DB = 0.01

TUNING_CODES = (0, 3, 6, 9, 11, 15)

NOISE_OFFSETS = np.geomspace(1e4, 1e8, 161)
NOISE_LIMIT_DBC = -125.0

BAND_GHZ = (10.0, 11.0, 12.0)
CORNERS = ("tt", "slow", "fast")
SPUR_LIMIT_DBC = -30.0
SPUR_STRETCH_DBC = -36.0

NOT_LOCKED = "not locked"
FAILED = "failed"

COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    return plt


def netlist_note(environ=None):
    """What the runs of this process simulate for the drawn cells, from ILFQ_EXTRACTED."""
    environ = os.environ if environ is None else environ
    named = [cell for cell in environ.get("ILFQ_EXTRACTED", "").split(",") if cell]
    if set(DRAWN.split(",")) <= set(named):
        return "PD, filter and OTA extracted"
    if not named:
        return "PD, filter and OTA schematic"
    return f"{', '.join(named)} extracted, the rest schematic"


def command(name):
    return f"python3 -m ilfq.plots --only {name}"


# --- lines at k f_inj ----------------------------------------------------------------------------

def end_of_whole_cycles(time, f_inj):
    time = np.asarray(time, dtype=float)
    measure._check_positive(f_inj=f_inj)
    if time.ndim != 1 or time.size < 2 or not np.isfinite(time[-1]):
        raise measure.MeasureError("time must be a 1-D array of at least 2 finite points")
    return int(time[-1] * f_inj * (1 + 1e-9)) / f_inj


def output_lines(time, vdiff, f_inj, cycles=figures.SPUR_CYCLES, harmonics=LINES):
    """Each line at k x f_inj against the carrier at 4 x f_inj (dBc), and the spur row's lower and upper
    sidebands, from a rectangular DFT over the last CYCLES whole tone cycles.

    Lines 3 and 5 are the spur row's own sidebands, so a disagreement means the two DFTs were taken
    over different records.
    """
    t_end = end_of_whole_cycles(time, f_inj)
    _, level = measure.spectrum(time, vdiff, t_end, cycles, f_inj)
    found = {k: float(level[k * cycles]) for k in harmonics}
    _, lower, upper = measure.spur_dbc(time, vdiff, f_inj, t_end, cycles)
    for k, side in ((3, lower), (5, upper)):
        if k in found and abs(found[k] - side) > SPUR_AGREEMENT_DB:
            raise measure.MeasureError(f"the line at {k} x f_inj reads {found[k]:.3f} dBc and the spur row "
                                       f"{side:.3f} dBc over the same record")
    return found, (lower, upper)


def lines_table(lines, spur, f_inj, about):
    """The record's text: ABOUT, then one row a line, the spur row beside k = 3 and 5."""
    rows = [textwrap.fill(about, 100), "", f"{'k':>2}  {'frequency':>9}  {'level':>7}  {'spur row':>8}",
            f"{'':2}  {'GHz':>9}  {'dBc':>7}  {'dBc':>8}"]
    beside = {3: spur[0], 5: spur[1]}
    for k, level in lines.items():
        note = f"  {'carrier':>8}" if k == model.HARMONIC else (f"  {beside[k]:8.2f}" if k in beside else "")
        rows.append(f"{k:2d}  {k * f_inj / 1e9:9.3f}  {level:7.2f}{note}")
    rows.append("")
    rows.append(f"spur row, larger sideband: {max(spur):.2f} dBc")
    return "\n".join(rows) + "\n"


# --- readers -------------------------------------------------------------------------------------

WHERE = re.compile(r"^(?P<corner>[a-z_]+) fout_ghz=(?P<fout>\d+(?:\.\d+)?)$")
POINT_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_fout_ghz_(?P<fout>\d+(?:\.\d+)?)$")
FIGURE_LINE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path, row):
    """Every point of ROW in a sign-off run's spec/values.csv: (corner, fout_ghz) -> (value, unit, netlist)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    reader = csv.DictReader(text.splitlines())
    needed = ["row", "where", "value", "unit", "netlist"]
    if reader.fieldnames is None or any(name not in reader.fieldnames for name in needed):
        raise measure.MeasureError(f"{path}: expected the columns {', '.join(needed)}, got {reader.fieldnames}")
    found = {}
    for number, entry in enumerate(reader, start=2):
        if None in entry or any(entry[name] is None for name in needed):
            raise measure.MeasureError(f"{path}:{number}: the line does not have the header's columns")
        if entry["row"] != row:
            continue
        where = WHERE.match(entry["where"].strip())
        if not where:
            raise measure.MeasureError(f"{path}:{number}: cannot read the point {entry['where']!r}")
        point = (where["corner"], float(where["fout"]))
        if point in found:
            raise measure.MeasureError(f"{path}:{number}: {row} at {entry['where']} appears twice "
                                       f"({found[point][2]} and {entry['netlist']})")
        found[point] = (finite(entry["value"], f"{path}:{number}"), entry["unit"].strip(), entry["netlist"].strip())
    if not found:
        raise measure.MeasureError(f"{path}: no row {row!r}")
    return found


def read_figures(path):
    """The 'name = value' lines of a model_figures.txt."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        matched = FIGURE_LINE.match(line)
        if not matched:
            raise measure.MeasureError(f"{path}:{number}: expected 'name = value', got {line!r}")
        found[matched["name"]] = finite(matched["value"], f"{path}:{number}")
    if not found:
        raise measure.MeasureError(f"{path}: no figures")
    return found


def model_points(folder, name):
    """Figure NAME of every point of the model bench in a sign-off run: (corner, fout_ghz) -> value."""
    folder = Path(folder)
    paths = sorted((folder / "spec" / "model").glob(f"*/{model_bench.FIGURES}"))
    if not paths:
        raise measure.MeasureError(f"no spec/model/*/{model_bench.FIGURES} in {folder}")
    found = {}
    for path in paths:
        point = POINT_FOLDER.match(path.parent.name)
        if not point:
            raise measure.MeasureError(f"cannot read the point of the folder {path.parent}")
        key = (point["corner"], float(point["fout"]))
        if key in found:
            raise measure.MeasureError(f"{path.parent}: a second folder of {key[0]} {key[1]:g} GHz")
        values = read_figures(path)
        if name not in values:
            raise measure.MeasureError(f"{path}: no {name}")
        found[key] = values[name]
    return found


def spur_points(folder, corners=CORNERS, bands_ghz=BAND_GHZ):
    """The spur at every corner and band of a finished sign-off run: transistors (lock bench) and model,
    each (corner, fout_ghz) -> dBc, and the netlists that the transistor rows name."""
    transistors = read_values(Path(folder) / "spec" / "values.csv", "spur")
    modelled = model_points(folder, "spur_dbc")
    wanted = [(corner, fout) for corner in corners for fout in bands_ghz]
    for source, points in (("values.csv row spur", transistors), ("model figures", modelled)):
        missing = [f"{corner} {fout:g} GHz" for corner, fout in wanted if (corner, fout) not in points]
        if missing:
            raise measure.MeasureError(f"{folder}: {source} has no point at {', '.join(missing)}")
    units = {unit for _, unit, _ in transistors.values()}
    if units != {"dBc"}:
        raise measure.MeasureError(f"values.csv gives the spur in {', '.join(sorted(units))}, not dBc")
    netlists = sorted({netlist for _, _, netlist in transistors.values()})
    return ({point: transistors[point][0] for point in wanted}, {point: modelled[point] for point in wanted},
            netlists)


START = re.compile(r"^(?P<corner>[a-z_]+)\s+(?P<fout>\d+(?:\.\d+)?) GHz\s+(?P<wiring>built|pd_outputs_crossed)\s+"
                   r"(?P<side>[+-]\d+) %\s+code\s+(?P<code>\d+)\s+rest (?:(?P<vctrl>\d+\.\d+) V|none)\s+"
                   r"transistors:\s+(?P<transistors>.+?)\s+model:\s+(?P<model>.+?)\s*$")
LOOKS_LIKE_START = re.compile(r"^[a-z_]+\s+\d+(?:\.\d+)?\s*GHz\b")
LOCKED_AT = re.compile(r"^locked at\s+(\d+(?:\.\d+)?) ns$")
NOT_LOCKED_WITHIN = re.compile(r"^not locked(?: within (\d+(?:\.\d+)?) ns|, [-+]\d+\.\d+ % at the end)?$")


def pull_in_result(text, where):
    """Seconds to lock, NOT_LOCKED or FAILED, and the horizon that a 'not locked within' names."""
    text = text.strip()
    if locked := LOCKED_AT.match(text):
        return float(locked[1]) * 1e-9, None
    if never := NOT_LOCKED_WITHIN.match(text):
        return NOT_LOCKED, float(never[1]) * 1e-9 if never[1] else None
    if text in (FAILED, "no start") or text.startswith(FAILED + ": "):
        return FAILED, None
    raise measure.MeasureError(f"{where}: cannot read the result {text!r}")


def read_pull_in_times(text, where="the pull-in record"):
    """The starts of the model's pull-in record: (starts, horizon in seconds or None).

    Lines that begin like a start (corner, GHz) must read as one; the command line and the prose around
    them are skipped.
    """
    starts, horizons = [], set()
    for number, line in enumerate(text.splitlines(), start=1):
        if not LOOKS_LIKE_START.match(line):
            continue
        matched = START.match(line)
        at = f"{where}:{number}"
        if not matched:
            raise measure.MeasureError(f"{at}: cannot read the start {line!r}")
        entry = {"corner": matched["corner"], "fout": float(matched["fout"]), "crossed": matched["wiring"] != "built",
                 "side": int(matched["side"]), "code": int(matched["code"]),
                 "vctrl": float(matched["vctrl"]) if matched["vctrl"] else math.nan}
        for source in ("transistors", "model"):
            entry[source], horizon = pull_in_result(matched[source], at)
            if horizon is not None:
                horizons.add(horizon)
        starts.append(entry)
    if not starts:
        raise measure.MeasureError(f"{where}: no start lines")
    if len(horizons) > 1:
        raise measure.MeasureError(f"{where}: the starts name different horizons, "
                                   + ", ".join(f"{value * 1e9:g} ns" for value in sorted(horizons)))
    return starts, horizons.pop() if horizons else None


# --- runs ----------------------------------------------------------------------------------------

class Runs:
    """The simulations behind the plots, each made once and kept with its CPU seconds."""

    def __init__(self, work, log, note):
        self.work = Path(work).resolve()
        self.log = log
        self.note = note
        self.cpu = {}
        self.kept = {}
        self.guard = threading.Lock()

    def folder(self, name):
        folder = self.work / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        return folder

    def once(self, key, make):
        """MAKE's value, made at the first call; a failure is kept too, so that it is not run again."""
        with self.guard:
            if key in self.kept:
                value, error = self.kept[key]
                if error is not None:
                    raise error
                return value
        try:
            value = make()
        except Exception as error:
            with self.guard:
                self.kept[key] = (None, error)
            raise
        with self.guard:
            self.kept[key] = (value, None)
        return value

    def lock(self):
        def make():
            setup = decks.standalone(CORNER, FOUT_GHZ, self.folder("lock"), "plots")
            found, waves = lock.lock(setup, decks.logger(setup.work / "lock.log"))
            self.cpu["lock bench"] = found["cpu_minutes"] * 60
            return setup, found, waves
        return self.once("lock", make)

    def pull_in(self):
        """The tone-off sweep for the starts, then the start below lock from power-up, as ilfq.pullin runs it."""
        def make():
            setup = decks.standalone(CORNER, FOUT_GHZ, self.folder("pull_in"), "plots")
            log = decks.logger(setup.work / "pull_in.log")
            runner = decks.Runner(setup, log, probes=[decks.PROBE])
            code, controls = pullin.starts(runner, setup, log)
            vstart = controls[-1]
            overrides = dict(finj=setup.f_inj, code=code, tstop=pullin.PULL_IN_STOP, vstart=vstart,
                             powerup=decks.POWERUP)
            _, waves = runner.run("pullin_below", overrides)
            self.cpu["pull-in bench"] = runner.cpu
            return setup, code, vstart, waves
        return self.once("pull_in", make)

    def tuning(self):
        def make():
            setup = decks.standalone(CORNER, FOUT_GHZ, self.folder("tuning"), "plots")
            runner = decks.Runner(setup, decks.logger(setup.work / "tuning.log"))
            curves = {code: tank.tank_figures(runner, code, setup.f_inj, log=runner.log) for code in TUNING_CODES}
            self.cpu["tuning"] = runner.cpu
            return setup, curves
        return self.once("tuning", make)

    def model(self, code=None):
        """The model's loop at tt, 11 GHz and band CODE (the band table's if not given)."""
        if code is None:
            code = bands.start_code(FOUT_GHZ, bands.read_bands())

        def make():
            setup = decks.standalone(CORNER, FOUT_GHZ, self.folder(f"model_code{code}"), "plots")
            temperature = ngspice.CORNERS[CORNER]["temp"] + model_bench.KELVIN
            loop, blocks = model_bench.block_runs(setup, decks.logger(setup.work / "model.log"), temperature,
                                                  code=code)
            self.cpu[f"model, code {code}"] = blocks["cpu_minutes"] * 60
            return setup, loop, code
        return self.once(("model", code), make)


# --- plots ---------------------------------------------------------------------------------------

def new_figure(rows=1, **options):
    plt = pyplot()
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)
    return plt, figure, axes


def finish(plt, figure, path, footer):
    lines = textwrap.wrap(footer, FOOTER_WIDTH)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, (0.02 + 0.11 * len(lines)) / figure.get_figheight(), 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_spectrum(time, vdiff, f_inj, path, footer, cycles=figures.SPUR_CYCLES):
    t_end = end_of_whole_cycles(time, f_inj)
    frequency, level = measure.spectrum(time, vdiff, t_end, cycles, f_inj)
    lines, _ = output_lines(time, vdiff, f_inj, cycles, range(1, SPECTRUM_SPAN + 1))
    shown = frequency <= SPECTRUM_SPAN * f_inj * (1 + 1e-9)

    plt, figure, axes = new_figure()
    axes.plot(frequency[shown] / 1e9, level[shown], lw=0.8, color="tab:blue")
    for k, value in lines.items():
        axes.axvline(k * f_inj / 1e9, color="0.6", lw=0.6, ls=":")
        axes.plot(k * f_inj / 1e9, value, "o", ms=4, color="tab:red" if k == model.HARMONIC else "black")
        axes.annotate(f"k={k}", (k * f_inj / 1e9, 3), ha="center", va="bottom", fontsize=8)
    axes.set_xlim(0, (SPECTRUM_SPAN + 0.3) * f_inj / 1e9)
    axes.set_ylim(-110, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"Output spectrum at lock, lines at k f_inj numbered (tone {f_inj / 1e9:.3f} GHz)", fontsize=10)
    axes.grid(alpha=0.3)
    finish(plt, figure, path, footer)


def plot_pull_in(waves, f_inj, model_phases, model_locked, path, footer):
    """Output phase of the transistors and the model, in turns from their first tone cycle, and VTEST."""
    time, vdiff = waves["time"], waves["vdiff"]
    held = int(np.floor((time[-1] - time[0]) * f_inj * (1 + 1e-9)))
    phases = measure.cycle_phases_deg(time, vdiff, f_inj, time[0] + held / f_inj, held)
    locked = measure.lock_time(time, vdiff, f_inj)
    cycle_times = (np.arange(held) + 0.5) / f_inj
    model_turns = np.unwrap(np.asarray(model_phases, dtype=float)) / (2 * math.pi)
    model_times = np.arange(len(model_turns)) / f_inj

    def when(seconds):
        return "not locked" if seconds is None else f"locked at {seconds * 1e9:.1f} ns"

    plt, figure, (top, bottom) = new_figure(2, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    top.plot(cycle_times * 1e9, (phases - phases[0]) / 360, color="tab:blue", lw=1.2,
             label=f"transistors, {when(locked)}")
    top.plot(model_times * 1e9, model_turns - model_turns[0], color="tab:orange", lw=1.2, ls="--",
             label=f"model, {when(model_locked)}")
    for seconds, colour in ((locked, "tab:blue"), (model_locked, "tab:orange")):
        if seconds is not None:
            top.axvline(seconds * 1e9, color=colour, lw=0.6, ls=":")
    top.set_ylabel("phase from start (turns)")
    top.set_title("Pull-in from 4 % below lock: output phase against 4 f_inj, and VTEST", fontsize=10)
    top.legend(fontsize=8, loc="best")
    top.grid(alpha=0.3)
    bottom.plot(time * 1e9, waves["v(vtest)"], color="tab:blue", lw=0.8)
    bottom.set_ylabel("VTEST (V)")
    bottom.set_xlabel("time from power-up (ns)")
    bottom.set_xlim(0, time[-1] * 1e9)
    bottom.grid(alpha=0.3)
    finish(plt, figure, path, footer)
    return locked


def plot_tuning(curves, vdd, path, footer):
    plt, figure, axes = new_figure()
    colours = plt.cm.viridis(np.linspace(0, 0.8, len(curves)))
    for colour, (code, found) in zip(colours, sorted(curves.items())):
        control, frequency = np.asarray(found["control_v"]), np.asarray(found["frequency_hz"]) / 1e9
        axes.plot(control, frequency, color=colour, lw=1.2)
        axes.text(control[-1] + 0.01 * vdd, frequency[-1], f"code {code}", color=colour, va="center", fontsize=8)
    for fout in BAND_GHZ:
        axes.axhline(fout, color="0.5", lw=0.6, ls=":")
    axes.set_xlim(0, vdd)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("free-running frequency (GHz)")
    axes.set_title("Free-running frequency against VCTRL, tone absent", fontsize=10)
    axes.grid(alpha=0.3)
    finish(plt, figure, path, footer)


def extended_path(loop, lowest):
    """The loop with its path response held at its lowest measured point down to LOWEST, because the
    path run starts above the plot's lowest offset."""
    if lowest >= loop.path_frequency[0]:
        return loop
    return replace(loop, path_frequency=np.concatenate([[lowest], loop.path_frequency]),
                   path=np.concatenate([[loop.path[0]], loop.path]))


def noise_budget(loop, offsets=NOISE_OFFSETS):
    """Each term of the model's phase noise and their sum (dBc/Hz) at OFFSETS, in lock at the static phase."""
    theta, _ = model.static_phase(loop)
    vctrl = model.lock_control(loop, theta)
    wide = extended_path(loop, float(np.min(offsets)) / 2)
    terms = [model.noise_terms(wide, theta, vctrl, offset) for offset in offsets]
    budget = {name: np.array([10 * np.log10(term[name]) for term in terms]) for name in terms[0]}
    budget["sum"] = np.array([10 * np.log10(sum(term.values())) for term in terms])
    for name, values in budget.items():
        if not np.all(np.isfinite(values)):
            raise model.ModelError(f"the phase-noise term {name} is not finite at every offset")
    return budget


NOISE_LABELS = {"tone": "tone, times 4", "injector": "injector", "replica": "PD replica",
                "ftl": "PD, filter and OTA", "vco": "VCO", "sum": "power sum"}


def plot_phase_noise(budget, offsets, path_start, path, footer):
    plt, figure, axes = new_figure()
    axes.semilogx(offsets, budget["sum"], color="0.2", lw=3, alpha=0.5, zorder=1, label=NOISE_LABELS["sum"])
    for name, values in budget.items():
        if name != "sum":
            axes.semilogx(offsets, values, lw=1.2, zorder=2, label=NOISE_LABELS.get(name, name))
    axes.plot(1e6, NOISE_LIMIT_DBC, "v", color="tab:red", ms=8, zorder=3,
              label=f"limit {NOISE_LIMIT_DBC:g} dBc/Hz at 1 MHz")
    if path_start > offsets[0]:
        axes.axvspan(offsets[0], path_start, color="0.92", zorder=0)
        axes.text(math.sqrt(offsets[0] * path_start), -186, "path held at its\nlowest run point",
                  ha="center", va="bottom", fontsize=7, color="0.35")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-190, -100)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase-noise budget of the model, an estimate from .noise "
                   f"(tone {model.TONE_NOISE_DBC:g} dBc/Hz)", fontsize=10)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    axes.grid(alpha=0.3, which="both")
    finish(plt, figure, path, footer)


def plot_spur(transistors, modelled, path, footer):
    plt, figure, axes = new_figure()
    shift = {corner: 0.05 * (index - 1) for index, corner in enumerate(CORNERS)}
    for corner in CORNERS:
        x = np.array(BAND_GHZ) + shift[corner]
        axes.plot(x, [transistors[(corner, fout)] for fout in BAND_GHZ], "o-", color=COLOURS[corner], lw=1.0)
        axes.plot(x, [modelled[(corner, fout)] for fout in BAND_GHZ], "s--", color=COLOURS[corner], lw=0.8,
                  mfc="white")
        axes.plot([], [], "-", color=COLOURS[corner], lw=3, label=corner)
    axes.plot([], [], "o-", color="0.3", label="transistors")
    axes.plot([], [], "s--", color="0.3", mfc="white", label="model")
    for level, colour, style, text in ((SPUR_LIMIT_DBC, "tab:red", "-", "limit"),
                                       (SPUR_STRETCH_DBC, "tab:orange", "-.", "stretch")):
        axes.axhline(level, color=colour, lw=1.0, ls=style)
        axes.text(BAND_GHZ[-1] + 0.38, level + 0.3, f"{text} {level:g} dBc", color=colour, ha="right", va="bottom",
                  fontsize=8)
    values = list(transistors.values()) + list(modelled.values())
    axes.set_ylim(min(min(values), SPUR_STRETCH_DBC) - 4, max(max(values), SPUR_LIMIT_DBC) + 4)
    axes.set_xticks(BAND_GHZ)
    axes.set_xlim(BAND_GHZ[0] - 0.4, BAND_GHZ[-1] + 0.4)
    axes.set_xlabel("output frequency (GHz)")
    axes.set_ylabel("spur at f_out -+ f_inj (dBc)")
    axes.set_title("Spur at f_out -+ f_inj, larger sideband, every corner", fontsize=10)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.grid(alpha=0.3)
    finish(plt, figure, path, footer)


def plot_pull_in_times(starts, horizon, path, footer, limit_ns=pullin.LIMIT_NS):
    """Pull-in time of each start, transistors and model. A start that never locks, or whose run failed,
    goes in a shaded column right of the time axis, so that it does not read as a time."""
    horizon_ns = 1e9 * horizon if horizon else pullin.PULL_IN_STOP * 1e9
    times = [start[source] for start in starts for source in ("transistors", "model")
             if isinstance(start[source], float)]
    right = max([horizon_ns] + [1e9 * value for value in times])
    column = (right * 1.05, right * 1.3)

    labels = [f"{s['corner']} {s['fout']:g} GHz {s['side']:+d} %" + (" crossed" if s["crossed"] else "")
              for s in starts]
    plt = pyplot()
    height = max(SIZE[1], 1.3 + 0.22 * len(starts))
    figure, axes = plt.subplots(figsize=(SIZE[0], height), dpi=DPI)
    styles = {"transistors": ("o", "tab:blue", -0.15), "model": ("s", "tab:orange", 0.15)}
    for source, (marker, colour, offset) in styles.items():
        for row, start in enumerate(starts):
            result = start[source]
            if isinstance(result, float):
                axes.plot(1e9 * result, row + offset, marker, color=colour, ms=5)
            else:
                x = column[0] + (0.35 if result == NOT_LOCKED else 0.7) * (column[1] - column[0])
                axes.plot(x, row + offset, ">" if result == NOT_LOCKED else "x", color=colour, ms=6)
        axes.plot([], [], marker, color=colour, label=source)
    axes.plot([], [], ">", color="0.3", label=f"not locked within {horizon_ns:.0f} ns")
    axes.plot([], [], "x", color="0.3", label="run failed")
    axes.axvspan(*column, color="0.9", zorder=0)
    axes.axvline(limit_ns, color="tab:red", lw=0.8, ls="--", label=f"limit {limit_ns:.0f} ns")

    ticks = [tick for tick in np.arange(0, right + 1, 50)]
    axes.set_xticks(ticks + [sum(column) / 2])
    axes.set_xticklabels([f"{tick:g}" for tick in ticks] + ["not\nlocked"])
    axes.set_xlim(0, column[1])
    axes.set_yticks(range(len(starts)))
    axes.set_yticklabels(labels, fontsize=7)
    axes.set_ylim(len(starts) - 0.4, -0.6)
    axes.set_xlabel("pull-in time (ns)")
    axes.legend(fontsize=7, ncol=5, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False,
                handletextpad=0.3, columnspacing=1.0)
    figure.suptitle("Pull-in time from each start of the record, transistors and model", fontsize=10)
    axes.grid(alpha=0.3, axis="x")
    axes.xaxis.get_gridlines()[-1].set_visible(False)
    finish(plt, figure, path, footer)


# --- each name -----------------------------------------------------------------------------------

def make_spectrum(runs, options):
    setup, found, waves = runs.lock()
    footer = (f"{command('spectrum')}: lock bench trim and final run, {setup.corner}, {setup.fout_ghz:g} GHz, "
              f"code {found['code']}, last {figures.SPUR_CYCLES} of {lock.FINAL_CYCLES} tone cycles, {runs.note}")
    plot_spectrum(waves["time"], waves["vdiff"], setup.f_inj, Path(options.out) / "plot_spectrum.png", footer)


def make_lines(runs, options):
    setup, found, waves = runs.lock()
    lines, spur = output_lines(waves["time"], waves["vdiff"], setup.f_inj)
    if abs(max(spur) - found["spur_dbc"]) > SPUR_AGREEMENT_DB:
        raise measure.MeasureError(f"the final run's spur reads {max(spur):.3f} dBc here and "
                                   f"{found['spur_dbc']:.3f} dBc in the lock bench")
    about = (f"Lines of the locked output at k x f_inj against the carrier at 4 x f_inj, over the last "
             f"{figures.SPUR_CYCLES} of {lock.FINAL_CYCLES} tone cycles of the lock bench's final run: "
             f"{setup.corner}, {setup.fout_ghz:g} GHz, tone {setup.f_inj / 1e9:g} GHz, code {found['code']}, "
             f"{runs.note}. The spur row is the same run's f_out -+ f_inj.")
    text = lines_table(lines, spur, setup.f_inj, about)
    sweeps.write_record(options.record, "ilfq.plots", options.argv, text)
    print(text, end="")


def make_pull_in(runs, options):
    setup, code, vstart, waves = runs.pull_in()
    _, loop, _ = runs.model(code)
    f_ref = np.array([4 * setup.f_inj])
    phases, _ = model.simulate(loop, f_ref, np.zeros(1), pullin.PULL_IN_STOP, start=np.array([vstart]))
    model_locked = model.lock_times(phases, f_ref)[0]
    footer = (f"{command('pull_in')}: ilfq.pullin starts and {pullin.PULL_IN_STOP * 1e9:.0f} ns run, "
              f"{setup.corner}, {setup.fout_ghz:g} GHz, code {code}, VCTRL {vstart:.3f} V; model from "
              f"ilfq.model_bench block runs; {runs.note}")
    locked = plot_pull_in(waves, setup.f_inj, phases[:, 0], model_locked, Path(options.out) / "plot_pull_in.png",
                          footer)
    print(f"pull_in: code {code}, VCTRL {vstart:.3f} V, transistors "
          f"{'not locked' if locked is None else f'{locked * 1e9:.1f} ns'}, model "
          f"{'not locked' if model_locked is None else f'{model_locked * 1e9:.1f} ns'}")


def make_tuning(runs, options):
    setup, curves = runs.tuning()
    footer = (f"{command('tuning')}: benches/model_vco.sp through ilfq.tank, {setup.corner}, tone absent, "
              f"up and down ramps averaged; {runs.note}")
    plot_tuning(curves, setup.vdd, Path(options.out) / "plot_tuning.png", footer)


def make_phase_noise(runs, options):
    setup, loop, code = runs.model()
    budget = noise_budget(loop)
    footer = (f"{command('phase_noise')}: ilfq.model noise terms from ilfq.model_bench block runs, "
              f"{setup.corner}, {setup.fout_ghz:g} GHz, code {code}; {runs.note}")
    plot_phase_noise(budget, NOISE_OFFSETS, loop.path_frequency[0], Path(options.out) / "plot_phase_noise.png",
                     footer)
    at = int(np.argmin(abs(NOISE_OFFSETS - 1e6)))
    print(f"phase_noise: {budget['sum'][at]:.1f} dBc/Hz at {NOISE_OFFSETS[at] / 1e6:g} MHz")


def make_spur(runs, options):
    transistors, modelled, _ = spur_points(options.signoff)
    folder = Path(options.signoff).resolve()
    shown = folder.relative_to(ngspice.ROOT) if folder.is_relative_to(ngspice.ROOT) else folder.name
    # signoff marks a run with any schematic cell as schematic; signoff/ilfq.toml extracts the drawn ones
    footer = (f"{command('spur')}: sign-off run in {shown} of signoff/ilfq.toml (PD, filter and OTA extracted, "
              f"VCO, injector and bias schematic), row spur of the lock bench and the model's spur_dbc")
    plot_spur(transistors, modelled, Path(options.out) / "plot_spur.png", footer)


def make_pull_in_times(runs, options):
    path = Path(options.pull_in_record)
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    starts, horizon = read_pull_in_times(text, str(path))
    stated = [word for word in ("extracted", "schematic") if word in text]
    netlist = f"netlist: {' and '.join(stated)}" if stated else "netlist not stated in the record"
    first = text.splitlines()[0].strip() if text.strip() else ""
    footer = f"{command('pull_in_times')}: {path.name}, made by '{first}'; {netlist}"
    plot_pull_in_times(starts, horizon, Path(options.out) / "plot_pull_in_times.png", footer)


MAKERS = {"spectrum": make_spectrum, "lines": make_lines, "pull_in": make_pull_in, "tuning": make_tuning,
          "phase_noise": make_phase_noise, "spur": make_spur, "pull_in_times": make_pull_in_times}

# simulations that each name needs, in the lane that runs them (one ngspice at a time in each)
LANES = {"spectrum": "lock", "lines": "lock", "pull_in": "pull_in", "tuning": "tuning"}

FAILURES = lock.FAILURES + (model.ModelError,)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.plots", description=__doc__.split("\n")[0])
    parser.add_argument("--only", nargs="+", choices=NAMES, help="make only these (default: all)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs")
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/ilfq"), help="a finished sign-off run")
    parser.add_argument("--work", default=str(ROOT / "build/plots"), help="work folder of the runs")
    parser.add_argument("--record", default=str(ROOT / "records/output_lines.txt"), help="the table of lines")
    parser.add_argument("--pull-in-record", default=str(ROOT / "records/model_pull_in.txt"),
                        help="the model's pull-in record")
    options = parser.parse_args(argv)
    options.argv = list(sys.argv[1:] if argv is None else argv)
    names = options.only or list(NAMES)

    # the drawn cells from their extraction, as the rows simulate them; ILFQ_EXTRACTED= gives schematic
    os.environ.setdefault("ILFQ_EXTRACTED", DRAWN)
    Path(options.work).mkdir(parents=True, exist_ok=True)
    runs = Runs(options.work, decks.logger(Path(options.work) / "plots.log"), netlist_note())

    # Whole-circuit runs go in two lanes of one ngspice each, and the model's block runs after them,
    # because those take two at a time themselves. A failed run is kept and reported by each plot that needs it
    lanes = sorted({LANES[name] for name in names if name in LANES})
    with ThreadPoolExecutor(2) as pool:
        for lane in lanes:
            pool.submit(getattr(runs, lane))
    codes = [None] if "phase_noise" in names else []
    if "pull_in" in names:
        try:
            codes.insert(0, runs.pull_in()[1])
        except FAILURES:
            pass
    for code in codes:
        try:
            runs.model(code)
        except FAILURES:
            pass

    status = 0
    for name in names:
        try:
            MAKERS[name](runs, options)
        except FAILURES as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            status = 1
    for part, seconds in runs.cpu.items():
        print(f"cpu: {part}: {seconds / 60:.1f} CPU-minutes in ngspice")
    return status


if __name__ == "__main__":
    sys.exit(main())
