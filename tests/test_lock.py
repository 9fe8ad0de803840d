import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ilfq import decks, lock, ngspice, trim  # noqa: E402
from ilfq.decks import BenchError  # noqa: E402

TEMPLATE = """* a title that must go
.include ../cells/ilfq.spice
.include bands.inc

.param finj=2.75e9
.param code={code_11g0}
.param tstop={320/finj}
.param vstart={vdd/2}
xdut vdd 0 inj ibias outp outn b3 b2 b1 b0 o4 o3 o2 o1 o0 vtest ilfq
.ic v(xdut.vctrl)={vstart}
.tran 1p {tstop} 0 2p
.control
save outp outn vtest
run
wrdata lock_typ.txt vdiff v(vtest)
.endc
.end
"""
BANDS = [".param code_10g0 = 12", ".param code_11g0 = 7"]
OVERRIDES = dict(finj=2.6e9, code=9, tstop=80e-9, vstart=0.5823)


def build(template=TEMPLATE, **keywords):
    return decks.build_deck(template, Path("/h/header.spice"), Path("/n/cells.spice"), BANDS, OVERRIDES, **keywords)


def lines(deck):
    return deck.splitlines()


# --- deck building -------------------------------------------------------------------------------

def test_title_is_replaced():
    deck = lines(build(title="settle at tt"))
    assert deck[0] == "* settle at tt"
    assert "a title that must go" not in "\n".join(deck)


def test_includes_are_replaced_in_place():
    deck = lines(build())
    assert not any("ilfq.spice" in line and "cells.spice" not in line and str(decks.TOP) not in line for line in deck)
    assert not any("bands.inc" in line for line in deck)
    start = deck.index('.include "/h/header.spice"')
    assert deck[start + 1] == '.include "/n/cells.spice"'
    assert deck[start + 2] == f'.include "{decks.TOP}"'
    assert deck[start + 3:start + 5] == BANDS
    assert start < deck.index(".param finj=2.75e9")


def test_overrides_come_last_before_end():
    deck = lines(build())
    assert deck[-1] == ".end"
    override = deck[-2]
    assert override == ".param finj=2600000000 code=9 tstop=8e-08 vstart=0.5823"
    for name in OVERRIDES:
        last = max(index for index, line in enumerate(deck) if re.match(rf"\.param .*\b{name}=", line))
        assert last == len(deck) - 2


def test_extra_lines_go_before_the_overrides():
    deck = lines(build(extra=["vhold xdut.vctrl 0 dc 0.6"]))
    assert deck[-3:] == ["vhold xdut.vctrl 0 dc 0.6", deck[-2], ".end"]
    assert deck[-2].startswith(".param finj=")


def test_without_end_the_overrides_are_appended():
    deck = lines(build(TEMPLATE.replace(".end\n", "")))
    assert deck[-2].startswith(".param finj=2600000000 ")
    assert deck[-1] == ".end"


@pytest.mark.parametrize("missing", [".include ../cells/ilfq.spice\n", ".include bands.inc\n"])
def test_a_missing_include_is_an_error(missing):
    with pytest.raises(BenchError, match="exactly one line"):
        build(TEMPLATE.replace(missing, ""))


def test_a_doubled_include_is_an_error():
    with pytest.raises(BenchError, match="exactly one line"):
        build(TEMPLATE.replace(".include bands.inc\n", ".include bands.inc\n.include bands.inc\n"))


def test_an_empty_template_is_an_error():
    with pytest.raises(BenchError, match="empty"):
        build("")


def test_probes_extend_save_and_wrdata():
    deck = lines(build(probes=["xdut.vctrl"]))
    assert "save outp outn vtest xdut.vctrl" in deck
    assert "wrdata lock_typ.txt vdiff v(vtest) v(xdut.vctrl)" in deck


@pytest.mark.parametrize("command", ["save", "wrdata"])
def test_probes_need_the_save_and_wrdata_lines(command):
    template = re.sub(rf"(?m)^{command} .*\n", "", TEMPLATE)
    with pytest.raises(BenchError, match=f"'{command}'"):
        build(template, probes=["xdut.vctrl"])


def test_the_project_template_builds():
    deck = decks.build_deck(decks.read_template(), Path("/h"), Path("/n"), decks.band_lines(), OVERRIDES)
    assert deck.count(".include") == 3
    assert ".param code_11g0" in deck
    assert lines(deck)[-2].startswith(".param finj=2600000000 code=9 ")


# --- arguments and environment -------------------------------------------------------------------

def signoff_environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.14",
                   SIGNOFF_DIR=str(tmp_path), SIGNOFF_FOUT_GHZ="10.0", SIGNOFF_CORNER="slow")
    environ.update(changes)
    return {name: value for name, value in environ.items() if value is not None}


@pytest.mark.parametrize("fout, tone", [("10", 2.5e9), ("11.0", 2.75e9), ("12", 3.0e9)])
def test_tone_is_a_quarter_of_the_output(tmp_path, fout, tone):
    setup = decks.from_signoff(signoff_environment(tmp_path, SIGNOFF_FOUT_GHZ=fout))
    assert setup.f_inj == pytest.approx(tone, rel=1e-12)
    assert setup.vdd == 1.14
    assert setup.work == tmp_path.resolve()


