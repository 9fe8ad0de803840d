import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfq import bands, decks, lock, lockrange, ngspice  # noqa: E402
from ilfq.lockrange import NotBracketed  # noqa: E402

CENTRE = 2.75e9


def window(low, high):
    """locked(f) for a lock range from LOW to HIGH, counting the runs."""
    def locked(f_inj):
        locked.tones.append(f_inj)
        return low < f_inj < high
    locked.tones = []
    return locked


def resolution(span):
    return CENTRE * span / 2 ** (lockrange.STEPS + 1)


# --- bisection -----------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0.990 * CENTRE, 1.007 * CENTRE), (0.996 * CENTRE, 1.012 * CENTRE)])
def test_edges_are_found_on_their_own_side(low, high):
    locked = window(low, high)
    lower, upper = lockrange.lock_range(locked, CENTRE)
    assert lower == pytest.approx(low, abs=resolution(0.015))
    assert upper == pytest.approx(high, abs=resolution(0.015))
    assert len(locked.tones) == 3 + 2 * lockrange.STEPS
    assert locked.tones[0] == CENTRE


def test_a_wide_edge_is_found_in_the_wider_span():
    locked = window(0.978 * CENTRE, 1.005 * CENTRE)
    lower, upper = lockrange.lock_range(locked, CENTRE)
    assert lower == pytest.approx(0.978 * CENTRE, abs=resolution(0.015))
    assert upper == pytest.approx(1.005 * CENTRE, abs=resolution(0.015))
    assert len(locked.tones) == 4 + 2 * lockrange.STEPS


@pytest.mark.parametrize("low, high", [(0.96 * CENTRE, 1.01 * CENTRE), (0.99 * CENTRE, 1.04 * CENTRE)])
def test_an_edge_beyond_the_spans_fails(low, high):
    with pytest.raises(NotBracketed, match="outside the searched span"):
        lockrange.lock_range(window(low, high), CENTRE)


def test_edge_returns_the_middle_of_the_last_bracket():
    assert lockrange.edge(lambda f: f < 10.3, 10.0, 11.0, steps=3) == pytest.approx(10.3125)
    assert lockrange.edge(lambda f: f > 10.3, 11.0, 10.0, steps=3) == pytest.approx(10.3125)


def test_range_is_half_the_width_against_the_centre(monkeypatch, tmp_path):
    monkeypatch.setattr(lockrange, "free_running_point", lambda runner, setup, code, log: 0.61)
    monkeypatch.setattr(lockrange, "held_runner", lambda runner, code, hold, log: window(2.72e9, 2.78e9))
    found = lockrange.lockrange(setup(tmp_path), lambda line: None)
    assert found["range_pct"] == pytest.approx(100 * 0.03 / 2.75, abs=0.02)
    assert found["lower_ghz"] == pytest.approx(4 * 2.72, abs=4 * resolution(0.015) / 1e9)
    assert found["upper_ghz"] == pytest.approx(4 * 2.78, abs=4 * resolution(0.015) / 1e9)
    assert found["vctrl_held_v"] == 0.61
    assert "error_pct" not in found


# --- lock test on waveforms ----------------------------------------------------------------------

def waves(offset_hz, cycles=60, f_inj=CENTRE):
    time = np.linspace(0, cycles / f_inj, cycles * 200 + 1)
    return {"time": time, "vdiff": 0.4 * np.cos(2 * np.pi * (4 * f_inj + offset_hz) * time + 0.3)}


def test_a_run_on_the_fourth_harmonic_has_no_drift():
    assert lockrange.drift_deg(waves(0), CENTRE) < 0.01


@pytest.mark.parametrize("offset", [10e6, -10e6])
def test_drift_of_a_run_off_the_harmonic(offset):
    # 19 cycle steps between the first and last phase of the 20 cycles judged
    expected = 360 * abs(offset) * 19 / CENTRE
    assert lockrange.drift_deg(waves(offset), CENTRE) == pytest.approx(expected, rel=0.01)


def test_drift_needs_twenty_cycles():
    with pytest.raises(lockrange.measure.MeasureError):
        lockrange.drift_deg(waves(0, cycles=15), CENTRE)


class FakeRunner:
    def __init__(self, offset):
        self.offset, self.calls = offset, []

    def run(self, label, overrides, extra=()):
        self.calls.append((dict(overrides), list(extra)))
        return None, waves(self.offset, cycles=lockrange.CYCLES, f_inj=overrides["finj"])


@pytest.mark.parametrize("offset, verdict", [(0, True), (10e6, False)])
def test_held_runs_hold_vctrl_and_judge_the_drift(offset, verdict):
    runner = FakeRunner(offset)
    locked = lockrange.held_runner(runner, 7, 0.6125, lambda line: None)
    assert locked(2.7e9) is verdict
    overrides, extra = runner.calls[0]
    assert extra == ["vhold xdut.vctrl 0 dc 0.6125"]
    assert overrides == dict(finj=2.7e9, code=7, tstop=pytest.approx(70 / 2.7e9), vstart=0.6125, powerup=1)


