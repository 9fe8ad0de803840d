"""Draws the PD, the loop filter and the OTA (ilfq_pd, ilfq_lpf, ilfq_ota) into build/gds/.

Devices are the kit's own PCells (layout/pcell.py, made one at a time by KLayout); placement and
wiring are this script's. Every port is labelled on metal in the top cell.

    python3 -m layout.gds [--out build/gds] [--cells ilfq_lpf ...]
"""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile

import gdstk

# GDS layer numbers of SG13G2 (the kit's sg13g2.map); pins are datatype 2, labels 25
L = {
    "activ": 1, "gatpoly": 5, "cont": 6, "metal1": 8, "psd": 14, "nwell": 31,
    "via1": 19, "metal2": 10, "via2": 29, "metal3": 30, "via3": 49, "metal4": 50,
    "via4": 66, "metal5": 67, "topvia1": 125, "topmetal1": 126,
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
# via size, space (the wider space of arrays over 3 x 3, V1.b1), and the enclosure kept by the metal below and above (kit rules V1, Vn, TV1)
VIA_RULE = {
    "via1": (0.19, 0.29, 0.05, 0.05), "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05), "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
}
MIN_WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2,
             "topmetal1": 1.64}
GRID = 0.005

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
HERE = os.path.dirname(os.path.abspath(__file__))


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    """One rectangle on a named layer, corners in um, snapped to the kit's 5 nm grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer], datatype=datatype))
    return (x0, y0, x1, y1)


def vias(cell, via, x0, y0, x1, y1):
    """Fills a rectangle with as many vias as fit at the kit's size and space, centred."""
    size, space, _, _ = VIA_RULE[via]
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for i in range(nx):
        for j in range(ny):
            vx = cx + (i - (nx - 1) / 2) * pitch
            vy = cy + (j - (ny - 1) / 2) * pitch
            rect(cell, via, vx - size / 2, vy - size / 2, vx + size / 2, vy + size / 2)


def stack(cell, x0, y0, x1, y1, lo, hi):
    """Metal on every level from lo to hi over one rectangle, with the vias between them."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for k in range(i0, i1 + 1):
        m = METALS[k]
        w = max(MIN_WIDTH[m], min(x1 - x0, y1 - y0))
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        hx, hy = max(w, x1 - x0) / 2, max(w, y1 - y0) / 2
        rect(cell, m, cx - hx, cy - hy, cx + hx, cy + hy)
    for k in range(i0, i1):
        via = VIAS[k]
        enc = max(VIA_RULE[via][2], VIA_RULE[via][3])
        vias(cell, via, x0 + enc, y0 + enc, x1 - enc, y1 - enc)


def wire(cell, layer, points, width):
    """A Manhattan wire through the points, each segment extended by half its width at its ends."""
    h = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment ({xa},{ya})-({xb},{yb}) is not Manhattan")
        rect(cell, layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def pin(cell, net, layer, x0, y0, x1, y1):
    """A port: the metal, its pin shape and its label, on one layer of the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, layer, x0, y0, x1, y1, datatype=2)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=L[layer],
                         texttype=25))


class Devices:
    """The kit's PCells used by the cells, made once by KLayout and read back."""

    def __init__(self, workdir):
        self.workdir = workdir
        self.specs = {}
        self.cells = {}

    def want(self, name, pcell, **params):
        spec = (pcell, tuple(sorted((k, str(v)) for k, v in params.items())))
        old = self.specs.get(name)
        if old is not None and old != spec:
            raise ValueError(f"device {name} asked for twice with other parameters")
        self.specs[name] = spec
        return name

    def make(self):
        todo = [[n, p, dict(kv)] for n, (p, kv) in sorted(self.specs.items())]
        path = os.path.join(self.workdir, "pcells.json")
        with open(path, "w") as f:
            json.dump(todo, f)
        env = dict(os.environ, KLAYOUT_PATH=KIT)
        r = subprocess.run(["klayout", "-zz", "-r", os.path.join(HERE, "pcell.py"),
                            "-rd", f"specs={path}", "-rd", f"out={self.workdir}"],
                           env=env, capture_output=True, text=True, timeout=600)
        if r.returncode != 0:
            sys.stderr.write(r.stdout + r.stderr)
            raise SystemExit("gds: KLayout failed to make the PCells")
        for n, _, _ in todo:
            lib = gdstk.read_gds(os.path.join(self.workdir, n + ".gds"))
            cells = {c.name: c for c in lib.cells}
            if n not in cells:
                raise SystemExit(f"gds: PCell output {n}.gds has no cell {n}")
            cell = cells[n]
            # only the kit's drawing and pin layers; its own text labels name no net of ours. An HBT
            # keeps its text layer (63), because the DRC deck knows the device and its emitter by it
            hbt = any(label.text.startswith("npn") for label in cell.labels)
            cell.remove(*[label for label in cell.labels if not (hbt and label.layer == 63)])
            self.cells[n] = cell

    def __getitem__(self, name):
        return self.cells[name]


