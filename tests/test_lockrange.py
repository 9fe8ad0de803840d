import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfq import bands, decks, lock, lockrange, measure, ngspice  # noqa: E402
from ilfq.lockrange import Creep, NotBracketed, Timeline  # noqa: E402

F_INJ = 2.75e9


def window(low, high):
    """locked(offset) for a lock window from LOW to HIGH (signed fractions), counting the runs."""
    def locked(offset):
        locked.offsets.append(offset)
        return low < offset < high
    locked.offsets = []
    return locked


def within_tolerance(found, low, high):
    lower, upper = found
    spread = (high - low) / 2
    assert lower == pytest.approx(low, abs=lockrange.TOLERANCE * spread)
    assert upper == pytest.approx(high, abs=lockrange.TOLERANCE * spread)


# --- search --------------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(-0.0008, 0.0031), (-0.0031, 0.0008)], ids=["lower_nearer", "upper_nearer"])
def test_unequal_edges_are_found_on_their_own_side(low, high):
    locked = window(low, high)
    within_tolerance(lockrange.lock_range(locked), low, high)
    assert locked.offsets[0] == 0.0
    assert locked.offsets[1] < 0


@pytest.mark.parametrize("guess", [0.002, 0.00005, 0.05], ids=["near", "far_too_small", "far_too_large"])
@pytest.mark.parametrize("low, high", [(-0.0012, 0.0025), (-0.0025, 0.0012)])
def test_any_guess_finds_the_edges(guess, low, high):
    within_tolerance(lockrange.lock_range(window(low, high), guess), low, high)


def test_the_guess_sets_the_first_bracket():
    locked = window(-0.002, 0.002)
    lockrange.lock_range(locked, 0.002)
    assert locked.offsets[1:3] == [pytest.approx(-0.0014), pytest.approx(-0.0028)]


@pytest.mark.parametrize("low, high, side", [(-0.04, 0.002, "below"), (-0.002, 0.04, "above")])
def test_a_window_wider_than_the_span_fails(low, high, side):
    with pytest.raises(NotBracketed, match=f"still locked 3 % {side} the centre"):
        lockrange.lock_range(window(low, high))


def test_a_centre_that_does_not_lock_fails():
    locked = window(0.001, 0.004)
    with pytest.raises(decks.BenchError, match="centre tone does not lock"):
        lockrange.lock_range(locked)
    assert locked.offsets == [0.0]


def test_a_window_too_narrow_to_resolve_fails():
    with pytest.raises(decks.BenchError, match="not within 5 % of the range"):
        lockrange.lock_range(window(-1e-9, 1e-9))


# --- judgement on waveforms ----------------------------------------------------------------------

def waves(offset_hz, cycles=60, f_inj=F_INJ, creep=None):
    """vdiff four times the tone plus OFFSET_HZ, also following CREEP's cycles when given."""
    time = np.linspace(0, cycles / f_inj, cycles * 200 + 1)
    phase = (4 * f_inj + offset_hz) * time
    if creep is not None:
        phase = phase + creep.cycles(time) - creep.cycles(0.0)
    return {"time": time, "vdiff": 0.4 * np.cos(2 * np.pi * phase + 0.3)}


def test_a_run_on_the_fourth_harmonic_has_no_drift():
    assert lockrange.drift_deg(waves(0), F_INJ) < 0.01


@pytest.mark.parametrize("offset", [10e6, -10e6])
def test_drift_of_a_run_off_the_harmonic(offset):
    # 19 cycle steps between the first and last phase of the 20 cycles judged
    expected = 360 * abs(offset) * 19 / F_INJ
    assert lockrange.drift_deg(waves(offset), F_INJ) == pytest.approx(expected, rel=0.01)


def test_drift_needs_twenty_cycles():
    with pytest.raises(measure.MeasureError):
        lockrange.drift_deg(waves(0, cycles=15), F_INJ)


CREEP = Creep(4 * F_INJ, slope=1.5e15, curve=-2e22, cube=3e29, t_ref=30 / F_INJ)
# the creep's own phase between the middles of the first and last judged cycles of a 60-cycle run
CREEP_DEG = 360 * (CREEP.cycles(59.5 / F_INJ) - CREEP.cycles(40.5 / F_INJ))


