# tidysine core layout

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# Device sizes (um)
STRING_W = 1.0          # xrx1..5, xry1..5, xrdeg1..11, xru1..8: rsil string unit R
STRING_L = 436.0
TERMINATION_UNITS = 10  # xrtxl, xrtxr, xrtyl, xrtyr: R_T is this many string units in series
SEGMENTS = 2            # each string unit is drawn as this many equal series segments
SOURCE_W = 16.0         # xmsx2..5, xmsy2..5, xmsr1..4: string sources and their reference
SOURCE_L = 2.0
CASCODE_W = 16.0        # xmcx2..5, xmcy2..5, xmcr1..4: their cascodes
CASCODE_L = 1.0
TAIL_W = 80.0           # xmtx, xmty
TAIL_L = 4.0
TAIL_UNITS = 8          # each tail is drawn as this many parallel units
SINK_W = 4.0            # xmyl, xmyr: one unit of I/8
SINK_L = 4.0
SINK_LEFT = 21          # xmyl m
SINK_RIGHT = 11         # xmyr m
DEGENERATION_W = 1.0    # xrsx1, xrsx2, xrsy1, xrsy2: rppd
DEGENERATION_L = 7.65
NPN_UNITS = 4           # xqx1a..xqy6d: separate npn13G2 units a network position, two a band

# The string sources' row, left to right: eight sources with the four reference units in the middle. With the
# row's slots at -5.5 .. +5.5 pitches from its centre and the string nodes n2..n5 at -1.5 .. +1.5 units from the
# string's centre, a linear gradient g adds g * slot * I at each node. Its zeroth moment (sum of slots) and its
# first moment (sum of slot times node place) are both zero on each string, so it neither shifts nor tilts one:
# X: xn4 -5.5, xn3 -2.5, xn2 +3.5, xn5 +4.5: -5.5 - 2.5 + 3.5 + 4.5 = 0 and
#    (-1.5)(3.5) + (-0.5)(-2.5) + (0.5)(-5.5) + (1.5)(4.5) = 0
# Y: yn2 -4.5, yn5 -3.5, yn4 +2.5, yn3 +5.5: -4.5 - 3.5 + 2.5 + 5.5 = 0 and
#    (-1.5)(-4.5) + (-0.5)(5.5) + (0.5)(2.5) + (1.5)(-3.5) = 0
SOURCE_ORDER = ["xn4", "yn2", "yn5", "xn3", "ref", "ref", "ref", "ref", "yn4", "xn2", "xn5", "yn3"]

# The rsil array, left half from the end to the middle. P is a period of one X and one Y string unit in X Y Y X
# order (25 periods along each string: 10 termination units, the 5 string units, 10 termination units); D and U
# are the R_deg units (xrdeg) and the R_u units (xru), each two neighbouring segments, and d is one segment of the
# R_deg unit that is split about the middle. The right half is the mirror image, with D and U units numbered as
# MIRROR says, so every group's centroid is the array's middle. The middle periods hold the string units and the
# angle-setting units; that order gives D and U nearly the same second moment about the middle (280.07 and 280.25
# slots squared) and the X and Y string units too (281.45 and 279.45), so a curved gradient moves the ratio
# R_u/R_deg, which sets the angle scale, and R/R_u, which sets E_B, little.
ARRAY_LEFT = [("P", n) for n in range(10)] + [
    ("U", 1), ("D", 1), ("P", 10), ("D", 2), ("D", 4), ("U", 5), ("P", 11), ("D", 7), ("U", 6), ("D", 8),
    ("U", 2), ("d", 5)]
ARRAY_MIDDLE = ("P", 12)
# R_deg: the series units 1 and 11 and the parallel pair 2 and 3 mirror each other, as do the three-unit leg's
# ends (4, 6) and the four-unit leg's (7, 10) and (8, 9). Eleven units leave one unmirrored: the three-unit leg's
# middle unit 5 has a segment either side of the middle period. R_u: each leg of four is mirrored on itself (1-4,
# 2-3 and 5-8, 6-7), so neither leg tilts.
MIRROR = {"D": {1: 11, 2: 3, 4: 6, 7: 10, 8: 9}, "U": {1: 4, 2: 3, 5: 8, 6: 7}}
# Each unit's two ends, (left column, right column)
DEG_ENDS = {1: ("DEGA", "deg_1"), 2: ("deg_1", "deg_2"), 3: ("deg_1", "deg_2"), 4: ("deg_1", "deg_3a"),
            5: ("deg_3a", "deg_3b"), 6: ("deg_3b", "deg_2"), 7: ("deg_1", "deg_4a"), 8: ("deg_4a", "deg_4b"),
            9: ("deg_4b", "deg_4c"), 10: ("deg_4c", "deg_2"), 11: ("deg_2", "DEGB")}
