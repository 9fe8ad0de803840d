import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilfq import model_pullin  # noqa: E402

RECORD = """python3 -m ilfq.pullin --all --jobs 5 --record records/pull_in.txt

tt   10.0 GHz  +4 %  code 11  VCTRL 0.689 V   +3.9 % at 5-15 ns  locked at   58.8 ns (within 200 ns)
tt   10.0 GHz  3 runs, 18.5 CPU-minutes
fast 12.0 GHz  -4 %  code  3  VCTRL 0.538 V   +3.2 % at 5-15 ns  not locked within 210 ns, +8.62 % at the end
tt   12.0 GHz pd_outputs_crossed  +4 %  code  3  VCTRL 0.713 V  failed: ngspice: Timestep too small
"""


def test_the_starts_of_a_record():
    found = model_pullin.starts(RECORD)
    assert [(s["corner"], s["fout"], s["crossed"], s["side"], s["code"], s["vctrl"]) for s in found] == [
        ("tt", 10.0, False, 4, 11, 0.689), ("fast", 12.0, False, -4, 3, 0.538), ("tt", 12.0, True, 4, 3, 0.713)]
    assert found[0]["transistors"] == pytest.approx(58.8e-9)
    assert [s["transistors"] for s in found[1:]] == ["not locked", "failed"]


def test_a_start_whose_result_cannot_be_read_fails():
    with pytest.raises(model_pullin.RecordError, match="cannot read"):
        model_pullin.starts("tt   10.0 GHz  +4 %  code 11  VCTRL 0.689 V   +3.9 % at 5-15 ns  settled somewhere\n")


def test_a_record_without_starts_fails():
    with pytest.raises(model_pullin.RecordError, match="no start"):
        model_pullin.starts("python3 -m ilfq.pullin --all\n\n")
