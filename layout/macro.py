"""Draws insband_macro (insband_core, buffer, bias and the band logic's routed cell) for SKY130
with klayout.db.

Run with a Python that has the klayout module: python3 layout/macro.py build/gds/insband_macro.gds
The band logic is read from build/gds/insband_ctrl.gds, which make copies from the flow's results.
"""

import sys
from pathlib import Path

import klayout.db as db

from bias import bias
from buffer import buffer
from core import (BOUNDARY, BUS_S, CBANK_Y, D_EXIT, EDGE, M2, M3, M4, TANK_WIDTH, TANK_X, Box, Drawing,
                  core, mim_side, nm, write_gds)

M5, VIA4 = (72, 20), (71, 44)
LABELS = {M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}
PIN_LAYERS = {(69, 16): M2, (70, 16): M3, (72, 16): M5}

CTRL_GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "insband_ctrl.gds"

# block origins. the core sits at its own origin, with its boundary from (-1, -13) to the buffer
BUFFER_X = TANK_X + TANK_WIDTH + 1.0
BIAS_X, BIAS_Y = 187.3, -58.8

# macro outline
LEFT, BOTTOM, TOP = -1.0, -79.0, 148.6
RIGHT = BUFFER_X + 140.0

# ctrl is turned a quarter left, between the bias and the buffer and on the lower edge, so that band
# and ft face that edge, msw_on and lft_on face the core and bk_on and hft_on face the tank's ports
CTRL_X, CTRL_SIZE = 334.0, 60.0
CTRL_TRANS = db.DTrans(db.DTrans.R90, db.DVector(CTRL_X + CTRL_SIZE, BOTTOM))

# channels between ctrl and the core: the switch nets in met3, vbn in met4 above them, and vdd in
# met4 over ctrl's upper margin, clear of its met4 stripes
CHANNEL = (-18.2, -17.4)
VBN_Y = (-16.5, -15.5)
VDD_Y = (-27.0, -25.0)

# vdd down the right edge to ctrl, and vss along the bottom under the bias and ctrl
VDD_EDGE = (RIGHT - 6.0, RIGHT)
VSS_TRUNK = (BOTTOM, BOTTOM + 8.0)


def stack(draw, box, low, high):
    """As Drawing.stack, up to met5 (level 5)."""
    draw.stack(box, low, min(high, 4))
    if high == 5:
        draw.rect(M5, box)
        draw.cuts(VIA4, box.grow(-0.31), 0.8, 0.8)
    return box


def label(draw, layer, text, x, y):
    index = draw.layout.layer(*LABELS[layer])
    draw.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


class Ctrl:
    def __init__(self, cell, pins):
        self.cell, self.pins = cell, pins


def ctrl(layout):
    """The flow's routed insband_ctrl, copied in unchanged, and its pins (met3 band, ft, msw_on and
    lft_on, met2 bk_on and hft_on, met5 VDD and VSS stripes) found by their labels, in the cell's
    own coordinates."""
    if not CTRL_GDS.is_file():
        raise SystemExit(f"macro: {CTRL_GDS} is missing; run make build/gds/insband_ctrl.gds")
    routed = db.Layout()
    routed.read(str(CTRL_GDS))
    source = routed.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)

    pins = {}
    scale = routed.dbu
    for (pin_layer, pin_datatype), metal in PIN_LAYERS.items():
        shapes = source.shapes(routed.layer(pin_layer, pin_datatype))
        texts = source.shapes(routed.layer(*LABELS[metal]))
        for text in texts.each():
            if not text.is_text():
                continue
            point = db.Point(text.text_trans.disp.x, text.text_trans.disp.y)
            for shape in shapes.each():
                if shape.bbox().contains(point):
                    box = shape.bbox()
                    pins[text.text_string] = Box(box.left * scale, box.bottom * scale,
                                                 box.right * scale, box.top * scale)
    for name in ("band", "ft", "msw_on", "bk_on", "lft_on", "hft_on", "VDD", "VSS"):
        if name not in pins:
            raise SystemExit(f"macro: no pin {name} in {CTRL_GDS}")
    return Ctrl(cell, pins)


