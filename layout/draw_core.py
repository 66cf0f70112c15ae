"""Draws lna_core, the cascode, sinker and replica mirror of meisink, on SKY130 layers.

Run with a Python that has klayout ($PYTHON_EXE): python layout/draw_core.py [build/gds/lna_core.gds]
"""

import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# cut between a metal and the next: (layer, size, space, enclosure on both sides)
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "m1": ("via", 0.15, 0.17, 0.085),
    "m2": ("via2", 0.2, 0.2, 0.085),
    "m3": ("via3", 0.2, 0.2, 0.09),
    "m4": ("via4", 0.8, 0.8, 0.31),
}

GRID = 0.005
PITCH_SD = 0.29  # source and drain stripe, one licon wide
STRAP = (0.2, 0.53)  # gate strap, above the channel end
PAD = (0.76, 1.09)  # dummy gate pad, beyond the strap

# sizes still open to retuning: edit here when the schematic changes
CASCODE_FINGERS = 80  # XM2, 3 um fingers
SINKER_FINGERS = 80  # XMP, 5 um fingers
SINKER = {
    "XMPC": {"fingers": 20},  # 5 um fingers, in pairs inside Mp's units
    "XMD": {"fingers": 8},  # 5 um fingers, in pairs among Mp's units
    "XMDC": {"fingers": 2},  # 5 um fingers, beside the row
    "XRB": {"w": 0.69, "l": 24.2},
    "XCVCP": {"w": 30.0, "l": 30.0},
    "XCPX": {"w": 24.15, "l": 2.75},
}


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(snap(value) * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)
        return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        """A centred array of square cuts inside the box; none where the box is too small."""
        pitch = size + space
        count_x = max(0, math.floor((x2 - x1 - size) / pitch + 1e-6) + 1)
        count_y = max(0, math.floor((y2 - y1 - size) / pitch + 1e-6) + 1)
        start_x = x1 + math.floor(((x2 - x1) - (count_x * pitch - space)) / 2 / GRID + 1e-6) * GRID
        start_y = y1 + math.floor(((y2 - y1) - (count_y * pitch - space)) / 2 / GRID + 1e-6) * GRID
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.rect(layer, x, y, x + size, y + size)
        return count_x * count_y

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal from bottom to top over the box, with every cut between them."""
        first, last = METALS.index(bottom), METALS.index(top)
        for metal in METALS[first:last + 1]:
            self.rect(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            layer, size, space, margin = CUTS[metal]
            if not self.cuts(layer, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin):
                raise ValueError(f"no {layer} fits in ({x1:g}, {y1:g}, {x2:g}, {y2:g})")

    def label(self, metal, text, x1, y1, x2, y2):
        number = LAYERS[metal][0]
        self.rect(metal, x1, y1, x2, y2)
        pin = self.layout.layer(number, 16)
        self.cell.shapes(pin).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        text_layer = self.layout.layer(number, 5)
        self.cell.shapes(text_layer).insert(db.Text(text, nm((x1 + x2) / 2), nm((y1 + y2) / 2)))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# Transistor rows

class Row:
    """One diffusion with vertical fingers. gates names each finger's gate net and regions each
    source or drain stripe's net, left to right. A finger whose gate and both stripes share a net
    is a dummy: it gets its own gate pad beyond the strap, tied to its outer stripe. The stripes of a
    bare net carry li alone, with met1 only where a bar lands, to keep the net's sidewall capacitance low."""

    def __init__(self, drawing, kind, x0, y0, w, l, gates, regions, straps=("top", "bottom"), bare=()):
        assert len(regions) == len(gates) + 1
        self.d, self.kind, self.x0, self.y0, self.w, self.l = drawing, kind, x0, y0, w, l
        self.gates, self.regions, self.straps, self.bare = gates, regions, straps, bare
        self.pitch = l + PITCH_SD
        self.x1 = x0 + len(gates) * l + len(regions) * PITCH_SD
        self.y1 = y0 + w
        self.pieces = []  # (net, side, x1, y1, x2, y2) of every strap piece's metal 1
        self.draw()

    def finger_x(self, index):
        return self.x0 + PITCH_SD + self.l / 2 + index * self.pitch

    def region_x(self, index):
        return self.x0 + PITCH_SD / 2 + index * self.pitch

    def dummy(self, index):
        return self.gates[index] == self.regions[index] == self.regions[index + 1]

    def outer_region(self, index):
        """The stripe on the dummy's far side from the active fingers."""
        return index + 1 if index > 0 and not self.dummy(index - 1) else index

    def level(self, side, offsets):
        low, high = offsets
        if side == "top":
            return self.y1 + low, self.y1 + high
        return self.y0 - high, self.y0 - low

    def runs(self):
        found, start = [], None
        for index, net in enumerate(self.gates + [None]):
            active = index < len(self.gates) and not self.dummy(index)
            if start is not None and (not active or net != self.gates[start]):
                found.append((start, index - 1))
                start = None
            if active and start is None:
                start = index
        return found

    def draw(self):
        d, w = self.d, self.w
        d.rect("diff", self.x0, self.y0, self.x1, self.y1)
        d.rect("nsdm" if self.kind == "nfet" else "psdm", self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)

        # source and drain stripes
        for index in range(len(self.regions)):
            x = self.region_x(index)
            d.rect("li", x - 0.085, self.y0 + 0.02, x + 0.085, self.y1 - 0.02)
            d.cuts("licon", 0.17, 0.17, x - 0.085, self.y0 + 0.1, x + 0.085, self.y1 - 0.1)
            if self.regions[index] not in self.bare:
                d.cuts("mcon", 0.17, 0.19, x - 0.085, self.y0 + 0.1, x + 0.085, self.y1 - 0.1)
                d.rect("m1", x - 0.13, self.y0 + 0.04, x + 0.13, self.y1 - 0.04)

        # fingers, reaching their strap or their dummy pad
        for index in range(len(self.gates)):
            x = self.finger_x(index)
            reach = {side: (PAD if self.dummy(index) else STRAP)[1] if side in self.straps else 0.15 for side in ("top", "bottom")}
            d.rect("poly", x - self.l / 2, self.y0 - reach["bottom"], x + self.l / 2, self.y1 + reach["top"])

        for side in self.straps:
            self.draw_straps(side)
            self.draw_dummy_pads(side)
            padded = any(self.dummy(index) for index in range(len(self.gates)))
            y1, y2 = self.level(side, (STRAP[0] - 0.02, (PAD if padded else STRAP)[1] + 0.02))
            d.rect("npc", self.x0 - 0.1, y1, self.x1 + 0.1, y2)

    def draw_straps(self, side):
        d = self.d
        y1, y2 = self.level(side, STRAP)
        for first, last in self.runs():
            net = self.gates[first]
            x1, x2 = self.finger_x(first) - self.l / 2, self.finger_x(last) + self.l / 2
            if x2 - x1 < 0.27:
                middle = (x1 + x2) / 2
                x1, x2 = middle - 0.135, middle + 0.135
            d.rect("poly", x1, y1, x2, y2)
            span = x2 - x1 - 0.1
            count = max(1, min(last - first + 1, math.floor((span - 0.17) / 0.36 + 1e-6) + 1))
            if count == 1:
                places = [(x1 + x2) / 2 - 0.085]
            else:
                step = math.floor((span - 0.17) / (count - 1) / GRID) * GRID
                places = [x1 + 0.05 + n * step for n in range(count)]
            for x in places:
                d.rect("licon", x, y1 + 0.08, x + 0.17, y2 - 0.08)
                d.rect("mcon", x, y1 + 0.08, x + 0.17, y2 - 0.08)
            d.rect("li", x1, y1, x2, y2)
            d.rect("m1", x1, y1, x2, y2)
            self.pieces.append((net, side, x1, y1, x2, y2))

            # diode connection: a stripe inside the run, or beyond a dummy next to it, on the gate's net
            for index in range(first + 1, last + 1):
                if self.regions[index] == net:
                    self.tie(index, side)
            for neighbour, outer in ((first - 1, first - 1), (last + 1, last + 2)):
                if 0 <= neighbour < len(self.gates) and self.dummy(neighbour) and self.regions[outer] == net:
                    x = self.region_x(outer)
                    d.rect("m1", min(x1, x - 0.13), y1, max(x2, x + 0.13), y2)
                    self.tie(outer, side)

    def tie(self, index, side):
        x = self.region_x(index)
        y1, y2 = self.level(side, (-0.04, STRAP[1]))
        self.d.rect("m1", x - 0.13, y1, x + 0.13, y2)

    def draw_dummy_pads(self, side):
        d = self.d
        y1, y2 = self.level(side, PAD)
        for index in range(len(self.gates)):
            if not self.dummy(index):
                continue
            x = self.finger_x(index)
            half = max(self.l / 2, 0.135)
            outer = self.outer_region(index)
            rx = self.region_x(outer)
            d.rect("poly", x - half, y1, x + half, y2)
            d.rect("licon", x - 0.085, y1 + 0.08, x + 0.085, y2 - 0.08)
            d.rect("mcon", x - 0.085, y1 + 0.08, x + 0.085, y2 - 0.08)
            d.rect("li", x - half, y1, x + half, y2)
            d.rect("m1", min(x - half, rx - 0.13), y1 + 0.02, max(x + half, rx + 0.13), y2 - 0.02)
            sy1, sy2 = self.level(side, (-0.04, PAD[1] - 0.02))
            d.rect("m1", rx - 0.13, sy1, rx + 0.13, sy2)

    def bar(self, net, low, high, via2=True):
        """An m2 bar across the row from low to high above the diffusion's bottom, with via1 on every stripe of
        the net and via2 above them. Returns the bar's box."""
        d = self.d
        y1, y2 = self.y0 + low, self.y0 + high
        xs = [self.region_x(index) for index, each in enumerate(self.regions) if each == net]
        box = d.rect("m2", min(xs) - 0.2, y1, max(xs) + 0.2, y2)
        for x in xs:
            if net in self.bare:
                d.rect("mcon", x - 0.085, (y1 + y2) / 2 - 0.085, x + 0.085, (y1 + y2) / 2 + 0.085)
                d.rect("m1", x - 0.13, y1, x + 0.13, y2)
            d.cuts("via", 0.15, 0.17, x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085)
            if via2:
                d.cuts("via2", 0.2, 0.2, x - 0.1, y1 + 0.085, x + 0.1, y2 - 0.085)
        return box

    def gate_bus(self, net, x1, x2):
        """m2 along each strap level from x1 to x2, with via1 on every strap piece of the net."""
        d, boxes = self.d, {}
        for side in self.straps:
            y1, y2 = self.level(side, STRAP)
            boxes[side] = d.rect("m2", x1, y1, x2, y2)
            for each, piece_side, px1, py1, px2, py2 in self.pieces:
                if each == net and piece_side == side:
                    d.cuts("via", 0.15, 0.17, px1 + 0.055, py1 + 0.085, px2 - 0.055, py2 - 0.085)
        return boxes