@pytest.mark.parametrize("fout", ["9.9", "12.1", "2.75", "nan", "eleven", ""])
def test_a_tone_out_of_range_is_refused(tmp_path, fout):
    with pytest.raises(BenchError):
        decks.from_signoff(signoff_environment(tmp_path, SIGNOFF_FOUT_GHZ=fout))


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_a_missing_signoff_variable_is_refused(tmp_path, name):
    with pytest.raises(BenchError, match=name):
        decks.from_signoff(signoff_environment(tmp_path, **{name: None}))


def test_a_header_file_that_is_not_there_is_refused(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        decks.from_signoff(signoff_environment(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none.spice")))


def test_missing_header_outside_corner_mode_exits_non_zero(tmp_path, capsys):
    assert lock.main([], signoff_environment(tmp_path, SIGNOFF_HEADER=None)) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_out_of_range_argument_exits_non_zero(tmp_path, capsys):
    assert lock.main(["--corner", "tt", "--fout-ghz", "13", "--work", str(tmp_path)], {}) == 1
    assert "outside 2.5..3 GHz" in capsys.readouterr().err


def test_work_folder_needs_corner(tmp_path):
    assert lock.main(["--work", str(tmp_path)], signoff_environment(tmp_path)) == 1


def test_unknown_corner_exits_non_zero(tmp_path, capsys):
    assert lock.main(["--corner", "typical", "--fout-ghz", "11", "--work", str(tmp_path)], {}) == 1
    assert "unknown corner" in capsys.readouterr().err


def test_standalone_setup_uses_kit_header_and_the_six_cells(tmp_path):
    setup = decks.standalone("slow", 12.0, tmp_path)
    header = setup.header.read_text()
    assert header.startswith(ngspice.kit_header("slow"))
    assert f'.include "{decks.COIL}"' in header
    netlist = setup.netlist.read_text()
    for cell in decks.CELLS:
        assert f".subckt {cell} " in netlist
    assert ".subckt ilfq " not in netlist
    assert setup.vdd == 1.14 and setup.f_inj == 3.0e9


# --- settle runs for the trim --------------------------------------------------------------------

class FakeRunner:
    """Closed-loop runs whose VTEST moves from the run's start to the code's value with time constant TAU.

    VCTRL sits 2 % above VTEST, as behind the test pin's divider. A code in OFFSETS runs its output off
    4 x f_inj by that many hertz, so it does not lock.
    """

    def __init__(self, finals, tau, offsets=None):
        self.finals, self.tau, self.offsets, self.calls = finals, tau, offsets or {}, []

    def log(self, line):
        pass

    def run(self, label, overrides, extra=()):
        self.calls.append(dict(overrides))
        time = np.linspace(0, overrides["tstop"], int(overrides["tstop"] / 2e-12) + 1)
        final = self.finals[overrides["code"]]
        vtest = final + (overrides["vstart"] / 1.02 - final) * np.exp(-time / self.tau)
        f_out = 4 * overrides["finj"] + self.offsets.get(overrides["code"], 0.0)
        vdiff = 0.4 * np.cos(2 * np.pi * f_out * time)
        return None, {"time": time, "v(vtest)": vtest, "v(xdut.vctrl)": 1.02 * vtest, "vdiff": vdiff}


def test_settle_runs_short_from_power_up_and_chain_the_locked_vctrl():
    runner = FakeRunner({7: 0.40, 8: 0.70}, tau=8e-9)
    run = lock.settle_runner(runner, 1.2, 2.75e9)
    waves = run(7)
    run(8)
    assert [call["tstop"] for call in runner.calls] == [50e-9, 50e-9]
    assert [call["powerup"] for call in runner.calls] == [1, 1]
    assert runner.calls[0]["vstart"] == 0.6
    assert runner.calls[1]["vstart"] == pytest.approx(1.02 * 0.40, abs=2e-3)
    assert run.records[7] is waves
    assert all(call["finj"] == 2.75e9 for call in runner.calls)


def test_an_unlocked_run_does_not_chain_its_vctrl():
    runner = FakeRunner({7: 0.10, 8: 0.70}, tau=8e-9, offsets={7: 0.03 * 4 * 2.75e9})
    run = lock.settle_runner(runner, 1.2, 2.75e9)
    run(7)
    run(8)
    assert [call["vstart"] for call in runner.calls] == [0.6, 0.6]


def test_a_slow_settle_is_run_again_to_150_ns():
    runner = FakeRunner({7: 0.40}, tau=30e-9)
    waves = lock.settle_runner(runner, 1.2, 2.75e9)(7)
    assert [call["tstop"] for call in runner.calls] == [50e-9, 150e-9]
    assert [call["vstart"] for call in runner.calls] == [0.6, 0.6]
    assert waves["time"][-1] == pytest.approx(150e-9)


def test_trim_with_settle_runs_finds_the_crossing():
    runner = FakeRunner({code: 0.32 + 0.05 * code for code in range(16)}, tau=8e-9)
    result = trim.trim(2.75e9, lock.settle_runner(runner, 1.2, 2.75e9), 1.2, start=3, log=lambda line: None)
    assert result.code == 6
    assert [call["code"] for call in runner.calls] == [3, 4, 5, 6]
    assert runner.calls[-1]["vstart"] == pytest.approx(1.02 * 0.57, abs=1e-3)
    assert result.steps[-2].vtest == pytest.approx(0.57, abs=5e-3)


def test_end_average_over_the_last_twenty_cycles():
    time = np.linspace(0, 40e-9, 40001)
    ramp = {"time": time, "v": 1e7 * time}
    t_end = 110 / 2.75e9
    assert lock.end_average(ramp, "v", 2.75e9) == pytest.approx(1e7 * (t_end - 10 / 2.75e9), rel=1e-4)
    with pytest.raises(lock.measure.MeasureError):
        lock.end_average({"time": time[:2], "v": time[:2]}, "v", 2.75e9)


def test_a_figure_without_value_fails():
    assert decks.checked({"drift_deg": 1.5, "code": 7}) == {"drift_deg": 1.5, "code": 7}
    for bad in (float("nan"), float("inf"), float("-inf")):
        with pytest.raises(BenchError, match="spur_dbc"):
            decks.checked({"drift_deg": 1.5, "spur_dbc": bad})


# --- failing simulations -------------------------------------------------------------------------

def test_a_failing_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    def fail(deck, folder, name="run", minutes=30, usage=None):
        raise ngspice.SimulationError("ngspice exited with 1 on run.sp")
    monkeypatch.setattr(lock.ngspice, "run", fail)
    assert lock.main([], signoff_environment(tmp_path, SIGNOFF_FOUT_GHZ="11")) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_a_run_without_waveforms_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lock.ngspice, "run", lambda deck, folder, **keywords: "")
    assert lock.main([], signoff_environment(tmp_path, SIGNOFF_FOUT_GHZ="11")) == 1
    assert "lock_typ.txt" in capsys.readouterr().err


def test_the_command_exits_non_zero_when_ngspice_fails(tmp_path):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: no such device' >&2\nexit 1\n")
    fake.chmod(0o755)
    environ = os.environ | signoff_environment(tmp_path, SIGNOFF_FOUT_GHZ="11")
    environ["PATH"] = f"{fake.parent}{os.pathsep}{os.environ['PATH']}"
    done = subprocess.run([sys.executable, "-m", "ilfq.lock"], cwd=ROOT, env=environ, capture_output=True, text=True)
    assert done.returncode == 1
    assert "ngspice exited with 1" in done.stderr
    assert done.stdout == ""


def test_an_unlocked_code_far_off_is_not_run_longer():
    # VTEST still moving at 50 ns, but the output 3 % off: the trim steps on at once
    runner = FakeRunner({7: 0.40}, tau=30e-9, offsets={7: 0.03 * 4 * 2.75e9})
    lock.settle_runner(runner, 1.2, 2.75e9)(7)
    assert [call["tstop"] for call in runner.calls] == [50e-9]


def test_an_unlocked_code_near_lock_is_run_longer():
    runner = FakeRunner({7: 0.40}, tau=30e-9, offsets={7: 0.01 * 4 * 2.75e9})
    lock.settle_runner(runner, 1.2, 2.75e9)(7)
    assert [call["tstop"] for call in runner.calls] == [50e-9, 150e-9]


def test_a_code_near_lock_with_a_quiet_vtest_is_run_longer():
    # VTEST settled within 50 ns, but the output still slips 0.1 % off 4 x f_inj
    runner = FakeRunner({7: 0.40}, tau=4e-9, offsets={7: 1e-3 * 4 * 2.75e9})
    waves = lock.settle_runner(runner, 1.2, 2.75e9)(7)
    assert [call["tstop"] for call in runner.calls] == [50e-9, 150e-9]
    assert waves["time"][-1] == pytest.approx(150e-9)


def test_a_locked_code_with_a_quiet_vtest_is_not_run_longer():
    runner = FakeRunner({7: 0.40}, tau=4e-9)
    lock.settle_runner(runner, 1.2, 2.75e9)(7)
    assert [call["tstop"] for call in runner.calls] == [50e-9]


def test_a_run_by_hand_on_a_missing_extraction_fails(monkeypatch, tmp_path):
    import shutil

    from ilfq import blocks
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    monkeypatch.setenv("ILFQ_EXTRACTED", "ilfq_pd")
    with pytest.raises(decks.BenchError, match="no extraction of ilfq_pd"):
        decks.standalone("tt", 11.0, work=tmp_path / "run")


def test_the_waveform_file_is_the_one_the_template_writes():
    assert decks.waves_file(decks.read_template()) == "lock_typ.txt"
    assert decks.waves_file(TEMPLATE.replace("lock_typ.txt", "held.txt")) == "held.txt"
    with pytest.raises(BenchError, match="wrdata"):
        decks.waves_file(TEMPLATE.replace("wrdata lock_typ.txt vdiff v(vtest)", ""))