RU_ENDS = {1: ("RUT", "ru1"), 2: ("ru1", "ru2"), 3: ("ru2", "ru3"), 4: ("ru3", "RUB"),
           5: ("RUT", "ru5"), 6: ("ru5", "ru6"), 7: ("ru6", "ru7"), 8: ("ru7", "RUB")}

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
if "PDK_ROOT" not in os.environ:
    raise SystemExit("core: set PDK_ROOT to the folder that holds ihp-sg13g2")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"

ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
WIRE = 0.4
PAD = 0.4
CUT = 0.19
CUT_PITCH = 0.41        # two cuts side by side, 0.22 apart
TRACK = 1.0
WIDE_TRACK = 1.6        # pitch of the 0.8 um tracks that carry R_deg's and R_u's currents
MOS_GAP = 0.6
RSIL_PITCH = 2.0
RPPD_PITCH = 2.5
NPN_PITCH = 6.7
DROP_GAP = 1.0          # least distance between two Metal3 verticals through a channel

top = gdstk.Cell("core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def hwire(level, y, x0, x1, width=WIRE):
    x0, x1 = sorted((x0, x1))
    box(METAL[level], x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vwire(level, x, y0, y1, width=WIRE):
    y0, y1 = sorted((y0, y1))
    box(METAL[level], x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def via(level, x, y):
    box(VIA[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    for metal in (level, level + 1):
        box(METAL[metal], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2cut(level, x, y):
    """Two cuts side by side, for joints that carry a unit's current."""
    for dx in (-CUT_PITCH / 2, CUT_PITCH / 2):
        box(VIA[level], x + dx - CUT / 2, y - CUT / 2, x + dx + CUT / 2, y + CUT / 2)
    box(METAL[level], x - 0.4, y - (0.15 if level == 1 else 0.2), x + 0.4, y + (0.15 if level == 1 else 0.2))
    box(METAL[level + 1], x - 0.4, y - 0.2, x + 0.4, y + 0.2)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def jog(x, y0, y1, low=1):
    """A pad on metal low at (x, y0) taken on Metal3 to a Metal2 track at y1."""
    stack(x, y0, low, 3)
    vwire(3, x, y0, y1)
    via(2, x, y1)


def label(level, name, x, y):
    top.add(gdstk.Label(name, (snap(x), snap(y)), layer=METAL[level][0], texttype=2))
    box((METAL[level][0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def contacts(x0, y0, x1, y1, pitch=0.5):
    """A row or column of contacts along the middle of a box."""
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.4) / pitch) + 1)
    start = ((x0 + x1) if horizontal else (y0 + y1)) / 2 - (count - 1) * pitch / 2
    for n in range(count):
        centre = start + n * pitch
        cx, cy = (centre, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, centre)
        box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


class Tracks:
    """Metal2 tracks of one channel: each net's track runs between the points that join it."""

    def __init__(self, y0, names):
        self.y = {name: y0 + n * TRACK for n, name in enumerate(names)}
        self.reach = {name: [] for name in names}

    def at(self, name, x):
        self.reach[name].append(x)
        return self.y[name]

    def draw(self, labels=()):
        for name, xs in self.reach.items():
            if xs:
                hwire(2, self.y[name], min(xs), max(xs))
                if name in labels:
                    label(2, name, min(xs), self.y[name])


class Verticals:
    """The Metal3 verticals that cross a channel, so that no two come closer than DROP_GAP."""

    def __init__(self):
        self.taken = []

    def free(self, x):
        return all(abs(x - other) >= DROP_GAP for other in self.taken)

    def take(self, candidates):
        for x in candidates:
            if self.free(x):
                self.taken.append(x)
                return x
        raise SystemExit(f"core: no free place for a Metal3 vertical among {[round(x, 2) for x in candidates]}")


class Channel:
    """Metal2 rows of a wiring channel, packed left edge first: nets whose spans do not overlap share a row.

    A key is one track (a net may have two: its base feed and its current feed). Each point is joined to its
    key's row by a Metal3 vertical from y_from, where the caller has put a stack up to Metal3."""

    def __init__(self, width=WIRE, pitch=TRACK, m3=WIRE, cuts=1):
        self.width, self.pitch, self.m3, self.cuts = width, pitch, m3, cuts
        self.points, self.labels, self.y = {}, {}, {}

    def connect(self, key, x, y_from):
        self.points.setdefault(key, []).append((x, y_from))

    def label(self, key, name, middle=False):
        self.labels[key] = (name, middle)

    def pack(self, y0, direction):
        """Put row 0 at y0 and the others towards direction (+1 up, -1 down); return the last row's y."""
        ends = []
        for x0, x1, key in sorted((min(x for x, _ in p), max(x for x, _ in p), k) for k, p in self.points.items()):
            row = next((n for n, end in enumerate(ends) if end + 1.6 < x0), len(ends))
            ends[row:row + 1] = [x1]
            self.y[key] = y0 + direction * row * self.pitch
        return y0 + direction * (len(ends) - 1) * self.pitch

    def draw(self):
        for key, points in self.points.items():
            y = self.y[key]
            xs = [x for x, _ in points]
            hwire(2, y, min(xs), max(xs), self.width)
            for x, y_from in points:
                vwire(3, x, y_from() if callable(y_from) else y_from, y, self.m3)
                (via2cut if self.cuts == 2 else via)(2, x, y)
            if key in self.labels:
                name, middle = self.labels[key]
                label(2, name, (min(xs) + max(xs)) / 2 if middle else min(xs), y)


# Build the PCell devices with KLayout, one device at a time. The kit is named here rather than taken from
# PDK, which may name another kit in the shell.
def pcell_devices():
    spec = {
        "string_segment": ["rsil", {"w": f"{STRING_W:g}u", "l": f"{STRING_L / SEGMENTS:g}u"}],
        "degeneration": ["rppd", {"w": f"{DEGENERATION_W:g}u", "l": f"{DEGENERATION_L:g}u"}],
        "source": ["pmosHV", {"w": f"{SOURCE_W:g}u", "l": f"{SOURCE_L:g}u", "ng": "1"}],
        "cascode": ["pmosHV", {"w": f"{CASCODE_W:g}u", "l": f"{CASCODE_L:g}u", "ng": "1"}],
        "tail": ["nmosHV", {"w": f"{TAIL_W / TAIL_UNITS:g}u", "l": f"{TAIL_L:g}u", "ng": "1"}],
        "sink": ["nmosHV", {"w": f"{SINK_W:g}u", "l": f"{SINK_L:g}u", "ng": "1"}],
    }
    BUILD.mkdir(parents=True, exist_ok=True)
    spec_file, gds_file = BUILD / "devices.json", BUILD / "devices.gds"
    text = json.dumps(spec, indent=1)
    if not gds_file.exists() or not spec_file.exists() or spec_file.read_text() != text:
        gds_file.unlink(missing_ok=True)
        spec_file.write_text(text)
        environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
        subprocess.run(["klayout", "-zz", "-t", "-r", str(ROOT / "layout" / "pcells.py"),
                        "-rd", f"spec={spec_file}", "-rd", f"out={gds_file}"], env=environment, check=True)
        if not gds_file.exists():
            raise SystemExit("KLayout wrote no PCell devices")
    return {cell.name: cell for cell in gdstk.read_gds(str(gds_file)).cells}


class Device:
    """A PCell device with its terminals found from its Metal1 pin shapes."""

    def __init__(self, cell):
        self.cell = cell
        def shapes(layer):
            return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]

        # Sort the pins left to right on a MOS unit, bottom to top on a resistor
        gates = shapes((5, 2))
        self.pins = sorted(shapes((8, 2)), key=lambda b: (b[0][0], b[0][1]) if gates else (b[0][1], b[0][0]))
        if gates:
            (gx0, gy0), (gx1, gy1) = gates[0]
            self.gate = (gx0, gx1, gy0, gy1)
            (ax0, ay0), (ax1, ay1) = max(shapes(ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
            self.width, self.height = ax1 - ax0, ay1 - ay0
        else:
            (bx0, _), (bx1, _) = max(shapes(POLY), key=lambda b: b[1][0] - b[0][0])
            self.width = bx1 - bx0

    def place(self, x, y):
        top.add(gdstk.Reference(self.cell, (snap(x), snap(y))))


class Mos(Device):
    def place(self, x, y, head):
        """Place the unit with its Activ at (x, y); draw its gate contact above or below; return its terminals."""
        super().place(x, y)
        left, right = self.pins[0], self.pins[-1]
        gx0, gx1, gy0, gy1 = self.gate
        centre = x + (gx0 + gx1) / 2
        half = max((gx1 - gx0) / 2 - 0.3, 0.2)
        if head == "top":
            y0, y1, yc = y + gy1, y + gy1 + 0.72, y + gy1 + 0.42
        else:
            y0, y1, yc = y + gy0 - 0.72, y + gy0, y + gy0 - 0.42
        box(POLY, x + gx0, y0, x + gx1, y1)
        box(METAL[1], centre - half, yc - 0.2, centre + half, yc + 0.2)
        contacts(centre - half + 0.06, yc - 0.08, centre + half - 0.06, yc + 0.08, pitch=0.36)
        return {"left": x + (left[0][0] + left[1][0]) / 2, "right": x + (right[0][0] + right[1][0]) / 2,
                "gate": (centre, yc), "bottom": y, "top": y + self.height}


def tie(x0, y0, x1, y1, implant):
    """A tie of Activ, contacts and Metal1 on the box given, inside its implant."""
    box(ACTIV, x0, y0, x1, y1)
    box(METAL[1], x0, y0, x1, y1)
    contacts(x0, y0, x1, y1)
    if implant:
        box(implant, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def ring(x0, y0, x1, y1, implant, width=1.0):
    """A tie ring whose inner edge is the box given."""
    tie(x0 - width, y0 - width, x1 + width, y0, implant)
    tie(x0 - width, y1, x1 + width, y1 + width, implant)
    tie(x0 - width, y0, x0, y1, implant)
    tie(x1, y0, x1 + width, y1, implant)


def array_plan():
    """The rsil array's slots: {(group, unit): (left slot, right slot)} with group x, y, D or U, and the order."""
    def mirrored(block):
        kind, n = block
        if kind == "d":
            return block
        return (kind, 2 * TERMINATION_UNITS + 4 - n) if kind == "P" else (kind, MIRROR[kind][n])

    blocks = ARRAY_LEFT + [ARRAY_MIDDLE] + [mirrored(block) for block in reversed(ARRAY_LEFT)]
    units, slot = {}, 0
    for kind, n in blocks:
        if kind == "P":
            units["x", n] = (slot, slot + 3)
            units["y", n] = (slot + 1, slot + 2)
            slot += 4
        elif kind == "d":
            units["D", n] = units.get(("D", n), ()) + (slot,)
            slot += 1
        else:
            units[kind, n] = (slot, slot + 1)
            slot += 2
    # Every group shares the array's centroid
    for group in ("x", "y", "D", "U"):
        slots = [s for (g, _), pair in units.items() if g == group for s in pair]
        assert abs(sum(slots) / len(slots) - (slot - 1) / 2) < 1e-9, group
    # R_u/R_deg sets the angle scale, so their second moments about the middle stay close too
    moment = {}
    for group in ("D", "U"):
        slots = [s for (g, _), pair in units.items() if g == group for s in pair]
        moment[group] = sum((s - (slot - 1) / 2) ** 2 for s in slots) / len(slots)
    assert abs(moment["D"] / moment["U"] - 1) < 0.002, moment
    assert sorted(s for pair in units.values() for s in pair) == list(range(slot))
    return units, slot


def main():
    devices = pcell_devices()
    library = gdstk.read_gds(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
    npn = library["npn13G2"]
    segment, degeneration = Device(devices["string_segment"]), Device(devices["degeneration"])
    source, cascode = Mos(devices["source"]), Mos(devices["cascode"])
    tail, sink = Mos(devices["tail"]), Mos(devices["sink"])

    # Size the block from the string array
    assert SEGMENTS == 2, "each unit is two segments: its ends on one side, its own joint on the other"
    units, slots = array_plan()
    periods = 2 * TERMINATION_UNITS + 5
    columns = slots + 2
    x_rsil = 3.0
    inner_right = x_rsil + (columns - 1) * RSIL_PITCH + segment.width + 2.3

    def centre_x(slot):
        return x_rsil + (slot + 1) * RSIL_PITCH + segment.width / 2

    bottom_channel, top_channel, crossing = Channel(), Channel(0.8, WIDE_TRACK, 0.8, 2), Verticals()
    bases = {"x": ["XL", "xn2", "xn3", "xn4", "xn5", "XR"], "y": ["YL", "yn2", "yn3", "yn4", "yn5", "YR"]}

    # Below the array, the networks take the left, the tails and the sources the right. The Y sink currents rise
    # between the networks and the tails, so their Metal3 places are kept first.
    upper = ["x1", "y2", "x3", "y4", "x5", "y6", "x6", "y5", "x4", "y3", "x2", "y1"]
    x_npn = 16.0
    x_npn_end = x_npn + (len(upper) + 1.5) * NPN_PITCH
    x_first = x_npn_end + 8.0

    # The sinks of the Y string ends, on the bottom row. The Y sink feeds keep clear of the sinks' drain jogs,
    # which rise to the sinks' tracks on Metal3 too.
    order = []
    for n in range(16):
        order.append("YR" if n in (1, 4, 7, 10, 13) else "YL")
    order[15] = "YL"
    order = order + ["YR" if n == 15 else order[n] for n in reversed(range(16))]
    assert order.count("YL") == SINK_LEFT and order.count("YR") == SINK_RIGHT
    sink_order = ["dummy"] + order + ["dummy"]
    sink_pitch = sink.width + MOS_GAP
    x_sink = (inner_right + 1.0 - (len(sink_order) * sink_pitch - MOS_GAP)) / 2
    drain_pin = (sink.pins[-1][0][0] + sink.pins[-1][1][0]) / 2
    sink_drains = [x_sink + n * sink_pitch + drain_pin for n, net in enumerate(sink_order) if net != "dummy"]
    sink_feeds = {}
    for n, net in enumerate(("YL", "YR")):
        candidates = [x_npn_end + 2.8 + n * DROP_GAP + 0.1 * k for k in range(30)]
        sink_feeds[net] = crossing.take([x for x in candidates if min(abs(x - d) for d in sink_drains) >= DROP_GAP])

    # Plan the string taps. Node j of a string joins its units j - 1 and j at the bottom; the nodes from
    # TERMINATION_UNITS on are the network's bases. Each tap has two Metal3 drops from the joint: one to the base
    # feed, one to the current feed (the V-to-I drive at XL and XR, the Y sinks at YL and YR, a string source at an
    # inner node), so that no base feed carries a string current.
    joints, taps = {}, []
    for network in ("x", "y"):
        for node in range(1, periods):
            joints[network, node] = (units[network, node - 1][1], units[network, node][0])
    for network in ("x", "y"):
        for node in range(TERMINATION_UNITS, TERMINATION_UNITS + 6):
            a, b = (centre_x(s) for s in joints[network, node])
            middle = (a + b) / 2
            candidates = sorted((a + 0.45 + 0.05 * n for n in range(int((b - a - 0.9) / 0.05) + 1)),
                                key=lambda x: abs(x - middle))
            net = bases[network][node - TERMINATION_UNITS]
            for kind in ("base", "feed"):
                taps.append((network, node, kind, net, crossing.take(candidates)))

    # Place the sinks
    y_sink = 3.0
    sink_tracks = Tracks(y_sink + sink.height + 1.6, ["YR", "YL"])
    x = x_sink
    vbn = []
    for net in sink_order:
        unit = sink.place(x, y_sink, "bottom")
        vwire(1, unit["left"], 0.5, unit["bottom"] + 0.3, 0.3)
        if net == "dummy":
            vwire(1, unit["right"], 0.5, unit["bottom"] + 0.3, 0.3)
            vwire(1, unit["gate"][0], 0.5, unit["gate"][1], 0.3)
        else:
            vwire(1, unit["right"], unit["top"] - 0.3, unit["top"] + 0.4, 0.3)
            jog(unit["right"], unit["top"] + 0.4, sink_tracks.at(net, unit["right"]))
            via(1, *unit["gate"])
            assert abs(unit["right"] - sink_drains.pop(0)) < 1e-6
            vbn.append(unit["gate"])
        x += sink_pitch
    hwire(2, vbn[0][1], vbn[0][0], vbn[-1][0])
    label(2, "VBN", vbn[0][0], vbn[0][1])
    box(TGO, x - len(sink_order) * sink_pitch - 0.4, y_sink - 1.3, x - MOS_GAP + 0.4, y_sink + sink.height + 0.6)

    # Place the tails and their degeneration, ABBA
    y_tail = 13.0
    source_tracks = Tracks(y_tail - 2.2, ["xs", "ys"])
    tail_tracks = Tracks(y_tail + tail.height + 1.8, ["XE", "YE"])
    order = ["dummy"] + ["x", "y", "y", "x"] * (TAIL_UNITS // 2) + ["dummy"]
    pitch = tail.width + MOS_GAP
    x = x_first
    vctl = []
    for net in order:
        unit = tail.place(x, y_tail, "top")
        if net == "dummy":
            for end in ("left", "right"):
                vwire(1, unit[end], unit["top"] - 0.3, unit["gate"][1], 0.3)
            hwire(1, unit["gate"][1], unit["left"], unit["right"], 0.4)
            stack(unit["gate"][0], unit["gate"][1], 1, 4)
        else:
            vwire(1, unit["left"], unit["bottom"], unit["bottom"] + 0.3, 0.4)
            jog(unit["left"], unit["bottom"] + 0.3, source_tracks.at(net + "s", unit["left"]))
            vwire(1, unit["right"], unit["top"] - 0.3, unit["top"] - 0.3, 0.4)
            jog(unit["right"], unit["top"] - 0.3, tail_tracks.at(net.upper() + "E", unit["right"]))
            via(1, *unit["gate"])
            vctl.append(unit["gate"])
        x += pitch
    hwire(2, vctl[0][1], vctl[0][0], vctl[-1][0])
    label(2, "VCTL", vctl[0][0], vctl[0][1])
    y_tail_vss = unit["gate"][1]
    box(TGO, x_first - 0.4, y_tail - 0.6, x - MOS_GAP + 0.4, y_tail + tail.height + 1.2)

    # The kit's latch-up rule LU.b puts every part of N+Activ outside NWell within 20 um of a substrate tie. The
    # ring reaches the sinks and the lower parts of the tails, not their upper ends, so a tie bar runs above the
    # tail row, clear of their tracks, with stacks at most 20 um apart down to the tails' Metal4 ground.
    y_tie = tail_tracks.y["YE"] + 1.7
    x_tie0, x_tie1 = x_first - 0.4, x - MOS_GAP + 0.4
    tie(x_tie0, y_tie - 0.5, x_tie1, y_tie + 0.5, PSD)
    drops = int((x_tie1 - x_tie0 - 2.0) // 20.0) + 1
    for n in range(drops + 1):
        x_drop = x_tie0 + 1.0 + n * (x_tie1 - x_tie0 - 2.0) / drops
        stack(x_drop, y_tie, 1, 4)
        vwire(4, x_drop, y_tie, y_tail_vss, 0.6)

    y_rppd = y_tail + 0.5
    x_rppd = x + 2.0
    bottom_head, top_head = degeneration.pins[0], degeneration.pins[-1]
    y_low = y_rppd + (bottom_head[0][1] + bottom_head[1][1]) / 2
    y_high = y_rppd + (top_head[0][1] + top_head[1][1]) / 2
    degeneration_tops = {}
    for n, net in enumerate(["dummy", "x", "y", "y", "x", "dummy"]):
        x = x_rppd + n * RPPD_PITCH
        degeneration.place(x, y_rppd)
        centre = x + (bottom_head[0][0] + bottom_head[1][0]) / 2
        stack(centre, y_low, 1, 4)
        hwire(1, y_high, centre, x + 1.25, 0.3)
        if net == "dummy":
            vwire(1, x + 1.25, y_low, y_high, 0.3)
            hwire(1, y_low, centre, x + 1.25, 0.3)
        else:
            jog(x + 1.25, y_high, source_tracks.at(net + "s", x + 1.25))
            # The benches read I_E as v(xcore.xs) over the degeneration, so the tails' sources are labelled at
            # their degeneration, which keeps them readable under a layout fault too
            if net + "s" not in degeneration_tops:
                degeneration_tops[net + "s"] = x + 1.25
    hwire(4, y_low, 0.5, inner_right + 0.5, 2.0)  # the tails' ground, 2 um of Metal4 to both VSS straps
    for net, x in degeneration_tops.items():
        label(2, net, x, source_tracks.y[net])
    hwire(4, y_tail_vss, 0.5, x_first + len(order) * (tail.width + MOS_GAP), 0.6)

    # Place the bipolar networks in bands of two rows, each Y unit at its X twin's mirrored place. Every band
    # repeats the same order, so a base riser serves the same column in each band.
    lower = [("y" if name[0] == "x" else "x") + name[1] for name in upper]
    risers = {}
    bands = []
    y_lower_channel = 12.5
    for _ in range(NPN_UNITS // 2):
        lower_tracks = Tracks(y_lower_channel, ["XE", "YE", "XCA", "XCB", "YCA", "YCB"])
        y_low_row = y_lower_channel + 5 + 0.5 + 3.78
        middle_tracks = Tracks(snap(y_low_row + 3.33 + 0.7), bases["x"] + bases["y"])
        y_up_row = snap(middle_tracks.y["YR"] + 0.7 + 3.33)
        upper_tracks = Tracks(snap(y_up_row + 3.78 + 0.8), ["XCA", "XCB", "YCA", "YCB"])
        for row, names, y, flip in (("upper", upper, y_up_row, False), ("lower", lower, y_low_row, True)):
            sign = -1 if flip else 1
            for n, name in enumerate(["dummy"] + names + ["dummy"]):
                x = x_npn + n * NPN_PITCH
                top.add(gdstk.Reference(npn, (x, y), x_reflection=flip))
                base_y, collector_y = y - 1.14 * sign, y + 1.13 * sign
                if name == "dummy":
                    vwire(1, x - 0.8, base_y, collector_y, 0.3)
                    hwire(1, y, x - 0.8, x - 0.3, 0.3)
                    stack(x + 0.3, y, 2, 4)
                    continue
                network, position = name[0], int(name[1])
                base = bases[network][position - 1]
                collector = network.upper() + ("CA" if position % 2 else "CB")
                emitter = network.upper() + "E"
                if row == "upper":
                    vwire(1, x - 0.6, base_y, middle_tracks.at(base, x - 0.6), 0.3)
                    via(1, x - 0.6, middle_tracks.y[base])
                    vwire(1, x - 0.6, collector_y, upper_tracks.at(collector, x - 0.6), 0.3)
                    via(1, x - 0.6, upper_tracks.y[collector])
                    jog(x + 0.45, y, lower_tracks.at(emitter, x + 0.45), low=2)
                    risers[base] = x
                else:
                    vwire(1, x + 0.6, base_y, middle_tracks.at(base, x + 0.6), 0.3)
                    via(1, x + 0.6, middle_tracks.y[base])
                    vwire(1, x - 0.6, collector_y, lower_tracks.at(collector, x - 0.6), 0.3)
                    via(1, x - 0.6, lower_tracks.y[collector])
                    jog(x - 0.45, y, lower_tracks.at(emitter, x - 0.45), low=2)
            hwire(4, y, 0.5, x + 1.0, 0.6)
        bands.append((lower_tracks, middle_tracks, upper_tracks))
        y_lower_channel = snap(upper_tracks.y["YCB"] + 1.8)
    assert abs(x_npn_end - x - NPN_PITCH / 2) < 1e-9

    # Join the collectors of every row at the left
    for n, net in enumerate(["XCA", "XCB", "YCA", "YCB"]):
        x = 4.6 + n
        vwire(3, x, bands[0][0].at(net, x), bands[-1][2].at(net, x))
        for lower_tracks, _, upper_tracks in bands:
            for tracks in (lower_tracks, upper_tracks):
                tracks.at(net, x)
                via(2, x, tracks.y[net])

    # Take the emitters down to the tails, between the networks and the tails
    for n, net in enumerate(["XE", "YE"]):
        x = x_npn_end + 1.0 + n
        vwire(3, x, min(tail_tracks.at(net, x), bands[0][0].y[net]), bands[-1][0].at(net, x))
        via(2, x, tail_tracks.y[net])
        for lower_tracks, _, _ in bands:
            lower_tracks.at(net, x)
            via(2, x, lower_tracks.y[net])

    # Take the Y sink currents up to their own feeds, between the networks and the tails
    for net, x in sink_feeds.items():
        vwire(3, x, sink_tracks.at(net, x), bands[-1][2].y["YCB"])
        via(2, x, sink_tracks.y[net])
        bottom_channel.connect(("feed", net), x, bands[-1][2].y["YCB"])
    y_bands_top = bands[-1][2].y["YCB"] + 0.5

    # Place the string sources and their reference, cascoded, in one n-well at the right, clear of the taps.
    # A linear gradient along the row must neither shift nor tilt a string (see SOURCE_ORDER).
    for network in "xy":
        places = {net: n - (len(SOURCE_ORDER) - 1) / 2 for n, net in enumerate(SOURCE_ORDER) if net[0] == network}
        assert sum(places.values()) == 0 and sum(p * (int(net[2]) - 3.5) for net, p in places.items()) == 0
    y_pmos = 34.7
    height = max(source.height, cascode.height)
    stack_pitch = source.width + cascode.width + 2 * MOS_GAP
    row_width = len(SOURCE_ORDER) * stack_pitch + 2 * (source.width + MOS_GAP) - MOS_GAP
    drain_pin = (cascode.pins[-1][0][0] + cascode.pins[-1][1][0]) / 2
    offset = 2 * (source.width + MOS_GAP) + drain_pin  # the first stack's drain from x_pmos
    for shift in range(400):
        x_pmos = inner_right - 4.0 - row_width - 0.1 * shift
        drains = [x_pmos + offset + n * stack_pitch for n, kind in enumerate(SOURCE_ORDER) if kind != "ref"]
        if all(crossing.free(x) for x in drains):
            break
    else:
        raise SystemExit("core: the string sources' drains cross the taps wherever the row goes")
    assert x_pmos - 3.0 > x_first, "the sources' row runs into the networks"
    count = {"x": 1, "y": 1}
    vbp, vbpc, reference_drains = [], [], []
    x = x_pmos
    ring_bottom, ring_top = y_pmos - 2.2, y_pmos + height + 1.2
    for kind in ["dummy"] + SOURCE_ORDER + ["dummy"]:
        if kind == "dummy":
            unit = source.place(x, y_pmos, "bottom")
            for end in ("left", "right"):
                vwire(1, unit[end], unit["top"] - 0.3, ring_top + 0.5, 0.3)
            vwire(1, unit["gate"][0], ring_bottom - 0.5, unit["gate"][1], 0.3)
            x += source.width + MOS_GAP
            continue
        first = source.place(x, y_pmos, "bottom")
        x += source.width + MOS_GAP
        second = cascode.place(x, y_pmos, "bottom")
        x += cascode.width + MOS_GAP
        vwire(1, first["left"], first["top"] - 0.3, ring_top + 0.5, 0.3)
        middle = y_pmos + min(source.height, cascode.height) / 2
        hwire(1, middle, first["right"], second["left"], 1.0)
        via(1, *first["gate"])
        vbp.append(first["gate"])
        gx, gy = second["gate"]
        vwire(1, gx, gy, gy - 1.0, 0.3)
        via(1, gx, gy - 1.0)
        vbpc.append((gx, gy - 1.0))
        if kind == "ref":
            # The reference's drain is VBP, which its sources' gates share
            vwire(1, second["right"], second["bottom"] + 0.3, first["gate"][1], 0.3)
            via(1, second["right"], first["gate"][1])
            reference_drains.append(second["right"])
            continue
        assert abs(second["right"] - drains[0]) < 1e-6
        drains.pop(0)
        vwire(1, second["right"], second["top"] - 0.3, second["top"] + 0.4, 0.3)
        stack(second["right"], second["top"] + 0.4, 1, 3)
        bottom_channel.connect(("feed", kind), second["right"], second["top"] + 0.4)
    x_end = x - MOS_GAP
    hwire(2, vbp[0][1], vbp[0][0], vbp[-1][0])
    # VBP's port sits between the reference units' drains, so the E_B servo's 4I runs only between them and no
    # source's gate sits on a wire that carries it
    label(2, "VBP", sum(reference_drains) / len(reference_drains), vbp[0][1])
    hwire(2, vbpc[0][1], vbpc[0][0], vbpc[-1][0])
    label(2, "VBPC", vbpc[0][0], vbpc[0][1])
    ring(x_pmos - 1.0, ring_bottom, x_end + 1.0, ring_top, None)
    box(PSD, x_pmos - 0.3, y_pmos - 1.2, x_end + 0.3, y_pmos + height + 0.4)
    box(TGO, x_pmos - 2.4, ring_bottom - 1.4, x_end + 2.4, ring_top + 1.4)
    box(NWELL, x_pmos - 2.7, ring_bottom - 1.7, x_end + 2.7, ring_top + 1.7)
    y_vdd = ring_bottom - 0.5
    hwire(4, y_vdd, x_pmos - 1.5, x_end + 1.5, 0.8)
    x = x_pmos
    while x < x_end:
        stack(x, y_vdd, 1, 4)
        x += 4.0
    label(4, "VDD", (x_pmos + x_end) / 2, y_vdd)

    # Take the bases up from the networks to their feeds
    riser_x = {}
    for net, x in risers.items():
        riser_x[net] = crossing.take([x + sign * (2.2 + 0.1 * n) for n in range(30) for sign in (1, -1)])
        vwire(3, riser_x[net], bands[0][1].at(net, riser_x[net]), y_bands_top)
        for _, middle_tracks, _ in bands:
            middle_tracks.at(net, riser_x[net])
            via(2, riser_x[net], middle_tracks.y[net])
        bottom_channel.connect(("base", net), riser_x[net], y_bands_top)

    # The string array sits on the channel of base and current feeds. The array's height follows from the
    # channel's rows, so the drops from the array take their heads' height once it is known.
    y_channel = y_bands_top + 1.5
    strip = {"x": -1.0, "y": -2.0}  # the string joints' Metal2 below the bottom heads; X's inside Y's
    for network, node, kind, net, x in taps:
        bottom_channel.connect((kind, net), x, lambda network=network: y_low + strip[network])
    vcmb = []
    for pair in ((0, 1), (slots - 2, slots - 1)):
        middle = sum(centre_x(s) for s in pair) / 2
        vcmb.append((pair, crossing.take([middle + 0.05 * n for n in (0, 1, -1, 2, -2, 3, -3, 4, -4)])))
        bottom_channel.connect(("base", "VCMB"), vcmb[-1][1], lambda: y_low)
    bottom_channel.label(("base", "VCMB"), "VCMB", middle=True)  # the same wire to both strings' ends
    rows = bottom_channel.pack(y_channel, +1)
    y_rsil = rows + 3.7
    length = STRING_L / SEGMENTS
    y_low = y_rsil + (segment.pins[0][0][1] + segment.pins[0][1][1]) / 2
    y_high = y_rsil + (segment.pins[-1][0][1] + segment.pins[-1][1][1]) / 2

    for column in range(columns):
        segment.place(x_rsil + column * RSIL_PITCH, y_rsil)
    for column, side in ((0, 0.5), (columns - 1, inner_right + 0.5)):
        centre = x_rsil + column * RSIL_PITCH + 0.5
        for y in (y_low, y_high):
            hwire(1, y, centre, side, 0.26)

    # String joints: Metal2 with two-cut vias at every head. The unit's own joint is at the top, the joint
    # between units (the tap) at the bottom.
    def joint(a, b, y_head, offset):
        xa, xb = centre_x(a), centre_x(b)
        for x in (xa, xb):
            via2cut(1, x, y_head)
            vwire(2, x, y_head, y_head + offset)
        hwire(2, y_head + offset, xa, xb)

    for network in ("x", "y"):
        for n in range(periods):
            joint(*units[network, n], y_high, 1.0 if network == "x" else 0.0)
        for node in range(1, periods):
            joint(*joints[network, node], y_low, strip[network])
    for pair, x in vcmb:
        joint(*pair, y_low, 0.0)
        stack(x, y_low, 2, 3)
    for network, node, kind, net, x in taps:
        via(2, x, y_low + strip[network])
    # Each tap is labelled at the middle of its joint, where its base and current feeds meet the string. XL and XR
    # are ports, so the V-to-I drive enters there; the other labels name the inner nets at the same place. Magic
    # gives the wires to an npn13G2 no resistance and joins the bases to the net's named node, so the labels put
    # the simulated bases at the taps rather than at some far terminal of the net, such as a Y sink's drain.
    for (network, node), (a, b) in joints.items():
        if TERMINATION_UNITS <= node <= TERMINATION_UNITS + 5:
            label(2, bases[network][node - TERMINATION_UNITS], (centre_x(a) + centre_x(b)) / 2, y_low + strip[network])

    # R_deg and R_u units: their joint at the bottom, their ends at the top, each taken up on Metal3 to a wide
    # track of its net above the array, with two-cut vias all the way, so every unit carries the same joints
    for (group, n), (a, b) in units.items():
        if group not in ("D", "U"):
            continue
        # The split unit's joint runs above the heads, clear of the middle period's
        joint(a, b, y_low, 0.0 if b == a + 1 else 1.0)
        for slot, net in zip((a, b), (DEG_ENDS if group == "D" else RU_ENDS)[n]):
            x = centre_x(slot)
            via2cut(1, x, y_high)
            via2cut(2, x, y_high)
            top_channel.connect(net, x, y_high)
            if net in ("DEGA", "DEGB", "RUT", "RUB"):
                top_channel.label(net, net)
    top_rows = top_channel.pack(y_high + 2.6, +1)

    bottom_channel.draw()
    top_channel.draw()

    # Feed the bands' tracks
    band_tracks = [(tracks, ()) for band in bands[:-1] for tracks in band]
    band_tracks += [(bands[-1][0], ()), (bands[-1][1], ()), (bands[-1][2], ("XCA", "XCB", "YCA", "YCB"))]
    for tracks, labels in [(sink_tracks, ()), (source_tracks, ()), (tail_tracks, ("XE", "YE"))] + band_tracks:
        tracks.draw(labels)

    # Draw the substrate ring and its Metal4 straps, both on VSS
    inner_top = top_rows + 2.0
    ring(1.0, 1.0, inner_right, inner_top, PSD)
    for x in (0.5, inner_right + 0.5):
        vwire(4, x, 0.5, inner_top + 0.5, 0.8)
        y = 2.0
        while y < inner_top:
            stack(x, y, 1, 4)
            y += 10.0
    label(4, "VSS", 0.5, 2.0)

    width, height = inner_right + 1.0, inner_top + 1.0
    print(f"core: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")

    # Write the block with the cells it places
    library_out = gdstk.Library("tidysine", unit=1e-6, precision=1e-9)
    library_out.add(top, *top.dependencies(True))
    BUILD.mkdir(parents=True, exist_ok=True)
    library_out.write_gds(str(BUILD / "core.gds"))
    print(f"core: wrote {BUILD / 'core.gds'}")


if __name__ == "__main__":
    sys.exit(main())