def shapes(cell, layer, datatype=0):
    """Bounding boxes of a device cell's shapes on one layer, without repeats, sorted by x then y."""
    boxes = set()
    for p in cell.polygons:
        if p.layer == L[layer] and p.datatype == datatype:
            (x0, y0), (x1, y1) = p.bounding_box()
            boxes.add((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(boxes)


def place(top, dev, x, y, rotation=0, x_reflection=False):
    """A reference to a device cell; returns a function that maps device points to the top cell."""
    ref = gdstk.Reference(dev, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection)
    top.add(ref)
    c, s = round(math.cos(rotation)), round(math.sin(rotation))

    def at(px, py):
        if x_reflection:
            py = -py
        return (x + c * px - s * py, y + s * px + c * py)

    def box(b):
        (ax, ay), (bx, by) = at(b[0], b[1]), at(b[2], b[3])
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    at.box = box
    return at


# ---------------------------------------------------------------- loop filter
def lpf_devices(dev):
    dev.want("lpf_r", "rppd", w="2u", l="0.5u", b="0")
    dev.want("lpf_c", "cmim", w="2.6u", l="2.6u")
    dev.want("ptap", "ptap1", w="1u", l="1u")


def draw_lpf(dev):
    """Two identical RC ladders side by side (R 100 ohm, C 10 fF, twice); bottom plates on VSS."""
    path = gdstk.Cell("ilfq_lpf_path")
    r, c = dev["lpf_r"], dev["lpf_c"]
    rc = shapes(r, "metal1")          # the resistor's two contact heads, bottom then top
    (rb, rt) = sorted(rc, key=lambda b: b[1])
    pitch_r = 3.0                     # R2 above R1
    place(path, r, 0, 0)
    place(path, r, 0, pitch_r)
    # node m: R1's top head to R2's bottom head
    rect(path, "metal1", rb[0], rt[1], rb[2], pitch_r + rb[3])
    # caps: MIM at x 4.1, C1 level with node m, C2 level with node out; M5 bottom plates joined
    cx0 = 4.1
    cw = 2.6
    c1y, c2y = 0.4, 4.6
    for cy in (c1y, c2y):
        place(path, c, cx0, cy)
    m5 = rect(path, "metal5", cx0 - 0.6 - 0.8, c1y - 0.6, cx0 - 0.6 + 0.01, c2y + cw + 0.6)
    # each top plate out to the right on TopMetal1, down to Metal1 beside the plate
    nodes = {c1y: rt[1] + 0.5 * (rt[3] - rt[1]), c2y: pitch_r + rt[1] + 0.15}
    for cy, ny in nodes.items():
        tx0 = cx0 + cw + 1.6
        rect(path, "topmetal1", cx0 + 0.04, cy + 0.04, tx0 + 1.64, cy + cw - 0.04)
        sy = cy + cw / 2
        stack(path, tx0, sy - 0.82, tx0 + 1.64, sy + 0.82, "metal1", "topmetal1")
        # Metal1 back to the resistor node at ny
        wire(path, "metal1", [(tx0 + 0.3, sy), (tx0 + 0.3, ny), (rb[2] - 0.2, ny)], 0.3)
    # VSS: the joined bottom plates down to Metal1 and the substrate tap below R1
    vx0, vx1 = m5[0], m5[2] - 0.1
    stack(path, vx0, c1y - 1.6, vx1, c1y - 0.6, "metal1", "metal5")
    pt = place(path, dev["ptap"], vx0, c1y - 3.2)
    ptm = pt.box(shapes(dev["ptap"], "metal1")[0])
    rect(path, "metal1", ptm[0], ptm[1], max(ptm[2], vx1), c1y - 1.0)
    ports = {
        "in": (rb[0], rb[1], rb[2], rb[3]),
        "out": (rt[0], pitch_r + rt[1], rt[2], pitch_r + rt[3]),
        "vss": (ptm[0], ptm[1], ptm[2], ptm[3]),
    }
    return path, ports


def lpf(dev):
    top = gdstk.Cell("ilfq_lpf")
    path, ports = draw_lpf(dev)
    pitch = 14.0
    for i, (a, b) in enumerate((("vdp", "fp"), ("vdn", "fn"))):
        x = i * pitch
        top.add(gdstk.Reference(path, (x, 0)))
        p = ports
        pin(top, a, "metal1", x + p["in"][0], p["in"][1], x + p["in"][2], p["in"][3])
        pin(top, b, "metal1", x + p["out"][0], p["out"][1], x + p["out"][2], p["out"][3])
    v = ports["vss"]
    # the two paths' VSS taps joined on Metal1
    rect(top, "metal1", v[0], v[1], pitch + v[2], v[1] + 0.5)
    pin(top, "vss", "metal1", v[0], v[1], v[2], v[1] + 0.5)
    return top, [path]


# ---------------------------------------------------------------- OTA
# One letter a ng=2 unit: X dummy, A and B the two halves of the pair (xm1, xm2) or of the mirror
# (xm3, xm4), T the tail (xmt) and D its diode (xmd)
OTA_PAIR = "XABBAABBAABBAX"
OTA_TAIL = "XTTTTDTTTTX"


def centroid(pattern, letter):
    """Mean position of one letter's units in a row."""
    at = [i for i, c in enumerate(pattern) if c == letter]
    if not at:
        raise ValueError(f"no unit {letter!r} in row {pattern!r}")
    return sum(at) / len(at)


def gate_contacts(left, right):
    """Contact columns (x0, x1) centred between two limits, at the kit's 0.16 um size and 0.18 um space."""
    size, space = 0.16, 0.18
    if right - left < size - 1e-9:
        raise ValueError(f"no room for a gate contact between {left} and {right}")
    n = int((right - left - size) / (size + space) + 1e-9) + 1
    x0 = (left + right - n * size - (n - 1) * space) / 2
    return [(x0 + i * (size + space), x0 + i * (size + space) + size) for i in range(n)]


def ota_devices(dev):
    dev.want("ota_n", "nmos", w="10u", l="0.2u", ng="2")
    dev.want("ota_p", "pmos", w="10u", l="0.2u", ng="2")
    dev.want("ota_t", "nmos", w="10u", l="0.5u", ng="2")
    dev.want("ota_rz", "rppd", w="4u", l="0.81u", b="0")
    dev.want("ota_rt", "rppd", w="0.5u", l="9.5u", b="0")
    dev.want("ota_cl", "cmim", w="70.5u", l="70.5u")
    dev.want("ota_ptap", "ptap1", w="27u", l="1u")
    dev.want("ota_ntap", "ntap1", w="27u", l="1u")


def ota_unit(top, dev, x, y, letter, diode):
    """One unit with its gate strap and contact pad below the channel (channel from y to y + 5)."""
    place(top, dev, x, y)
    s0, d, s1 = [(x + b[0], y + b[1], x + b[2], y + b[3]) for b in shapes(dev, "metal1")]
    f0, f1 = shapes(dev, "gatpoly")
    rect(top, "gatpoly", x + f0[0], y - 0.52, x + f1[2], y - 0.10)
    # contacts kept clear of the source strips, which some rows extend past the strap
    cols = gate_contacts(max(x + f0[0] + 0.07, s0[2] + 0.23), min(x + f1[2] - 0.07, s1[0] - 0.23))
    for c0, c1 in cols:
        rect(top, "cont", c0, y - 0.42, c1, y - 0.26)
    pad = rect(top, "metal1", cols[0][0] - 0.05, y - 0.47, cols[-1][1] + 0.05, y - 0.21)
    if letter == "X":
        rect(top, "metal1", s0[0], y - 0.47, s1[2], y + 0.1)
    elif letter in diode:
        rect(top, "metal1", d[0], y - 0.3, d[2], y + 0.1)
    return {"letter": letter, "s": (s0, s1), "d": d, "pad": pad, "xc": (pad[0] + pad[2]) / 2}


def ota_row(top, dev, pattern, x0, y, pitch, diode=""):
    return [ota_unit(top, dev, x0 + i * pitch, y, c, diode) for i, c in enumerate(pattern)]


def strip_via(top, box, y0, y1):
    """Metal1 to Metal2 on one source or drain strip, inside a bus from y0 to y1."""
    xc = (box[0] + box[2]) / 2
    stack(top, xc - 0.145, y0, xc + 0.145, y1, "metal1", "metal2")


def gate_bus(top, units, letters, y, x_left):
    """Metal2 bus at y (0.4 um) under a row, risen to from the pads of the units named."""
    on = [u for u in units if u["letter"] in letters]
    rect(top, "metal2", x_left, y - 0.2, on[-1]["xc"] + 0.3, y + 0.2)
    for u in on:
        rect(top, "metal1", u["xc"] - 0.1, y, u["xc"] + 0.1, u["pad"][1] + 0.1)
        stack(top, u["xc"] - 0.145, y - 0.145, u["xc"] + 0.145, y + 0.145, "metal1", "metal2")


def drain_bus(top, units, letters, y0, y1, sources=False):
    """Metal2 bus over a row's channels, through to the drains (or sources) of the units named."""
    live = [u for u in units if u["letter"] != "X"]
    rect(top, "metal2", live[0]["s"][0][0] - 0.1, y0, live[-1]["s"][1][2] + 0.1, y1)
    for u in live:
        if u["letter"] in letters:
            for box in (u["s"] if sources else (u["d"],)):
                strip_via(top, box, y0, y1)


def unit_gap(units, i):
    """x midway between unit i - 1 and unit i of a row."""
    return (units[i - 1]["s"][1][2] + units[i]["s"][0][0]) / 2


def jumper(top, x, a, b):
    """Metal3 from one Metal2 bus (y0, y1) to another at x."""
    for y0, y1 in (a, b):
        stack(top, x - 0.25, y0, x + 0.25, y1, "metal2", "metal3")
    rect(top, "metal3", x - 0.25, min(a[0], b[0]), x + 0.25, max(a[1], b[1]))


def ota(dev):
    """Tail, pair and mirror as rows of ng=2 units, R_Z and the test resistor beside them, and C_L
    as four MIMs below; VSS at the bottom of the rows, VDD at the top."""
    from math import pi

    top = gdstk.Cell("ilfq_ota")
    pin_x = -1.6

    # substrate ties under the tail and under the pair
    taps = {}
    for name, y in (("low", 0.0), ("mid", 8.2)):
        t = place(top, dev["ota_ptap"], -1.0, y)
        taps[name] = t.box(shapes(dev["ota_ptap"], "metal1")[0])
    for x0, x1 in ((taps["low"][0], taps["low"][0] + 0.5), (taps["low"][2] - 0.5, taps["low"][2])):
        rect(top, "metal1", x0, taps["low"][1], x1, taps["mid"][3])

    # tail: xmd among the eight xmt units, iota bus below, tail bus over the channels
    ty = 2.6
    tail = ota_row(top, dev["ota_t"], OTA_TAIL, 0.0, ty, 2.3, diode="D")
    for u in tail:
        for s in u["s"]:
            rect(top, "metal1", s[0], taps["low"][3] - 0.1, s[2], s[1] + 0.1)
    gate_bus(top, tail, "TD", ty - 1.05, pin_x)
    tail_bus = (ty + 3.9, ty + 4.7)
    drain_bus(top, tail, "T", *tail_bus)

    # input pair, ABBA with a dummy at each end; both drain buses beside the tail bus, alike
    py = 12.2
    x_pair = 0.75
    pair = ota_row(top, dev["ota_n"], OTA_PAIR, x_pair, py, 1.7)
    gate_bus(top, pair, "A", py - 1.05, pin_x)
    # the two input buses 0.6 um apart, because their coupling loads the PD outputs twice over
    gate_bus(top, pair, "B", py - 2.05, pin_x)
    for u in pair:
        if u["letter"] == "X":
            rect(top, "metal1", u["xc"] - 0.1, taps["mid"][3] - 0.1, u["xc"] + 0.1, u["pad"][1] + 0.1)
    vctrl_bus = (py + 0.35, py + 0.95)
    pair_tail = (py + 1.9, py + 3.1)
    x_bus = (py + 4.05, py + 4.65)
    drain_bus(top, pair, "B", *vctrl_bus)
    drain_bus(top, pair, "AB", *pair_tail, sources=True)
    drain_bus(top, pair, "A", *x_bus)
    for i in (3, 11):
        jumper(top, unit_gap(pair, i), tail_bus, pair_tail)

    # mirror, the same pattern over the pair; xm3's drains straight to their gate pads
    my = 18.6
    mirror = ota_row(top, dev["ota_p"], OTA_PAIR, x_pair, my, 1.7, diode="A")
    gate_bus(top, mirror, "AB", my - 1.05, mirror[1]["xc"] - 0.3)
    mirror_vctrl = (my + 0.35, my + 0.95)
    drain_bus(top, mirror, "B", *mirror_vctrl)
    jumper(top, unit_gap(pair, 6), x_bus, (my - 1.25, my - 0.85))
    jumper(top, unit_gap(pair, 8), vctrl_bus, mirror_vctrl)
    t = place(top, dev["ota_ntap"], -1.0, my + 6.0)
    ntap = t.box(shapes(dev["ota_ntap"], "metal1")[0])
    for u in mirror:
        for s in u["s"]:
            rect(top, "metal1", s[0], s[3] - 0.1, s[2], ntap[1] + 0.1)
    rect(top, "nwell", -1.6, my - 0.9, 26.6, my + 7.5)

    # VCTRL out to the test resistor and R_Z on the right
    yc = (vctrl_bus[0] + vctrl_bus[1]) / 2
    rt = place(top, dev["ota_rt"], 27.5, yc + 0.28)
    rt_low, rt_high = [rt.box(b) for b in sorted(shapes(dev["ota_rt"], "metal1"), key=lambda b: b[1])]
    rz = place(top, dev["ota_rz"], 30.74, yc - 2.0, rotation=pi / 2)
    rz_left, rz_right = sorted([rz.box(b) for b in shapes(dev["ota_rz"], "metal1")])
    rect(top, "metal2", pair[-2]["s"][1][2], vctrl_bus[0], rz_left[2], vctrl_bus[1])
    rx = (rt_low[0] + rt_low[2]) / 2
    stack(top, rx - 0.145, yc - 0.145, rx + 0.145, yc + 0.145, "metal1", "metal2")
    stack(top, rz_left[0], rz_left[1], rz_left[2], rz_left[3], "metal1", "metal2")

    # node z: R_Z's far head up to TopMetal1 and down onto the MIM array
    zx0, zx1 = rz_right[2] + 0.8, rz_right[2] + 4.8
    zy0, zy1 = yc - 2.0, yc + 2.0
    rect(top, "metal1", rz_right[0], rz_right[1], zx0 + 0.5, rz_right[3])
    stack(top, zx0, zy0, zx1, zy1, "metal1", "topmetal1")

    # C_L: four MIMs on one Metal5 bottom plate (VSS), top plates joined across the middle
    pitch = 72.5
    ax, ay = -0.4, -3.5 - 70.5 - pitch
    for i in range(2):
        for j in range(2):
            place(top, dev["ota_cl"], ax + i * pitch, ay + j * pitch)
    rect(top, "metal5", ax - 0.6, ay - 0.6, ax + pitch + 71.1, ay + pitch + 71.1)
    rect(top, "topmetal1", ax + 1.0, ay + 69.0, ax + pitch + 69.5, ay + pitch + 1.5)
    rect(top, "topmetal1", zx0, ay + pitch + 69.0, zx1, zy1)

    # VSS: the lower tie's Metal1 down to the bottom plate
    rect(top, "metal1", 0.0, -2.6, 24.0, taps["low"][1] + 0.4)
    rect(top, "metal5", 0.0, -3.5, 24.0, -0.9)
    for x0 in (1.0, 10.5, 20.0):
        stack(top, x0, -2.6, x0 + 3.0, -0.9, "metal1", "metal5")

    pin(top, "vss", "metal1", 0.0, -0.5, 3.0, 0.4)
    pin(top, "vdd", "metal1", 0.0, ntap[1], 3.0, ntap[3])
    pin(top, "iota", "metal2", pin_x, ty - 1.25, pin_x + 1.0, ty - 0.85)
    pin(top, "inp", "metal2", pin_x, py - 1.25, pin_x + 1.0, py - 0.85)
    pin(top, "inn", "metal2", pin_x, py - 2.25, pin_x + 1.0, py - 1.85)
    pin(top, "vctrl", "metal2", pair[-1]["s"][1][2] + 0.5, vctrl_bus[0], pair[-1]["s"][1][2] + 1.5,
        vctrl_bus[1])
    pin(top, "vtest", "metal1", rt_high[0] - 0.27, rt_high[1], rt_high[2] + 0.27, rt_high[3] + 0.7)
    return top, []


# ---------------------------------------------------------------- phase detector
# rppd sizes (w, l) in um, straight, as in cells/ilfq_pd.spice
PD_RES = {
    "pd_rload": (4, 36.9), "pd_rc": (1, 2.06), "pd_rl": (2, 0.67), "pd_rg": (0.5, 9.5),
    "pd_rr1": (0.5, 8.65), "pd_rr2": (0.5, 27.2), "pd_rgate": (0.5, 19), "pd_rb1": (0.5, 10.5),
    "pd_rb2": (0.5, 40),
}
PD_CAPS = {"pd_cin": 18.3, "pd_c115": 11.5, "pd_c10": 10, "pd_cs": 26, "pd_cr2": 30}


def pd_devices(dev):
    dev.want("pd_sw", "nmos", w="44u", l="0.18u", ng="8")
    dev.want("pd_ms", "nmos", w="20u", l="0.5u", ng="4")
    dev.want("pd_md", "nmos", w="2u", l="0.5u", ng="1")
    dev.want("pd_npn", "npn13G2", Nx="1")
    for name, (w, l) in PD_RES.items():
        dev.want(name, "rppd", w=f"{w}u", l=f"{l}u", b="0")
    for name, side in PD_CAPS.items():
        dev.want(name, "cmim", w=f"{side}u", l=f"{side}u")
    dev.want("ptap", "ptap1", w="1u", l="1u")
    trim_devices(dev)


def resistor(cell, dev, name, x, y, across=False):
    """An rppd with its body's lower-left corner at (x, y), upright or lying (across).

    Returns its two Metal1 heads: bottom then top, or left then right when lying.
    """
    r = dev[name]
    if across:
        # turned a quarter clockwise, so the body runs from x to the right
        at = place(cell, r, x, y + PD_RES[name][0], rotation=-math.pi / 2)
    else:
        at = place(cell, r, x, y)
    heads = [at.box(b) for b in shapes(r, "metal1")]
    return sorted(heads, key=lambda b: (b[0], b[1]) if across else (b[1], b[0]))


def mim(cell, dev, name, x, y):
    """A cmim with its MIM's lower-left corner at (x, y); returns its plate and top-plate boxes.

    The top plate's inset follows the Vmim grid, so it differs from one size to the next.
    """
    at = place(cell, dev[name], x, y)
    return {"m5": at.box(shapes(dev[name], "metal5")[0]), "tm1": at.box(shapes(dev[name], "topmetal1")[0])}


def island(cell, x0, y0):
    """A 1.64 um square stack from TopMetal1 down to Metal1, where a top plate's tab lands."""
    stack(cell, x0, y0, x0 + 1.64, y0 + 1.64, "metal1", "topmetal1")


def via1_on(cell, xc, yc, along="y"):
    """One Via1 with its Metal1 and Metal2 pads, the end cap along x or y."""
    ex, ey = (0.05, 0.01) if along == "x" else (0.01, 0.05)
    rect(cell, "via1", xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    rect(cell, "metal1", xc - 0.095 - ex, yc - 0.095 - ey, xc + 0.095 + ex, yc + 0.095 + ey)
    rect(cell, "metal2", xc - 0.095 - ex, yc - 0.095 - ey, xc + 0.095 + ex, yc + 0.095 + ey)


def poly_contact(cell, xc, yc):
    rect(cell, "cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)


def pd_side(top, dev, s):
    """One PD path, s = -1 for the left (xmp) and +1 for the right (xmn).

    It is drawn in u, the distance from the axis, so the two paths are mirror images. Returns the
    gate resistor's heads and the gate cap's boxes.
    """
    def box(layer, u0, y0, u1, y1):
        return rect(top, layer, s * u0, y0, s * u1, y1)

    # switch, 8 fingers; its outer edge at u 8.53 and its sources and drains on strips 0.56 apart
    outer = 8.53
    if s < 0:
        place(top, dev["pd_sw"], -outer, 0)
    else:
        place(top, dev["pd_sw"], outer, 0, rotation=math.pi, x_reflection=True)
    strips = [outer - 0.15 - 0.56 * j for j in range(9)]
    fingers = [outer - 0.43 - 0.56 * k for k in range(8)]

    # drains: the four inner strips up into a bar under the load's head
    for u in strips[1::2]:
        box("metal1", u - 0.08, 5.5, u + 0.08, 5.68)
    box("metal1", strips[7] - 0.08, 5.68, strips[1] + 0.08, 6.37)

    # sources: Via1 on the five strips, onto the collector bar at y 3.18
    for u in strips[0::2]:
        via1_on(top, s * u, 3.18)

    # gates: a poly bar under the fingers, contacted at each finger, Metal1 out to the gate cap
    box("gatpoly", fingers[-1] - 0.18, -0.5, fingers[0] + 0.18, -0.18)
    for u in fingers:
        poly_contact(top, s * u, -0.34)
    box("metal1", fingers[-1] - 0.13, -0.47, 12.3, -0.21)

    # load, its bottom head on the drain bar, under the bypass cap of its common node
    resistor(top, dev, "pd_rload", -8.14 if s < 0 else 4.14, 6.5)
    # gate resistor beside the switch, its bottom head on the gate bar
    rgate = resistor(top, dev, "pd_rgate", -10.4 if s < 0 else 9.9, 0)
    # gate cap; its bottom plate (the gate) comes down a stack below the MIM onto the gate bar
    cap = mim(top, dev, "pd_c115", -23.4 if s < 0 else 11.9, 0.7)
    stack(top, min(s * 10.9, s * 12.3), -1.2, max(s * 10.9, s * 12.3), 0.2, "metal1", "metal5")
    return rgate, cap


def pd(dev):
    top = gdstk.Cell("ilfq_pd")
    paths = {side: pd_side(top, dev, s) for s, side in ((-1, "p"), (1, "n"))}

    # replica on the axis between the switches; its collector bar feeds both switches' sources
    place(top, dev["pd_npn"], 0, 2.0)
    # the PCell's Metal1 encloses its contact bars by 0.04 um, under the deck's 0.05 (CntB.h1)
    rect(top, "metal1", -0.925, 3.0, 0.925, 3.33)
    rect(top, "metal1", -0.975, 0.73, 0.975, 0.99)
    for x in (-0.41, 0, 0.41):
        via1_on(top, x, 3.18, along="x")
    rect(top, "metal2", -8.535, 3.03, 8.535, 3.33)

    # sampling loads' common node: both top heads, the bypass cap's tab and the 600 ohm from VDD
    rect(top, "metal1", -8.12, 43.53, 8.12, 44.84)
    mim(top, dev, "pd_cr2", -15, 13.7)
    rect(top, "topmetal1", -0.82, 42.5, 0.82, 46.19)
    island(top, -0.82, 44.55)
    rc = resistor(top, dev, "pd_rc", -3.56, 45.2, across=True)
    rect(top, "metal1", rc[1][0], rc[1][1], -0.5, rc[1][3])

    # switch gate bias: divider and bypass cap at the top left
    mim(top, dev, "pd_c10", -26.2, 33.7)
    rect(top, "topmetal1", -21.52, 42.5, -19.88, 46.19)
    island(top, -21.52, 44.55)
    rb1 = resistor(top, dev, "pd_rb1", -19.3, 45.69, across=True)
    rect(top, "metal1", -20.2, rb1[0][1], rb1[0][2], rb1[0][3])
    rect(top, "metal1", rb1[1][0], rb1[1][1], rc[0][2], rb1[1][3])
    pin(top, "vdd", "metal1", -7.5, rb1[1][1], -5.0, rb1[1][3])
    rb2 = resistor(top, dev, "pd_rb2", -26.3, 4.0)
    rect(top, "metal1", rb2[1][0], rb2[1][1], -21.0, 44.75)
    # both gate resistors' top heads on one Metal2 line, and up to the divider
    for side in "pn":
        head = paths[side][0][1]
        via1_on(top, (head[0] + head[2]) / 2, (head[1] + head[3]) / 2, along="x")
    rect(top, "metal2", -21.0, 19.13, 10.35, 19.43)
    rect(top, "metal2", -21.0, 19.13, -20.4, 44.7)

    # replica base bias: divider from VBB and bypass cap at the top right
    mim(top, dev, "pd_c10", 16.2, 33.7)
    rect(top, "topmetal1", 19.88, 42.5, 21.52, 46.19)
    island(top, 19.88, 44.55)
    rr1 = resistor(top, dev, "pd_rr1", 10.6, 45.69, across=True)
    rect(top, "metal1", rr1[1][0], rr1[1][1], 20.2, rr1[1][3])
    rect(top, "metal1", 8.6, rr1[0][1], rr1[0][2], rr1[0][3])
    pin(top, "vbb", "metal1", 8.6, rr1[0][1], 9.6, rr1[0][3])
    rr2 = resistor(top, dev, "pd_rr2", 25.3, 16.9)
    rect(top, "metal1", 21.0, rr2[1][1], rr2[1][2], 44.75)

    # VSS: plates joined on Metal5 down both sides, with stacks to the substrate taps
    rect(top, "metal5", -26.8, 2.5, -25.4, 33.2)
    stack(top, -26.8, 2.5, -25.4, 3.9, "metal1", "metal5")
    tap = place(top, dev["ptap"], -26.6, 0.8)
    tm = tap.box(shapes(dev["ptap"], "metal1")[0])
    rect(top, "metal1", tm[0], tm[1], tm[2], 2.6)
    pin(top, "vss", "metal1", *tm)
    rect(top, "metal5", 24.9, -2.1, 26.3, 33.2)
    stack(top, 24.9, 15.9, 26.3, 17.3, "metal1", "metal5")

    # input coupling, lag cap and the replica's emitter bypass in the bottom row
    # The coupling and lag caps' bottom plates are both wider than 10 um and face each other for more
    # than 10 um, so they must stand 0.6 um apart (M5.f).
    cin = mim(top, dev, "pd_cin", -31.9, -22.9)
    mim(top, dev, "pd_c115", -11.8, -14.1)
    mim(top, dev, "pd_cs", 0.9, -28.6)
    rect(top, "metal5", 0.0, -14.7, 0.6, -2.0)
    # lag cap's top plate (the base, g) and the bypass cap's (the emitter, sr) up beside the replica
    rect(top, "topmetal1", -2.02, -3.5, -0.38, -0.11)
    island(top, -2.02, -1.75)
    rect(top, "topmetal1", 1.3, -3.5, 2.94, -0.11)
    island(top, 1.3, -1.75)
    rect(top, "metal1", -0.975, -0.3, -0.55, 0.98)
    rect(top, "metal2", 0.45, 0.3, 0.925, 1.4)
    rect(top, "metal2", 0.45, 0.3, 2.94, 0.75)
    rect(top, "metal2", 1.3, -0.3, 2.94, 0.75)
    # lag resistor between the input cap's plate and the base
    rl = resistor(top, dev, "pd_rl", -5.2, -3.3, across=True)
    rect(top, "metal1", rl[1][0], -1.75, -2.02, rl[1][3])
    stack(top, -14.9, -4.1, -13.3, -2.9, "metal1", "metal5")
    rect(top, "metal1", -14.9, -3.3, rl[0][2], -2.9)
    # base feed from VBR, whose wire comes down the right side on Metal3, clear of the gate cap
    rg = resistor(top, dev, "pd_rg", -1.6, -12.9)
    rect(top, "metal1", rg[1][0], rg[1][1], rg[1][2], -1.75)
    stack(top, *rg[0], "metal1", "metal3")
    rect(top, "metal2", rg[0][0], -13.6, rg[0][2], rg[0][3])
    rect(top, "metal3", rg[0][0], -13.4, 27.3, -13.0)
    rect(top, "metal3", 26.9, -13.4, 27.3, 45.3)
    rect(top, "metal3", 21.0, 44.7, 27.3, 45.3)

    # bias mirror under the emitter's bypass cap: xms (4 fingers) and its diode xmd on one poly bar
    place(top, dev["pd_ms"], 2.0, -9.0)
    place(top, dev["pd_md"], 6.3, -9.0)
    for j in (1, 3):
        x = 2.15 + 0.88 * j
        rect(top, "metal1", x - 0.08, -4.0, x + 0.08, -3.6)
    rect(top, "metal1", 2.3, -3.6, 4.87, -3.3)
    rect(top, "metal1", 2.3, -3.6, 2.7, -1.5)
    rect(top, "gatpoly", 2.34, -9.5, 8.1, -9.18)
    poly_contact(top, 7.85, -9.34)
    rect(top, "metal1", 7.25, -9.47, 7.98, -9.21)
    rect(top, "metal1", 7.25, -9.21, 7.41, -9.0)
    pin(top, "ipd", "metal1", 7.25, -9.47, 7.98, -9.21)
    for x in (2.15, 3.91, 5.67, 6.45):
        rect(top, "metal1", x - 0.08, -9.9, x + 0.08, -9.0)
    rect(top, "metal1", 0.0, -10.2, 6.53, -9.9)
    stack(top, 0.0, -10.7, 0.6, -9.7, "metal1", "metal5")
    mtap = place(top, dev["ptap"], 2.0, -11.6)
    mm = mtap.box(shapes(dev["ptap"], "metal1")[0])
    rect(top, "metal1", mm[0], mm[3] - 0.1, mm[2], -10.1)

    # ports: the outputs on the drain bars, the tank and tone on their caps' top plates
    for s, net in ((-1, "vdp"), (1, "vdn")):
        pin(top, net, "metal1", min(s * 4.38, s * 7.90), 5.68, max(s * 4.38, s * 7.90), 6.37)
    for side, net in (("p", "outp"), ("n", "outn")):
        pin(top, net, "topmetal1", *paths[side][1]["tm1"])
    pin(top, "inj", "topmetal1", *cin["tm1"])

    trim(top, dev)
    return top, []


# ---------------------------------------------------------------- PD offset trim
# The steering pairs sit between the loads, just above the outputs' drain bars, so that VDP and VDN
# gain only a few um of wire. The pin buffers, the unit row and the unit current's reference sit above
# the PD. From there the pairs' gates come down on Metal4 and the bits' drains T0..T4 on Metal3, both
# static or nearly so. IPD comes up on Metal3, VGS and VDD up the left on Metal3, and VSS on Metal5
# off the loads' bypass cap
TRIM_Y = 49.5
TRIM_IPD_X = 13.5
TRIM_VGS_X = -26.5
TRIM_VDD_X = -25.5
TRIM_VSS_X = -4.0
TRIM_REF_X = 15.4
TRIM_PMOS_X = 22.0
TRIM_BUFFER_X = -24.5
# steering pairs in rows from the bottom, the MSB's split in two; each row's bits and fingers
TRIM_ROWS = ((4, 4), (4, 4), (3, 4), (2, 2), (1, 1), (0, 1))
TRIM_ROW_Y = 8.45
TRIM_SPINE_X = 4.0
# Metal4 gate lines of the VDP pairs (left, -) and VDN pairs (right, +), Metal3 drain lines in the middle
TRIM_GATE_X = tuple(1.46 + 0.46 * bit for bit in range(5))
TRIM_T_X = tuple(-1.0 + 0.5 * bit for bit in range(5))
TRIM_T_UP_X = tuple(1.8 + 0.5 * bit for bit in range(5))
TRIM_BITS = (0, 1, 2, 3, 4)
# unit row, from the centre outwards (mirrored, with bit 0 in the middle): R the reference diode's
# units, 4 to 1 the bits'
TRIM_HALF = "4343R4243R41434R24"
UNIT_PITCH = 0.96


def trim_devices(dev):
    dev.want("tr_unit", "nmos", w="0.6u", l="14.4u", ng="1")
    for ng in sorted({ng for _, ng in TRIM_ROWS} | {1}):
        dev.want(f"tr_sw{ng}", "nmos", w=f"{0.3 * ng:.1f}u", l="0.13u", ng=str(ng))
    dev.want("tr_invp", "pmos", w="0.3u", l="0.13u", ng="1")
    dev.want("tr_stack", "nmos", w="6.3u", l="0.5u", ng="3")
    dev.want("tr_top", "nmos", w="2.1u", l="0.8u", ng="1")
    dev.want("tr_pa", "pmos", w="6u", l="4u", ng="3")
    dev.want("tr_pb", "pmos", w="2u", l="4u", ng="1")
    dev.want("tr_ntap", "ntap1", w="1u", l="1u")


def strips_of(at, device):
    """A placed device's source and drain strips (Metal1), left to right."""
    return sorted((at.box(b) for b in shapes(device, "metal1")), key=lambda b: b[0])


def fingers_of(at, device):
    return sorted((at.box(b) for b in shapes(device, "gatpoly")), key=lambda b: b[0])


def gate_bar(top, fingers, y0, y1):
    """A poly bar across the fingers' ends from y0 to y1 (0.32 um), a contact on each finger and a
    Metal1 bar over the contacts; returns the Metal1 bar."""
    xs = [(f[0] + f[2]) / 2 for f in fingers]
    rect(top, "gatpoly", min(fingers[0][0], xs[0] - 0.18), y0, max(fingers[-1][2], xs[-1] + 0.18), y1)
    yc = (y0 + y1) / 2
    for xc in xs:
        poly_contact(top, xc, yc)
    return rect(top, "metal1", xs[0] - 0.13, yc - 0.13, xs[-1] + 0.13, yc + 0.13)


def trim_pairs(top, dev):
    """The steering pairs, mirrored about the axis: VDP's on the left, VDN's on the right, one bit a
    row with its source bar across. Rows alternate, so gate bars face gate bars and drain bars face
    drain bars, which keeps the static gates' wiring off the outputs. Returns each row's bit, the
    bottom of its active and the y of its gate bar."""
    rows = []
    ya = TRIM_ROW_Y
    for r, (bit, ng) in enumerate(TRIM_ROWS):
        sw = dev[f"tr_sw{ng}"]
        up = r % 2 == 1
        # an "up" row has its gate bar below and its drains above
        if up:
            halves = {-1: place(top, sw, -0.3, ya, rotation=math.pi, x_reflection=True),
                      1: place(top, sw, 0.3, ya)}
        else:
            halves = {-1: place(top, sw, -0.3, ya + 0.3, rotation=math.pi),
                      1: place(top, sw, 0.3, ya + 0.3, x_reflection=True)}
        d_bar = (ya + 1.0, ya + 1.3) if up else (ya - 0.7, ya - 0.4)
        g_bar = (ya - 0.5, ya - 0.18) if up else (ya + 0.48, ya + 0.8)
        s_pad = (ya, ya + 0.48) if up else (ya - 0.18, ya + 0.3)
        s_strips = []
        for s, at in halves.items():
            strips, fingers = strips_of(at, sw), fingers_of(at, sw)
            # sources on Via1 into the S bar; the strip nearest the axis is a source on both sides
            sources = strips[::2] if s > 0 else strips[::-1][::2]
            drains = [d for d in strips if d not in sources]
            for src in sources:
                xc = (src[0] + src[2]) / 2
                rect(top, "metal1", xc - 0.105, s_pad[0], xc + 0.105, s_pad[1])
                via1_on(top, xc, ya + 0.15)
            s_strips += sources
            # drains to a bar, out to the spine
            for d in drains:
                rect(top, "metal1", d[0], min(d[1], d_bar[0]), d[2], max(d[3], d_bar[1]))
            xe = s * (TRIM_SPINE_X + 0.15)
            rect(top, "metal1", min(xe, drains[0][0]), d_bar[0], max(xe, drains[-1][2]), d_bar[1])
            via1_on(top, s * TRIM_SPINE_X, sum(d_bar) / 2, along="x")
            # gate bar out to its line
            bar = gate_bar(top, fingers, *g_bar)
            xg = s * TRIM_GATE_X[bit]
            rect(top, "metal1", min(bar[0], xg - 0.15), bar[1], max(bar[2], xg + 0.15), bar[3])
            yg = (bar[1] + bar[3]) / 2
            stack(top, xg - 0.15, yg - 0.15, xg + 0.15, yg + 0.15, "metal1", "metal4")
            for layer in ("metal2", "metal3"):
                rect(top, layer, xg - 0.15, yg - (0.35 if up else 0.15), xg + 0.15, yg + (0.15 if up else 0.35))
        xt = TRIM_T_X[bit]
        x0 = min(min(b[0] for b in s_strips), xt - 0.15)
        x1 = max(max(b[2] for b in s_strips), xt + 0.15)
        rect(top, "metal2", x0, ya, x1, ya + 0.3)
        stack(top, xt - 0.15, ya, xt + 0.15, ya + 0.3, "metal2", "metal3")
        rows.append((bit, ya, yg))
        ya += 1.7 if up else 1.9

    # spines from the PD's drain bars, and a substrate tie under the rows onto VSS
    top_bar = rows[-1][1] + (1.15 if len(rows) % 2 == 0 else -0.55)
    for s in (-1, 1):
        rect(top, "metal1", s * 3.85, 5.72, s * 4.4, 6.33)
        via1_on(top, s * TRIM_SPINE_X, 6.02, along="x")
        rect(top, "metal2", s * TRIM_SPINE_X - 0.1, 5.87, s * TRIM_SPINE_X + 0.1, top_bar)
    place(top, dev["ptap"], -0.5, 6.6)
    stack(top, -0.4, 6.7, 0.4, 7.5, "metal1", "metal5")
    rect(top, "metal5", -0.4, 6.7, 0.4, 13.6)
    return rows


def trim_buffer(top, dev, x, bit, y0):
    """Pin buffers of one bit from x: A inverts the pin (L), B restores it (H). Returns the slice's
    right edge and the x of L and H on their output vias."""
    outs = {}
    for name, xi in (("a", x), ("b", x + 1.6)):
        yn, yp = y0 + 3.6, y0 + 4.9
        n_at = place(top, dev["tr_sw1"], xi, yn)
        p_at = place(top, dev["tr_invp"], xi, yp)
        ns, ps = strips_of(n_at, dev["tr_sw1"]), strips_of(p_at, dev["tr_invp"])
        finger = fingers_of(n_at, dev["tr_sw1"])[0]
        rect(top, "gatpoly", finger[0], finger[3], finger[2], yp - 0.18)
        mid = y0 + 4.25
        rect(top, "gatpoly", xi - 0.05, mid - 0.15, finger[2], mid + 0.15)
        poly_contact(top, xi + 0.1, mid)
        rect(top, "metal1", xi - 0.06, mid - 0.16, xi + 0.26, mid + 0.16)
        # output, sources to VSS below and VGS above
        rect(top, "metal1", ns[1][0], ns[1][1], ns[1][2], ps[1][3])
        rect(top, "metal1", ns[0][0], y0 + 3.0, ns[0][2], ns[0][1])
        rect(top, "metal1", ps[0][0], ps[0][3], ps[0][2], y0 + 5.8)
        xo = (ns[1][0] + ns[1][2]) / 2
        via1_on(top, xo, y0 + 3.75)
        via1_on(top, xi + 0.1, mid, along="x")
        outs[name] = (xi, xo)
    # A's output on to B's input, and the pin on a Metal2 stub above A's input
    xo_a = outs["a"][1]
    rect(top, "metal2", xo_a - 0.1, y0 + 3.75, xo_a + 0.1, y0 + 4.35)
    rect(top, "metal2", xo_a - 0.1, y0 + 4.15, outs["b"][0] + 0.1, y0 + 4.35)
    xa_in = outs["a"][0] + 0.1
    rect(top, "metal2", xa_in - 0.105, y0 + 4.25, xa_in + 0.105, y0 + 6.3)
    pin(top, f"o{bit}", "metal2", xa_in - 0.105, y0 + 6.3, xa_in + 0.105, y0 + 6.9)
    return outs["b"][0] + 0.81, outs["a"][1], outs["b"][1]


def trim_units(top, dev, y0):
    """The unit row (rotated, drains down) with its drain buses below; returns the buses' y centres,
    the row's x extent and its VSS bar."""
    unit = dev["tr_unit"]
    order = TRIM_HALF[::-1] + "0" + TRIM_HALF
    n = len(order)
    x0 = -((n - 1) * UNIT_PITCH + 0.6) / 2
    ya = y0 + 26.88
    buses = {net: y0 + 8.15 + 0.6 * k for k, net in enumerate(["0", "1", "2", "3", "4", "R"])}
    xs = [x0 + UNIT_PITCH * i for i in range(n)]
    for x, net in zip(xs, order):
        at = place(top, unit, x, ya, rotation=-math.pi / 2)
        d = min((at.box(b) for b in shapes(unit, "metal1")), key=lambda b: b[1])
        xc = (d[0] + d[2]) / 2
        rect(top, "metal1", xc - 0.1, buses[net], xc + 0.1, d[3])
        via1_on(top, xc, buses[net])

    # gate contacts at both ends, on poly run out past the end units, down to the R bus
    ends = []
    for side, xe in ((-1, xs[0] - 0.18), (1, xs[-1] + 0.78)):
        x_out = xe + side * 0.5
        rect(top, "gatpoly", min(xe, x_out), ya - 14.74, max(xe, x_out), ya - 0.34)
        xc = (xe + x_out) / 2
        for k in range(int((14.74 - 0.34 - 0.3) / 0.34) + 1):
            poly_contact(top, xc, ya - 14.59 + 0.34 * k)
        rect(top, "metal1", xc - 0.13, buses["R"], xc + 0.13, ya - 14.59 + 0.34 * k + 0.13)
        via1_on(top, xc, buses["R"])
        # dummy past the contacts, its gate, source and drain on VSS
        xd = xe + side * (0.5 + 0.2 + 0.18) + (0 if side > 0 else -0.6)
        place(top, unit, xd, ya, rotation=-math.pi / 2)
        rect(top, "metal1", xd, ya - 15.01, xd + 0.2, ya - 0.07)
        xg = xd - 0.18 if side < 0 else xd + 0.78
        xg_out = xg + side * 0.5
        rect(top, "gatpoly", min(xg, xg_out), ya - 14.74, max(xg, xg_out), ya - 0.34)
        xgc = (xg + xg_out) / 2
        for k in range(3):
            poly_contact(top, xgc, ya - 0.6 - 0.34 * k)
        rect(top, "metal1", xgc - 0.13, ya - 1.4, xgc + 0.13, ya)
        ends.append(min(xgc - 0.13, xd) if side < 0 else max(xgc + 0.13, xd + 0.6))

    vss = rect(top, "metal1", ends[0], ya - 0.23, ends[1], ya + 0.8)
    for xt in (-15.5, -0.5, 14.5):
        place(top, dev["ptap"], xt, ya + 0.5)
    for net, y in buses.items():
        rect(top, "metal2", ends[0], y - 0.15, ends[1], y + 0.15)
    return buses, ends, vss


def trim(top, dev):
    y0 = TRIM_Y
    rows = trim_pairs(top, dev)

    # pin buffers in a row, in an n-well with its ties, with VSS, VGS and VDD bars
    x = TRIM_BUFFER_X
    outputs = {}
    for bit in TRIM_BITS:
        right, x_l, x_h = trim_buffer(top, dev, x, bit, y0)
        outputs[bit] = {"l": x_l, "h": x_h}
        x = right + 1.2
    row = (TRIM_BUFFER_X, x - 1.2)
    rect(top, "metal1", row[0] - 2.0, y0 + 3.0, TRIM_REF_X + 0.5, y0 + 3.3)
    rect(top, "metal1", TRIM_VGS_X - 0.25, y0 + 5.5, row[1], y0 + 5.8)
    rect(top, "metal1", TRIM_VDD_X - 0.25, y0 + 6.3, TRIM_PMOS_X + 0.5, y0 + 6.6)
    rect(top, "nwell", row[0] - 0.5, y0 + 4.59, row[1] + 0.5, y0 + 7.3)
    for xt in (row[0] + 1.0, (row[0] + row[1]) / 2, row[1] - 2.0):
        place(top, dev["tr_ntap"], xt, y0 + 6.0)
    for xt in (row[0] - 2.0, row[1] + 1.0):
        place(top, dev["ptap"], xt, y0 + 2.6)
        rect(top, "metal1", xt + 0.08, y0 + 2.6, xt + 0.92, y0 + 3.3)

    # gate lines: each buffer output down on Metal2 to its own level, across on Metal4 to its line,
    # and down between the loads to its pair. The VDP pairs' lines turn below the VDN pairs', and the
    # lines nearer the axis turn lower on each side, so no turn crosses a line
    order = [("h", bit) for bit in reversed(TRIM_BITS)] + [("l", bit) for bit in TRIM_BITS]
    lowest = {bit: min(yg for b, _, yg in rows if b == bit) for bit in TRIM_BITS}
    source = {bit: min(ya for b, ya, _ in rows if b == bit) for bit in TRIM_BITS}
    for level, (net, bit) in enumerate(order):
        yj = 47.45 + 0.5 * level
        xo = outputs[bit][net]
        xg = (-1 if net == "h" else 1) * TRIM_GATE_X[bit]
        rect(top, "metal2", xo - 0.1, yj, xo + 0.1, y0 + 3.75)
        stack(top, xo - 0.15, yj - 0.15, xo + 0.15, yj + 0.15, "metal2", "metal4")
        rect(top, "metal3", xo - 0.2, yj - 0.2, xo + 0.2, yj + 0.2)
        rect(top, "metal4", min(xo, xg) - 0.1, yj - 0.1, max(xo, xg) + 0.1, yj + 0.1)
        rect(top, "metal4", xg - 0.1, lowest[bit] - 0.15, xg + 0.1, yj + 0.1)

    # the unit row and its buses. The drain lines come down from the buses and step in to the middle
    # below the VR island, bit 0's highest, so that no step crosses a line
    buses, ends, vss = trim_units(top, dev, y0)
    for bit in TRIM_BITS:
        xt, xu = TRIM_T_X[bit], TRIM_T_UP_X[bit]
        yb = buses[str(bit)]
        yj = 43.4 - 0.5 * bit
        rect(top, "metal3", xt - 0.1, source[bit], xt + 0.1, yj + 0.1)
        rect(top, "metal3", xt - 0.1, yj - 0.1, xu + 0.1, yj + 0.1)
        rect(top, "metal3", xu - 0.1, yj - 0.1, xu + 0.1, yb + 0.15)
        stack(top, xu - 0.15, yb - 0.15, xu + 0.15, yb + 0.15, "metal2", "metal3")

    trim_reference(top, dev, y0, buses["R"])

    # VGS off the gate bias divider's island, VDD off its bar, VSS off the loads' bypass cap
    rect(top, "metal3", TRIM_VGS_X - 0.25, 45.9, -21.0, 46.2)
    rect(top, "metal3", TRIM_VGS_X - 0.25, 45.9, TRIM_VGS_X + 0.25, y0 + 5.8)
    stack(top, TRIM_VGS_X - 0.25, y0 + 5.5, TRIM_VGS_X + 0.25, y0 + 5.8, "metal1", "metal3")
    stack(top, -6.5, 45.71, -6.0, 46.17, "metal1", "metal3")
    rect(top, "metal3", TRIM_VDD_X - 0.25, 46.45, -6.0, 46.95)
    rect(top, "metal3", -6.5, 45.71, -6.0, 46.95)
    rect(top, "metal3", TRIM_VDD_X - 0.25, 46.45, TRIM_VDD_X + 0.25, y0 + 6.6)
    stack(top, TRIM_VDD_X - 0.25, y0 + 6.3, TRIM_VDD_X + 0.25, y0 + 6.6, "metal1", "metal3")
    rect(top, "metal5", TRIM_VSS_X - 0.5, 44.0, TRIM_VSS_X + 0.5, vss[3])
    for yv in ((y0 + 3.0, y0 + 3.3), (vss[1], vss[3])):
        stack(top, TRIM_VSS_X - 0.5, yv[0], TRIM_VSS_X + 0.5, yv[1], "metal1", "metal5")


def trim_reference(top, dev, y0, bus_r):
    """The stack of xmd's device on IPD, and the pMOS pair that sets the unit current."""
    xs, ys = TRIM_REF_X, y0 + 0.8
    st = place(top, dev["tr_stack"], xs, ys)
    tp = place(top, dev["tr_top"], xs + 2.94 + 0.6, ys)
    st_strips, tp_strips = strips_of(st, dev["tr_stack"]), strips_of(tp, dev["tr_top"])
    fingers = fingers_of(st, dev["tr_stack"]) + fingers_of(tp, dev["tr_top"])
    bar = gate_bar(top, fingers, ys - 0.5, ys - 0.18)
    # r1 across to the top device, the stack's source up to the VSS bar
    yr = ys + 1.05
    rect(top, "metal1", st_strips[-1][0], yr - 0.15, tp_strips[0][2], yr + 0.15)
    rect(top, "metal1", st_strips[0][0], st_strips[0][3], st_strips[0][2], y0 + 3.3)
    # IPD from the PD's mirror on Metal3, onto the gate bar
    rect(top, "metal1", 7.25, -9.6, TRIM_IPD_X + 0.25, -9.21)
    stack(top, TRIM_IPD_X - 0.25, -9.6, TRIM_IPD_X + 0.25, -9.21, "metal1", "metal3")
    rect(top, "metal3", TRIM_IPD_X - 0.25, -9.6, TRIM_IPD_X + 0.25, bar[3])
    rect(top, "metal3", TRIM_IPD_X - 0.25, ys - 0.7, xs + 1.0, bar[3])
    stack(top, xs + 0.5, ys - 0.7, xs + 1.0, bar[3], "metal1", "metal3")
    # substrate tie beside the stack
    place(top, dev["ptap"], xs - 1.4, ys + 0.5)
    rect(top, "metal1", xs - 1.32, ys + 0.5, xs - 0.48, y0 + 3.3)

    # pMOS: xpa (three fingers) at the bottom, xpb above it; sources on VDD, gates and xpa's drains on RA
    xp = TRIM_PMOS_X
    pa = place(top, dev["tr_pa"], xp, ys)
    pb = place(top, dev["tr_pb"], xp, y0 + 4.4)
    pa_strips, pb_strips = strips_of(pa, dev["tr_pa"]), strips_of(pb, dev["tr_pb"])
    pa_bar = gate_bar(top, fingers_of(pa, dev["tr_pa"]), ys + 2.18, ys + 2.5)
    pb_bar = gate_bar(top, fingers_of(pb, dev["tr_pb"]), y0 + 6.58, y0 + 6.9)
    rect(top, "nwell", xp - 0.5, ys - 0.5, xp + 14.5, y0 + 7.4)
    place(top, dev["tr_ntap"], xp + 8.0, y0 + 4.6)
    # VDD: xpa's sources down to a bar under it, up the right edge, and across under xpb to its source,
    # which the buffers' VDD bar reaches
    for s in pa_strips[0::2]:
        rect(top, "metal1", s[0], y0 + 0.2, s[2], s[1])
    rect(top, "metal1", pa_strips[0][0], y0 + 0.2, xp + 14.2, y0 + 0.5)
    rect(top, "metal1", xp + 13.9, y0 + 0.2, xp + 14.2, y0 + 5.6)
    rect(top, "metal1", xp + 8.0, y0 + 4.6, xp + 14.2, y0 + 5.6)
    rect(top, "metal1", pb_strips[0][0], y0 + 3.6, xp + 14.2, y0 + 3.9)
    rect(top, "metal1", pb_strips[0][0], y0 + 3.6, pb_strips[0][2], y0 + 6.6)
    # RA on Metal2: the top device's drain, xpa's drains, and up beside xpb to both gate bars
    ra = y0 + 1.8
    for d in pa_strips[1::2] + [tp_strips[-1]]:
        via1_on(top, (d[0] + d[2]) / 2, ra)
    rect(top, "metal2", tp_strips[-1][0] - 0.1, ra - 0.15, pa_strips[-1][2] + 0.1, ra + 0.15)
    xr = pb_strips[-1][2] + 0.7
    rect(top, "metal2", xr - 0.1, ra - 0.15, xr + 0.1, (pb_bar[1] + pb_bar[3]) / 2)
    for gbar in (pa_bar, pb_bar):
        rect(top, "metal1", gbar[0], gbar[1], max(gbar[2], xr + 0.25), gbar[3])
        via1_on(top, xr, (gbar[1] + gbar[3]) / 2, along="x")
    # NU: xpb's drain up to the R bus
    d = pb_strips[-1]
    xn = (d[0] + d[2]) / 2
    via1_on(top, xn, (d[1] + d[3]) / 2)
    rect(top, "metal2", xn - 0.1, (d[1] + d[3]) / 2, xn + 0.1, bus_r + 0.15)
    rect(top, "metal2", 19.0, bus_r - 0.15, xn + 0.1, bus_r + 0.15)


DRAW = {
    "ilfq_lpf": (lpf_devices, lpf),
    "ilfq_ota": (ota_devices, ota),
    "ilfq_pd": (pd_devices, pd),
}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("--cells", nargs="*", default=sorted(DRAW))
    a = ap.parse_args(argv)
    unknown = [c for c in a.cells if c not in DRAW]
    if unknown:
        ap.error(f"no drawing for {unknown}")
    os.makedirs(a.out, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        dev = Devices(work)
        for name in a.cells:
            DRAW[name][0](dev)
        dev.make()
        for name in a.cells:
            top, subs = DRAW[name][1](dev)
            lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
            lib.add(top, *top.dependencies(True))
            out = os.path.join(a.out, name + ".gds")
            lib.write_gds(out)
            (x0, y0), (x1, y1) = top.bounding_box()
            print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um -> {out}")


if __name__ == "__main__":
    main()