def test_a_run_that_follows_the_creep_is_judged_against_it():
    run = waves(0, creep=CREEP)
    assert CREEP_DEG == pytest.approx(24.66, abs=0.02)
    assert lockrange.drift_deg(run, F_INJ, CREEP) < 0.05
    assert lockrange.drift_deg(run, F_INJ) == pytest.approx(CREEP_DEG, rel=0.01)


def test_the_creep_is_taken_off_with_its_own_sign():
    backwards = Creep(CREEP.f_out, -CREEP.slope, -CREEP.curve, -CREEP.cube, CREEP.t_ref)
    assert lockrange.drift_deg(waves(0, creep=CREEP), F_INJ, backwards) == pytest.approx(2 * CREEP_DEG, rel=0.01)


@pytest.mark.parametrize("offset", [3e6, -3e6])
def test_a_slip_under_the_creep_is_still_seen(offset):
    expected = 360 * abs(offset) * 19 / F_INJ
    assert lockrange.drift_deg(waves(offset, creep=CREEP), F_INJ, CREEP) == pytest.approx(expected, rel=0.02)


def test_the_tone_takes_a_quarter_of_the_output_creep():
    creep = Creep(11e9, slope=4e15, curve=8e22, cube=1.2e30, t_ref=36e-9)
    assert creep.overrides() == dict(fslope=1e15, fcurve=2e22, fcube=3e29)


@pytest.mark.parametrize("slope, curve, cube", [(1.5e15, -2e22, 5e29), (-0.8e15, 3e22, -2e29)])
def test_the_creep_fit_reads_a_known_chirp(slope, curve, cube):
    t_ref = 36e-9
    truth = Creep(11.05e9, slope, curve, cube, t_ref)
    time = np.linspace(0, 40e-9, 40001)
    phase = truth.f_out * time + truth.cycles(time)
    fitted = lockrange.fit_creep({"time": time, "vdiff": 0.4 * np.cos(2 * np.pi * phase)}, 10e-9, t_ref)
    assert fitted.f_out == pytest.approx(truth.f_out, abs=0.2e6)
    assert fitted.slope == pytest.approx(slope, rel=0.03)
    assert fitted.curve == pytest.approx(curve, rel=0.05)
    assert fitted.cube == pytest.approx(cube, rel=0.1)
    assert fitted.t_ref == t_ref


def test_a_free_run_with_phase_steps_is_refused():
    time = np.linspace(0, 40e-9, 40001)
    phase = 11.05e9 * time + 0.25 * np.floor(time / 3e-9)
    with pytest.raises(measure.MeasureError, match="does not run free"):
        lockrange.fit_creep({"time": time, "vdiff": np.cos(2 * np.pi * phase)}, 10e-9, 36e-9)


def test_the_timeline_ends_after_the_hold_and_the_judged_cycles():
    timeline = Timeline(F_INJ, hold_cycles=40)
    assert timeline.stop == pytest.approx(14e-9 + 60 / F_INJ)
    assert timeline.reference == pytest.approx(14e-9 + 50 / F_INJ)
    assert timeline.overrides() == dict(tsweep=6e-9, tramp=8e-9, tstop=timeline.stop, tref=timeline.reference)


# --- runs ----------------------------------------------------------------------------------------

class FakeRunner:
    """Runs whose output sits OFFSET_HZ from four times the tone."""

    def __init__(self, offset_hz=0.0):
        self.offset_hz, self.calls = offset_hz, []

    def run(self, label, overrides, extra=()):
        self.calls.append(dict(overrides))
        cycles = int(overrides["tstop"] * overrides["finj"])
        return None, waves(self.offset_hz, cycles=cycles, f_inj=overrides["finj"])


@pytest.mark.parametrize("offset_hz, verdict", [(0, True), (10e6, False)])
def test_held_runs_follow_the_creep_and_judge_the_drift(offset_hz, verdict):
    runner = FakeRunner(offset_hz)
    creep = Creep(4 * 2.7e9, slope=0.0, curve=0.0, t_ref=36e-9)
    locked = lockrange.held_runner(runner, 7, 0.6, creep, Timeline(2.7e9), lambda line: None)
    assert locked(0.002) is verdict
    overrides = runner.calls[0]
    assert overrides["finj"] == pytest.approx(2.7e9 * 1.002)
    assert overrides["finj0"] == pytest.approx(2.7e9)
    assert (overrides["code"], overrides["vhold"], overrides["powerup"]) == (7, 0.6, 1)
    assert (overrides["fslope"], overrides["fcurve"], overrides["fcube"]) == (0.0, 0.0, 0.0)
    assert overrides["tref"] == Timeline(2.7e9).reference