def macro(layout):
    draw = Drawing(layout, "insband_macro")
    the_core = core(layout)
    the_buffer, buffer_ports = buffer(layout)
    the_bias, bias_ports = bias(layout)
    the_ctrl = ctrl(layout)
    draw.place(the_core, 0.0, 0.0)
    draw.place(the_buffer, BUFFER_X, 0.0)
    draw.place(the_bias, BIAS_X, BIAS_Y)
    draw.cell.insert(db.CellInstArray(the_ctrl.cell.cell_index(), CTRL_TRANS.to_itype(layout.dbu)))

    def at_buffer(name):
        return buffer_ports[name].moved(BUFFER_X, 0.0)

    def at_bias(name):
        return bias_ports[name].moved(BIAS_X, BIAS_Y)

    def at_ctrl(name):
        pin = the_ctrl.pins[name]
        box = CTRL_TRANS * db.DBox(pin.x1, pin.y1, pin.x2, pin.y2)
        return Box(box.left, box.bottom, box.right, box.top)

    def at_core(name):
        return the_core.ports[name]

    # lg out to the left edge
    lg = draw.rect(M3, Box(LEFT, 84.0, 0.5, 88.0))

    # s down to the bottom edge, in met4 and met5 for m1's current, widened away from the bias
    s = Box(164.8, BOTTOM, 178.8, BUS_S + 1.0)
    draw.rect(M4, s)
    stack(draw, Box(s.x1, BOTTOM + 2.0, s.x2, BUS_S - 1.0), 4, 5)

    # d across from the tank's exit to the buffer's input, and up from cbank's top plate to the
    # top edge for ld
    buffer_d = at_buffer("d")
    if not D_EXIT[0] <= buffer_d.y1 < buffer_d.y2 <= D_EXIT[1]:
        raise SystemExit("macro: the buffer's d input is outside the tank's d exit")
    draw.rect(M4, Box(BUFFER_X - 1.5, buffer_d.y1, buffer_d.x1 + 0.5, buffer_d.y2))
    d = draw.rect(M4, Box(267.0, CBANK_Y + mim_side("tank", "xcbank") - 1.0, 273.0, TOP))

    # g up to m1's lower gate strap (met4, y -3 to -0.1)
    g = at_bias("g")
    draw.rect(M4, Box(g.x1, g.y2 - 0.5, g.x2, -2.0))

    # vbn up beside the bias and over ctrl to the buffer's sink gate
    vbn = at_bias("vbn")
    sink = at_buffer("vbn")
    draw.rect(M4, Box(vbn.x2 - 0.5, vbn.cy - 0.5, vbn.x2 + 1.5, VBN_Y[1]))
    draw.rect(M4, Box(vbn.x2 - 0.5, VBN_Y[0], sink.x2, VBN_Y[1]))
    draw.rect(M4, Box(sink.x1, VBN_Y[0], sink.x2, sink.y1 - 0.2))
    draw.stack(Box(sink.x1, sink.y1 - 2.2, sink.x2, sink.y1 - 0.2), 3, 4)
    draw.rect(M3, Box(sink.x1, sink.y1 - 2.2, sink.x2, sink.y1 + 0.5))

    # iref down to the bottom edge
    iref = at_bias("iref")
    iref = draw.rect(M4, Box(iref.x1, BOTTOM, iref.x2, iref.y1 + 0.5))

    # msw_on left along the channel from ctrl's upper edge, up to the core's port
    switch, port = at_ctrl("msw_on"), at_core("msw_on")
    draw.rect(M3, Box(switch.x1, switch.y1, switch.x2, CHANNEL[1]))
    draw.rect(M3, Box(port.x1, CHANNEL[0], switch.x2, CHANNEL[1]))
    draw.rect(M3, Box(port.x1, CHANNEL[0], port.x2, EDGE + 0.5))

    # lft_on right along the same channel
    switch, port = at_ctrl("lft_on"), at_core("lft_on")
    draw.rect(M3, Box(switch.x1, switch.y1, switch.x2, CHANNEL[1]))
    draw.rect(M3, Box(switch.x1, CHANNEL[0], port.x2, CHANNEL[1]))
    draw.rect(M3, Box(port.x1, CHANNEL[0], port.x2, EDGE + 0.5))

    # hft_on and bk_on off ctrl's right edge in met2, up to met3 on staggered pads, then up to the
    # core's ports
    for name, pad_x, pad_y in (("hft_on", 1.0, 0.3), ("bk_on", 3.0, -0.7)):
        pin, port = at_ctrl(name), at_core(name)
        pad = Box(pin.x2 + pad_x, pin.cy + pad_y - 0.4, pin.x2 + pad_x + 0.8, pin.cy + pad_y + 0.4)
        draw.rect(M2, Box(pin.x1, pin.y1, pad.x2, pin.y2))
        draw.rect(M2, Box(pad.x1, pad.y1, pad.x2, pin.y2))
        draw.stack(pad, 2, 3)
        draw.rect(M3, Box(pad.x1, pad.y1, port.x2, pad.y2))
        draw.rect(M3, Box(port.x1, pad.y1, port.x2, EDGE + 0.5))

    # band and ft on ctrl's own pins, which lie on the bottom edge
    band = draw.rect(M3, at_ctrl("band"))
    ft = draw.rect(M3, at_ctrl("ft"))

    # vss pin: a met5 trunk along the bottom edge under the bias and ctrl, with a riser to the
    # buffer's sink column, which takes the supply current, and ctrl's VSS stripe down onto it
    draw.rect(M2, Box(BUFFER_X - 2.0, -9.0, BUFFER_X + 1.0, -7.4))
    trunk = draw.rect(M5, Box(BIAS_X + 32.0, VSS_TRUNK[0], BUFFER_X + 6.0, VSS_TRUNK[1]))
    plates = at_bias("vss")
    draw.rect(M3, Box(BIAS_X + 32.0, VSS_TRUNK[0] + 2.0, plates.x2, plates.y2))
    for x in (BIAS_X + 34.0, BIAS_X + 76.0, plates.x2 - 6.0):
        stack(draw, Box(x, VSS_TRUNK[0] + 2.0, x + 5.0, VSS_TRUNK[1] - 0.5), 3, 5)
    riser = Box(BUFFER_X + 1.0, VSS_TRUNK[0], BUFFER_X + 6.0, -1.0)
    draw.rect(M5, riser)
    stack(draw, Box(riser.x1, -9.0, riser.x2, riser.y2), 3, 5)
    ground = at_ctrl("VSS")
    draw.rect(M5, Box(ground.x1, VSS_TRUNK[0], ground.x2, ground.y1 + 1.0))

    # vdd pin over the buffer's follower column, which takes the supply current. ctrl's VDD stripe
    # is fed by a met5 run down the right edge and a met4 run back under the riser
    draw.rect(M2, Box(BUFFER_X - 2.0, 146.0, BUFFER_X + 1.0, 147.6))
    column = Box(BUFFER_X + 4.22, 140.0, BUFFER_X + 6.22, 147.6)
    draw.stack(column, 3, 4)
    draw.rect(M3, Box(column.x1, column.y2 - 0.5, column.x2, TOP))
    vdd = draw.rect(M4, Box(column.x1 - 2.0, column.y1, column.x2 + 2.0, TOP))
    stack(draw, Box(BUFFER_X + 126.0, 146.0, BUFFER_X + 132.0, 147.6), 2, 5)
    draw.rect(M5, Box(BUFFER_X + 126.0, 146.0, RIGHT, 147.6))
    draw.rect(M5, Box(VDD_EDGE[0], VDD_Y[0], VDD_EDGE[1], 147.6))
    stack(draw, Box(VDD_EDGE[0], VDD_Y[0], VDD_EDGE[1], VDD_Y[1]), 4, 5)
    supply = at_ctrl("VDD")
    draw.rect(M4, Box(supply.x1, VDD_Y[0], VDD_EDGE[1], VDD_Y[1]))
    draw.rect(M5, Box(supply.x1, supply.y2 - 1.0, supply.x2, VDD_Y[1]))
    stack(draw, Box(supply.x1, VDD_Y[0], supply.x2, VDD_Y[1]), 4, 5)

    # bkb on vdd: met5 from the vdd run over ctrl up to the core's port, over the channels. bkb stays
    # a port of the core, tied here, because ctrl is to drive it later
    feed = at_core("bkb")
    if not supply.x1 <= feed.x1 < feed.x2 <= VDD_EDGE[0]:
        raise SystemExit("macro: the core's bkb port is not above the vdd run over ctrl")
    stack(draw, Box(feed.x1, VDD_Y[0], feed.x2, VDD_Y[1]), 4, 5)
    draw.rect(M5, Box(feed.x1, VDD_Y[0], feed.x2, feed.y2))
    stack(draw, feed, 4, 5)

    # rfout out to the right edge, under the vdd run
    rfout = at_buffer("rfout")
    rfout = draw.rect(M4, Box(rfout.x2 - 0.5, rfout.y1, RIGHT, rfout.y2))

    # pins, at the edge, in this cell
    label(draw, M3, "lg", LEFT + 0.5, lg.cy)
    label(draw, M4, "s", s.cx, BOTTOM + 0.5)
    label(draw, M4, "d", d.cx, TOP - 0.5)
    label(draw, M4, "rfout", RIGHT - 0.5, rfout.cy)
    label(draw, M3, "band", band.cx, band.cy)
    label(draw, M3, "ft", ft.cx, ft.cy)
    label(draw, M4, "iref", iref.cx, BOTTOM + 0.5)
    label(draw, M4, "vdd", vdd.cx, TOP - 0.5)
    label(draw, M5, "vss", trunk.cx, BOTTOM + 0.5)
    draw.rect(BOUNDARY, Box(LEFT, BOTTOM, RIGHT, TOP))
    return draw


if __name__ == "__main__":
    write_gds(sys.argv[1], macro)
