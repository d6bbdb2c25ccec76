"""Draws insband_core (idcs, gatecap and tank) for SKY130 with klayout.db.

Run with a Python that has the klayout module: python3 layout/core.py build/gds/insband_core.gds
"""

import math
import re
import sys
from pathlib import Path

import klayout.db as db

# kit layers (libs.tech/klayout/tech layer map)
DIFF, TAP, POLY, POLYRES = (65, 20), (65, 44), (66, 20), (66, 13)
LICON, NPC, NSDM, PSDM, RPM = (66, 44), (95, 20), (93, 44), (94, 20), (86, 20)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, BOUNDARY = (89, 44), (235, 4)
METALS = [LI, M1, M2, M3, M4]
LABELS = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# cut between metal level k and k + 1: size, least space, inset from either metal
CUTS = [(MCON, 0.17, 0.20, 0.06), (VIA1, 0.15, 0.20, 0.09), (VIA2, 0.20, 0.22, 0.09), (VIA3, 0.20, 0.22, 0.09)]

# routing channels of the core, in y
BUS_VSS = (-9.0, -7.4)
BUS_MSW_ON = (-6.0, -4.6)
BUS_S = -12.0
EDGE = BUS_S - 1.0
ROUTE_D = (58.0, 61.0)
ROUTE_VDD = (146.0, 147.6)

# block origins in the core
IDCS_X, TANK_X = 182.0, 232.0

# lower edge of cbank's capm in the tank, whose top plate takes the d pin above it. with rdeq beside
# it, this leaves cbank room to grow 15 % inside the core
CBANK_Y = 69.7

# the ft banks' column in the tank: switch rows and the lower edges of their capm, which grow up
FT_X = 92.0
HFT_Y, CHFT_Y = 10.0, 25.0
LFT_Y, CLFT_Y = 66.0, 81.0
TANK_WIDTH = FT_X + 79.0

# d leaves the tank's right edge for the buffer in this band
D_EXIT = (72.55, 74.55)

# bank-node dividers: stripe pitch, the arm lengths that the tank has room for, the corner from
# which each ft divider hangs, and the bkb trunk along the tank's lower edge with its port
DIVIDER_PITCH = 1.15
ARM_LENGTHS = (80.0, 160.0)
HFT_DIVIDER, LFT_DIVIDER = (FT_X + 39.7, 71.0), (FT_X + 61.5, 129.5)
BKB_TRUNK = (-2.4, -1.4)
BKB_X = FT_X + 31.12

# mim sizes come from the schematic, so that a retune of a capacitor is made in one place
IP = Path(__file__).resolve().parent.parent / "ip"


def res_width(block, name):
    text = (IP / f"{block}.sp").read_text()
    found = re.search(rf"^{name}\s.*\bw=([\d.]+)", text, re.M)
    if not found:
        raise SystemExit(f"no res_high_po {name} in ip/{block}.sp")
    return float(found[1])


def res_length(block, name):
    text = (IP / f"{block}.sp").read_text()
    found = re.search(rf"^{name}\s.*\bl=([\d.]+)", text, re.M)
    if not found:
        raise SystemExit(f"no res_high_po {name} in ip/{block}.sp")
    return float(found[1])


def mim_side(block, name):
    text = (IP / f"{block}.sp").read_text()
    found = re.search(rf"^{name}\s.*\bw=([\d.]+)\s+l=([\d.]+)", text, re.M)
    if not found or found[1] != found[2]:
        raise SystemExit(f"no square cap_mim_m3_1 {name} in ip/{block}.sp")
    return float(found[1])


# finger transistor: gate to gate pitch over one shared contact column, row gap holding the gate bar
PITCH, GATE_L, ROW_GAP = 0.46, 0.15, 0.55


def nm(value):
    """Micrometres to database units on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, box):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(nm(box.x1), nm(box.y1), nm(box.x2), nm(box.y2)))
        return box

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def cuts(self, layer, box, size, space):
        """An array of square cuts, centred in box."""
        pitch = size + space
        across = max(1, int((box.width - size) / pitch + 1e-9) + 1)
        up = max(1, int((box.height - size) / pitch + 1e-9) + 1)
        x0 = box.cx - (across - 1) * pitch / 2 - size / 2
        y0 = box.cy - (up - 1) * pitch / 2 - size / 2
        for i in range(across):
            for j in range(up):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(layer, Box(x, y, x + size, y + size))

    def stack(self, box, low, high):
        """Metal from level low to level high (0 li, 1 met1 ... 4 met4) over box, with cuts between."""
        for level in range(low, high + 1):
            self.rect(METALS[level], box)
        for level in range(low, high):
            layer, size, space, inset = CUTS[level]
            self.cuts(layer, box.grow(-inset), size, space)
        return box

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(nm(x), nm(y))))


class Mos:
    """Ports of a drawn finger array, in the parent's coordinates."""

    def __init__(self, gate, source, drain, ring):
        self.gate, self.source, self.drain, self.ring = gate, source, drain, ring


