"""Draws bias (mirror reference, gate feed, sink filter) for SKY130 with klayout.db.

Run with a Python that has the klayout module: python3 layout/bias.py build/gds/bias.gds
"""

import sys

from core import (BOUNDARY, DIFF, GATE_L, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM, PITCH, POLY,
                  VIA1, Box, Drawing, diffusion_column, mim, mim_side, res_high_po, substrate_ring,
                  write_gds)

TOP = 44.8
FINGER_W = 5.0

# xmref's eight fingers between dummy islands of two
REFERENCE_FINGERS, DUMMY_FINGERS = 8, 2
ISLAND_SPACE = 0.56
REFERENCE_X = 15.4

# rref's stripes, one to a row, top row first
RREF_X, RREF_Y, RREF_W, RREF_L = 13.8, 33.2, 12.5, 0.52
RREF_ROWS, RREF_PITCH = 4, 6.0


class Reference:
    def __init__(self, source, drain, ring):
        self.source, self.drain, self.ring = source, drain, ring


def island(draw, x, y, fingers):
    """Fingers at (x, y) sharing their inner columns, with contacted gate bars below and above."""
    length = fingers * PITCH
    draw.rect(DIFF, Box(x - 0.145, y, x + length + 0.145, y + FINGER_W))
    for column in range(fingers + 1):
        diffusion_column(draw, x + column * PITCH, y, FINGER_W)
    for finger in range(fingers):
        gx = x + (finger + 0.5) * PITCH
        draw.rect(POLY, Box(gx - GATE_L / 2, y - 0.11, gx + GATE_L / 2, y + FINGER_W + 0.11))
    first, last = x + 0.5 * PITCH - 0.165, x + (fingers - 0.5) * PITCH + 0.165
    for base in (y - 0.55, y + FINGER_W):
        draw.rect(POLY, Box(first, base + 0.11, last, base + 0.44))
        draw.rect(NPC, Box(first - 0.02, base + 0.09, last + 0.02, base + 0.46))
        for finger in range(fingers):
            gx = x + (finger + 0.5) * PITCH
            draw.rect(LICON, Box(gx - 0.085, base + 0.19, gx + 0.085, base + 0.36))
            draw.rect(MCON, Box(gx - 0.085, base + 0.19, gx + 0.085, base + 0.36))
        draw.rect(LI, Box(first, base + 0.19, last, base + 0.36))
        draw.rect(M1, Box(first, base + 0.1, last, base + 0.45))
    return x + length


def reference(draw, x, y):
    """xmref between two shorted dummy islands, in one substrate ring.

    xmref's end columns are sref, not vss, so a dummy cannot share its diffusion. Each dummy is an
    island of its own at the least diffusion space, 1.02 um gate to gate against 0.46 um inside
    M1's rows, so that xmref's end fingers still have poly on both sides. Dummy gates, columns and
    the ring are joined in met1.
    """
    left = x
    origin = island(draw, left, y, DUMMY_FINGERS) + ISLAND_SPACE
    right = island(draw, origin, y, REFERENCE_FINGERS) + ISLAND_SPACE
    end = island(draw, right, y, DUMMY_FINGERS)
    ring = Box(left - 1.9, y - 1.3, end + 1.9, y + FINGER_W + 1.3)
    draw.rect(NSDM, Box(left - 0.27, y - 0.125, end + 0.27, y + FINGER_W + 0.125))
    substrate_ring(draw, ring)

    # dummies onto the ring
    inner = ring.grow(-0.34)
    draw.rect(M1, Box(inner.x1, y - 0.45, left + DUMMY_FINGERS * PITCH + 0.145, y + FINGER_W + 0.45))
    draw.rect(M1, Box(right - 0.145, y - 0.45, inner.x2, y + FINGER_W + 0.45))

    # xmref: odd columns are iref and reach both gate bars; even columns are sref, in met2
    length = REFERENCE_FINGERS * PITCH
    source = draw.rect(M2, Box(origin - 0.3, y + 0.25, origin + length + 0.3, y + 2.3))
    drain = draw.rect(M2, Box(origin - 0.3, y + 2.7, origin + length + 0.3, y + FINGER_W - 0.25))
    for column in range(REFERENCE_FINGERS + 1):
        cx = origin + column * PITCH
        strap = source if column % 2 == 0 else drain
        if column % 2:
            draw.rect(M1, Box(cx - 0.145, y - 0.45, cx + 0.145, y + FINGER_W + 0.45))
        draw.cuts(VIA1, Box(cx - 0.075, strap.y1 + 0.09, cx + 0.075, strap.y2 - 0.09), 0.15, 0.2)
    return Reference(source=source, drain=drain, ring=ring)