class FreeRunner:
    """Free runs whose output runs at FREE_HZ plus CREEP without the tone, and PULL_HZ lower with it."""

    def __init__(self, free_hz, creep, pull_hz=0.0):
        self.free_hz, self.creep, self.pull_hz, self.calls = free_hz, creep, pull_hz, []

    def run(self, label, overrides, extra=()):
        self.calls.append(dict(overrides))
        time = np.linspace(0, overrides["tstop"], 40001)
        f_out = self.free_hz - (self.pull_hz if overrides.get("atone", 1) else 0.0)
        phase = f_out * time + self.creep.cycles(time)
        return None, {"time": time, "vdiff": 0.4 * np.cos(2 * np.pi * phase)}


def test_the_free_runs_give_the_detuned_centre_and_the_creep_without_the_tone():
    timeline = Timeline(F_INJ)
    creep = Creep(0.0, 1.2e15, -3e22, 4e29, timeline.reference)
    runner = FreeRunner(11.07e9, creep, pull_hz=20e6)
    found = lockrange.free_running(runner, 6, 0.6, timeline, lambda line: None)
    alone, detuned = runner.calls
    assert alone["atone"] == 0
    assert "atone" not in detuned
    assert detuned["finj"] == detuned["finj0"] == pytest.approx(1.05 * 11.07e9 / 4, rel=1e-5)
    assert found.f_out == pytest.approx(11.05e9, abs=0.2e6)
    assert found.slope == pytest.approx(1.2e15, rel=0.03)
    assert found.curve == pytest.approx(-3e22, rel=0.05)
    assert found.cube == pytest.approx(4e29, rel=0.1)
    assert found.t_ref == timeline.reference


def test_an_output_that_follows_the_detuned_tone_fails():
    class Follows(FreeRunner):
        def run(self, label, overrides, extra=()):
            if not overrides.get("atone", 1):
                return super().run(label, overrides, extra)
            self.free_hz = 4 * overrides["finj"]
            return super().run(label, overrides, extra)

    with pytest.raises(decks.BenchError, match="within 2.5 % of a tone"):
        lockrange.free_running(Follows(11e9, Creep(0.0)), 6, 0.6, Timeline(F_INJ), lambda line: None)


def setup(tmp_path):
    return decks.Setup(tmp_path / "h", tmp_path / "n", 1.2, 11.0, tmp_path, "tt")


PREDICTED = {"model_range_pct": 0.30, "model_lower_pct": -0.28, "model_upper_pct": 0.32,
             "model_adler_in_phase_pct": 0.35}


def predicted(runner, code, log):
    return PREDICTED | {"cpu_s": 30.0}


def test_figures_come_from_the_edges_and_the_runs(monkeypatch, tmp_path):
    creep = Creep(11.02e9, 1e15, t_ref=36e-9)
    guesses = []

    def search(locked, guess=None):
        guesses.append(guess)
        return -0.0021, 0.0025

    monkeypatch.setattr(lockrange, "free_running", lambda *arguments: creep)
    monkeypatch.setattr(lockrange, "lock_range", search)
    monkeypatch.setattr(lockrange, "model_range", predicted)
    found = lockrange.lockrange(setup(tmp_path), lambda line: None, guess_pct=0.2)
    assert guesses == [pytest.approx(0.002)]
    assert found["range_pct"] == pytest.approx(0.23)
    assert (found["lower_pct"], found["upper_pct"]) == (pytest.approx(-0.21), pytest.approx(0.25))
    assert found["f_free_ghz"] == pytest.approx(11.02)
    assert found["vctrl_held_v"] == 0.6
    assert found["code"] == bands.start_code(11.0, bands.read_bands())
    assert (found["runs"], found["cpu_minutes"]) == (0, 0.5)
    # the model is 0.30 % against 0.23 % on transistors
    assert found["error_pct"] == pytest.approx(100 * 0.07 / 0.23)
    assert found["model_range_pct"] == 0.30 and "cpu_s" not in found