def diffusion_column(draw, cx, y, width):
    """Licon and mcon up one source or drain column of a finger array, with its li and met1."""
    contacts = Box(cx - 0.085, y + 0.06, cx + 0.085, y + width - 0.06)
    draw.cuts(LICON, contacts, 0.17, 0.17)
    draw.rect(LI, contacts.grow(0, 0.08))
    strip = Box(cx - 0.085, y + 0.15, cx + 0.085, y + width - 0.15)
    draw.cuts(MCON, strip, 0.17, 0.2)
    draw.rect(M1, strip.grow(0.06))


def nfet(draw, x, y, fingers, rows, width, collector=2.0, doubled=False):
    """nfet_01v8 array at (x, y): rows of fingers sharing gate bars, with a substrate ring.

    Source columns are strapped in met2 along the lower half of each row and drain columns along the
    upper half. The straps end on met3 collectors, sources to the left and drains to the right. The
    gate bars are met1 and met2, joined in met1 at both sides of the rows. The gate ports are two
    met2 pads above the top bar and the bottom bar itself.
    """
    length = fingers * PITCH
    row_pitch = width + ROW_GAP
    top = rows * row_pitch - ROW_GAP

    for row in range(rows):
        base = y + row * row_pitch
        draw.rect(DIFF, Box(x - 0.145, base, x + length + 0.145, base + width))
        for column in range(fingers + 1):
            diffusion_column(draw, x + column * PITCH, base, width)
        for finger in range(fingers):
            gx = x + (finger + 0.5) * PITCH
            draw.rect(POLY, Box(gx - GATE_L / 2, base - 0.11, gx + GATE_L / 2, base + width + 0.11))

        # straps and their vias
        source = Box(x - 0.3, base + 0.25, x + length + 0.3, base + width / 2 - 0.2)
        drain = Box(x - 0.3, base + width / 2 + 0.2, x + length + 0.3, base + width - 0.25)
        for column in range(fingers + 1):
            strap = source if column % 2 == 0 else drain
            cx = x + column * PITCH
            draw.cuts(VIA1, Box(cx - 0.075, strap.y1 + 0.09, cx + 0.075, strap.y2 - 0.09), 0.15, 0.2)
        left = x - 3.0 - collector
        right = x + length + 3.0 + collector
        draw.rect(M2, Box(left, source.y1, source.x2, source.y2))
        draw.rect(M2, Box(drain.x1, drain.y1, right, drain.y2))
        if doubled:
            # met3 over both straps, for the input device's source and drain resistance
            for strap, reach in ((Box(left, source.y1, source.x2, source.y2), source),
                                 (Box(drain.x1, drain.y1, right, drain.y2), drain)):
                draw.rect(M3, strap)
                draw.cuts(VIA2, reach.grow(-0.09), 0.2, 0.22)
        draw.cuts(VIA2, Box(left, source.y1, left + collector, source.y2).grow(-0.09), 0.2, 0.22)
        draw.cuts(VIA2, Box(right - collector, drain.y1, right, drain.y2).grow(-0.09), 0.2, 0.22)
    draw.rect(M3, Box(left, y, left + collector, y + top))
    draw.rect(M3, Box(right - collector, y, right, y + top))

    # gate bars between, below and above the rows
    first, last = x + 0.5 * PITCH - 0.085 - 0.08, x + (fingers - 0.5) * PITCH + 0.085 + 0.08
    for bar in range(rows + 1):
        base = y + bar * row_pitch - ROW_GAP
        draw.rect(POLY, Box(first, base + 0.11, last, base + 0.44))
        draw.rect(NPC, Box(first - 0.02, base + 0.09, last + 0.02, base + 0.46))
        for finger in range(fingers):
            gx = x + (finger + 0.5) * PITCH
            draw.rect(LICON, Box(gx - 0.085, base + 0.19, gx + 0.085, base + 0.36))
            draw.rect(MCON, Box(gx - 0.085, base + 0.19, gx + 0.085, base + 0.36))
        draw.rect(LI, Box(first, base + 0.19, last, base + 0.36))
        draw.stack(Box(x - 1.3, base + 0.1, x + length + 1.3, base + 0.45), 1, 2)
    for side in (x - 1.3, x + length + 0.3):
        draw.rect(M1, Box(side, y - 0.45, side + 1.0, y + top + 0.45))
    pads = [Box(x - 1.0, y + top + 0.1, x - 0.2, y + top + 0.9),
            Box(x + length + 0.2, y + top + 0.1, x + length + 1.0, y + top + 0.9)]
    for pad in pads:
        draw.rect(M2, pad)

    draw.rect(NSDM, Box(x - 0.27, y - 0.125, x + length + 0.27, y + top + 0.125))
    ring = Box(x - 1.9, y - 1.3, x + length + 1.9, y + top + 1.3)
    substrate_ring(draw, ring)
    pads.append(Box(x - 1.0, y - 0.45, x + length + 1.0, y - 0.1))
    return Mos(gate=pads, source=Box(left, y, left + collector, y + top),
               drain=Box(right - collector, y, right, y + top),
               ring=ring)


