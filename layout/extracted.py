"""The netlist that the rows simulate, from a drawn cell's extraction.

Magic writes every finger of a MOS as a device of its own, dummies included, so the OTA's seven
transistors become 78 and the whole-circuit runs took about three times the CPU. Fingers that share
all four nets and their length are merged back into one device with their widths, junction areas
and perimeters summed and ng counting them, which the kit's model takes as the same transistor; a
dummy with every terminal on one net is dropped. Magic also keeps an npn13G2's instance name but
drops selft and dtemp, which would switch a class-C device's self-heating back on, so those come
back from the schematic.

    python3 -m layout.extracted ilfq_pd    (build/extracted/ilfq_pd.spice -> ilfq_pd_sim.spice)
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The instance parameters of an HBT that set its thermal model, not its geometry
THERMAL = ("selft", "dtemp")


MOS = re.compile(r"(?i)^sg13_(lv|hv)_[np]mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


class NetlistError(RuntimeError):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text)
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found[1]) * SUFFIX.get((found[2] or "").lower(), 1.0)


def merge_fingers(netlist):
    """The netlist with parallel MOS fingers merged and shorted dummies dropped (see above)."""
    out, groups, subckt = [], {}, 0
    for line in re.sub(r"\n\+", " ", netlist).split("\n"):
        words = line.split()
        # fingers merge within one subcircuit only
        if words[:1] and words[0].lower() in (".subckt", ".ends"):
            subckt += 1
        if len(words) < 6 or not words[0].lower().startswith("x") or not MOS.match(words[5]):
            out.append(line)
            continue
        name, d, g, s, b, model = words[:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"{name}: unread word {word!r}")
            key, value = word.split("=", 1)
            params[key.lower()] = value
        if d == g == s == b:
            continue
        if "m" in params and number(params["m"]) != 1:
            raise NetlistError(f"{name}: a multiplier m={params['m']} is not merged")
        if s < d:
            d, s = s, d
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng",)))
        key = (subckt, d.lower(), g.lower(), s.lower(), b.lower(), model.lower(), rest)
        if key not in groups:
            groups[key] = {"name": name, "nets": (d, g, s, b), "model": model, "rest": rest, "ng": 0,
                           **{k: 0.0 for k in SUMMED}}
            out.append(key)
        group = groups[key]
        group["ng"] += int(number(params.get("ng", "1")))
        for k in SUMMED:
            group[k] += number(params.get(k, "0"))
    lines = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            sums = " ".join(f"{k}={group[k]:.6g}" for k in SUMMED)
            extra = "".join(f" {k}={v}" for k, v in group["rest"])
            lines.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {sums} ng={group['ng']}{extra}")
        else:
            lines.append(item)
    return "\n".join(lines)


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
        settings = thermal_settings(schematic, options.cell)
        text = restore_thermal(merge_fingers(netlist), settings, options.cell)
    except (OSError, NetlistError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    out = folder / f"{options.cell}_sim.spice"
    out.write_text(text)
    devices = len([line for line in subcircuit(text, options.cell) if line.lower().startswith("x")])
    print(f"{options.cell}: {devices} devices, thermal settings of {len(settings)} HBTs -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