def ring(drawing, kind, x1, y1, x2, y2, width=0.41):
    """A tap ring just outside the box: p taps to the substrate or n taps in n-well, with li and m1 over it."""
    d = drawing
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [(outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
             (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)]
    implant = "psdm" if kind == "p" else "nsdm"
    for sx1, sy1, sx2, sy2 in sides:
        d.rect("tap", sx1, sy1, sx2, sy2)
        d.rect("li", sx1, sy1, sx2, sy2)
        d.rect("m1", sx1, sy1, sx2, sy2)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        d.cuts("licon", 0.17, 0.17, sx1 + 0.12, sy1 + 0.12, sx2 - 0.12, sy2 - 0.12)
        d.cuts("mcon", 0.17, 0.19, sx1 + 0.12, sy1 + 0.12, sx2 - 0.12, sy2 - 0.12)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        d.cuts("licon", 0.17, 0.17, sx1 + 0.12, sy1 + 0.3, sx2 - 0.12, sy2 - 0.3)
        d.cuts("mcon", 0.17, 0.19, sx1 + 0.12, sy1 + 0.3, sx2 - 0.12, sy2 - 0.3)
    d.rect(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y1 + 0.125)
    d.rect(implant, outer[0] - 0.125, y2 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    d.rect(implant, outer[0] - 0.125, y1, x1 + 0.125, y2)
    d.rect(implant, x2 - 0.125, y1, outer[2] + 0.125, y2)
    if kind == "n":
        d.rect("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    return outer


# Passives

def mim(drawing, x1, y1, w, l):
    """cap_mim_m3_1 with its plate at (x1, y1): met3 bottom plate 0.2 um around, via3 over the plate to met4."""
    d = drawing
    d.rect("capm", x1, y1, x1 + w, y1 + l)
    bottom = d.rect("m3", x1 - 0.2, y1 - 0.2, x1 + w + 0.2, y1 + l + 0.2)
    top = d.rect("m4", x1 + 0.195, y1 + 0.195, x1 + w - 0.195, y1 + l - 0.195)
    d.cuts("via3", 0.2, 0.2, x1 + 0.3, y1 + 0.3, x1 + w - 0.3, y1 + l - 0.3)
    return {"capm": (x1, y1, x1 + w, y1 + l), "bottom": bottom, "top": top}


def high_po(drawing, x1, y1, w, l):
    """res_high_po of the kit's width w, upright, with its two heads' met1 boxes returned low end first.
    The body's marker is drawn exactly l long. Magic cuts 0.08 um of contact overlap from each end of the body and
    adds 0.16 um back, so it extracts l."""
    d = drawing
    head = 2.08
    length = l + 2 * head
    box = lambda a1, b1, a2, b2: (x1 + a1, y1 + b1, x1 + a2, y1 + b2)
    d.rect("poly", *box(0, 0, w, length))
    d.rect("polyres", *box(0, head, w, head + l))
    side = max(0.2, snap((1.27 - w) / 2 + GRID / 2))  # rpm at least 1.27 wide
    d.rect("rpm", *box(-side, -0.2, w + side, length + 0.2))
    d.rect("psdm", *box(-0.11, -0.11, w + 0.11, length + 0.11))
    d.rect("npc", *box(-0.095, -0.095, w + 0.095, length + 0.095))
    count = math.floor((w - 0.69) / 0.71 + 1e-6) + 1
    start = snap((w - (count - 1) * 0.71 - 0.19) / 2)
    heads = []
    ends = (((0.08, head), (0, head + 0.08), (0.06, head + 0.025)),
            ((head + l, length - 0.08), (head + l - 0.08, length), (head + l - 0.025, length - 0.06)))
    for (c1, c2), (l1, l2), (m1, m2) in ends:
        for n in range(count):
            a = start + n * 0.71
            d.rect("licon", *box(a, c1, a + 0.19, c2))
        d.rect("li", *box(0, l1, w, l2))
        metal = box(0.02, m1, w - 0.02, m2)
        d.cuts("mcon", 0.17, 0.19, metal[0] + 0.06, metal[1] + 0.06, metal[2] - 0.06, metal[3] - 0.06)
        heads.append(d.rect("m1", *metal))
    return heads


# Sinker

def spread(slots, count):
    """count of the slots, spread evenly and mirrored about the centre. An odd count puts one
    on the slot just right of the centre when slots is even."""
    half = {math.floor((k + 0.5) * slots / count) for k in range(count // 2)}
    chosen = half | {slots - 1 - slot for slot in half}
    if count % 2:
        chosen.add(slots // 2)
    return chosen


def sinker_row(d, x0, y0):
    """Mp, its cascode Mpc and the bias device Md in one diffusion, in units with VDD outside and a
    dummy at each end. An Mp unit is two fingers about a PX drain, a cascode unit puts two Mpc fingers
    between the two PX drains of an Mp unit, so PX stays in the diffusion there, and a bias unit is two
    Md fingers about a DX drain."""
    pairs = SINKER_FINGERS // 2
    bias = spread(pairs + SINKER["XMD"]["fingers"] // 2, SINKER["XMD"]["fingers"] // 2)
    cascoded = spread(pairs, SINKER["XMPC"]["fingers"] // 2)
    gates, regions = ["VDD"], ["VDD", "VDD"]
    pair = 0
    for slot in range(pairs + len(bias)):
        if slot in bias:
            gates += ["IBP", "IBP"]
            regions += ["DX", "VDD"]
            continue
        if pair in cascoded:
            gates += ["PGM", "VCP", "VCP", "PGM"]
            regions += ["PX", "X", "PX", "VDD"]
        else:
            gates += ["PGM", "PGM"]
            regions += ["PX", "VDD"]
        pair += 1
    gates.append("VDD")
    regions.append("VDD")
    return Row(d, "pfet", x0, y0, 5.0, 0.15, gates, regions, bare=("X", "PX", "DX"))


def bias_cascode(d, x0, y0):
    """Mdc on its own diffusion, its DX sources outside, strapped at the bottom only."""
    fingers = SINKER["XMDC"]["fingers"]
    regions = [("DX", "IBP")[index % 2] for index in range(fingers + 1)]
    return Row(d, "pfet", x0, y0, 5.0, 0.15, ["VCP"] * fingers, regions, straps=("bottom",))


def ties(d, row, net, track):
    """m1 from each of the net's bottom strap pieces down to an m2 track, with a via1 there."""
    for each, side, px1, py1, px2, py2 in row.pieces:
        if each == net and side == "bottom":
            d.rect("m1", px1, track[0], px2, py2)
            d.cuts("via", 0.15, 0.17, px1 + 0.055, track[0] + 0.085, px2 - 0.055, track[1] - 0.085)


def bias_resistor(d, x0, top, ibp_track):
    """Rb upright with its body ending at top: its IBP head up on met4 to the IBP track, its PG head
    stacked to met3 and returned."""
    device = SINKER["XRB"]
    low, high = high_po(d, x0, top - device["l"] - 4.16, device["w"], device["l"])
    d.stack("m1", "m4", *high)
    d.rect("m4", high[0], high[1], high[2], ibp_track[1])
    d.stack("m2", "m4", high[0], ibp_track[0], high[2], ibp_track[1])
    d.stack("m1", "m3", *low)
    return low


# Floorplan

def draw(d):
    xn, base = 10.0, 50.0  # M1's left diffusion edge and its bottom

    # cascode: M1 in two halves about the replica, M2 above from M1's left end toward the sinker
    half = ["S"] + ["GM1"] * 20 + ["S"], ["S", "S"] + ["X", "S"] * 10 + ["S"]
    left = Row(d, "nfet", xn, base, 4.0, 0.15, *half)
    # the replica's extra 0.3 um goes 0.2 um down and 0.1 um up, not evenly, because its dummy pads
    # above must keep the npc space to M2's
    centre = Row(d, "nfet", left.x1 + 0.8, base - 0.2, 4.3, 0.15, ["VSS", "IBN", "IBN"], ["VSS", "VSS", "IBN", "IBN"])
    right = Row(d, "nfet", centre.x1 + 0.8, base, 4.0, 0.15, *half)
    m1_right = right.x1
    cascode = Row(d, "nfet", xn + 2.19, base + 6.6, 3.0, 0.15, ["D"] + ["CG"] * CASCODE_FINGERS + ["D"],
                  ["D", "D"] + ["X", "D"] * (CASCODE_FINGERS // 2) + ["D"])
    pull_down = Row(d, "nfet", xn - 1.2, base + 7.6, 1.0, 0.5, ["PD"], ["VSS", "IBN"], straps=("top",))
    gate_switch_n = Row(d, "nfet", cascode.x1 + 1.44, base + 7.2, 2.0, 0.15, ["PD"], ["CG", "VSS"], straps=("top",))
    inner = (xn - 1.9, base - 1.65, gate_switch_n.x1 + 1.92, base + 11.25)
    nring = ring(d, "p", *inner)

    for row in (left, right):
        row.bar("S", 0.25, 1.75)
        row.bar("X", 2.25, 3.75)
    centre.bar("VSS", 0.45, 1.95, via2=False)
    centre.bar("IBN", 2.45, 3.95, via2=False)
    cascode.bar("X", 0.2, 1.3)
    cascode.bar("D", 1.75, 2.8)

    # M1's gate: each half strapped at both ends, the halves joined on met4 below
    left_end = max(px2 for net, side, px1, py1, px2, py2 in left.pieces)
    right_start = min(px1 for net, side, px1, py1, px2, py2 in right.pieces)
    left.gate_bus("GM1", xn - 1.0, left_end)
    right.gate_bus("GM1", right_start, m1_right + 1.0)
    d.rect("m2", xn - 1.0, base - 0.53, xn - 0.6, base + 4.53)
    d.rect("m2", m1_right + 0.6, base - 0.53, m1_right + 1.0, base + 4.53)
    d.stack("m2", "m4", xn - 1.4, base - 0.95, xn - 0.6, base - 0.2)
    d.stack("m2", "m4", m1_right + 0.6, base - 0.95, m1_right + 1.4, base - 0.2)
    d.rect("m4", xn - 1.4, base - 0.95, m1_right + 1.4, base - 0.2)

    # replica: VSS down to the ring, IBN up to its track
    vss_x = centre.region_x(0) - 0.13, centre.region_x(1) + 0.13
    d.rect("m2", vss_x[0], inner[1] - 0.41, vss_x[1], base + 1.75)
    d.cuts("via", 0.15, 0.17, vss_x[0] + 0.085, inner[1] - 0.41 + 0.085, vss_x[1] - 0.085, inner[1] - 0.085)
    ibn_x = centre.region_x(2) - 0.13, centre.region_x(3) + 0.13
    ibn_track = (base + 4.7, base + 5.1)
    d.rect("m2", ibn_x[0], base + 2.25, ibn_x[1], ibn_track[1])

    # M2's gate, and its switches
    cascode.gate_bus("CG", cascode.x0 - 1.0, cascode.x1 + 1.0)
    cg_left = (cascode.x0 - 1.0, cascode.x0 - 0.6)
    cg_right = (cascode.x1 + 0.6, cascode.x1 + 1.0)
    for x1, x2 in (cg_left, cg_right):
        d.rect("m2", x1, base + 6.07, x2, base + 10.13)
    x = gate_switch_n.region_x(0)
    d.cuts("via", 0.15, 0.17, x - 0.075, base + 7.6, x + 0.075, base + 8.8)
    d.rect("m2", cg_right[0], base + 7.5, x + 0.13, base + 8.9)
    x = gate_switch_n.region_x(1)
    d.rect("m1", x - 0.13, base + 7.5, inner[2], base + 8.9)
    x = pull_down.region_x(0)
    d.rect("m1", inner[0], base + 7.8, x + 0.13, base + 8.4)
    x = pull_down.region_x(1)
    d.cuts("via", 0.15, 0.17, x - 0.075, pull_down.y0 + 0.125, x + 0.075, pull_down.y1 - 0.125)
    d.rect("m2", x - 0.13, ibn_track[0], x + 0.13, pull_down.y1 - 0.04)

    # PD along the inside of the ring's top, out to the left edge
    pd_track = (base + 10.45, base + 10.85)
    for row in (pull_down, gate_switch_n):
        net, side, px1, py1, px2, py2 = row.pieces[0]
        d.cuts("via", 0.15, 0.17, px1 + 0.055, py1 + 0.085, px2 - 0.055, py2 - 0.085)
        d.rect("m2", px1, py1, px2, pd_track[1])

    # plates: S below, X in the middle, D above
    d.rect("m3", xn - 0.1, base + 0.25, m1_right + 0.1, base + 1.75)
    d.rect("m3", xn + 4.0, base - 3.8, xn + 18.0, base + 1.75)
    d.rect("m3", xn - 0.1, base + 2.25, m1_right + 0.1, base + 3.75)
    d.rect("m3", cascode.x0 - 0.1, base + 2.25, cascode.x1 + 0.1, base + 7.9)
    d.rect("m3", cascode.x0 - 0.1, base + 8.35, cascode.x1 + 0.1, base + 9.4)

    # cascode gate up to Cdec on met4
    d.stack("m2", "m4", cg_left[0] - 0.25, base + 8.4, cg_left[1] + 0.05, base + 9.4)
    cdec = mim(d, xn - 6.0, base + 13.5, 49.0, 49.0)
    d.rect("m4", cg_left[0] - 0.25, base + 8.4, cg_left[1] + 0.35, cdec["top"][1] + 0.5)

    # Cdec's bottom plate on the ring
    d.stack("m1", "m3", xn + 5.0, inner[3], xn + 20.0, inner[3] + 0.41)
    d.rect("m3", xn + 5.0, inner[3], xn + 20.0, cdec["bottom"][1])

    # Rdeq between the decoupling capacitors, D up the gap and along the channel to it
    d_x = (nring[2] + 1.3, nring[2] + 2.8)
    d_track = (base + 10.3, base + 12.1)
    low, high = high_po(d, cdec["capm"][2] + 1.8, base + 13.0, 5.73, 0.8)
    d.stack("m1", "m3", *low)
    d.rect("m3", low[0], d_track[0], low[2], low[3])
    d.rect("m3", d_x[0], d_track[0], low[2], d_track[1])
    d.rect("m3", cascode.x1, base + 8.35, d_x[1], base + 9.4)
    d.rect("m3", d_x[0], base + 8.35, d_x[1], d_track[1])
    d.stack("m1", "m4", *high)
    cdq = mim(d, high[2] + 1.49, base + 13.5, 49.0, 49.0)
    d.rect("m4", high[0], high[1], cdq["top"][0] + 0.5, high[3])
    d.rect("m3", cdec["bottom"][2], base + 45.0, cdq["bottom"][0], base + 55.0)

    # sinker: XMCGP, then Mp's row with Mpc and Md inside it, then Mdc, in one n-well ring
    xp, yp = nring[2] + 6.49, base + 3.0
    sinker = sinker_row(d, xp, yp)
    bias_cascode_row = bias_cascode(d, sinker.x1 + 0.8, yp)
    gate_switch_p = Row(d, "pfet", xp - 3.2, yp, 5.0, 0.15, ["PD", "PD"], ["VDD", "CG", "VDD"], straps=("bottom",))
    pinner = (xp - 3.9, yp - 2.3, bias_cascode_row.x1 + 0.8, yp + 6.65)
    pring = ring(d, "n", *pinner)
    right_edge = max(cdq["bottom"][2], pring[2])

    # X, PX and DX low in the row, VDD above; no plate over PX
    sinker.bar("X", 0.25, 1.35)
    sinker.bar("PX", 1.8, 2.2, via2=False)
    dx_bar = sinker.bar("DX", 2.65, 3.05, via2=False)
    sinker.bar("VDD", 3.5, 4.75)
    pgm_end = max(px2 for net, side, px1, py1, px2, py2 in sinker.pieces if net == "PGM")
    sinker.gate_bus("PGM", xp - 1.0, pgm_end)
    d.rect("m2", xp - 1.0, base + 0.9, xp - 0.6, yp + 5.53)
    d.stack("m2", "m4", xp - 1.2, base + 0.9, xp - 0.4, base + 1.6)

    # IBP and VCP tracks under the row, out to the right edge
    ibp_track = (yp - 1.25, yp - 0.85)
    vcp_track = (yp - 1.9, yp - 1.5)
    for net, track in (("IBP", ibp_track), ("VCP", vcp_track)):
        first = min(px1 for each, side, px1, py1, px2, py2 in sinker.pieces if each == net)
        d.rect("m2", first, track[0], right_edge, track[1])
        ties(d, sinker, net, track)
    ties(d, bias_cascode_row, "VCP", vcp_track)

    # Mdc: DX from the row's bar, IBP down to its track
    cascode_dx = bias_cascode_row.bar("DX", 2.65, 3.05, via2=False)
    d.rect("m2", dx_bar[2], dx_bar[1], cascode_dx[0], dx_bar[3])
    cascode_ibp = bias_cascode_row.bar("IBP", 0.25, 1.35, via2=False)
    d.rect("m2", cascode_ibp[0], ibp_track[0], cascode_ibp[2], cascode_ibp[3])

    # X from the cascode to the sinker, short and wide
    x_end = max(sinker.region_x(index) for index, net in enumerate(sinker.regions) if net == "X")
    d.rect("m3", sinker.x0 - 0.1, yp + 0.25, x_end + 0.2, yp + 1.35)
    d.rect("m3", cascode.x1, base + 2.25, sinker.x0 + 0.5, yp + 1.35)

    # VDD plate, out to the right
    d.rect("m3", sinker.x0 - 0.1, yp + 3.5, right_edge, yp + 4.75)
    d.stack("m1", "m3", pinner[2], yp + 3.95, pinner[2] + 0.41, yp + 4.75)

    # cpx above the ring, PX up to it on met4 from two stripes. its VDD plate drops to the ring beyond
    # its right end because Magic allows no via2 under a MIM, and it keeps at least 1.4 um from
    # every other met3 (Cdq's plate, D's track, the VDD plate), where Magic asks for 1.34 um
    size = SINKER["XCPX"]
    cpx = mim(d, xp + 2.5, base + 11.9 - size["l"], size["w"], size["l"])
    tab = (cpx["bottom"][2], cpx["bottom"][2] + 1.4)
    d.rect("m3", tab[0], pinner[3], tab[1], cpx["bottom"][3])
    d.stack("m1", "m3", tab[0], pinner[3], tab[1], pinner[3] + 0.41)
    stripes = [sinker.region_x(index) for index, net in enumerate(sinker.regions) if net == "PX"]
    stripes = [x for x in stripes if cpx["top"][0] + 0.3 <= x <= cpx["top"][2] - 0.3]
    for x in (stripes[len(stripes) // 4], stripes[3 * len(stripes) // 4]):
        d.stack("m2", "m4", x - 0.3, yp + 1.75, x + 0.3, yp + 2.25)
        d.rect("m4", x - 0.3, yp + 1.75, x + 0.3, cpx["top"][1] + 0.5)

    # XMCGP: VDD to the ring, CG on met3 to M2's gate, PD from the gap
    for index in (0, 2):
        x = gate_switch_p.region_x(index)
        d.rect("m1", x - 0.13, gate_switch_p.y1 - 0.04, x + 0.13, pinner[3])
    x = gate_switch_p.region_x(1)
    d.cuts("via", 0.15, 0.17, x - 0.075, yp + 3.0, x + 0.075, yp + 3.6)
    d.rect("m2", x - 0.185, yp + 2.95, x + 0.185, yp + 3.65)
    d.cuts("via2", 0.2, 0.2, x - 0.1, yp + 3.035, x + 0.1, yp + 3.565)
    d.rect("m3", cg_right[0], yp + 2.95, x + 0.185, yp + 3.65)
    d.stack("m2", "m3", cg_right[0], yp + 2.95, cg_right[1], yp + 3.65)
    net, side, px1, py1, px2, py2 = gate_switch_p.pieces[0]
    d.cuts("via", 0.15, 0.17, px1 + 0.055, py1 + 0.085, px2 - 0.055, py2 - 0.085)
    pd_x = (nring[2] + 0.6, nring[2] + 1.0)
    d.rect("m2", pd_x[0], py1, px2, py2)
    d.rect("m2", pd_x[0], py1, pd_x[1], pd_track[1])
    d.rect("m2", xn - 6.2, pd_track[0], pd_x[1], pd_track[1])

    # Cex under M1 with S below it, Cc beside it, G on met4 between them
    cex = mim(d, xn + 3.575, base - 19.0, 15.0, 15.0)
    cc = mim(d, cex["capm"][2] + 1.9, base - 42.0, 38.0, 38.0)
    d.rect("m4", cex["top"][2] - 0.5, base - 10.0, cc["top"][0] + 0.5, base - 5.0)

    # R1 left of the ring: IBN at the top, G at the bottom
    r1_x = inner[0] - 0.41 - 0.78 - 1.41
    r1 = high_po(d, r1_x, base - 16.0, 1.41, 15.96)
    low, high = r1
    d.stack("m1", "m2", *high)
    d.rect("m2", high[0], high[1], high[2], ibn_track[1])
    d.rect("m2", xn - 6.2, ibn_track[0], ibn_x[1], ibn_track[1])
    d.stack("m1", "m4", *low)
    d.rect("m4", low[0], low[1], cex["top"][0] + 0.5, low[3])

    # Rb right of Cc, up to the IBP track, with PGM's column between them
    pgm_x = (cc["bottom"][2] + 0.6, cc["bottom"][2] + 1.6)
    rb_x = pgm_x[1] + 1.2
    rb_low = bias_resistor(d, rb_x, base - 1.69, ibp_track)

    # PG: Cc's bottom plate straight across to Rb's low head, the port on it
    pg = (cc["bottom"][2] - 0.5, cc["bottom"][1], rb_low[2], rb_low[3])

    # PGM along the channel above Cc, down to just above PG
    d.rect("m4", xp - 1.2, base - 2.5, xp - 0.4, base + 1.6)
    d.rect("m4", xp - 1.2, base - 2.5, pgm_x[1], base - 1.5)
    d.rect("m4", pgm_x[0], pg[3] + 0.5, pgm_x[1], base - 1.5)

    # Cvcp under the sinker: VCP down from its track on met4, VSS along the channel from the cascode's ring
    size = SINKER["XCVCP"]
    cvcp = mim(d, rb_x + SINKER["XRB"]["w"] + 2.0, base - 4.0 - size["l"], size["w"], size["l"])
    vcp_x = snap((cvcp["top"][0] + cvcp["top"][2]) / 2)
    d.stack("m2", "m4", vcp_x - 0.4, vcp_track[0], vcp_x + 0.4, vcp_track[1])
    d.rect("m4", vcp_x - 0.4, cvcp["top"][3] - 0.5, vcp_x + 0.4, vcp_track[1])
    vss_track = (base - 1.2, base - 0.6)
    tab = (cvcp["capm"][0] + 1.0, cvcp["capm"][0] + 2.0)
    d.stack("m1", "m2", inner[2], vss_track[0], nring[2], vss_track[1])
    d.rect("m2", inner[2], vss_track[0], tab[1], vss_track[1])
    d.rect("m3", tab[0], cvcp["bottom"][3], tab[1], base - 3.0)
    d.stack("m2", "m3", tab[0], base - 3.55, tab[1], base - 3.0)
    d.rect("m2", tab[0], base - 3.55, tab[1], vss_track[1])

    # ports
    d.label("m4", "G", xn - 6.2, base - 5.2, cex["top"][0] + 0.5, base - 4.4)
    d.label("m4", "GM1", xn - 6.2, base - 0.95, xn - 0.6, base - 0.2)
    d.label("m3", "S", xn - 6.2, base - 19.0, cex["bottom"][0] + 0.5, base - 17.0)
    d.label("m3", "D", d_x[0], d_track[0], d_x[1], d_track[1])
    d.label("m2", "IBN", xn - 6.2, ibn_track[0], xn - 4.2, ibn_track[1])
    d.label("m2", "IBP", right_edge - 2.0, ibp_track[0], right_edge, ibp_track[1])
    d.label("m2", "VCP", right_edge - 2.0, vcp_track[0], right_edge, vcp_track[1])
    d.label("m3", "PG", *pg)
    d.label("m4", "PGM", pgm_x[0], pg[3] + 0.5, pgm_x[1], pg[3] + 2.5)
    d.label("m2", "PD", xn - 6.2, pd_track[0], xn - 4.2, pd_track[1])
    d.label("m3", "VDD", right_edge - 2.0, yp + 3.5, right_edge, yp + 4.75)
    d.label("m3", "VSS", xn - 6.2, base + 14.0, xn - 4.2, base + 16.0)


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    d = Drawing("lna_core")
    draw(d)
    d.write(target)


if __name__ == "__main__":
    main()
