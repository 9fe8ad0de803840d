"""Deck runner of the command benches: their setup under signoff or by hand, and ngspice decks built
from a whole-circuit template or a block bench, each run in a numbered folder of the work folder."""

import argparse
import math
import re
import sys
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

from ilfq import bands, blocks, measure, ngspice, trim

ROOT = ngspice.ROOT
TEMPLATE = ROOT / "benches/lock_typ.sp"
TOP = ROOT / "cells/ilfq.spice"
COIL = ROOT / "models/inductor3.spice"
CELLS = ["ilfq_vco", "ilfq_inj", "ilfq_pd", "ilfq_lpf", "ilfq_ota", "ilfq_bias"]
PROBE = "xdut.vctrl"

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


def param_line(overrides):
    """The overrides as one .param line, or none at all: an empty .param line made ngspice 45 fail now
    and then with "failed to parse .func" (3 runs in 40 of the OTA's deck)."""
    if not overrides:
        return []
    return [".param " + " ".join(f"{name}={number(value)}" for name, value in overrides.items())]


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

    tail = list(extra) + param_line(overrides)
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


def waves_file(template):
    """The file that a template's one wrdata line writes."""
    found = WRDATA.findall(template)
    if len(found) != 1 or len(found[0].split()) < 3:
        raise BenchError("the deck template needs exactly one 'wrdata FILE VECTORS' line")
    return found[0].split()[1]


def read_template(path=TEMPLATE):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


class Runner:
    """Runs decks in numbered folders of the work folder: whole-circuit decks from a template with the
    lock_typ conventions (benches/lock_typ.sp unless TEMPLATE is given), and block benches."""

    def __init__(self, setup, log, probes=(), template=None):
        self.setup = setup
        self.log = log
        self.probes = list(probes)
        self.template = read_template(template or TEMPLATE)
        self.waves = waves_file(self.template)
        self.bands = band_lines()
        self.count = 0
        self.guard = threading.Lock()
        self.cpu = 0.0

    def folder(self, label):
        with self.guard:
            self.count += 1
            return self.setup.work / f"{self.count:02d}_{label}"

    def simulate(self, deck, folder, name="run", minutes=30):
        """Run a deck; returns its log and its own CPU seconds, which the runner also adds up."""
        usage = {}
        try:
            log = ngspice.run(deck, folder, name=name, minutes=minutes, usage=usage)
        finally:
            with self.guard:
                self.cpu += usage.get("cpu", 0.0)
        return log, usage.get("cpu", 0.0)

    def run(self, label, overrides, extra=()):
        """Simulate, and return the waveform file and its table."""
        folder = self.folder(label)
        deck = build_deck(self.template, self.setup.header, self.setup.netlist, self.bands, overrides,
                          extra, self.probes, title=f"{label} at {self.setup.corner}", top=self.setup.top)
        _, spent = self.simulate(deck, folder)
        self.log(f"{folder.name}: {overrides['tstop'] * 1e9:.1f} ns in {spent:.0f} s CPU")
        waves = measure.read_table(folder / self.waves)
        stop = waves["time"][-1]
        if abs(stop - overrides["tstop"]) > 1e-3 * overrides["tstop"]:
            raise BenchError(f"{folder.name}: the run ends at {stop * 1e9:.2f} ns, "
                             f"not at the {overrides['tstop'] * 1e9:.2f} ns asked for")
        return folder / self.waves, waves

    def run_block(self, label, bench, overrides, header=None, top=False):
        """A block bench from benches/ on the setup's header (or HEADER) and netlist, with the top level
        too where TOP is set; returns its folder and log."""
        path = ROOT / "benches" / bench
        try:
            template = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error.strerror}") from None
        folder = self.folder(label)
        deck = block_deck(template, header or self.setup.header, self.setup.netlist, overrides,
                          title=f"{label} at {self.setup.corner}", includes=[self.setup.top] if top else [])
        log, _ = self.simulate(deck, folder, Path(bench).stem)
        return folder, log


def checked(found):
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"no finite value for {', '.join(bad)}")
    return found


def logger(path):
    def log(line):
        print(line, file=sys.stderr, flush=True)
        with open(path, "a") as file:
            file.write(line + "\n")
    return log


# --- block benches -------------------------------------------------------------------------------

CELL_INCLUDE = re.compile(r"(?im)^\.include\s+['\"]?\S*(cells|models)/\S+\.spice['\"]?[ \t]*\n")


def block_deck(template, header, netlist, overrides, title=None, includes=()):
    """A block bench with the header and netlist (then INCLUDES) in place of its cell and coil includes,
    and the overrides last."""
    lines = template.split("\n", 1)
    if len(lines) < 2 or not CELL_INCLUDE.search(lines[1]):
        raise BenchError("the deck template has no '.include ../cells/...' line to replace")
    body = CELL_INCLUDE.sub("", lines[1])
    body = "".join(f'.include "{path}"\n' for path in (header, netlist, *includes)) + body
    params = "".join(line + "\n" for line in param_line(overrides))
    ends = list(END.finditer(body))
    if not ends:
        raise BenchError("the deck template has no .end line")
    at = ends[-1].start()
    return f"{title and '* ' + title or lines[0]}\n{body[:at]}{params}{body[at:]}"


def with_blocks(netlist, names, folder=ROOT / "cells"):
    """The netlist with the schematic of each block in NAMES that it does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}
    texts = [netlist]
    for cell in names:
        if cell.lower() not in defined:
            path = Path(folder) / f"{cell}.spice"
            try:
                texts.append(path.read_text())
            except OSError as error:
                raise BenchError(f"cannot read {path}: {error.strerror}") from None
    return "\n".join(texts)