def substrate_ring(draw, outer, width=0.34):
    """p+ tap ring tied to met1, for the substrate under an array."""
    inner = outer.grow(-width)
    sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
             Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
    for side in sides:
        draw.rect(TAP, side)
        draw.rect(LI, side)
        draw.rect(M1, side)
        draw.rect(PSDM, side.grow(0.125))
    for side in sides[:2]:
        draw.cuts(LICON, side.grow(-0.2, -0.085), 0.17, 0.23)
        draw.cuts(MCON, side.grow(-0.2, -0.085), 0.17, 0.23)
    for side in sides[2:]:
        draw.cuts(LICON, side.grow(-0.085, -0.2), 0.17, 0.23)
        draw.cuts(MCON, side.grow(-0.085, -0.2), 0.17, 0.23)


class Mim:
    def __init__(self, capm, top, bottom):
        self.capm, self.top, self.bottom = capm, top, bottom


def mim(draw, x, y, width, length):
    """cap_mim_m3_1 with its capm at (x, y). The top plate is met4 over capm; the bottom plate is
    met3 under it, 1.6 um wider on every side, which leaves room for its connections."""
    capm = draw.rect(CAPM, Box(x, y, x + width, y + length))
    plate = draw.rect(M3, capm.grow(1.6))
    draw.cuts(VIA3, capm.grow(-0.3), 0.2, 0.6)
    top = draw.rect(M4, capm.grow(-0.1))
    return Mim(capm=capm, top=top, bottom=plate)


class Resistor:
    def __init__(self, ends):
        self.ends = ends


def res_high_po(draw, x, y, width, length, stripes=1, space=1.0):
    """res_high_po stripes of width by length, side by side from (x, y), running up. Each end
    is a met1 pad joining its stripes, returned bottom end first."""
    head = 2.08
    pitch = width + space
    total = stripes * pitch - space
    for stripe in range(stripes):
        x1 = x + stripe * pitch
        body = Box(x1, y, x1 + width, y + length)
        draw.rect(POLY, body.grow(0, head))
        draw.rect(POLYRES, body)
        slots = max(1, int((width - 0.16 - 0.19) / 0.71 + 1e-9) + 1)
        spread = (width - 0.16 - 0.19) / (slots - 1) if slots > 1 else 0
        for end in (y - head + 0.08, y + length):
            for slot in range(slots):
                sx = x1 + 0.08 + slot * spread if slots > 1 else x1 + width / 2 - 0.095
                draw.rect(LICON, Box(sx, end, sx + 0.19, end + 2.0))
            li = draw.rect(LI, Box(x1, end - 0.08, x1 + width, end + 2.08))
            draw.cuts(MCON, li.grow(-0.0 if width < 0.4 else -0.04, -0.1), 0.17, 0.2)
    outline = Box(x, y - head, x + total, y + length + head)
    draw.rect(RPM, outline.grow(max(0.2, (1.27 - width) / 2 + 0.001), 0.2))
    draw.rect(PSDM, outline.grow(0.11))
    draw.rect(NPC, outline.grow(0.095))
    low = draw.rect(M1, Box(x - 0.02 if width > 0.4 else x - 0.03, y - head + 0.03, x + total + 0.02, y - 0.03))
    high = draw.rect(M1, Box(low.x1, y + length + 0.03, low.x2, y + length + head - 0.03))
    return Resistor(ends=(low, high))


class Divider:
    def __init__(self, ground, node, feed):
        self.ground, self.node, self.feed = ground, node, feed


def divider(draw, x, y, name, hanging=False):
    """Divider of one bank node: the top arm {name}t from bkb and the bottom arm {name}b to vss of
    ip/tank.sp, each two 0.35 um stripes in series, joined at their far ends. Left to right the
    stripes are the bottom arm's vss and node halves, then the top arm's node and bkb halves. They
    run up from y, or down from it when hanging. Returns 0.8 um wide boxes over the aligned ends,
    for via stacks: vss, node (over both node ends) and bkb."""
    halves = []
    for arm in ("b", "t"):
        length = res_length("tank", name + arm)
        if not ARM_LENGTHS[0] <= length <= ARM_LENGTHS[1]:
            low, high = ARM_LENGTHS
            raise SystemExit(f"{name}{arm} in ip/tank.sp must be {low:g} to {high:g} um long, not {length:g}")
        halves += [length / 2] * 2

    near, far = [], []
    for index, half in enumerate(halves):
        stripe = res_high_po(draw, x + index * DIVIDER_PITCH, y - half if hanging else y, 0.35, half)
        ends = stripe.ends[::-1] if hanging else stripe.ends
        near.append(ends[0])
        far.append(ends[1])
    for first, second in ((far[0], far[1]), (far[2], far[3])):
        draw.rect(M1, Box(first.x1, first.y1, second.x2, first.y2))

    def over(first, last):
        centre = x + 0.175
        left, right = centre + first * DIVIDER_PITCH - 0.4, centre + last * DIVIDER_PITCH + 0.4
        return Box(left, near[0].y1, right, near[0].y2)

    return Divider(ground=over(0, 0), node=over(1, 2), feed=over(3, 3))


