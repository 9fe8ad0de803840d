import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ilfq import model, model_pullin, pullin  # noqa: E402
from test_model import make_loop  # noqa: E402

RECORD = f"""python3 -m ilfq.pullin --all --jobs 4 --record records/pull_in.txt

tt   11.0 GHz  built  rest  code  6  VCTRL 0.6401 V  11.4300 GHz measured, 11.1700 GHz tone-off  f_inj 2.50000 GHz
tt   11.0 GHz  built  +4 %  code  6  rest 0.6401 V 11.4300 GHz  f_inj 2.97180 GHz  {pullin.describe_start(41.5e-9, 0.039, 0.0)}
tt   11.0 GHz  built  -4 %  code  6  rest 0.6401 V 11.4300 GHz  f_inj 2.74320 GHz  {pullin.describe_start(None, -0.041, -0.0395)}
tt   11.0 GHz  built  re-lock  code  6  rest 0.6401 V 11.4300 GHz  f_inj 2.74320 GHz  locked at 41.5 ns, tone off \
62 to 162 ns, -2.70 % at its return, re-locked 33.8 ns after
tt   11.0 GHz  built  5 runs, 31.2 CPU-minutes
fast 10.0 GHz  built  -4 %  code 11  rest 0.7790 V 10.8000 GHz  f_inj 2.59200 GHz  failed: ngspice: Timestep too small
"""


def test_the_starts_of_a_record_leave_the_re_lock_out():
    found = model_pullin.starts(RECORD)
    assert [(s["corner"], s["fout_ghz"], s["side"], s["code"]) for s in found] == [
        ("tt", 11.0, "+4 %", 6), ("tt", 11.0, "-4 %", 6), ("fast", 10.0, "-4 %", 11)]
    assert found[0]["locked_ns"] == pytest.approx(41.5) and found[1]["locked_ns"] is None
    assert found[2]["failed"]


def test_a_record_without_starts_fails():
    with pytest.raises(model_pullin.RecordError):
        model_pullin.starts("python3 -m ilfq.pullin --all\n\n")


def test_a_start_whose_result_cannot_be_read_fails():
    with pytest.raises(model_pullin.RecordError):
        model_pullin.starts("tt   11.0 GHz  built  +4 %  code  6  rest 0.6401 V 11.4300 GHz  f_inj 2.97180 GHz  "
                            "settled somewhere\n")


def test_the_model_rests_where_the_record_does_with_the_same_detuning():
    loop = make_loop()
    start = {"vctrl": 0.65, "f_inj": 11.0e9 * 1.04 / 4, "f_rest": 11.0e9}
    v_os, f_ref = model_pullin.model_start(loop, start)
    assert model.rest(loop, v_os) == pytest.approx(0.65, abs=1e-3)
    assert f_ref / float(model.free_running(loop, 0.65)) == pytest.approx(1.04, rel=1e-12)
    below = dict(start, f_inj=11.0e9 * 0.96 / 4)
    assert model_pullin.model_start(loop, below)[1] < f_ref


def test_a_rest_out_of_the_models_reach_fails():
    with pytest.raises(model.ModelError):
        model_pullin.model_start(make_loop(), {"vctrl": 5.0, "f_inj": 2.75e9, "f_rest": 11e9})


def entry(locked_ns, failed=None):
    return {"locked_ns": locked_ns, "failed": failed}


def test_agreement_counts_lock_or_not_and_the_worst_time_error_in_either_order():
    rows = [(entry(50.0), 60e-9, None), (entry(None), None, None), (entry(40.0), None, None),
            (entry(100.0), 80e-9, None), (entry(None, "crash"), None, "no start"), (entry(30.0), None, "no rest")]
    same, count, error = model_pullin.agreement(rows)
    assert (same, count) == (3, 4)
    assert error == pytest.approx(0.2)
    assert model_pullin.agreement(rows[::-1]) == (same, count, error)
