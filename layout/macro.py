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
from core import (BOUNDARY, BUS_LB_ON, BUS_S, CBANK_Y, M2, M3, M4, Box, Drawing, core, mim_side, nm,
                  write_gds)

M5, VIA4 = (72, 20), (71, 44)
LABELS = {M3: (70, 5), M4: (71, 5), M5: (72, 5)}
PIN_LAYERS = {(70, 16): M3, (72, 16): M5}

CTRL_GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "insband_ctrl.gds"

# block origins; the core sits at its own origin, with its boundary from (-1, -13) to (323, 148.6)
BUFFER_X = 323.0
BIAS_X, BIAS_Y = 187.3, -58.8
CTRL_X, CTRL_Y = 340.0, -69.0

# macro outline
LEFT, BOTTOM, TOP = -1.0, -69.0, 148.6
RIGHT = BUFFER_X + 140.0

# vdd down the right edge to ctrl, and vss along the bottom under the bias
VDD_EDGE = (RIGHT - 6.0, RIGHT)
VSS_TRUNK = (BOTTOM, BOTTOM + 9.0)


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
    """The flow's routed insband_ctrl, copied in unchanged, and its pins (met3 band and lb_on, met5
    VDD and VSS stripes) found by their labels, in the cell's own coordinates."""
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
    for name in ("band", "lb_on", "VDD", "VSS"):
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
    draw.cell.insert(db.CellInstArray(the_ctrl.cell.cell_index(), db.Trans(nm(CTRL_X), nm(CTRL_Y))))

    def at_buffer(name):
        return buffer_ports[name].moved(BUFFER_X, 0.0)

    def at_bias(name):
        return bias_ports[name].moved(BIAS_X, BIAS_Y)

    def at_ctrl(name):
        return the_ctrl.pins[name].moved(CTRL_X, CTRL_Y)

    # lg out to the left edge
    lg = draw.rect(M3, Box(LEFT, 84.0, 0.5, 88.0))

    # s down to the bottom edge, in met4 and met5 for m1's current, widened away from the bias
    s = Box(164.8, BOTTOM, 178.8, BUS_S + 1.0)
    draw.rect(M4, s)
    stack(draw, Box(s.x1, BOTTOM + 2.0, s.x2, BUS_S - 1.0), 4, 5)

    # d across to the buffer's input, and up from cbank's top plate to the top edge for ld
    buffer_d = at_buffer("d")
    draw.rect(M4, Box(316.5, buffer_d.y1, buffer_d.x1 + 0.5, buffer_d.y2))
    d = draw.rect(M4, Box(267.0, CBANK_Y + mim_side("tank", "xcbank") - 1.0, 273.0, TOP))

    # g up to m1's lower gate strap (met4, y -3 to -0.1)
    g = at_bias("g")
    draw.rect(M4, Box(g.x1, g.y2 - 0.5, g.x2, -2.0))

    # vbn over to the buffer's sink gate
    vbn = at_bias("vbn")
    sink = at_buffer("vbn")
    draw.rect(M4, Box(vbn.x2 - 0.5, vbn.cy - 0.5, sink.x2, vbn.cy + 0.5))
    draw.rect(M4, Box(sink.x1, vbn.cy - 0.5, sink.x2, sink.y1 - 0.2))
    draw.stack(Box(sink.x1, sink.y1 - 2.2, sink.x2, sink.y1 - 0.2), 3, 4)
    draw.rect(M3, Box(sink.x1, sink.y1 - 2.2, sink.x2, sink.y1 + 0.5))

    # iref down to the bottom edge
    iref = at_bias("iref")
    iref = draw.rect(M4, Box(iref.x1, BOTTOM, iref.x2, iref.y1 + 0.5))

    # lb_on to the right end of the core's bus
    switch = at_ctrl("lb_on")
    draw.rect(M3, Box(switch.x1 - 1.0, switch.y1, switch.x2, switch.y2))
    draw.rect(M3, Box(319.0, switch.cy - 0.4, switch.x1 - 1.0, switch.cy + 0.4))
    draw.rect(M3, Box(319.0, switch.cy - 0.4, 320.0, BUS_LB_ON[1]))
    draw.rect(M3, Box(314.0, BUS_LB_ON[0], 320.0, BUS_LB_ON[1]))

    # band down to the bottom edge
    band = at_ctrl("band")
    draw.rect(M3, Box(band.x1 - 2.5, band.y1, band.x2, band.y2))
    band = draw.rect(M3, Box(band.x1 - 2.5, BOTTOM, band.x1 - 1.5, band.y2))

    # vss pin: a met5 trunk along the bottom edge under the bias, with a riser to the buffer's
    # sink column, which takes the supply current
    draw.rect(M2, Box(321.0, -9.0, BUFFER_X + 1.0, -7.4))
    trunk = draw.rect(M5, Box(BIAS_X + 32.0, VSS_TRUNK[0], BUFFER_X + 6.0, VSS_TRUNK[1]))
    plates = at_bias("vss")
    draw.rect(M3, Box(BIAS_X + 32.0, VSS_TRUNK[0] + 2.0, plates.x2, plates.y2))
    for x in (BIAS_X + 34.0, BIAS_X + 76.0, plates.x2 - 6.0):
        stack(draw, Box(x, VSS_TRUNK[0] + 2.0, x + 5.0, VSS_TRUNK[1] - 0.5), 3, 5)
    riser = Box(BUFFER_X + 1.0, VSS_TRUNK[0], BUFFER_X + 6.0, -1.0)
    draw.rect(M5, riser)
    stack(draw, Box(riser.x1, -9.0, riser.x2, riser.y2), 3, 5)

    # ctrl's VSS stripe over to the riser
    ground = at_ctrl("VSS")
    draw.rect(M5, Box(riser.x1, ground.y1, ground.x1 + 1.0, ground.y2))

    # vdd pin over the buffer's follower column, which takes the supply current. ctrl's VDD stripe
    # is fed by a met5 run down the right edge
    draw.rect(M2, Box(317.0, 146.0, BUFFER_X + 1.0, 147.6))
    column = Box(BUFFER_X + 4.22, 140.0, BUFFER_X + 6.22, 147.6)
    draw.stack(column, 3, 4)
    draw.rect(M3, Box(column.x1, column.y2 - 0.5, column.x2, TOP))
    vdd = draw.rect(M4, Box(column.x1 - 2.0, column.y1, column.x2 + 2.0, TOP))
    stack(draw, Box(BUFFER_X + 126.0, 146.0, BUFFER_X + 132.0, 147.6), 2, 5)
    draw.rect(M5, Box(BUFFER_X + 126.0, 146.0, RIGHT, 147.6))
    supply = at_ctrl("VDD")
    draw.rect(M5, Box(VDD_EDGE[0], supply.y1, VDD_EDGE[1], 147.6))
    draw.rect(M5, Box(supply.x2 - 1.0, supply.y1, VDD_EDGE[1], supply.y2))

    # rfout out to the right edge, under the vdd run
    rfout = at_buffer("rfout")
    rfout = draw.rect(M4, Box(rfout.x2 - 0.5, rfout.y1, RIGHT, rfout.y2))

    # pins, at the edge, in this cell
    label(draw, M3, "lg", LEFT + 0.5, lg.cy)
    label(draw, M4, "s", s.cx, BOTTOM + 0.5)
    label(draw, M4, "d", d.cx, TOP - 0.5)
    label(draw, M4, "rfout", RIGHT - 0.5, rfout.cy)
    label(draw, M3, "band", band.cx, BOTTOM + 0.5)
    label(draw, M4, "iref", iref.cx, BOTTOM + 0.5)
    label(draw, M4, "vdd", vdd.cx, TOP - 0.5)
    label(draw, M5, "vss", trunk.cx, BOTTOM + 0.5)
    draw.rect(BOUNDARY, Box(LEFT, BOTTOM, RIGHT, TOP))
    return draw


if __name__ == "__main__":
    write_gds(sys.argv[1], macro)