def tie(draw, ring, side, at, length=1.0):
    """A met1 tab off a substrate ring, with a via stack to met2 at its far end."""
    if side == "left":
        tab = Box(ring.x1 - length, at - 0.4, ring.x1 + 0.34, at + 0.4)
        end = Box(tab.x1, tab.y1, tab.x1 + 0.8, tab.y2)
    elif side == "right":
        tab = Box(ring.x2 - 0.34, at - 0.4, ring.x2 + length, at + 0.4)
        end = Box(tab.x2 - 0.8, tab.y1, tab.x2, tab.y2)
    else:
        tab = Box(at - 0.4, ring.y1 - length, at + 0.4, ring.y1 + 0.34)
        end = Box(tab.x1, tab.y1, tab.x2, tab.y1 + 0.8)
    draw.rect(M1, tab)
    return draw.stack(end, 1, 2)


def gatecap(layout):
    draw = Drawing(layout, "gatecap")
    ports = {}

    # cdc, bottom plate on b
    cdc = mim(draw, 40.0, 0.0, mim_side("gatecap", "xcdc"), mim_side("gatecap", "xcdc"))

    # cs, bottom plate on lg
    side = mim_side("gatecap", "xcs")
    cs = mim(draw, 31.81 - side, 100.0, side, side)

    # bypass switch, 6 fingers of 5 um
    msw = nfet(draw, 14.0, 85.0, 6, 1, 5.0)

    # lg: switch's left column and the bottom plate of cs
    draw.rect(M3, Box(msw.source.x1 - 1.0, 79.0, msw.source.x2, cs.bottom.y1 + 0.5))
    draw.rect(M3, Box(0.0, 84.0, msw.source.x2, 88.0))
    draw.rect(M3, Box(0.0, cs.capm.y1, cs.bottom.x1 + 0.5, cs.capm.y2))

    # b: switch's right column up to the top plate of cs, and over to the bottom plate of cdc
    draw.rect(M3, Box(msw.drain.x1, msw.drain.y1, msw.drain.x2, 96.0))
    draw.stack(Box(msw.drain.x1, 93.0, msw.drain.x2, 96.0), 3, 4)
    draw.rect(M4, Box(msw.drain.x1, 93.0, msw.drain.x2, cs.top.y1 + 0.5))
    draw.rect(M4, Box(cs.top.x2 - 0.5, 101.0, 39.6, 119.0))
    draw.stack(Box(38.5, 101.0, 39.6, 119.0), 3, 4)

    # ra and rb to vss, rgsw from msw_on to the switch gate
    ra = res_high_po(draw, 25.0, 20.0, 0.35, 60.0)
    rb = res_high_po(draw, 31.0, 20.0, 0.35, 60.0)
    rgsw = res_high_po(draw, 4.0, 50.0, 0.35, 20.0)
    draw.stack(Box(24.8, 80.5, 25.6, 81.7), 1, 3)
    draw.rect(M3, Box(msw.source.x1, 80.5, 25.6, 81.7))
    draw.stack(Box(30.8, 80.5, 31.6, 81.7), 1, 3)
    draw.rect(M3, Box(30.8, 80.5, cdc.bottom.x1 + 0.5, 81.7))

    gate = msw.gate[0]
    draw.rect(M2, Box(3.8, gate.y1, gate.x2, gate.y2))
    draw.rect(M2, Box(3.8, 70.0, 4.6, gate.y2))
    draw.stack(Box(3.8, 70.1, 4.6, 71.9), 1, 2)
    draw.rect(M1, Box(3.8, rgsw.ends[1].y1, 4.6, 72.0))

    # msw_on down to its bus in met3, below cdc
    draw.stack(Box(3.8, rgsw.ends[0].y1, 4.6, rgsw.ends[0].y2), 1, 3)
    draw.rect(M3, Box(3.8, BUS_MSW_ON[0], 4.6, rgsw.ends[0].y2))

    # vss: ra, rb and the switch ring down to the met2 bus
    for x in (24.8, 30.8):
        draw.stack(Box(x, ra.ends[0].y1, x + 0.8, ra.ends[0].y2), 1, 2)
        draw.rect(M2, Box(x, BUS_VSS[0], x + 0.8, ra.ends[0].y2))
    end = tie(draw, msw.ring, "bottom", 16.0, 2.0)
    draw.rect(M2, Box(end.x1, BUS_VSS[0], end.x2, end.y2))

    ports["g"] = cdc.top
    return draw, ports


