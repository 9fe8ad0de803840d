"""Puts the schematic's thermal settings back on the HBTs of a drawn cell's extraction.

Magic's extraction keeps an npn13G2's instance name but drops selft and dtemp, which would switch a
class-C device's self-heating back on; ngspice then stalls on its thermal node between pulses.

    python3 -m layout.extracted ilfq_pd    (build/extracted/ilfq_pd.spice -> ilfq_pd_hbt.spice)
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The instance parameters of an HBT that set its thermal model, not its geometry
THERMAL = ("selft", "dtemp")


class NetlistError(RuntimeError):
    pass


def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?\n(.*?)^\.ends\b", joined)
    if not found:
        raise NetlistError(f"no .subckt {name}")
    return [line for line in found[1].splitlines() if line.strip() and not line.startswith("*")]


def thermal_settings(schematic, cell="ilfq_pd"):
    """The thermal parameters of each npn13G2 in the schematic, by instance name."""
    settings = {}
    for line in subcircuit(schematic, cell):
        words = line.split()
        if any(word.lower() == "npn13g2" for word in words):
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            settings[words[0].lower()] = {key: values[key] for key in THERMAL if key in values}
    return settings


def restore_thermal(netlist, settings, cell="ilfq_pd"):
    """The netlist with each HBT's thermal parameters from the schematic put back where it lacks them.

    Magic's extraction keeps the replica's name but drops selft and dtemp, which would switch its
    self-heating back on, so the drawn replica would not be the schematic's device.
    """
    names = {line.split()[0].lower() for line in subcircuit(netlist, cell)}
    lines = netlist.split("\n")
    inside = False
    for name, values in settings.items():
        if name not in names:
            raise NetlistError(f"the netlist's {cell} has no {name}, the schematic's npn13G2")
    for i, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower() in settings:
            have = {word.split("=", 1)[0].lower() for word in words if "=" in word}
            extra = [f"{key}={value}" for key, value in settings[words[0].lower()].items() if key not in have]
            lines[i] = " ".join([line.rstrip(), *extra]) if extra else line
    return "\n".join(lines)



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.extracted", description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--folder", default=str(ROOT / "build" / "extracted"))
    options = parser.parse_args(argv)
    folder = Path(options.folder)
    try:
        schematic = (ROOT / "cells" / f"{options.cell}.spice").read_text()
        netlist = (folder / f"{options.cell}.spice").read_text()
        text = restore_thermal(netlist, thermal_settings(schematic, options.cell), options.cell)
    except (OSError, NetlistError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    out = folder / f"{options.cell}_hbt.spice"
    out.write_text(text)
    print(f"{options.cell}: thermal settings of {len(thermal_settings(schematic, options.cell))} HBTs -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
