import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfq.sweeps import SWEEPS, write_record  # noqa: E402


def test_a_record_begins_with_its_command(tmp_path):
    path = tmp_path / "records" / "pull_in.txt"
    write_record(path, "ilfq.pullin", ["--all", "--record", "records/pull in.txt"], "tt 10 GHz locked\n")
    assert path.read_text() == "python3 -m ilfq.pullin --all --record 'records/pull in.txt'\n\ntt 10 GHz locked\n"


def test_every_sweep_names_its_jobs_once():
    for name, jobs in SWEEPS.items():
        names = [job[0] for job in jobs()]
        assert names and len(names) == len(set(names)), name
