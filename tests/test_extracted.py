"""Thermal settings of the schematic's HBTs put back on a drawn cell's extraction."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import extracted  # noqa: E402


SCHEMATIC = """* cell
.subckt ilfq_pd vdd vss inj
xqr sx g sr vss npn13G2 Nx=1 selft=0
+ dtemp=0.7
xrl a g vss rppd w=2u l=0.67u
.ends ilfq_pd
"""

EXTRACTED = """* ilfq_pd, extracted by Magic
.subckt ilfq_pd vdd vss inj
X0 a g vss rppd l=0.67u w=2u
Xqr sx g sr vss npn13g2 nx=1
.ends ilfq_pd
.subckt other a b
xqr a b b b npn13g2 nx=1
.ends other
"""


def test_thermal_settings_are_read_across_continuation_lines():
    assert extracted.thermal_settings(SCHEMATIC) == {"xqr": {"selft": "0", "dtemp": "0.7"}}


def test_the_extracted_replica_gets_the_schematic_thermal_settings_back():
    text = extracted.restore_thermal(EXTRACTED, extracted.thermal_settings(SCHEMATIC))
    assert "Xqr sx g sr vss npn13g2 nx=1 selft=0 dtemp=0.7" in text.splitlines()
    # another cell's device of the same name, and the other devices, stay as they were
    assert "xqr a b b b npn13g2 nx=1" in text.splitlines()
    assert "X0 a g vss rppd l=0.67u w=2u" in text.splitlines()


def test_a_replica_that_has_them_is_left_alone():
    schematic_cells = SCHEMATIC.replace("+ dtemp=0.7\n", "")
    once = extracted.restore_thermal(SCHEMATIC, extracted.thermal_settings(schematic_cells))
    assert once.count("selft=") == 1


def test_a_netlist_without_the_replica_is_refused():
    with pytest.raises(extracted.NetlistError, match="xqr"):
        extracted.restore_thermal(EXTRACTED.replace("Xqr", "Q1"), extracted.thermal_settings(SCHEMATIC))


def test_a_netlist_without_the_cell_is_refused():
    with pytest.raises(extracted.NetlistError, match="subckt ilfq_pd"):
        extracted.restore_thermal("* nothing\n", extracted.thermal_settings(SCHEMATIC))


def test_a_missing_extraction_exits_non_zero(tmp_path, capsys):
    assert extracted.main(["ilfq_pd", "--folder", str(tmp_path)]) == 1
    assert "ilfq_pd.spice" in capsys.readouterr().err


def test_the_command_writes_the_netlist_with_settings(tmp_path):
    (tmp_path / "ilfq_pd.spice").write_text(EXTRACTED)
    assert extracted.main(["ilfq_pd", "--folder", str(tmp_path)]) == 0
    assert "selft=0 dtemp=0.7" in (tmp_path / "ilfq_pd_sim.spice").read_text()


FINGERS = """.subckt ilfq_ota vdd vss inp inn vctrl
X0 x inp tail vss sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.2u pre_layout=0
X1 tail inp x vss sg13_lv_nmos ad=3p pd=7u as=4p ps=9u w=5u l=0.2u pre_layout=0
X2 vctrl inn tail vss sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.2u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.2u pre_layout=0
X4 x inp tail vss sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.5u pre_layout=0
C0 x vss 1.5e-15
.ends ilfq_ota
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge_with_their_areas_summed_source_for_source():
    found = devices(extracted.merge_fingers(FINGERS))
    merged = found["X0"]
    assert merged[1:6] == ["tail", "inp", "x", "vss", "sg13_lv_nmos"]
    params = dict(word.split("=") for word in merged[6:])
    # X0 lists x as its drain, so its areas swap before X1's are added
    assert extracted.number(params["w"]) == pytest.approx(10e-6)
    assert extracted.number(params["ad"]) == pytest.approx(2e-12 + 3e-12)
    assert extracted.number(params["as"]) == pytest.approx(1e-12 + 4e-12)
    assert extracted.number(params["pd"]) == pytest.approx(10e-6 + 7e-6)
    assert params["ng"] == "2" and params["l"] == "0.2u" and params["pre_layout"] == "0"
    assert "X1" not in found


def test_other_nets_or_lengths_stay_apart_and_dummies_go():
    found = devices(extracted.merge_fingers(FINGERS))
    assert set(found) == {"X0", "X2", "X4"}
    assert "C0 x vss 1.5e-15" in extracted.merge_fingers(FINGERS)


def test_a_multiplier_or_an_unread_word_is_refused():
    with pytest.raises(extracted.NetlistError):
        extracted.merge_fingers(FINGERS.replace("pre_layout=0\nX1", "m=2\nX1", 1))
    with pytest.raises(extracted.NetlistError):
        extracted.merge_fingers(FINGERS.replace("w=5u l=0.2u pre_layout=0\nX1", "w=5u l=0.2u junk\nX1", 1))


def test_numbers_read_their_suffix():
    assert extracted.number("2.5u") == pytest.approx(2.5e-6)
    assert extracted.number("3meg") == pytest.approx(3e6)
    assert extracted.number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(extracted.NetlistError):
        extracted.number("5x")


def test_fingers_of_two_subcircuits_stay_apart():
    two = FINGERS + FINGERS.replace("ilfq_ota", "other")
    assert len(devices(extracted.merge_fingers(two))) == 3
    assert extracted.merge_fingers(two).count("ng=2") == 2
