"""Draws buffer (follower, sink, output coupling) for SKY130 with klayout.db.

Run with a Python that has the klayout module: python3 layout/buffer.py build/gds/buffer.gds
"""

import sys

from core import BOUNDARY, M1, M2, M3, M4, Box, Drawing, mim, mim_side, nfet, res_high_po, tie, write_gds

# rails along the bottom and top edges, at the core's heights so that its buses run straight on
RAIL_VSS = (-9.0, -7.4)
RAIL_VDD = (146.0, 147.6)
WIDTH = 132.0

# follower and sink origins; their right collectors line up on out
SINK_X, SINK_Y = 6.0, 48.35
FOLLOWER_X, FOLLOWER_Y = 9.22, 62.5


def buffer(layout):
    draw = Drawing(layout, "buffer")
    ports = {}

    # sink, 74 fingers of 5 um in two rows: even columns (left) on vss, odd columns (right) on out
    mn = nfet(draw, SINK_X, SINK_Y, 37, 2, 5.0)

    # follower, 60 fingers of 5 um in two rows: even columns (left) on vdd, odd columns (right) on
    # out, which gives out the smaller share of the junctions
    msf = nfet(draw, FOLLOWER_X, FOLLOWER_Y, 30, 2, 5.0)

    # out: both right collectors, up to met4 and across to the top plate of cout. The bottom plate
    # is rfout and keeps the wide-metal space (0.4 um) from the collectors
    collector = draw.rect(M3, Box(msf.drain.x1, mn.drain.y1, msf.drain.x2, msf.drain.y2))
    side = mim_side("buffer", "xcout")
    cout = mim(draw, collector.x2 + 2.0, 24.0, side, side)
    draw.stack(collector, 3, 4)
    draw.rect(M4, Box(collector.x1, collector.y1, cout.top.x1 + 0.5, collector.y2))

    # d: one narrow met4 run from the left edge to the follower's upper left gate pad
    pad = msf.gate[0]
    draw.stack(pad, 2, 4)
    ports["d"] = draw.rect(M4, Box(0.0, pad.y1, pad.x2, pad.y2))

    # rout from rfout down to vss, under cout
    rout = res_high_po(draw, 120.0, -2.0, 0.69, 21.0)
    high, low = rout.ends[1], rout.ends[0]
    draw.stack(high, 1, 3)
    draw.rect(M3, Box(high.x1, high.y1, high.x2, cout.bottom.y1 + 0.5))
    draw.stack(low, 1, 2)
    draw.rect(M2, Box(low.x1, RAIL_VSS[0], low.x2, low.y2))

    # rfout: bottom plate of cout up to met4 beside the capm, out to the right edge
    drop = draw.stack(Box(cout.capm.x2 + 0.6, 71.6, cout.bottom.x2 - 0.1, 75.6), 3, 4)
    ports["rfout"] = draw.rect(M4, Box(drop.x1, drop.y1, WIDTH, drop.y2))

    # vbn: down from the sink's lower gate bar, met3 past the vss rail
    bar = mn.gate[2]
    draw.rect(M2, Box(12.0, 45.0, 12.8, bar.y2))
    draw.stack(Box(12.0, 45.0, 12.8, 45.8), 2, 3)
    ports["vbn"] = draw.rect(M3, Box(12.0, RAIL_VSS[0], 12.8, 45.8))

    # vdd: the follower's left collector up to the top rail
    draw.rect(M3, Box(msf.source.x1, msf.source.y2, msf.source.x2, RAIL_VDD[1]))
    draw.stack(Box(msf.source.x1, RAIL_VDD[0], msf.source.x2, RAIL_VDD[1]), 2, 3)
    ports["vdd"] = draw.rect(M2, Box(0.0, RAIL_VDD[0], WIDTH, RAIL_VDD[1]))

    # vss: the sink's left collector, widened, down to the bottom rail; the rings join and tie to it
    drop = draw.rect(M3, Box(mn.source.x1, RAIL_VSS[0], mn.source.x1 + 5.0, mn.ring.y1 - 0.1))
    draw.rect(M3, Box(mn.source.x1, drop.y2 - 1.0, mn.source.x2, mn.source.y2))
    draw.stack(Box(drop.x1, RAIL_VSS[0], drop.x2, RAIL_VSS[1]), 2, 3)
    end = tie(draw, mn.ring, "left", SINK_Y + 3.6, mn.ring.x1 - mn.source.x1 - 1.0)
    draw.stack(end, 2, 3)
    draw.rect(M1, Box(15.0, mn.ring.y2 - 0.34, 15.8, msf.ring.y1 + 0.34))
    ports["vss"] = draw.rect(M2, Box(0.0, RAIL_VSS[0], WIDTH, RAIL_VSS[1]))

    # port labels
    draw.label(M4, "d", 0.5, ports["d"].cy)
    draw.label(M4, "rfout", WIDTH - 1.0, ports["rfout"].cy)
    draw.label(M3, "vbn", ports["vbn"].cx, RAIL_VSS[0] + 0.4)
    draw.label(M2, "vdd", 1.0, sum(RAIL_VDD) / 2)
    draw.label(M2, "vss", 1.0, sum(RAIL_VSS) / 2)
    draw.rect(BOUNDARY, Box(0.0, RAIL_VSS[0], WIDTH, RAIL_VDD[1]))
    return draw, ports


if __name__ == "__main__":
    write_gds(sys.argv[1], buffer)
