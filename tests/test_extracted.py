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
    assert "selft=0 dtemp=0.7" in (tmp_path / "ilfq_pd_hbt.spice").read_text()