# --- failures ------------------------------------------------------------------------------------

def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.2",
                   SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    environ.update(changes)
    return {name: value for name, value in environ.items() if value is not None}


def test_a_failing_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    def fail(deck, folder, name="run", minutes=30, usage=None):
        raise ngspice.SimulationError("ngspice: Error: no such vector")
    monkeypatch.setattr(lock.ngspice, "run", fail)
    assert lockrange.main([], environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert "no such vector" in captured.err
    assert captured.out == ""


def test_the_settle_deck_writes_vctrl(tmp_path, monkeypatch):
    decks = []

    def fail(deck, folder, name="run", minutes=30, usage=None):
        decks.append(deck)
        raise ngspice.SimulationError("stop")
    monkeypatch.setattr(lock.ngspice, "run", fail)
    lockrange.main([], environment(tmp_path))
    assert "v(xdut.vctrl)" in [line for line in decks[0].splitlines() if line.startswith("wrdata")][0]
    code = bands.start_code(11.0, bands.read_bands())
    assert decks[0].splitlines()[-2].startswith(f".param finj=2750000000 code={code} tstop=5e-08 vstart=0.6")


def test_missing_header_exits_non_zero(tmp_path, capsys):
    assert lockrange.main([], environment(tmp_path, SIGNOFF_HEADER=None)) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


class Settle:
    """A settle run whose VTEST jumps at 5 ns as the oscillator starts, then moves to FINAL with a 12 ns time constant.

    With CREEP (V/s) it then moves on from 40 ns, after trim.settled has found a quiet window. VCTRL is
    2% above VTEST, as behind the test pin's divider, with 20 mV of ripple at the tone frequency.
    """

    def __init__(self, offset, final=0.585, creep=0.0):
        self.offset, self.final, self.creep = offset, final, creep

    def __call__(self, code):
        self.waves = waves(self.offset, cycles=220)
        time = self.waves["time"]
        bump = 0.012 * np.exp(-((time - 5e-9) / 1.5e-9) ** 2)
        vtest = self.final + (0.6 - self.final) * np.exp(-time / 12e-9) + bump - self.creep * np.maximum(time - 40e-9, 0)
        self.waves["v(xdut.vctrl)"] = 1.02 * vtest + 0.01 * np.sin(2 * np.pi * CENTRE * time)
        self.waves["v(vtest)"] = vtest
        return self.waves


def setup(tmp_path):
    return decks.Setup(tmp_path / "h", tmp_path / "n", 1.2, 11.0, tmp_path, "tt")


def test_vctrl_is_held_at_the_end_of_the_settle_run(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "settle_runner", lambda *arguments, **keywords: Settle(0))
    hold = lockrange.free_running_point(None, setup(tmp_path), 7, lambda line: None)
    assert hold == pytest.approx(1.02 * 0.585, abs=5e-4)


class Again:
    """The runner of the longer settle run: its VTEST ends on FINAL, or still creeps."""

    def __init__(self, creep):
        self.creep, self.calls = creep, []

    def run(self, label, overrides, extra=()):
        self.calls.append(dict(overrides))
        waves = Settle(0, final=0.590, creep=self.creep)(7)
        return None, waves


def test_vctrl_still_moving_at_the_end_gets_a_longer_run(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "settle_runner", lambda *arguments, **keywords: Settle(0, creep=0.5e6))
    again = Again(creep=0.0)
    hold = lockrange.free_running_point(again, setup(tmp_path), 7, lambda line: None)
    assert len(again.calls) == 1
    assert again.calls[0]["tstop"] == lock.SETTLE_LIMIT
    assert again.calls[0]["powerup"] == 1
    assert hold == pytest.approx(1.02 * 0.590, abs=5e-4)


def test_vctrl_still_moving_after_the_longer_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "settle_runner", lambda *arguments, **keywords: Settle(0, creep=0.5e6))
    with pytest.raises(decks.BenchError, match="still moves"):
        lockrange.free_running_point(Again(creep=0.5e6), setup(tmp_path), 7, lambda line: None)


def test_a_centre_that_does_not_lock_with_the_control_held_fails():
    with pytest.raises(decks.BenchError, match="centre tone does not lock"):
        lockrange.lock_range(window(1.001 * CENTRE, 1.01 * CENTRE), CENTRE)


def test_a_centre_that_does_not_lock_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "settle_runner", lambda *arguments, **keywords: Settle(10e6))
    with pytest.raises(decks.BenchError, match="not locked at the centre"):
        lockrange.free_running_point(None, setup(tmp_path), 7, lambda line: None)
