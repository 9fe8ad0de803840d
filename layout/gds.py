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
    cin = mim(top, dev, "pd_cin", -31.6, -22.9)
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
    return top, []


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
