# tidysine core layout

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# Device sizes (um)
STRING_W = 1.0          # xrx1..5, xry1..5: rsil string unit R
STRING_L = 436.0
TERMINATION_UNITS = 10  # xrtxl, xrtxr, xrtyl, xrtyr: R_T is this many string units in series
SEGMENTS = 2            # each string unit is drawn as this many equal series segments
SOURCE_W = 16.0         # xmsx2..5, xmsy2..5: string sources
SOURCE_L = 2.0
CASCODE_W = 16.0        # xmcx2..5, xmcy2..5: their cascodes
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
TRACK = 1.0
MOS_GAP = 0.6
RSIL_PITCH = 2.0
RPPD_PITCH = 2.5
NPN_PITCH = 6.7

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


def ring(x0, y0, x1, y1, implant, width=1.0):
    """A tie ring of Activ, contacts and Metal1 whose inner edge is the box given."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for side in sides:
        box(ACTIV, *side)
        box(METAL[1], *side)
        contacts(*side)
    if implant:
        box(implant, x0 - width - 0.1, y0 - width - 0.1, x1 + width + 0.1, y0 + 0.1)
        box(implant, x0 - width - 0.1, y1 - 0.1, x1 + width + 0.1, y1 + width + 0.1)
        box(implant, x0 - width - 0.1, y0 - width - 0.1, x0 + 0.1, y1 + width + 0.1)
        box(implant, x1 - 0.1, y0 - width - 0.1, x1 + width + 0.1, y1 + width + 0.1)


def main():
    devices = pcell_devices()
    library = gdstk.read_gds(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
    npn = library["npn13G2"]
    segment, degeneration = Device(devices["string_segment"]), Device(devices["degeneration"])
    source, cascode = Mos(devices["source"]), Mos(devices["cascode"])
    tail, sink = Mos(devices["tail"]), Mos(devices["sink"])

    # Size the block from the string array
    assert SEGMENTS % 2 == 0, "string taps must all fall on the bottom joins"
    units = 2 * TERMINATION_UNITS + 5
    slots = 2 * units * SEGMENTS
    columns = slots + 2
    x_rsil = 3.0
    inner_right = x_rsil + (columns - 1) * RSIL_PITCH + segment.width + 2.3

    # Place the sinks of the Y string ends on the bottom row
    y_sink = 3.0
    sink_tracks = Tracks(y_sink + sink.height + 1.6, ["YR", "YL"])
    order = []
    for n in range(16):
        order.append("YR" if n in (1, 4, 7, 10, 13) else "YL")
    order[15] = "YL"
    order = order + ["YR" if n == 15 else order[n] for n in reversed(range(16))]
    assert order.count("YL") == SINK_LEFT and order.count("YR") == SINK_RIGHT
    order = ["dummy"] + order + ["dummy"]
    pitch = sink.width + MOS_GAP
    x = (inner_right + 1.0 - (len(order) * pitch - MOS_GAP)) / 2
    vbn = []
    for net in order:
        unit = sink.place(x, y_sink, "bottom")
        vwire(1, unit["left"], 0.5, unit["bottom"] + 0.3, 0.3)
        if net == "dummy":
            vwire(1, unit["right"], 0.5, unit["bottom"] + 0.3, 0.3)
            vwire(1, unit["gate"][0], 0.5, unit["gate"][1], 0.3)
        else:
            vwire(1, unit["right"], unit["top"] - 0.3, unit["top"] + 0.4, 0.3)
            jog(unit["right"], unit["top"] + 0.4, sink_tracks.at(net, unit["right"]))
            via(1, *unit["gate"])
            vbn.append(unit["gate"])
        x += pitch
    hwire(2, vbn[0][1], vbn[0][0], vbn[-1][0])
    label(2, "VBN", vbn[0][0], vbn[0][1])
    box(TGO, x - len(order) * pitch - 0.4, y_sink - 1.3, x - MOS_GAP + 0.4, y_sink + sink.height + 0.6)

    # Place the tails and their degeneration, ABBA
    y_tail = 13.0
    source_tracks = Tracks(y_tail - 2.2, ["xs", "ys"])
    tail_tracks = Tracks(y_tail + tail.height + 1.8, ["xe", "ye"])
    order = ["dummy"] + ["x", "y", "y", "x"] * (TAIL_UNITS // 2) + ["dummy"]
    pitch = tail.width + MOS_GAP
    x_first = x = 12.0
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
            jog(unit["right"], unit["top"] - 0.3, tail_tracks.at(net + "e", unit["right"]))
            via(1, *unit["gate"])
            vctl.append(unit["gate"])
        x += pitch
    hwire(2, vctl[0][1], vctl[0][0], vctl[-1][0])
    label(2, "VCTL", vctl[0][0], vctl[0][1])
    y_tail_vss = unit["gate"][1]
    box(TGO, x_first - 0.4, y_tail - 0.6, x - MOS_GAP + 0.4, y_tail + tail.height + 1.2)

    y_rppd = y_tail + 0.5
    x_rppd = x + 2.0
    bottom_head, top_head = degeneration.pins[0], degeneration.pins[-1]
    y_low = y_rppd + (bottom_head[0][1] + bottom_head[1][1]) / 2
    y_high = y_rppd + (top_head[0][1] + top_head[1][1]) / 2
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
    hwire(4, y_low, 0.5, x + 1.0, 0.6)
    hwire(4, y_tail_vss, 0.5, x_first + len(order) * (tail.width + MOS_GAP), 0.6)

    # Place the bipolar networks in bands of two rows, each Y unit at its X twin's mirrored place. Every band
    # repeats the same order, so a base riser serves the same column in each band.
    bases = {"x": ["XL", "xn2", "xn3", "xn4", "xn5", "XR"], "y": ["YL", "yn2", "yn3", "yn4", "yn5", "YR"]}
    upper = ["x1", "y2", "x3", "y4", "x5", "y6", "x6", "y5", "x4", "y3", "x2", "y1"]
    lower = [("y" if name[0] == "x" else "x") + name[1] for name in upper]
    x_npn = 16.0
    risers = {}
    bands = []
    y_lower_channel = 31.0
    for _ in range(NPN_UNITS // 2):
        lower_tracks = Tracks(y_lower_channel, ["xe", "ye", "XCA", "XCB", "YCA", "YCB"])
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
                emitter = network + "e"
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

    # Join the collectors of every row at the left
    for n, net in enumerate(["XCA", "XCB", "YCA", "YCB"]):
        x = 4.6 + n
        vwire(3, x, bands[0][0].at(net, x), bands[-1][2].at(net, x))
        for lower_tracks, _, upper_tracks in bands:
            for tracks in (lower_tracks, upper_tracks):
                tracks.at(net, x)
                via(2, x, tracks.y[net])

    # Take the emitters down to the tails
    for n, net in enumerate(["xe", "ye"]):
        x = 9.6 + n
        vwire(3, x, tail_tracks.at(net, x), bands[-1][0].at(net, x))
        via(2, x, tail_tracks.y[net])
        for lower_tracks, _, _ in bands:
            lower_tracks.at(net, x)
            via(2, x, lower_tracks.y[net])

    # Take the Y string ends up from the sinks
    for n, net in enumerate(["YL", "YR"]):
        x = x_npn + 13 * NPN_PITCH + 3.4 + n
        vwire(3, x, sink_tracks.at(net, x), bands[0][1].at(net, x))
        via(2, x, sink_tracks.y[net])
        via(2, x, bands[0][1].y[net])

    # Place the string sources and cascodes, ABBA, in one n-well
    y_pmos = 34.7
    x_pmos = 133.7
    stacks = ["x", "y", "y", "x", "x", "y", "y", "x"]
    count = {"x": 1, "y": 1}
    drains = []
    vbp, vbpc = [], []
    x = x_pmos
    height = max(source.height, cascode.height)
    ring_bottom, ring_top = y_pmos - 2.2, y_pmos + height + 1.2
    for n, kind in enumerate(["dummy"] + stacks + ["dummy"]):
        if kind == "dummy":
            unit = source.place(x, y_pmos, "bottom")
            for end in ("left", "right"):
                vwire(1, unit[end], unit["top"] - 0.3, ring_top + 0.5, 0.3)
            vwire(1, unit["gate"][0], ring_bottom - 0.5, unit["gate"][1], 0.3)
            x += source.width + MOS_GAP
            continue
        count[kind] += 1
        net = f"{kind}n{count[kind]}"
        first = source.place(x, y_pmos, "bottom")
        x += source.width + MOS_GAP
        second = cascode.place(x, y_pmos, "bottom")
        x += cascode.width + MOS_GAP
        vwire(1, first["left"], first["top"] - 0.3, ring_top + 0.5, 0.3)
        middle = y_pmos + min(source.height, cascode.height) / 2
        hwire(1, middle, first["right"], second["left"], 1.0)
        vwire(1, second["right"], second["top"] - 0.3, second["top"] + 0.4, 0.3)
        drains.append((net, second["right"], second["top"] + 0.4))
        via(1, *first["gate"])
        vbp.append(first["gate"])
        gx, gy = second["gate"]
        vwire(1, gx, gy, gy - 1.0, 0.3)
        via(1, gx, gy - 1.0)
        vbpc.append((gx, gy - 1.0))
    x_end = x - MOS_GAP
    hwire(2, vbp[0][1], vbp[0][0], vbp[-1][0])
    label(2, "VBP", vbp[0][0], vbp[0][1])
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
    label(4, "VDD", x_pmos, y_vdd)

    # Place the string segments in ABBA columns; each string runs along its own columns in order, so it is
    # mirrored about the middle, and every unit boundary falls on a bottom join.
    y_channel = snap(bands[-1][2].y["YCB"] + 1.8)
    names = bases["x"] + bases["y"] + ["VCMB"]
    channel = Tracks(y_channel, names)
    y_rsil = channel.y["VCMB"] + 2.5
    length = STRING_L / SEGMENTS
    y_low = y_rsil + (segment.pins[0][0][1] + segment.pins[0][1][1]) / 2
    y_high = y_rsil + (segment.pins[-1][0][1] + segment.pins[-1][1][1]) / 2
    assert slots % 4 == 0

    def column_x(column):
        return x_rsil + column * RSIL_PITCH

    for column in range(columns):
        segment.place(column_x(column), y_rsil)
    for column, side in ((0, 0.5), (columns - 1, inner_right + 0.5)):
        centre = column_x(column) + 0.5
        for y in (y_low, y_high):
            hwire(1, y, centre, side, 0.26)

    for network, offset in (("x", (0, 3)), ("y", (1, 2))):
        slot = [s for s in range(slots) if s % 4 in offset]
        assert all(slot[n] + slot[-1 - n] == slots - 1 for n in range(len(slot)))
        count = len(slot)
        for n in range(count - 1):
            a, b = column_x(slot[n] + 1) + 0.5, column_x(slot[n + 1] + 1) + 0.5
            y = y_high if n % 2 == 0 else y_low
            if b - a < RSIL_PITCH + 0.01:
                hwire(1, y, a - 0.35, b + 0.35, 0.26)
            else:
                via(1, a, y)
                via(1, b, y)
                hwire(2, y, a, b)
            # Tap the unit boundaries
            if n % 2 == 0 or (n + 1) % SEGMENTS:
                continue
            unit = (n + 1) // SEGMENTS
            if not TERMINATION_UNITS <= unit <= TERMINATION_UNITS + 5:
                continue
            net = bases[network][unit - TERMINATION_UNITS]
            if b - a < RSIL_PITCH + 0.01:
                tap = (a + b) / 2
                vwire(1, tap, y_low, y_rsil - 1.5, 0.3)
                jog(tap, y_rsil - 1.5, channel.at(net, tap))
            else:
                stack(a, y_low, 2, 3)
                vwire(3, a, y_low, channel.at(net, a))
                via(2, a, channel.y[net])
    assert units * SEGMENTS == count
    for ends in ((0, 1), (slots - 2, slots - 1)):
        a, b = column_x(ends[0] + 1) + 0.5, column_x(ends[1] + 1) + 0.5
        hwire(1, y_low, a - 0.35, b + 0.35, 0.26)
        tap = (a + b) / 2
        vwire(1, tap, y_low, y_rsil - 1.5, 0.3)
        jog(tap, y_rsil - 1.5, channel.at("VCMB", tap))

    # Take the bases and cascode drains up to the string's channel
    taken = [x for xs in channel.reach.values() for x in xs] + [x for _, x, _ in drains]
    for net, x in risers.items():
        x = next(x + dx for dx in (2.2, 2.9, -2.2, -2.9) if all(abs(x + dx - other) > 1.0 for other in taken))
        taken.append(x)
        vwire(3, x, bands[0][1].at(net, x), channel.at(net, x))
        for _, middle_tracks, _ in bands:
            middle_tracks.at(net, x)
            via(2, x, middle_tracks.y[net])
        via(2, x, channel.y[net])
    for net, x, y in drains:
        jog(x, y, channel.at(net, x))

    band_tracks = [(tracks, ()) for band in bands[:-1] for tracks in band]
    band_tracks += [(bands[-1][0], ()), (bands[-1][1], ()), (bands[-1][2], ("XCA", "XCB", "YCA", "YCB"))]
    for tracks, labels in [(sink_tracks, ()), (source_tracks, ()), (tail_tracks, ())] + band_tracks + \
            [(channel, ("XL", "XR", "VCMB"))]:
        tracks.draw(labels)

    # Draw the substrate ring and its Metal4 straps, both on VSS
    inner_top = y_rsil + length + 2.0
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