def idcs(layout):
    draw = Drawing(layout, "idcs")
    ports = {}

    # m1, 220 fingers of 5 um in four rows: sources left to s, drains right to x
    m1 = nfet(draw, 10.0, 0.0, 55, 4, 5.0, collector=4.0, doubled=True)

    # m2, 100 fingers of 10 um in two rows: even columns (left) are d, odd columns (right) are x
    m2 = nfet(draw, 12.3, 30.0, 50, 2, 10.0, collector=4.0)
    draw.rect(M3, Box(m1.drain.x1, m1.drain.y1, m1.drain.x2, m2.drain.y2))

    # cex: its bottom plate is the source collector
    side = mim_side("idcs", "xcex")
    cex = mim(draw, m1.source.x1 - 1.3 - side, 6.0, side, side)
    drop = Box(cex.bottom.x1, -1.5, cex.bottom.x1 + 8.0, 0.5)
    draw.rect(M3, Box(drop.x1, drop.y1, drop.x2, cex.bottom.y1 + 0.5))
    draw.stack(drop, 3, 4)
    ports["s"] = draw.rect(M4, Box(drop.x1, BUS_S, drop.x2, drop.y2))

    # gate strap over m1's top gate bar, met2 to met4 along its whole length, fed from the top
    # plate of cex; it lies over the ring rather than over the array, to keep it off the drain straps
    strap = draw.stack(Box(m1.gate[0].x1, m1.gate[0].y1, m1.gate[1].x2, m1.gate[0].y1 + 2.9), 2, 4)
    strap = draw.rect(M4, Box(cex.top.x1, strap.y1, strap.x2, m2.ring.y1 - 1.2))

    # and the same under the bottom gate bar, so that the side collectors are fed from both ends
    below = m1.gate[2]
    below = draw.stack(Box(below.x1, below.y2 - 2.9, below.x2, below.y2), 2, 4)
    draw.rect(M4, Box(cex.top.x2 - 3.0, below.y1, cex.top.x2, cex.top.y1 + 0.5))
    draw.rect(M4, Box(cex.top.x2 - 3.0, below.y1, below.x1 + 0.5, below.y2))
    draw.rect(M4, Box(cex.top.x1, cex.top.y1, cex.top.x2, strap.y2))
    ports["g"] = cex.top

    # d: m2's left collector up to met4, out over the top of m2
    d = m2.source
    draw.stack(Box(d.x1, d.y2 - 2.0, d.x2, d.y2), 3, 4)
    draw.rect(M4, Box(d.x1, d.y2 - 2.0, d.x2, ROUTE_D[1]))
    ports["d"] = draw.rect(M4, Box(d.x1, ROUTE_D[0], m2.drain.x2 + 4.0, ROUTE_D[1]))

    # m2's gate on vdd
    draw.rect(M2, Box(m2.gate[0].x1, m2.gate[0].y1, m2.gate[1].x2, m2.gate[0].y2))
    ports["vdd"] = draw.rect(M2, Box(m2.gate[0].x1, m2.gate[0].y1, m2.gate[0].x2, ROUTE_VDD[1]))

    # vss: m2's ring joins m1's, which ties down to the bus
    draw.rect(M1, Box(24.6, m1.ring.y2 - 0.34, 25.4, m2.ring.y1 + 0.34))
    end = tie(draw, m1.ring, "right", m1.ring.y1 + 0.7, 1.7)
    draw.rect(M2, Box(end.x1, BUS_VSS[0], end.x2, end.y2))
    return draw, ports


