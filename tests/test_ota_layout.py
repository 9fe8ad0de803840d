import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from layout.gds import OTA_PAIR, OTA_TAIL, centroid, gate_contacts, ota_devices  # noqa: E402


class Wanted:
    def __init__(self):
        self.params = {}

    def want(self, name, pcell, **params):
        self.params[name] = params
        return name


def schematic_size(device):
    text = (ROOT / "cells" / "ilfq_ota.spice").read_text()
    found = re.search(rf"^{device} .* w=([\d.]+)u l=([\d.]+)u", text, re.M)
    assert found, f"{device} not in cells/ilfq_ota.spice"
    return float(found.group(1)), float(found.group(2))


def test_pair_halves_share_a_centroid():
    assert centroid(OTA_PAIR, "A") == centroid(OTA_PAIR, "B") == 6.5
    assert centroid("XAABBX", "A") == 1.5
    assert centroid("XAABBX", "B") == 3.5


def test_rows_end_in_dummies():
    for row in (OTA_PAIR, OTA_TAIL):
        assert row[0] == row[-1] == "X"
        assert "X" not in row[1:-1]


def test_centroid_refuses_a_missing_letter():
    with pytest.raises(ValueError):
        centroid(OTA_TAIL, "A")


def test_gate_contacts_centred_at_the_kit_pitch():
    def flat(columns):
        return [x for column in columns for x in column]

    assert flat(gate_contacts(0.46, 1.00)) == pytest.approx([0.48, 0.64, 0.82, 0.98])
    assert flat(gate_contacts(0.46, 1.60)) == pytest.approx([0.61, 0.77, 0.95, 1.11, 1.29, 1.45])


def test_gate_contacts_refuse_a_gap_narrower_than_one_contact():
    with pytest.raises(ValueError):
        gate_contacts(0.5, 0.6)


def test_units_add_up_to_the_schematic():
    dev = Wanted()
    ota_devices(dev)
    rows = {"xm1": ("ota_n", OTA_PAIR, "A"), "xm2": ("ota_n", OTA_PAIR, "B"),
            "xm3": ("ota_p", OTA_PAIR, "A"), "xm4": ("ota_p", OTA_PAIR, "B"),
            "xmt": ("ota_t", OTA_TAIL, "T"), "xmd": ("ota_t", OTA_TAIL, "D")}
    for device, (unit, row, letter) in rows.items():
        w, l = schematic_size(device)
        params = dev.params[unit]
        assert float(params["w"].rstrip("u")) * row.count(letter) == pytest.approx(w), device
        assert float(params["l"].rstrip("u")) == pytest.approx(l), device
