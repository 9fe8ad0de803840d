"""Runs ngspice in batch mode on one deck, one thread, in a folder of its own."""

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
ROOT = Path(__file__).resolve().parent.parent

# Process, supply, temperature and passive corners, as the specification's limits file names them
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=-20, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=85, res="bcs", cap="bcs", hbt="bcs"),
}

# Crossings that the specification's ranges allow, run once outside sign-off: temperature against the
# MOS corner, and the passives and HBTs against it
CROSSED = {
    "slow_hot": dict(process="ss", vdd=1.14, temp=85, res="wcs", cap="wcs", hbt="wcs"),
    "fast_cold": dict(process="ff", vdd=1.14, temp=-20, res="bcs", cap="bcs", hbt="bcs"),
    "slow_bcs": dict(process="ss", vdd=1.14, temp=-20, res="bcs", cap="bcs", hbt="bcs"),
    "fast_wcs": dict(process="ff", vdd=1.26, temp=85, res="wcs", cap="wcs", hbt="wcs"),
}
CORNERS |= CROSSED

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter", re.M)


class SimulationError(RuntimeError):
    pass


def kit_header(corner="tt", seed=None):
    """Model cards for a corner, for runs made outside signoff (tables, the main job)."""
    try:
        c = CORNERS[corner]
    except KeyError:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}") from None
    end = "_mismatch" if seed else ""
    sections = {"MOSlv": f"mos_{c['process']}{end}", "MOShv": f"mos_{c['process']}{end}",
                "RES": f"res_{c['res']}{end}", "CAP": f"cap_{c['cap']}{end}", "HBT": f"hbt_{c['hbt']}{end}",
                "DIO": f"dio_{c['process'] if c['process'] in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", minutes=30, usage=None):
    """Write DECK to FOLDER/NAME.sp, run it, and return the log text. Raises SimulationError on any failure.

    USAGE, a dict if given, gets the run's own CPU seconds ("cpu"), read from the process itself so that
    runs made side by side do not count each other.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists() and "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        try:
            _, status, rusage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu"] = rusage.ru_utime + rusage.ru_stime
    log = log_path.read_text(errors="replace")
    if timer.finished.is_set() and process.returncode < 0:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {path}")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {path}; see {name}.log")
    if found := ERROR.search(log):
        line = log[found.start():].split("\n", 1)[0].strip()
        raise SimulationError(f"ngspice: {line} ({path})")
    return log


def values(log):
    """The 'name = number' lines that a deck printed, as floats."""
    found = {}
    for name, text in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            continue
    return found