def test_without_a_guess_the_search_starts_from_the_models_range(monkeypatch, tmp_path):
    guesses = []

    def search(locked, guess=None):
        guesses.append(guess)
        return -0.0021, 0.0025

    monkeypatch.setattr(lockrange, "free_running", lambda *arguments: Creep(11.02e9, 1e15, t_ref=36e-9))
    monkeypatch.setattr(lockrange, "lock_range", search)
    monkeypatch.setattr(lockrange, "model_range", predicted)
    lockrange.lockrange(setup(tmp_path), lambda line: None)
    assert guesses == [pytest.approx(0.003)]


def test_error_against_the_model():
    assert lockrange.error_pct(0.25, 0.2) == pytest.approx(25.0)
    assert lockrange.error_pct(0.15, 0.2) == pytest.approx(25.0)
    for model, measured in [(float("nan"), 0.2), (0.2, 0.0), (-0.1, 0.2)]:
        with pytest.raises(decks.BenchError):
            lockrange.error_pct(model, measured)


# --- deck and failures ---------------------------------------------------------------------------

def test_the_deck_holds_vctrl_and_writes_its_waveforms():
    template = decks.read_template(lockrange.TEMPLATE)
    assert decks.waves_file(template) == "lockrange.txt"
    deck = decks.build_deck(template, Path("/h.spice"), Path("/n.spice"), decks.band_lines(),
                            dict(finj=2.8e9, code=6, tstop=40e-9))
    assert "\nvhold xdut.vctrl 0 {vhold}\n" in deck
    assert deck.splitlines()[-2] == ".param finj=2800000000 code=6 tstop=4e-08"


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


GARBLED = {
    "missing": None,
    "header only": "time vdiff\n",
    "not a number": "time vdiff\n0 0.1\n1e-12 x\n",
    "no vdiff": f"time v(vtest)\n0 0.6\n{Timeline(F_INJ).stop:.9e} 0.6\n",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_missing_or_garbled_waveforms_exit_non_zero(tmp_path, monkeypatch, capsys, text):
    def write(deck, folder, name="run", minutes=30, usage=None):
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / "lockrange.txt").write_text(text)
        return ""
    monkeypatch.setattr(lock.ngspice, "run", write)
    assert lockrange.main([], environment(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("lockrange: ")
    assert "not at the" not in captured.err


def test_a_run_that_stops_early_exits_non_zero(tmp_path, monkeypatch, capsys):
    def short(deck, folder, name="run", minutes=30, usage=None):
        folder.mkdir(parents=True, exist_ok=True)
        time = np.linspace(0, 20e-9, 2001)
        rows = "\n".join(f"{t:.9e} {0.4 * np.cos(2 * np.pi * 11e9 * t):.6f}" for t in time)
        (folder / "lockrange.txt").write_text("time vdiff\n" + rows + "\n")
        return ""
    monkeypatch.setattr(lock.ngspice, "run", short)
    monkeypatch.setattr(lockrange, "model_range", predicted)
    assert lockrange.main([], environment(tmp_path)) == 1
    assert "not at the" in capsys.readouterr().err


def test_the_first_transistor_run_is_the_free_run_at_the_band_code(tmp_path, monkeypatch):
    decks_run = []

    def fail(deck, folder, name="run", minutes=30, usage=None):
        decks_run.append(deck)
        raise ngspice.SimulationError("stop")
    monkeypatch.setattr(lock.ngspice, "run", fail)
    monkeypatch.setattr(lockrange, "model_range", predicted)
    lockrange.main([], environment(tmp_path))
    code = bands.start_code(11.0, bands.read_bands())
    overrides = decks_run[0].splitlines()[-2]
    assert overrides.startswith(".param tsweep=6e-09 tramp=8e-09 ")
    assert overrides.endswith(f" code={code} vhold=0.6 powerup=1 finj=2750000000 finj0=2750000000 atone=0")
    assert "vhold xdut.vctrl 0 {vhold}" in decks_run[0]


@pytest.mark.parametrize("guess", ["-0.2", "0", "nan"])
def test_a_guess_that_is_not_a_positive_range_exits_non_zero(tmp_path, capsys, guess):
    assert lockrange.main(["--guess-pct", guess], environment(tmp_path)) == 1
    assert "guessed lock range" in capsys.readouterr().err


def test_missing_header_exits_non_zero(tmp_path, capsys):
    assert lockrange.main([], environment(tmp_path, SIGNOFF_HEADER=None)) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
