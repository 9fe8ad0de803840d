"""The loop filter's pole bench, run on ideal RC stand-ins with known poles."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lpf_ac.sp"
CASES = ROOT / "tests" / "cases" / "lpf_ac"


def run(tmp_path, cell_text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = BENCH.read_text().splitlines()
    deck = [lines[0], ".param vdd=1.2", cell_text] + lines[1:]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    poles = [float(v) for v in re.findall(r"^pole_ghz = (\S+)$", r.stdout, re.M)]
    return r, poles


def test_poles_of_known_rc_paths_in_order(tmp_path):
    r, poles = run(tmp_path, (CASES / "two_poles.spice").read_text())
    assert len(poles) == 2, r.stdout + r.stderr
    assert poles[0] == pytest.approx(10.0, rel=0.01)
    assert poles[1] == pytest.approx(5.0, rel=0.01)


def test_missing_cell_prints_no_pole(tmp_path):
    r, poles = run(tmp_path, "* no filter cell")
    assert poles == []
