"""Draws the preamplifier OTA core (cell ota of spice/ota.spice) into build/gds/ota.gds."""

import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {level: (layer, 25) for level, (layer, _) in METAL.items()}

# rules used below, in um
GRID = 0.005
END, INNER = 0.34, 0.38          # diffusion beyond the outer gates, and between two gates
CUT, CUT_SPACE = 0.16, 0.18      # contacts
STRIP = 0.22                     # Metal1 over a diffusion strip
HEAD = 0.30                      # poly head and its Metal1 pad

library = gdstk.Library("ota", unit=1e-6, precision=1e-9)
top = library.new_cell("ota")
canvas = [top]


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    canvas[-1].add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(layer, size, pitch, x0, y0, x1, y1):
    """Fill a rectangle with square cuts, centred, at the given pitch."""
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            box(layer, x, y, x + size, y + size)


def vias(level, x0, y0, x1, y1):
    """Via cuts between metal level and the one above, filling an overlap with 0.05 um to spare."""
    if level == 5:
        cuts(VIA[5], 0.42, 0.84, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    else:
        cuts(VIA[level], 0.19, 0.48, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)


def stack(x, y, low, high, half=0.2):
    """A via stack from metal low to metal high, with pads large enough for the area rules."""
    for level in range(low, high + 1):
        box(METAL[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        vias(level, x - half, y - half, x + half, y + half)


def label(net, level, x, y):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[level][0], texttype=TEXT[level][1]))


# Straps and trunks
#
# Every row carries its nets on horizontal Metal2 straps. Vertical Metal3 trunks join the straps of a
# net, with a Via2 wherever a trunk crosses a strap of its own net, and Metal4 joins trunks.

class Strap:
    def __init__(self, net, y, width, x0, x1, owner):
        self.net, self.y, self.width, self.x0, self.x1, self.owner = net, y, width, x0, x1, owner

    def draw(self):
        box(METAL[2], self.x0, self.y - self.width / 2, self.x1, self.y + self.width / 2)


straps = []
owner = ["top"]


def strap(net, y, width, xs, kind="strap"):
    middle, half = (min(xs) + max(xs)) / 2, max(max(xs) - min(xs) + width, 0.6) / 2
    found = Strap(net, y, width, middle - half, middle + half, f"{owner[-1]}/{kind}")
    straps.append(found)
    return found


def trunk(net, x, y0, y1, stretch=("",), width=0.6):
    """A Metal3 trunk joining the straps of its net between y0 and y1 that it crosses. Straps whose
    owner starts with one of stretch are lengthened to reach it; the others must already."""
    y0, y1 = min(y0, y1), max(y0, y1)
    box(METAL[3], x - width / 2, y0, x + width / 2, y1)
    for one in straps:
        if one.net != net or not y0 <= one.y <= y1:
            continue
        if one.owner.startswith(tuple(stretch)):
            one.x0, one.x1 = min(one.x0, x - width / 2), max(one.x1, x + width / 2)
        if one.x0 <= x - width / 2 and x + width / 2 <= one.x1:
            vias(2, x - width / 2, one.y - one.width / 2, x + width / 2, one.y + one.width / 2)


def wire(level, x0, y0, x1, y1, width):
    """A straight wire, horizontal or vertical, ends extended by half its width."""
    half = width / 2
    box(METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# Transistor rows
#
# An island is one piece of Activ: strips of diffusion and gates in turn, written as one string
# ("vdd x1 outp x1 vdd" is two fingers sharing the drain outp). Islands of a row share its bottom
# edge. Gates get poly heads on the side that their net is given, with Metal2 straps beyond; the
# diffusion strips reach Metal2 straps either over the Activ (tracks) or below the row (below).

class Row:
    def __init__(self, name, kind, islands, top=(), bottom=(), tracks=(), below=(), split=0, pitch=1.0, width=0.6):
        y = 0
        self.kind, self.y, self.straps = kind, y, {}
        canvas.append(library.new_cell(name))
        owner.append(name)
        first_strap = len(straps)
        self.sides = {net: (1, k) for k, nets in enumerate(top) for net in nets}
        self.sides |= {net: (-1, k) for k, nets in enumerate(bottom) for net in nets}
        self.high = y + max(height for _, height, _, _ in islands)
        strips, bars, placed = [], [], []
        for centre, height, length, text in islands:
            words = text.split()
            nets, gates = words[0::2], words[1::2]
            span = 2 * END + len(gates) * length + (len(gates) - 1) * INNER
            left = snap(centre - span / 2)
            placed.append((left, left + span, height))
            box(ACTIV, left, y, left + span, y + height)
            x = left + END
            centres = [left + 0.15]
            for gate in gates:
                bars.append((gate, x, x + length, height, len(placed)))
                x += length
                centres.append(x + 0.19)
                x += INNER
            centres[-1] = left + span - 0.15
            for net, centre_x in zip(nets, centres):
                strips.append((net, centre_x, height))
                count = int((height - 0.14 - CUT) / (CUT + CUT_SPACE) + 1e-6) + 1
                first = y + (height - (count - 1) * (CUT + CUT_SPACE) - CUT) / 2
                for n in range(count):
                    bottom_y = first + n * (CUT + CUT_SPACE)
                    box(CONT, centre_x - CUT / 2, bottom_y, centre_x + CUT / 2, bottom_y + CUT)
                box(METAL[1], centre_x - STRIP / 2, first - 0.05, centre_x + STRIP / 2, first + (count - 1) * (CUT + CUT_SPACE) + CUT + 0.05)
        self.islands = placed
        self._gates(bars)
        self._strips(strips, tracks, below, pitch, width)
        left, right = min(one[0] for one in placed), max(one[1] for one in placed)
        self.left, self.right = left, right
        if kind == "p":
            box(PSD, left - 0.3, y - 0.3, right + 0.3, self.high + 0.3)

        # ties above and below, split where a centre gap is asked for
        rail = "vdd" if kind == "p" else "vss"
        self.upper, self.lower = self.gate_top + 0.4, self.bottom - 1.4
        pieces = [(left - 0.5, -split), (split, right + 0.5)] if split else [(left - 0.5, right + 0.5)]
        for x0, x1 in pieces:
            tap(self.upper, x0, x1, rail)
            tap(self.lower, x0, x1, rail)
        if kind == "p":
            box(NWELL, left - 1.0, self.lower - 0.5, right + 1.0, self.upper + 1.5)
        self.own = straps[first_strap:]
        self.cell = canvas.pop()
        owner.pop()

    def move(self, dy):
        top.add(gdstk.Reference(self.cell, (0, snap(dy))))
        for one in self.own:
            one.y += snap(dy)
        self.upper, self.lower, self.y = self.upper + dy, self.lower + dy, self.y + dy
        self.gate_top, self.bottom, self.gate_bottom = self.gate_top + dy, self.bottom + dy, self.gate_bottom + dy
        return self

    def _gates(self, bars):
        y = self.y
        groups = []
        for gate, x0, x1, height, island in bars:
            side, _ = self.sides[gate]
            if groups and groups[-1][:2] == (gate, island):
                groups[-1][-1].append((x0, x1))
            else:
                groups.append((gate, island, side, [height, (x0, x1)]))
        heads = {}
        for gate, _, side, (height, *fingers) in groups:
            level = y + height + 0.23 if side > 0 else y - 0.53
            for x0, x1 in fingers:
                box(GATPOLY, x0, y - 0.18 if side > 0 else level, x1, y + height + 0.18 if side < 0 else level + HEAD)
            x0 = min(fingers[0][0], (fingers[0][0] + fingers[0][1]) / 2 - HEAD / 2)
            x1 = max(fingers[-1][1], (fingers[-1][0] + fingers[-1][1]) / 2 + HEAD / 2)
            box(GATPOLY, x0, level, x1, level + HEAD)
            contacts = []
            for f0, f1 in fingers:
                if f1 - f0 < CUT + 0.14:
                    contacts.append((f0 + f1) / 2)
                else:
                    count = int((f1 - f0 - 0.14 - CUT) / (CUT + CUT_SPACE) + 1e-6) + 1
                    start = (f0 + f1 - (count - 1) * (CUT + CUT_SPACE)) / 2
                    contacts += [start + n * (CUT + CUT_SPACE) for n in range(count)]
            for cx in contacts:
                box(CONT, cx - CUT / 2, level + 0.07, cx + CUT / 2, level + 0.07 + CUT)
            box(METAL[1], min(contacts) - 0.15, level, max(contacts) + 0.15, level + HEAD)
            centres = [(f0 + f1) / 2 for f0, f1 in fingers]
            heads.setdefault(gate, []).append((level, centres))
        # gate straps beyond the heads: the nearest straps sit on the heads, further ones are reached by risers
        highest = self.high - self.y
        for gate, found in heads.items():
            side, k = self.sides[gate]
            edge = y + highest + 0.38 if side > 0 else y - 0.38
            strap_y = edge + side * k * 0.7
            xs = []
            for level, centres in found:
                middle = level + HEAD / 2
                if abs(strap_y - middle) < 1e-6:
                    for cx in centres:
                        vias(1, cx - 0.145, middle - 0.145, cx + 0.145, middle + 0.145)
                    xs += centres
                else:
                    cx = centres[len(centres) // 2]
                    box(METAL[1], cx - 0.15, min(middle, strap_y) - 0.15, cx + 0.15, max(middle, strap_y) + 0.15)
                    vias(1, cx - 0.145, strap_y - 0.145, cx + 0.145, strap_y + 0.145)
                    xs.append(cx)
            self.straps.setdefault(gate, []).append(strap(gate, strap_y, 0.3, xs, "gate"))
        uppers = [k for s, k in self.sides.values() if s > 0]
        lowers = [k for s, k in self.sides.values() if s < 0]
        self.gate_top = y + highest + (0.53 + 0.7 * max(uppers) if uppers else 0.3)
        self.gate_bottom = y - (0.53 + 0.7 * max(lowers) if lowers else 0.3)

    def _strips(self, strips, tracks, below, pitch, width):
        y = self.y
        over, under = {}, {}
        for k, nets in enumerate(tracks):
            for net in nets:
                over.setdefault(net, []).append(y + 0.4 + width / 2 + k * pitch)
        start = self.gate_bottom - 0.4
        for k, nets in enumerate(below):
            for net in nets:
                under.setdefault(net, []).append(start - 0.15 - k * 0.7)
        self.bottom = start - 0.7 * len(below) + 0.4 if below else self.gate_bottom
        found = {}
        for net, cx, height in strips:
            fitting = [level for level in over.get(net, []) if level + width / 2 < y + height - 0.3]
            for level in fitting:
                vias(1, cx - 0.145, level - width / 2, cx + 0.145, level + width / 2)
                found.setdefault((net, level, width), []).append(cx)
            for level in [] if fitting else under[net]:
                box(METAL[1], cx - STRIP / 2, level - 0.15, cx + STRIP / 2, y + 0.1)
                vias(1, cx - 0.145, level - 0.145, cx + 0.145, level + 0.145)
                found.setdefault((net, level, 0.3), []).append(cx)
        for (net, level, size), xs in found.items():
            self.straps.setdefault(net, []).append(strap(net, level, size, xs))


def tap(y, x0, x1, net):
    """A well tie (vdd) or substrate tie (vss) 1 um high along a row, with its Metal2 strap."""
    box(ACTIV, x0, y, x1, y + 1.0)
    if net == "vss":
        box(PSD, x0 - 0.18, y - 0.18, x1 + 0.18, y + 1.18)
    cuts(CONT, CUT, CUT + CUT_SPACE, x0 + 0.07, y + 0.07, x1 - 0.07, y + 0.93)
    box(METAL[1], x0, y + 0.02, x1, y + 0.98)
    vias(1, x0 + 0.1, y + 0.2, x1 - 0.1, y + 0.8)
    strap(net, y + 0.5, 0.6, [x0 + 0.3, x1 - 0.3], "tap")


# Kit devices from KLayout's PCells
#
# Each PCell is run in its own KLayout Python process and kept in build/gds/pcells.

MAKER = """
import json, os, sys
python = os.path.join(os.environ["KLAYOUT_PATH"], "python")
sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
import pya
import sg13g2_pycell_lib
name, kind, given, path = sys.argv[1], sys.argv[2], json.loads(sys.argv[3]), sys.argv[4]
layout = pya.Layout()
layout.technology_name = "sg13g2"
declaration = pya.Library.library_by_name("SG13_dev").layout().pcell_declaration(kind)
values = {one.name: given.get(one.name, one.default) for one in declaration.get_parameters()}
variant = layout.create_cell(kind, "SG13_dev", values)
cell = layout.create_cell(name)
cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
cell.flatten(True)
for index in layout.layer_indexes():
    if layout.get_info(index).layer == 63:
        cell.shapes(index).clear()
layout.write(path)
"""

made = {}


def pcell(kind, **given):
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(given.items())).replace(".", "p")
    if name not in made:
        path = OUT / "pcells" / f"{name}.gds"
        if not path.exists():
            path.parent.mkdir(parents=True, exist_ok=True)
            # The kit's PCell library writes fixed file names into the temporary folder, so
            # each run gets a folder of its own and two builds on one machine never collide.
            with tempfile.TemporaryDirectory(prefix="pcell-") as scratch:
                environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"), TMPDIR=scratch)
                python = os.environ.get("PYTHON_EXE", "python3")
                subprocess.run([python, "-c", MAKER, name, kind, json.dumps(given), str(path)], env=environment, check=True)
        cell = next(one for one in gdstk.read_gds(str(path)).cells if one.name == name)
        library.add(cell)
        made[name] = cell
    return made[name]


def place(cell, x, y):
    top.add(gdstk.Reference(cell, (snap(x), snap(y))))


def resistor(name, first, second, width, length, segments, x, y, pitch=None):
    """rppd in straight segments side by side from x, joined head to head by Metal1, ends on Metal2 straps."""
    owner.append(name)
    piece = snap(length / segments)
    cell = pcell("rppd", w=f"{width:g}u", l=f"{piece:g}u", b="0")
    pitch = pitch or width + 1.2
    for n in range(segments):
        place(cell, x + n * pitch, y)
    for n in range(segments - 1):
        head = y + piece + 0.13 if n % 2 == 0 else y - 0.43
        box(METAL[1], x + n * pitch + 0.02, head, x + (n + 1) * pitch + width - 0.02, head + 0.3)
    ends = []
    for net, n, upper in ((first, 0, False), (second, segments - 1, segments % 2 == 1)):
        middle = y + piece + 0.28 if upper else y - 0.28
        left = x + n * pitch
        vias(1, left + 0.02, middle - 0.15, left + width - 0.02, middle + 0.15)
        ends.append(strap(net, middle, 0.3, [left + 0.15, left + width - 0.15]))
    owner.pop()
    return ends


def mim(upper, lower, width, length, x, y):
    """A cap_cmim at (x, y). Its TopMetal1 plate leaves through the top edge to a Metal3 pad, and its
    Metal5 plate through the bottom edge to another: returns both pads."""
    place(pcell("cmim", w=f"{width:g}u", l=f"{length:g}u"), x, y)
    middle = x + width / 2
    pad = (middle, y + length + 2.6)
    # A plate under 2.24 um leaves too little TopMetal1 inside the MIM, so the tab covers it whole.
    box(METAL[6], middle - 1.5, y + length - 1.0 if width > 2.24 else y - 0.03, middle + 1.5, y + length + 3.9)
    box(METAL[5], pad[0] - 0.82, pad[1] - 0.82, pad[0] + 0.82, pad[1] + 0.82)
    vias(5, pad[0] - 0.82, pad[1] - 0.82, pad[0] + 0.82, pad[1] + 0.82)
    stack(*pad, 3, 5, 0.6)
    plate = (middle, y - 2.6)
    box(METAL[5], plate[0] - 1.5, y, plate[0] + 1.5, plate[1] - 0.8)
    stack(*plate, 3, 5, 0.6)
    return pad, plate


# Floorplan helpers

SWAP = {"outp": "outn", "x1": "x2", "f1": "f2", "u1": "u2", "ra1": "ra2", "rb1": "rb2", "rc1": "rc2", "z1": "z2"}
SWAP |= {second: first for first, second in SWAP.items()}


def fingers(first, gate, other, count):
    words = [first]
    for n in range(count):
        words += [gate, other if n % 2 == 0 else first]
    return words


def chain(*runs):
    words = list(runs[0])
    for run in runs[1:]:
        assert run[0] == words[-1], (words[-1], run[0])
        words += run[1:]
    return " ".join(words)


def mirror(text):
    return " ".join(SWAP.get(word, word) for word in reversed(text.split()))


def span(length, text):
    gates = len(text.split()) // 2
    return 2 * END + gates * length + (gates - 1) * INNER


def arrange(centre=None, left=(), right=(), gap=1.0, middle=0.0):
    """Islands (height, length, text) placed as one in the centre and the others outwards from it."""
    islands, edges = [], [middle, middle]
    if centre:
        islands.append((0.0, *centre))
        edges = [span(centre[1], centre[2]) / 2] * 2
    for side, group in ((-1, left), (1, right)):
        at = 0 if side < 0 else 1
        for height, length, text, *extra in group:
            width = span(length, text)
            edges[at] += sum(extra)
            islands.append((side * (edges[at] + gap + width / 2), height, length, text))
            edges[at] += gap + width
    return islands


def symmetric(centre=None, left=(), gap=1.0, middle=0.0):
    return arrange(centre, left, [(height, length, mirror(text)) for height, length, text in left], gap, middle)


# Rows, from the bottom up

rows = {}
cursor = [0.0]


def row(name, kind, islands, gap=1.0, **options):
    """Build a row and stack it on the one below, ties apart by gap."""
    found = Row(name, kind, islands, **options)
    found.move(cursor[0] + gap - found.lower)
    cursor[0] = found.upper + 1.0
    rows[name] = found
    return found


def alternate(first, second, count):
    return [first if n % 2 == 0 else second for n in range(count)]


# bias sinks, all gated by ibias
row("bias_n", "n", arrange(left=[(2.5, 1.0, chain(fingers("ibias", "ibias", "vss", 1), fingers("vss", "ibias", "vbpc", 2),
                                                   fingers("vss", "ibias", "vpark", 2), fingers("vss", "ibias", "vbp", 5)))], middle=40),
    top=[["ibias"]], tracks=[["vss"], ["ibias"]], below=[["vbpc"], ["vpark"], ["vbp"]])

# folding sinks, CMFB part
cmfb_units = alternate(fingers("vss", "vcmfb", "f1", 2), fingers("vss", "vcmfb", "f2", 2), 8)
row("sink_cmfb", "n", arrange((8, 1.0, chain(*cmfb_units))), top=[["vcmfb"]], tracks=[["vss"], ["f1"], ["f2"]] * 3)

# folding sinks, fixed part, with the bias and CMFB sinks beside them
fixed_units = alternate(fingers("vss", "vbn", "f1", 2), fingers("vss", "vbn", "f2", 2), 8)
cmfb_sinks = chain(*alternate(fingers("vss", "vcmfb", "nd", 2), fingers("vss", "dump", "nd2", 2), 4))
row("sink", "n", arrange((9.75, 2.0, chain(*fixed_units)), left=[(10, 2.0, "nvb vbn vss"), (9, 1.0, "vbnc vbnc ncb")],
                         right=[(8, 1.0, cmfb_sinks)], gap=1.5),
    top=[["vbn"], ["vbnc", "vcmfb"]], bottom=[["dump"]],
    tracks=[["vss"], ["ncb", "f1", "nd"], ["nvb", "f2", "nd2"], ["vbnc", "vss"], ["f1", "nd"], ["f2", "nd2"], ["vss"], ["f1"], ["f2"]])

# NMOS cascodes
cascode = " ".join(fingers("f1", "vbnc", "x1", 3))
row("cascode_n", "n", arrange(left=[(10, 1.0, cascode), (10, 1.0, mirror(cascode)), (10, 1.0, cascode), (11, 1.0, " ".join(fingers("vbn", "vbnc", "nvb", 2)))],
                              right=[(10, 1.0, mirror(cascode)), (10, 1.0, cascode), (10, 1.0, mirror(cascode)),
                                     (15, 1.0, " ".join(fingers("nd", "vbnc", "vcmfb", 3)), 9.0), (15, 1.0, " ".join(fingers("nd2", "vbnc", "dump", 3)))],
                              middle=0.3, gap=1.5),
    top=[["vbnc"]], tracks=[["nvb", "f1", "nd"], ["vbn", "f2", "vcmfb"], ["x1", "nd2"], ["x2", "dump"]] * 2)

# input pair, common centroid over two rows, dummies at both ends
pair_a = chain(["tail", "tail", "tail"], *alternate(fingers("tail", "inp", "f1", 2), fingers("tail", "inn", "f2", 2), 27), ["tail", "tail", "tail"])
pair_b = chain(["tail", "tail", "tail"], *alternate(fingers("tail", "inn", "f2", 2), fingers("tail", "inp", "f1", 2), 27), ["tail", "tail", "tail"])
row("pair_b", "p", arrange((20, 0.5, pair_b)), gap=2.0, top=[["inn"], ["tail"]], bottom=[["inp"]], tracks=[["tail"], ["f1"], ["f2"]] * 6)
row("pair_a", "p", arrange((20, 0.5, pair_a)), top=[["inp"], ["tail"]], bottom=[["inn"]], tracks=[["tail"], ["f1"], ["f2"]] * 6)

# tail, with the bias cascode sources beside it
row("tail", "p", arrange((15, 0.5, " ".join(fingers("vdd", "vbp", "tail", 48))), left=[(18, 0.5, "vbnc vbp vdd"), (18, 0.3, "vbpc vbpc vbpr")], gap=1.5),
    top=[["vbp"], ["vbpc"]], tracks=[["vbnc", "tail"], ["vbpr", "vdd"], ["vbpc", "tail"]] + [["vdd"], ["tail"]] * 5)

# first-stage loads: folding sources interdigitated, PMOS cascodes either side, CMFB pair and its shunt switch outside
loads = {"1a": ("x1", "u1"), "1b": ("x2", "u1"), "2a": ("x1", "u2"), "2b": ("x2", "u2")}
folding = chain(*[fingers("vdd", *loads[name], 2) for name in ("1a", "2a", "1b", "2b", "2b", "1b", "2a", "1a")])
pcascode = " ".join(fingers("u1", "vbpc", "x1", 12))
row("loads", "p", arrange((15, 0.5, folding), left=[(15, 0.3, pcascode), (12, 0.5, "vpark vpark vdd")],
                          right=[(15, 0.3, mirror(pcascode)), (12, 0.5, " ".join(fingers("sa", "cm", "vcmfb", 3))),
                                 (12, 0.5, " ".join(fingers("sb", "ref", "dump", 3))), (4, 0.13, "sa ccb dg")], gap=1.5),
    top=[["x1"], ["vbpc"], ["cm", "ccb"]], bottom=[["x2"], ["vpark", "ref"]],
    tracks=[["vdd", "dg"], ["u1", "vcmfb"], ["vpark", "u2", "sa"], ["x1", "x2"], ["dump"], ["sb"]] * 2)

# second stage PMOS interdigitated, bias mirror and CMFB tails beside it
second = chain(*alternate(fingers("vdd", "x1", "outp", 2), fingers("vdd", "x2", "outn", 2), 20))
bias_p = chain(fingers("vbp", "vbp", "vdd", 3), fingers("vdd", "vbp", "vbnu", 3), fingers("vbnu", "vbpc", "vbn", 3))
cmfb_tails = chain(*alternate(fingers("vdd", "vbp", "sa", 2), fingers("vdd", "vbp", "sb", 2), 6))
row("second_p", "p", arrange((15, 0.5, second), left=[(15, 0.5, bias_p)], right=[(15, 0.5, cmfb_tails)], gap=6.0),
    top=[["x1"], ["vbp"]], bottom=[["x2"], ["vbpc"]],
    tracks=[["vdd"], ["vbp", "outp", "sa"], ["vbnu", "outn", "sb"]] + [["vdd"], ["vbn", "outp", "sa"], ["vbp", "outn", "sb"], ["vdd"], ["vbnu", "outp"], ["vbn", "outn"]] + [["vdd"], ["outp"], ["outn"]])

# reset switches of the first-stage plates and the output plates
row("switch_p", "p", symmetric(left=[(10, 0.13, " ".join(fingers("ra1", "ccb", "x1", 40))), (10, 0.13, " ".join(fingers("outp", "ccb", "rc1", 4)))], middle=3.0),
    top=[["ccb"]], tracks=[["rc1", "rc2"], ["outp", "outn"], ["ra1", "ra2"], ["x1", "x2"]] * 2)

# second stage NMOS, output switches and the plate keepers
second_n = " ".join(["outp", "vbn", "vss", "vbn", "outn", "vbn", "vss", "vbn"] * 4 + ["outp", "vbn", "vss", "vbn", "outn"])
row("second_n", "n", symmetric((10, 2.0, second_n), left=[(10, 0.13, " ".join(fingers("rc1", "cc", "outp", 4))), (0.3, 10.0, "vpark ccb rb1"),
                                                          (0.3, 10.0, "vcm ccb rc1")], gap=1.5),
    gap=1.5, split=1.5, top=[["vbn"], ["ccb"]], bottom=[["cc"]], tracks=[["vss"], ["outp"], ["outn"], ["rc1", "rc2"]] * 2,
    below=[["rb1", "rb2"], ["vpark"], ["vcm"], ["rc1", "rc2"]])


def y_of(name, net, kind="strap"):
    return min(one.y for one in straps if one.net == net and one.owner == f"{name}/{kind}")


# Resistors

R = rows
resistor("rcb", "vss", "ncb", 0.5, 34.0, 2, -52.0, R["bias_n"].upper + 3.0)
resistor("rpb", "vbpr", "vdd", 0.5, 19.0, 1, -47.0, R["bias_n"].upper + 5.0)
resistor("rrb", "vss", "ref", 0.5, 192.0, 8, 30.0, -5.0, 1.7)
resistor("rrt", "ref", "vcm", 0.5, 192.0, 8, 30.0 + 8 * 1.7, -5.0, 1.7)
resistor("rdeg", "sa", "sb", 0.5, 5.8, 1, 44.0, R["tail"].y + 3.0)
resistor("rdeg2", "dg", "sb", 0.5, 3.85, 1, 46.0, R["tail"].y + 5.95)
base = R["second_n"].upper + 0.5
level = base + 2.0
for side in (-1, 1):
    one = "1" if side < 0 else "2"
    resistor("rza", "ra" + one, "rb" + one, 2.0, 3.5, 1, -10.0 if side < 0 else 8.0, level)
    resistor("rz", "x" + one, "z" + one, 2.0, 2.3, 1, -16.0 if side < 0 else 14.0, level)

# Miller capacitors, CMFB reference capacitors

miller = {side: mim("z1" if side < 0 else "z2", "outp" if side < 0 else "outn", 6.3, 6.3, side * 20.0 - 3.15, base + 6.0) for side in (-1, 1)}
crt = mim("vcm", "ref", 5.1, 5.1, 60.0, -4.0)
crb = mim("ref", "vss", 1.5, 1.5, 68.5, -4.0)

# Reset capacitors: two halves a side in a column beside the core, bottom plates joined on Metal5.
# Each top plate has its own pad at the inner edge, because TopMetal1 may not bridge the 0.6 um
# between two MIMs; a Metal4 riser joins the pads.
reset_plates = {}
half = pcell("cmim", w="44.7u", l="89.4u")
ceiling = R["second_n"].upper
for side in (-1, 1):
    inner = side * 57.0
    x0 = min(inner, inner + side * 44.7)
    place(half, x0, ceiling - 180.8)
    place(half, x0, ceiling - 89.4)
    box(METAL[5], x0 - 0.6, ceiling - 181.4, x0 + 45.3, ceiling + 0.6)
    plate = (inner - side * 5.5, ceiling - 9.0)
    box(METAL[5], inner, plate[1] - 1.5, plate[0] - side * 1.5, plate[1] + 1.5)
    stack(*plate, 4, 5, 1.2)
    for pad in ((inner - side * 3.0, ceiling - 4.0), (inner - side * 3.0, ceiling - 95.0)):
        box(METAL[6], inner + side * 3.0, pad[1] - 1.5, pad[0] - side * 1.5, pad[1] + 1.5)
        box(METAL[5], pad[0] - 0.82, pad[1] - 0.82, pad[0] + 0.82, pad[1] + 0.82)
        vias(5, pad[0] - 0.82, pad[1] - 0.82, pad[0] + 0.82, pad[1] + 0.82)
        stack(*pad, 4, 5, 0.6)
    wire(4, pad[0], ceiling - 95.0, pad[0], ceiling - 4.0, 1.2)
    reset_plates[side] = (pad[0], ceiling - 4.0), plate

# Output inverter of cc

inverter = gdstk.read_gds(str(KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds")).cells
inverter = next(cell for cell in inverter if cell.name == "sg13g2_inv_1").copy("sg13g2_inv_1")
inverter.remove(*inverter.labels)
library.add(inverter)
place(inverter, -0.72, base)
pin_a, pin_y = base + 1.68, base + 2.35
vias(1, -0.345, pin_a - 0.095, -0.155, pin_a + 0.095)
box(METAL[2], -1.9, pin_a - 0.2, -0.15, pin_a + 0.2)
vias(1, 0.155, pin_y - 0.095, 0.345, pin_y + 0.095)
box(METAL[2], 0.15, pin_y - 0.2, 1.9, pin_y + 0.2)
vias(1, -0.5, base - 0.15, 0.5, base + 0.15)
box(METAL[2], -1.8, base - 0.3, 1.8, base + 0.3)
vias(1, -0.5, base + 3.63, 0.5, base + 3.93)
box(METAL[2], -0.5, base + 3.58, 5.3, base + 3.98)

# Trunks of the core


def span_of(first, last):
    return R[first].lower, R[last].upper + 1.0


rz_bottom, rb_level = level - 0.28, level + 3.5 + 0.28
for side in (-1, 1):
    f, x, out, rc, rb, ra, z = ("f1", "x1", "outp", "rc1", "rb1", "ra1", "z1") if side < 0 else ("f2", "x2", "outn", "rc2", "rb2", "ra2", "z2")
    own_input = "inp" if side < 0 else "inn"
    trunk("tail", side * 6.0, *span_of("pair_b", "tail"), ["pair", "tail"])
    trunk("tail", side * 14.0, *span_of("pair_b", "tail"), ["pair", "tail"])
    trunk(own_input, side * 1.0, *span_of("pair_b", "pair_a"), [])
    for x_f in (8.0, 17.0):
        trunk(f, side * x_f, *span_of("sink_cmfb", "pair_a"), ["sink", "cascode"])
    trunk("vss", side * 3.0, -9.0 if side > 0 else R["sink_cmfb"].lower, R["cascode_n"].upper + 1.0, ["rrb"])
    trunk("vdd", side * 24.0, *span_of("pair_b", "switch_p"), ["tail/tap", "loads/tap", "second_p/tap", "switch_p/tap"], width=1.0)
    trunk("vdd", side * 3.5, *span_of("tail", "second_p"), [])
    trunk("vss", side * 12.0, *span_of("second_n", "second_n"), [])
    trunk(x, side * 27.5, R["cascode_n"].lower, rz_bottom + 0.2, ["cascode", "loads", "second_p/gate", "switch_p", "rz"])
    pad, plate = miller[side]
    trunk(out, side * 20.0, R["second_p"].lower, plate[1], ["second_p", "switch_p"])
    trunk(rc, side * 30.0, *span_of("switch_p", "second_n"), ["switch_p", "second_n"])
    trunk(rb, side * 31.2, R["second_n"].lower, rb_level + 0.3, ["second_n"])
    trunk(ra, side * 9.0, R["switch_p"].lower, rz_bottom + 0.2, [])
    stack(side * 31.2, rb_level, 3, 4, 0.3)
    stack(side * 9.0, rb_level, 2, 4, 0.3)
    wire(4, reset_plates[side][0][0], rb_level, side * 9.0, rb_level, 0.6)
    wire(4, reset_plates[side][0][0], rb_level, reset_plates[side][0][0], reset_plates[side][0][1], 1.2)
    stack(side * 30.0, reset_plates[side][1][1], 3, 4, 0.3)
    wire(4, reset_plates[side][1][0], reset_plates[side][1][1], side * 30.0, reset_plates[side][1][1], 1.0)
    trunk(z, side * 15.0, level + 2.0, pad[1], [])
    wire(3, side * 15.0, pad[1], pad[0], pad[1], 0.6)

# inverter, cc and ccb
trunk("cc", -1.5, R["second_n"].lower, pin_a + 0.2)
trunk("ccb", 1.5, R["switch_p"].lower, pin_y + 0.2)
vias(2, -1.8, pin_a - 0.2, -1.2, pin_a + 0.2)
vias(2, 1.2, pin_y - 0.2, 1.8, pin_y + 0.2)
trunk("ccb", 40.4, *span_of("loads", "switch_p"), ["loads/gate", "switch_p/gate"])
trunk("vdd", 5.0, R["switch_p"].upper, base + 3.98, [])
vias(2, 4.7, base + 3.58, 5.3, base + 3.98)

# bias side
trunk("vbp", -33.0, *span_of("bias_n", "second_p"), ["bias_n", "tail/gate", "second_p"])
trunk("vbpc", -34.2, *span_of("bias_n", "second_p"), ["bias_n", "tail", "loads/gate", "second_p/gate"])
trunk("vbn", -35.4, *span_of("sink", "second_n"), ["sink/gate", "cascode", "second_p", "second_n/gate"])
trunk("vbnc", -36.6, *span_of("sink", "tail"), ["sink", "cascode_n/gate", "tail"])
trunk("vbpr", -37.8, R["bias_n"].upper + 4.0, R["tail"].upper, ["rpb", "tail"])
trunk("vdd", -39.0, R["bias_n"].upper + 20.0, R["pair_b"].lower + 1.0, ["rpb", "pair_b/tap"])
trunk("vpark", -40.2, *span_of("bias_n", "second_n"), ["bias_n", "loads", "second_n"])
trunk("vss", -44.0, *span_of("bias_n", "second_n"), ["bias_n/tap", "sink/tap"])
trunk("vss", -53.5, R["bias_n"].lower, R["bias_n"].upper + 3.0, ["rcb", "bias_n/tap"])
trunk("nvb", -31.8, *span_of("sink", "cascode_n"), ["sink", "cascode"])
trunk("ncb", -30.6, R["bias_n"].upper + 2.0, R["sink"].upper, ["rcb", "sink"])
trunk("ibias", -54.9, R["bias_n"].y, R["bias_n"].upper, ["bias_n"])

# CMFB side
trunk("nd", 30.0, *span_of("sink", "cascode_n"), ["sink"])
trunk("vcmfb", 32.5, *span_of("sink_cmfb", "loads"), ["sink_cmfb", "sink/gate", "loads"])
trunk("nd2", 34.6, *span_of("sink", "cascode_n"), ["sink", "cascode_n"])
trunk("dump", 36.4, *span_of("sink", "loads"), ["sink/gate", "loads"])
trunk("sa", 38.0, R["tail"].y + 2.0, R["second_p"].upper, ["loads", "second_p", "rdeg"])
trunk("sb", 39.2, R["tail"].y + 8.5, R["second_p"].upper, ["loads", "second_p", "rdeg"])
trunk("dg", 41.6, R["tail"].y + 5.0, R["loads"].y + 1.5, ["loads", "rdeg2"])
trunk("ref", 42.95, -6.8, R["loads"].upper, ["rrb", "rrt", "loads/gate"])
trunk("vcm", 48.5, -5.6, R["second_n"].upper, ["rrt"])
for (x, y), net in ((crt[0], "vcm"), (crt[1], "ref"), (crb[0], "ref"), (crb[1], "vss")):
    target = {"vcm": 48.5, "ref": 42.95, "vss": 3.0}[net]
    y = {"vss": -9.0}.get(net, y)
    wire(4, x, y, target, y, 0.6)
    if net == "vss":
        wire(4, x, crb[1][1], x, y, 0.6)
    stack(target, y, 3, 4, 0.3)

# ports
for net, metal, x, y in (("inp", 3, -1.0, R["pair_a"].lower), ("inn", 3, 1.0, R["pair_a"].lower), ("outp", 3, -20.0, R["second_n"].upper),
                         ("outn", 3, 20.0, R["second_n"].upper), ("vcm", 3, 48.5, R["loads"].y), ("cm", 2, 20.1, y_of("loads", "cm", "gate")),
                         ("cc", 3, -1.5, R["second_n"].y), ("ibias", 3, -54.9, R["bias_n"].upper - 0.5), ("vdd", 3, -24.0, R["loads"].y),
                         ("vss", 3, -44.0, R["pair_a"].y)):
    label(net, metal, x, y)


def main():
    for one in straps:
        one.draw()
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / "ota.gds"))


if __name__ == "__main__":
    main()