def chain(draw, x, y, width, lengths, space=2.0):
    """res_high_po stripes from (x, y) joined in series by met1 at alternate ends. Returns the
    first stripe's lower pad and the last stripe's free pad."""
    stripes = [res_high_po(draw, x + i * (width + space), y, width, length) for i, length in enumerate(lengths)]
    for i in range(len(stripes) - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = stripes[i].ends[end], stripes[i + 1].ends[end]
        draw.rect(M1, Box(a.x1, max(a.y1, b.y1), b.x2, min(a.y2, b.y2)))
    last = stripes[-1].ends[1 if len(stripes) % 2 else 0]
    return stripes[0].ends[0], last


def bias(layout):
    draw = Drawing(layout, "bias")
    ports = {}

    # reference at the top edge, eight fingers of 5 um as m1's, between dummies; the ring's implant
    # stays inside the edge
    ref = reference(draw, REFERENCE_X, TOP - 0.125 - 1.3 - FINGER_W)

    # decoupling of iref and filter of vbn, bottom plates on vss
    side = mim_side("bias", "xcvb")
    cvb = mim(draw, 28.6, 1.6, side, side)
    side = mim_side("bias", "xcbn")
    cbn = mim(draw, 80.6, 1.6, side, side)
    width = cbn.bottom.x2 + 1.3

    # rg, 30 kohm in three stripes, its g end at the top edge
    rg_iref, rg_g = chain(draw, 6.0, 20.9, 0.69, [21.335, 21.33, 21.335])
    draw.stack(rg_g, 1, 4)
    ports["g"] = draw.rect(M4, Box(rg_g.x1, rg_g.y1, rg_g.x2, TOP))

    # rref under the ring, one stripe to a row. Facing ends of two rows are on the same net and
    # are joined in met1, so the ends alternate down the column: vss, sref, vss, sref, vss
    rows = [res_high_po(draw, RREF_X, RREF_Y - row * RREF_PITCH, RREF_W, RREF_L) for row in range(RREF_ROWS)]
    ends = [rows[0].ends[1]]
    for upper, lower in zip(rows, rows[1:]):
        ends.append(draw.rect(M1, Box(upper.ends[0].x1, lower.ends[1].y1, upper.ends[0].x2, upper.ends[0].y2)))
    ends.append(rows[-1].ends[0])
    ground, sref = ends[0::2], ends[1::2]

    # sref up to xmref's source strap in met2
    draw.rect(M2, Box(ref.source.x1, sref[-1].y1, ref.source.x2, ref.source.y2))
    for end in sref:
        draw.stack(Box(ref.source.x1, end.y1, ref.source.x2, end.y2), 1, 2)

    # vss: a met3 column over the right of the rows into the bottom plate of cvb, and the ring
    column = draw.rect(M3, Box(RREF_X + RREF_W - 1.8, ground[-1].y1, cvb.bottom.x1 + 0.5, ground[0].y2))
    for end in ground:
        draw.stack(Box(column.x1, end.y1, end.x2, end.y2), 1, 3)
    draw.rect(M1, Box(15.0, ground[0].y2 - 0.5, 16.0, ref.ring.y1 + 0.34))

    # iref: xmref's drain out to the right, the top plate of cvb, and the lower end of rg
    link = Box(24.4, 38.0, 26.4, 43.0)
    draw.rect(M2, Box(ref.drain.x1, ref.drain.y1, link.x2, ref.drain.y2))
    draw.stack(link, 2, 4)
    draw.rect(M4, Box(link.x1, link.y1, cvb.top.x1 + 0.5, link.y2))
    draw.stack(rg_iref, 1, 4)
    draw.rect(M4, Box(rg_iref.x1, rg_iref.y1, cvb.top.x1 + 0.5, rg_iref.y2))
    ports["iref"] = draw.rect(M4, Box(cvb.top.x1, 0.0, cvb.top.x1 + 2.0, cvb.top.y1 + 0.5))

    # rbn, 20 kohm in three stripes between the capacitors, iref below and vbn above
    rbn_iref, rbn_vbn = chain(draw, 71.6, 12.0, 0.69, [14.0, 14.0, 14.0])
    draw.stack(rbn_iref, 1, 4)
    draw.rect(M4, Box(cvb.top.x2 - 0.5, rbn_iref.y1, rbn_iref.x2, rbn_iref.y2))
    draw.stack(rbn_vbn, 1, 4)
    draw.rect(M4, Box(rbn_vbn.x1, rbn_vbn.y1, cbn.top.x1 + 0.5, rbn_vbn.y2))

    # vbn: top plate of cbn out to the right edge
    ports["vbn"] = draw.rect(M4, Box(cbn.top.x2 - 0.5, 20.0, width, 24.0))

    # vss: both bottom plates along the bottom edge
    ports["vss"] = draw.rect(M3, Box(cvb.bottom.x1, 0.0, cbn.bottom.x2, 1.0))

    # vdd is a port with nothing on it inside
    ports["vdd"] = draw.rect(M2, Box(1.0, 0.0, 3.0, 1.0))

    # port labels
    draw.label(M4, "g", ports["g"].cx, TOP - 0.4)
    draw.label(M4, "iref", ports["iref"].cx, 0.4)
    draw.label(M4, "vbn", width - 0.5, ports["vbn"].cy)
    draw.label(M3, "vss", ports["vss"].x1 + 1.0, 0.5)
    draw.label(M2, "vdd", ports["vdd"].cx, 0.5)
    draw.rect(BOUNDARY, Box(0.0, 0.0, width, TOP))
    return draw, ports


if __name__ == "__main__":
    write_gds(sys.argv[1], bias)
