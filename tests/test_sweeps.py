import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfq import sweeps  # noqa: E402
from ilfq.sweeps import SWEEPS, write_record  # noqa: E402


def test_a_record_begins_with_its_command(tmp_path):
    path = tmp_path / "records" / "pull_in.txt"
    write_record(path, "ilfq.pullin", ["--all", "--record", "records/pull in.txt"], "tt 10 GHz locked\n")
    assert path.read_text() == "python3 -m ilfq.pullin --all --record 'records/pull in.txt'\n\ntt 10 GHz locked\n"


def test_every_sweep_names_its_jobs_once():
    for name, jobs in SWEEPS.items():
        names = [job[0] for job in jobs()]
        assert names and len(names) == len(set(names)), name


def test_a_job_line_names_paths_relative_to_the_project(monkeypatch):
    class Done:
        returncode, stdout, stderr = 1, "range_pct = 0.2\n", f"failed on {sweeps.ROOT}/build/x/run.sp\n"
    monkeypatch.setattr(sweeps.subprocess, "run", lambda *arguments, **keywords: Done())
    name, command = sweeps.lockrange("fast", 10.0)
    lines = sweeps.run_job((name, command))
    assert lines[0] == "[lockrange_fast_10ghz] -m ilfq.lockrange --corner fast --fout-ghz 10.0 --work build/records/lockrange_fast_10ghz"
    assert str(sweeps.ROOT) not in "".join(lines)
