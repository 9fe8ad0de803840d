"""Recorded sweeps too long for sign-off: each runs its commands in parallel and writes records/NAME.txt."""

import argparse
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ilfq import ngspice

ROOT = ngspice.ROOT
PYTHON = sys.executable
WORK = ROOT / "build" / "records"


def lock(corner, fout, seed=None):
    name = f"lock_{corner}_{fout:g}ghz" + (f"_seed{seed}" if seed else "")
    command = [PYTHON, "-m", "ilfq.lock", "--corner", corner, "--fout-ghz", str(fout), "--work", str(WORK / name)]
    return name, command + (["--seed", str(seed)] if seed else [])


def lockrange(corner, fout):
    name = f"lockrange_{corner}_{fout:g}ghz"
    return name, [PYTHON, "-m", "ilfq.lockrange", "--corner", corner, "--fout-ghz", str(fout),
                  "--work", str(WORK / name)]


def block(name, module, bench, corner, *options):
    folder = WORK / f"{name}_{corner}"
    return f"{name}_{corner}", [PYTHON, "-m", module, bench, "--corner", corner, "--work", str(folder), *options]


def crossed(corner):
    """Each block's shortest bench at one crossed corner."""
    return [block("vco", "ilfq.blocks", "vco-tune", corner),
            block("injector", "ilfq.injector", "drive", corner),
            block("bias", "ilfq.injector", "bias", corner),
            block("pd", "ilfq.loop_blocks", "pd-null", corner),
            block("ota", "ilfq.loop_blocks", "ota-dc", corner),
            block("path", "ilfq.loop_blocks", "loop-ac", corner)]


def pd_null(corner, f_inj):
    name = f"pd_null_{corner}_{f_inj / 1e9:g}ghz"
    return name, [PYTHON, "-m", "ilfq.loop_blocks", "pd-null", "--corner", corner, "--finj", f"{f_inj:g}",
                  "--work", str(WORK / name)]


def pd_trim(corner, *options, suffix=""):
    name = f"pd_trim_{corner}{suffix}"
    return name, [PYTHON, "-m", "ilfq.pd_trim", "--corner", corner, "--work", str(WORK / name), *options]


SWEEPS = {
    "crossed_corners": lambda: [job for corner in ngspice.CROSSED for job in crossed(corner)],
    "pd_null_corners": lambda: [pd_null(corner, f_inj) for corner in ("slow", "fast") for f_inj in (2.5e9, 3.0e9)],
    "trim_mismatch": lambda: [lock(corner, 10.0, seed) for corner in ("slow", "fast") for seed in range(1, 6)],
    "lockrange_fast": lambda: [lockrange("fast", fout) for fout in (10.0, 11.0, 12.0)],
    "lock_between": lambda: [lock("tt", fout) for fout in (10.5, 11.5)],
    # each job runs two benches at a time, so this one takes --jobs 1
    "pd_trim": lambda: [pd_trim("tt", "--codes", "all", "--drift"), pd_trim("slow", "--codes", "all"),
                        pd_trim("fast", "--codes", "all"), pd_trim("tt", "--samples", "30", suffix="_mismatch")],
}


def write_record(path, module, arguments, text):
    """TEXT into the record PATH, after the command line that made it."""
    command = f"python3 -m {module} " + " ".join(shlex.quote(word) for word in arguments)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(f"{command}\n\n{text}")


def run_job(job):
    name, command = job
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [f"[{name}] " + " ".join(shlex.quote(word) for word in command[1:])]
    lines += [f"  {line}" for line in done.stdout.splitlines()]
    if done.returncode != 0:
        tail = done.stderr.strip().splitlines()[-3:]
        lines += [f"  FAILED (exit {done.returncode})"] + [f"  {line}" for line in tail]
    # records name paths relative to the project
    return [line.replace(f"{ROOT}/", "") for line in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilfq.sweeps", description=__doc__)
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record", help="write the results here, after the command line")
    options = parser.parse_args(argv)
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(run_job, SWEEPS[options.sweep]()))
    text = "".join(line + "\n" for lines in results for line in lines)
    if options.record:
        write_record(options.record, "ilfq.sweeps", argv or sys.argv[1:], text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