def tank(layout):
    draw = Drawing(layout, "tank")
    ports = {}

    # bank switch, 200 fingers of 5 um: even columns (left) on vss, odd columns (right) on bk
    mbk = nfet(draw, 8.0, 2.0, 50, 4, 5.0)

    # cfix, bottom plate on fx, and rfix from fx to vss below it in stripes of at most 5.73 um
    side = mim_side("tank", "xcfix")
    cfix = mim(draw, 45.0, 2.0, side, side)
    width = res_width("tank", "xrfix")
    stripes = math.ceil(width / 5.73 - 1e-6)
    rfix = res_high_po(draw, 45.0, -3.4, round(width / stripes, 3), 0.52, stripes=stripes, space=0.5)
    draw.rect(M3, Box(rfix.ends[1].x1, rfix.ends[1].y1, rfix.ends[1].x2, cfix.bottom.y1 + 0.5))
    draw.stack(rfix.ends[1], 1, 3)
    draw.stack(rfix.ends[0], 1, 2)
    draw.rect(M2, Box(min(50.0, rfix.ends[0].x1), BUS_VSS[0], 60.0, rfix.ends[0].y2))

    # rbank: rows of ten stripes of 5.73 um by 0.52 um, bk below and m above. eight rows fit under
    # cbank only at a 5 um pitch, where the rows' rpm regions merge
    stripes = round(res_width("tank", "xrbank") / 5.73)
    if stripes % 10 or not 10 <= stripes <= 80:
        raise SystemExit(f"xrbank in ip/tank.sp must be 10 to 80 stripes of 5.73 um in whole rows of ten, not {stripes}")
    pitch = 6.0 if stripes <= 70 else 5.0
    rows = [res_high_po(draw, 4.0, 31.0 + pitch * row, 5.73, 0.52, stripes=10, space=0.5)
            for row in range(stripes // 10)]
    if pitch < 6.0:
        outline = Box(4.0, 31.0 - 2.08, 4.0 + 10 * 6.23 - 0.5, 31.0 + pitch * (len(rows) - 1) + 0.52 + 2.08)
        draw.rect(PSDM, outline.grow(0.11))
        draw.rect(NPC, outline.grow(0.095))

    # cbank, bottom plate on m
    side = mim_side("tank", "xcbank")
    cbank = mim(draw, 4.0, CBANK_Y, side, side)

    # m: upper pads of rbank to the bottom plate of cbank
    draw.rect(M3, Box(-1.5, rows[0].ends[1].y1, 3.0, max(cbank.bottom.y1 + 0.5, rows[-1].ends[1].y2)))
    for row in rows:
        pad = row.ends[1]
        draw.stack(pad, 1, 2)
        draw.rect(M2, Box(-1.5, pad.y1, pad.x2, pad.y2))
        draw.cuts(VIA2, Box(-1.5, pad.y1, 0.8, pad.y2).grow(-0.09), 0.2, 0.22)

    # bk: lower pads of rbank to the switch's right collector and to its divider
    bk = draw.rect(M3, Box(70.0, 1.9, 72.5, rows[-1].ends[0].y2))
    for row in rows:
        pad = row.ends[0]
        draw.stack(pad, 1, 2)
        draw.rect(M2, Box(pad.x1, pad.y1, bk.x2, pad.y2))
        draw.cuts(VIA2, Box(bk.x1, pad.y1, bk.x2, pad.y2).grow(-0.09), 0.2, 0.22)
    draw.rect(M3, Box(mbk.drain.x1, 27.0, bk.x2, 29.0))
    draw.rect(M3, Box(mbk.drain.x1, mbk.drain.y1, mbk.drain.x2, 29.0))

    # bk's divider beside the bank column, rgbk feeds the switch gate, rdeq across the tank
    bias = divider(draw, 75.5, 4.0, "xrbk")
    rgbk = res_high_po(draw, 82.0, 4.0, 0.35, 20.0)
    rdeq = res_high_po(draw, 83.5, 70.0, 5.0, 2.72)
    draw.stack(bias.node, 1, 3)
    draw.rect(M3, Box(bk.x1, bias.node.y1, bias.node.x2, bias.node.y2))
    draw.stack(bias.ground, 1, 2)
    draw.rect(M2, Box(bias.ground.x1, BUS_VSS[0], bias.ground.x2, bias.ground.y2))
    draw.stack(bias.feed, 1, 4)
    draw.rect(M4, Box(bias.feed.x1, BKB_TRUNK[0], bias.feed.x2, bias.feed.y2))

    gate = mbk.gate[1]
    draw.rect(M2, Box(gate.x1, gate.y1, 82.6, gate.y2))
    draw.stack(Box(81.8, rgbk.ends[1].y1, 82.6, rgbk.ends[1].y2), 1, 2)
    draw.rect(M2, Box(81.8, gate.y1, 82.6, rgbk.ends[1].y2))
    # bk_on runs in met4 under the ft column to the tank's right edge, so that the four switch nets
    # leave the core in the order of ctrl's pins
    draw.stack(Box(81.8, rgbk.ends[0].y1, 82.6, rgbk.ends[0].y2), 1, 3)
    draw.rect(M3, Box(81.8, -3.8, 82.6, rgbk.ends[0].y2))
    draw.stack(Box(81.8, -3.8, 82.6, -3.0), 3, 4)
    draw.rect(M4, Box(81.8, -3.8, TANK_WIDTH, -3.0))
    draw.rect(M4, Box(TANK_WIDTH - 0.8, EDGE, TANK_WIDTH, -3.0))
    ports["bk_on"] = draw.stack(Box(TANK_WIDTH - 0.8, EDGE, TANK_WIDTH, EDGE + 1.0), 3, 4)

    # ft switches, one column on vss at the left, drains up into the bottom plates of their banks
    mhft = nfet(draw, FT_X + 5.0, HFT_Y, 35, 2, 5.0)
    mlft = nfet(draw, FT_X + 5.0, LFT_Y, 43, 2, 5.0)
    side = mim_side("tank", "xchft")
    chft = mim(draw, FT_X + 4.6, CHFT_Y, side, side)
    side = mim_side("tank", "xclft")
    clft = mim(draw, FT_X + 4.6, CLFT_Y, side, side)
    for switch, bank in ((mhft, chft), (mlft, clft)):
        draw.rect(M3, Box(switch.drain.x1, switch.drain.y1, switch.drain.x2, bank.bottom.y1 + 0.5))
    column = draw.rect(M3, Box(FT_X - 2.0, BUS_VSS[0], FT_X + 2.0, mlft.source.y2))
    draw.rect(M2, Box(column.x1, BUS_VSS[0], column.x2, BUS_VSS[1]))
    draw.cuts(VIA2, Box(column.x1, BUS_VSS[0], column.x2, BUS_VSS[1]).grow(-0.09), 0.2, 0.22)
    draw.rect(M1, Box(FT_X + 3.1, mhft.ring.y2 - 0.34, FT_X + 3.9, mlft.ring.y1 + 0.34))
    end = tie(draw, mhft.ring, "bottom", FT_X + 12.0, 1.2)
    draw.rect(M2, Box(end.x1, BUS_VSS[0], end.x2, end.y2))

    # gate feeds at the right edge
    for name, switch, x in (("lft_on", mlft, FT_X + 72.5), ("hft_on", mhft, FT_X + 76.5)):
        pad = switch.gate[1]
        feed = res_high_po(draw, x, pad.y1 - 20.03, 0.35, 20.0)
        high, low = feed.ends[1], feed.ends[0]
        draw.stack(Box(x - 0.2, high.y1, x + 0.6, high.y2), 1, 2)
        draw.rect(M2, Box(pad.x1, pad.y1, x + 0.6, pad.y2))
        draw.stack(Box(x - 0.2, low.y1, x + 0.6, low.y2), 1, 3)
        ports[name] = draw.rect(M3, Box(x - 0.2, EDGE, x + 0.6, low.y2))

    # ft bank dividers and the bkb mim right of chft. each divider hangs beside a corner of its
    # bank's bottom plate to keep the node's link short, and the longer runs are on vss and bkb
    high = divider(draw, *HFT_DIVIDER, "xrhft", hanging=True)
    low = divider(draw, *LFT_DIVIDER, "xrlft", hanging=True)
    side = mim_side("tank", "xcbkb")
    cbkb = mim(draw, FT_X + 69.2 - side, 23.6, side, side)
    if cbkb.bottom.x1 < high.feed.x2 + 0.5 or cbkb.bottom.y2 > LFT_DIVIDER[1] - ARM_LENGTHS[1] / 2 - 2.6:
        raise SystemExit(f"xcbkb in ip/tank.sp ({side:g} um) does not fit below ml's divider")

    # mh: up from the top right of chft's bottom plate into its divider's node ends
    node = draw.stack(high.node, 1, 3)
    draw.rect(M3, Box(node.cx - 0.5, chft.bottom.y2 - 2.7, node.cx + 0.5, node.y2))
    draw.rect(M3, Box(chft.bottom.x2 - 0.5, chft.bottom.y2 - 2.7, node.cx + 0.5, chft.bottom.y2 - 1.2))

    # ml: across from the right edge of clft's bottom plate, over the vss end
    node = draw.stack(low.node, 1, 3)
    draw.rect(M3, Box(clft.bottom.x2 - 0.5, node.y1, node.x2, node.y2))

    # vss ends: mh's over to the top left of the mim's bottom plate, ml's above its ends and down
    # the right of its divider onto the plate
    ground = draw.stack(high.ground, 1, 2)
    draw.rect(M2, Box(ground.x1, ground.y1 - 1.6, ground.x2, ground.y2))
    corner = Box(cbkb.bottom.x1 + 0.3, cbkb.bottom.y2 - 1.0, cbkb.bottom.x1 + 1.1, cbkb.bottom.y2 - 0.2)
    draw.rect(M2, Box(ground.x1, ground.y1 - 1.6, corner.x2, ground.y1 - 0.8))
    draw.rect(M2, Box(corner.x1, corner.y1, corner.x2, ground.y1 - 0.8))
    draw.stack(corner, 2, 3)
    ground = draw.stack(low.ground, 1, 2)
    drop = Box(low.feed.x2 + 1.0, cbkb.bottom.y2 - 0.5, low.feed.x2 + 1.8, ground.y2 + 1.2)
    draw.rect(M2, Box(ground.x1, ground.y1, ground.x2, drop.y2))
    draw.rect(M2, Box(ground.x1, ground.y2 + 0.4, drop.x2, drop.y2))
    draw.stack(Box(drop.x1, ground.y2 + 0.4, drop.x2, drop.y2), 2, 3)
    draw.rect(M3, drop)

    # and the mim's bottom plate down to the vss bus
    strap = Box(cbkb.bottom.x2 - 12.0, BUS_VSS[0], cbkb.bottom.x2 - 9.0, cbkb.bottom.y1 + 0.5)
    draw.rect(M3, strap)
    draw.rect(M2, Box(strap.x1, BUS_VSS[0], strap.x2, BUS_VSS[1]))
    draw.cuts(VIA2, Box(strap.x1, BUS_VSS[0], strap.x2, BUS_VSS[1]).grow(-0.09), 0.2, 0.22)

    # bkb ends onto the mim's top plate: mh's in met4, ml's down in met3 and up to met4 above the
    # plate. a trunk in met4 below the plate takes bk's divider and the port, which leaves the
    # lower edge in met3 under bk_on
    feed = draw.stack(high.feed, 1, 4)
    draw.rect(M4, Box(feed.x1, cbkb.top.y2 - 8.0, feed.x2, feed.y2))
    draw.rect(M4, Box(feed.x1, cbkb.top.y2 - 8.0, cbkb.top.x1 + 0.5, cbkb.top.y2 - 6.5))
    feed = draw.stack(low.feed, 1, 3)
    landing = Box(feed.x1, cbkb.bottom.y2 + 0.5, feed.x2, cbkb.bottom.y2 + 1.5)
    draw.rect(M3, Box(feed.x1, landing.y1, feed.x2, feed.y2))
    draw.stack(landing, 3, 4)
    draw.rect(M4, Box(feed.x1, cbkb.top.y2 - 0.5, feed.x2, landing.y2))
    draw.rect(M4, Box(bias.feed.x1, BKB_TRUNK[0], cbkb.top.x1 + 1.0, BKB_TRUNK[1]))
    draw.rect(M4, Box(cbkb.top.x1, BKB_TRUNK[0], cbkb.top.x1 + 1.0, cbkb.top.y1 + 0.5))
    draw.stack(Box(BKB_X, BKB_TRUNK[0], BKB_X + 1.6, BKB_TRUNK[1]), 3, 4)
    draw.rect(M3, Box(BKB_X, EDGE, BKB_X + 1.6, BKB_TRUNK[1]))
    ports["bkb"] = draw.stack(Box(BKB_X, EDGE, BKB_X + 1.6, EDGE + 1.6), 3, 4)

    # d: top plates of cfix, cbank and the upper end of rdeq
    draw.rect(M4, Box(cfix.top.x2 - 3.0, cfix.top.y2 - 0.5, cfix.top.x2, cbank.top.y1 + 0.5))
    top = rdeq.ends[1]
    draw.stack(top, 1, 4)
    draw.rect(M4, Box(cbank.top.x2 - 0.5, top.y1, top.x2, top.y2))
    ports["d"] = draw.rect(M4, Box(cbank.top.x1, ROUTE_D[0], cbank.top.x1 + 4.0, cbank.top.y1 + 0.5))

    # and on to the ft banks: a 40 um band from cbank to clft, a strap down to chft over the left
    # end of mlft, and the exit to the buffer off the right edge of clft
    draw.rect(M4, Box(cbank.top.x2 - 0.5, clft.top.y1, clft.top.x1 + 0.5, clft.top.y1 + 40.0))
    draw.rect(M4, Box(chft.top.x1, chft.top.y2 - 0.5, chft.top.x1 + 6.0, clft.top.y1 + 0.5))
    draw.rect(M4, Box(clft.top.x2 - 3.0, D_EXIT[0], clft.top.x2, clft.top.y1 + 0.5))
    ports["d_exit"] = draw.rect(M4, Box(clft.top.x2 - 3.0, D_EXIT[0], TANK_WIDTH, D_EXIT[1]))

    # vdd: lower end of rdeq up to the top route, which runs on to the tank's right edge
    draw.stack(Box(85.2, rdeq.ends[0].y1, 86.0, rdeq.ends[0].y2), 1, 2)
    draw.rect(M2, Box(85.2, rdeq.ends[0].y1, 89.8, rdeq.ends[0].y2))
    ports["vdd"] = draw.rect(M2, Box(89.0, rdeq.ends[0].y1, 89.8, ROUTE_VDD[1]))
    draw.rect(M2, Box(85.2, ROUTE_VDD[0], TANK_WIDTH, ROUTE_VDD[1]))

    # vss: switch sources and its ring
    draw.rect(M2, Box(mbk.source.x1, BUS_VSS[0], mbk.source.x2, mbk.source.y1 + 2.0))
    end = tie(draw, mbk.ring, "bottom", 20.0, 1.2)
    draw.rect(M2, Box(end.x1, BUS_VSS[0], end.x2, end.y2))
    return draw, ports


def core(layout):
    draw = Drawing(layout, "insband_core")
    left, left_ports = gatecap(layout)
    middle, middle_ports = idcs(layout)
    right, right_ports = tank(layout)
    draw.place(left, 0.0, 0.0)
    draw.place(middle, IDCS_X, 0.0)
    draw.place(right, TANK_X, 0.0)

    def shifted(box, dx):
        return box.moved(dx, 0.0)

    # g: top plate of cdc to the top plate of cex
    draw.rect(M4, Box(left_ports["g"].x2 - 4.0, 8.0, shifted(middle_ports["g"], IDCS_X).x1 + 1.0, 14.0))

    # d from the cascode to the tank
    d = shifted(middle_ports["d"], IDCS_X)
    draw.rect(M4, Box(d.x1, d.y1, shifted(right_ports["d"], TANK_X).x2, d.y2))

    # vdd along the top
    vdd = shifted(middle_ports["vdd"], IDCS_X)
    draw.rect(M2, Box(vdd.x1, ROUTE_VDD[0], shifted(right_ports["vdd"], TANK_X).x2, ROUTE_VDD[1]))

    # buses along the bottom. msw_on turns down short of the tank's switch nets, and all four
    # leave the lower edge in met3
    width = TANK_X + TANK_WIDTH
    draw.rect(M2, Box(0.0, BUS_VSS[0], width, BUS_VSS[1]))
    draw.rect(M3, Box(3.8, BUS_MSW_ON[0], TANK_X + 84.0, BUS_MSW_ON[1]))
    msw_on = draw.rect(M3, Box(TANK_X + 83.2, EDGE, TANK_X + 84.0, BUS_MSW_ON[1]))
    ports = {"msw_on": msw_on}
    for name in ("bk_on", "lft_on", "hft_on", "bkb"):
        ports[name] = shifted(right_ports[name], TANK_X)

    # port labels, on metal in this cell
    s = shifted(middle_ports["s"], IDCS_X)
    draw.label(M3, "lg", 0.5, 86.0)
    draw.label(M4, "s", s.cx, s.y1 + 0.5)
    draw.label(M4, "d", d.x2 - 1.0, d.cy)
    draw.label(M4, "g", left_ports["g"].cx, left_ports["g"].cy)
    for name, port in ports.items():
        draw.label(M3, name, port.cx, EDGE + 0.5)
    draw.label(M2, "vdd", vdd.x1 + 0.4, vdd.cy)
    draw.label(M2, "vss", 1.0, sum(BUS_VSS) / 2)
    draw.rect(BOUNDARY, Box(-1.0, EDGE, width + 1.0, ROUTE_VDD[1] + 1.0))
    draw.ports = ports
    return draw


def write_gds(path, draw):
    """A new layout on the kit's 1 nm database unit, with one top cell drawn by draw(layout)."""
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    write_gds(sys.argv[1], core)
