#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra.py   top level of the Jerra macro
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Drawing  # noqa: E402

# ---------------------------------------------------------------------------
# Floorplan (um, origin at the macro's lower left corner)
# ---------------------------------------------------------------------------

# Each leaf as make layout builds it, placed by the middle of its foot. The
# summing stage is mirrored top to bottom, so that its folding nodes face
# the input stage's at heights that both reach, and fp1 fp2 fn1 fn2 run as
# straight matched tracks. The input stage stands 11.3 um above the output
# stage's foot, where its fn1 and fn2 straps still reach the summing stage's.
# The bias core and the channel's bias stand side by side on one foot above
# the input stage, the channel's bias over the summing stage's right end,
# so that its lines drop straight onto the channel's tracks and pcore runs
# 30 um between them.
LEAVES = {
    #           cell                   x       y     mirrored
    "xin":    ("jerra_input",         37.5,   21.8,  False),
    "xsum":   ("jerra_summing",      114.0,   94.0,  True),
    "xout":   ("jerra_output",       194.0,   10.5,  False),
    "xbias":  ("jerra_bias",          83.0,  109.0,  False),
    "xcbias": ("jerra_channel_bias", 167.0,  109.0,  False),
    "xpd":    ("jerra_powerdown",     12.0,  109.5,  False),
}

WIDTH  = 236.0
WIRE   = 0.3       # signal wires on Metal4 and Metal5
STRAP  = 2.0       # supply straps
STRIPE = {"vdd": (0.0, 3.0), "vss": (4.64, 7.64)}   # TopMetal1 pins along the foot

# ---------------------------------------------------------------------------
# Signal wiring
# ---------------------------------------------------------------------------

# Each path is a net, its layer and the corners of a straight run.
PATHS = [
    # input pins, inn and inp equally long between vss shields
    ("inn",   "Metal4", [(WIRE / 2, 66.0), (38.5, 66.0)]),
    ("inp",   "Metal4", [(WIRE / 2, 66.8), (38.5, 66.8)]),
    ("vss",   "Metal4", [(1.5, 65.2), (38.5, 65.2)]),
    ("vss",   "Metal4", [(1.5, 67.6), (38.5, 67.6)]),

    # folding nodes, each pair side by side over one span between vss shields
    ("fp1",   "Metal4", [(32.5, 46.0), (116.0, 46.0)]),
    ("fp2",   "Metal4", [(32.5, 46.8), (116.0, 46.8)]),
    ("vss",   "Metal4", [(32.5, 45.2), (116.0, 45.2)]),
    ("vss",   "Metal4", [(32.5, 47.6), (116.0, 47.6)]),
    ("fn1",   "Metal4", [(34.5, 84.0), (118.0, 84.0)]),
    ("fn2",   "Metal4", [(34.5, 84.8), (118.0, 84.8)]),
    ("vss",   "Metal4", [(34.5, 83.2), (118.0, 83.2)]),
    ("vss",   "Metal4", [(34.5, 85.6), (118.0, 85.6)]),

    # output gates and replicas, summing stage to output stage
    ("gp",    "Metal4", [(120.0, 67.4), (163.0, 67.4)]),
    ("gn",    "Metal4", [(122.0, 60.5), (160.0, 60.5)]),
    ("gn",    "Metal5", [(160.0, 60.5), (160.0, 51.1), (232.5, 51.1)]),
    ("pd1",   "Metal4", [(129.8, 61.85), (150.0, 61.85)]),
    ("pd1",   "Metal5", [(150.0, 61.85), (150.0, 68.0)]),
    ("pd1",   "Metal4", [(150.0, 68.0), (192.9, 68.0)]),
    ("nd1",   "Metal4", [(123.6, 73.5), (152.0, 73.5)]),
    ("nd1",   "Metal5", [(152.0, 73.5), (152.0, 50.5)]),
    ("nd1",   "Metal4", [(152.0, 50.5), (192.9, 50.5)]),

    # bias and power-down lines above the summing stage, vss between them
    ("vss",   "Metal4", [(61.0, 104.8), (229.0, 104.8)]),
    ("vbnc",  "Metal4", [(100.0, 104.0), (167.0, 104.0)]),
    ("vss",   "Metal4", [(61.0, 103.2), (229.0, 103.2)]),
    ("vbn",   "Metal4", [(68.0, 102.4), (168.0, 102.4)]),
    ("vss",   "Metal4", [(61.0, 101.6), (229.0, 101.6)]),
    ("vbpc",  "Metal4", [(92.0, 100.8), (166.0, 100.8)]),
    ("vss",   "Metal4", [(61.0, 100.0), (229.0, 100.0)]),
    ("vbp",   "Metal4", [(62.0, 99.2), (165.0, 99.2)]),
    ("vss",   "Metal4", [(12.0, 98.4), (229.0, 98.4)]),
    ("pdx",   "Metal4", [(12.0, 97.6), (228.6, 97.6)]),
    ("pdx_b", "Metal4", [(12.0, 96.8), (226.75, 96.8)]),

    # the core's pcore into the channel's bias, vss on both sides
    ("pcore", "Metal4", [(118.0, 131.5), (148.5, 131.5)]),
    ("vss",   "Metal4", [(117.5, 130.7), (149.5, 130.7)]),
    ("vss",   "Metal4", [(117.5, 132.3), (149.5, 132.3)]),

    # drops from the channel's bias onto the channel's tracks
    ("vbp",   "Metal5", [(165.0, 114.0), (165.0, 99.2)]),
    ("vbpc",  "Metal5", [(166.0, 114.0), (166.0, 100.8)]),
    ("vbnc",  "Metal5", [(167.0, 114.0), (167.0, 104.0)]),
    ("vbn",   "Metal5", [(168.0, 114.0), (168.0, 102.4)]),

    # drops into the summing stage
    ("vbpc",  "Metal5", [(92.0, 100.8), (92.0, 54.3)]),
    ("vbnc",  "Metal5", [(100.0, 104.0), (100.0, 77.8)]),
    ("vbp",   "Metal5", [(102.0, 99.2), (102.0, 55.9)]),
    ("pdx",   "Metal5", [(126.0, 97.6), (126.0, 75.3)]),
    ("pdx_b", "Metal5", [(128.0, 96.8), (128.0, 75.9)]),
    ("vbn",   "Metal5", [(131.0, 102.4), (131.0, 76.6)]),

    # power-down lines into the output stage, pdx under gn on Metal4
    ("pdx",   "Metal5", [(228.6, 97.6), (228.6, 53.2)]),
    ("pdx",   "Metal4", [(228.6, 53.2), (228.6, 49.9)]),
    ("pdx_b", "Metal5", [(226.75, 96.8), (226.75, 64.5)]),

    # power-down lines up into the bias core and the channel's bias
    ("pdx",   "Metal5", [(89.08, 97.6), (89.08, 126.3)]),
    ("pdx_b", "Metal5", [(120.0, 96.8), (120.0, 127.0)]),
    ("pdx",   "Metal5", [(169.0, 97.6), (169.0, 114.0)]),
    ("pdx_b", "Metal5", [(170.0, 96.8), (170.0, 114.0)]),

    # power-down buffer: its outputs down to the channel, pd out to its pin
    ("pdx",   "Metal5", [(13.5, 111.7), (13.5, 97.6)]),
    ("pdx_b", "Metal5", [(12.0, 112.3), (12.0, 96.8)]),
    ("pd",    "Metal4", [(WIRE / 2, 116.0), (10.5, 116.0)]),
]

# Stacked vias: net, place, from the leaf's metal to the wire's
LANDINGS = [
    ("inn",   36.5,  66.0,  "Metal3", "Metal4"),
    ("inp",   38.5,  66.8,  "Metal3", "Metal4"),
    ("fp1",   32.5,  46.0,  "Metal3", "Metal4"), ("fp1", 112.0, 46.0, "Metal3", "Metal4"),
    ("fp2",   42.5,  46.8,  "Metal3", "Metal4"), ("fp2", 116.0, 46.8, "Metal3", "Metal4"),
    ("fn1",   34.5,  84.0,  "Metal3", "Metal4"), ("fn1", 110.0, 84.0, "Metal3", "Metal4"),
    ("fn2",   40.5,  84.8,  "Metal3", "Metal4"), ("fn2", 118.0, 84.8, "Metal3", "Metal4"),
    ("gp",   120.0,  67.4,  "Metal3", "Metal4"), ("gp",  163.0, 67.4, "Metal2", "Metal4"),
    ("gp",   156.0,  67.4,  "Metal4", "Metal5"),
    ("gn",   122.0,  60.5,  "Metal3", "Metal4"), ("gn",  160.0, 60.5, "Metal4", "Metal5"),
    ("gn",   162.0,  51.1,  "Metal2", "Metal5"), ("gn",  232.5, 51.1, "Metal4", "Metal5"),
    ("pd1",  129.8,  61.85, "Metal2", "Metal4"), ("pd1", 150.0, 61.85, "Metal4", "Metal5"),
    ("pd1",  150.0,  68.0,  "Metal4", "Metal5"), ("pd1", 192.9, 68.0, "Metal2", "Metal4"),
    ("nd1",  123.6,  73.5,  "Metal2", "Metal4"), ("nd1", 152.0, 73.5, "Metal4", "Metal5"),
    ("nd1",  152.0,  50.5,  "Metal4", "Metal5"), ("nd1", 192.9, 50.5, "Metal2", "Metal4"),
    ("pcore", 118.0, 131.5, "Metal3", "Metal4"), ("pcore", 148.5, 131.5, "Metal3", "Metal4"),
    ("vbp",  165.0, 114.0,  "Metal3", "Metal5"), ("vbp",  165.0, 99.2, "Metal4", "Metal5"),
    ("vbpc", 166.0, 114.0,  "Metal3", "Metal5"), ("vbpc", 166.0, 100.8, "Metal4", "Metal5"),
    ("vbnc", 167.0, 114.0,  "Metal3", "Metal5"), ("vbnc", 167.0, 104.0, "Metal4", "Metal5"),
    ("vbn",  168.0, 114.0,  "Metal3", "Metal5"), ("vbn",  168.0, 102.4, "Metal4", "Metal5"),
    ("vbpc",  92.0, 100.8,  "Metal4", "Metal5"), ("vbpc",  92.0, 54.3, "Metal2", "Metal5"),
    ("vbnc", 100.0, 104.0,  "Metal4", "Metal5"), ("vbnc", 100.0, 77.8, "Metal2", "Metal5"),
    ("vbp",  102.0,  99.2,  "Metal4", "Metal5"), ("vbp",  102.0, 55.9, "Metal3", "Metal5"),
    ("pdx",  126.0,  97.6,  "Metal4", "Metal5"), ("pdx",  126.0, 75.3, "Metal3", "Metal5"),
    ("pdx_b", 128.0, 96.8,  "Metal4", "Metal5"), ("pdx_b", 128.0, 75.9, "Metal3", "Metal5"),
    ("vbn",  131.0, 102.4,  "Metal4", "Metal5"), ("vbn",  131.0, 76.6, "Metal2", "Metal5"),
    ("pdx",  228.6,  97.6,  "Metal4", "Metal5"), ("pdx",  228.6, 53.2, "Metal4", "Metal5"),
    ("pdx",  228.6,  49.9,  "Metal2", "Metal4"),
    ("pdx_b", 226.75, 96.8, "Metal4", "Metal5"), ("pdx_b", 226.75, 64.5, "Metal2", "Metal5"),
    ("pdx",  89.08,  97.6,  "Metal4", "Metal5"), ("pdx",  89.08, 126.3, "Metal2", "Metal5"),
    ("pdx_b", 120.0, 96.8,  "Metal4", "Metal5"), ("pdx_b", 120.0, 127.0, "Metal3", "Metal5"),
    ("pdx",  169.0,  97.6,  "Metal4", "Metal5"), ("pdx",  169.0, 114.0, "Metal3", "Metal5"),
    ("pdx_b", 170.0, 96.8,  "Metal4", "Metal5"), ("pdx_b", 170.0, 114.0, "Metal3", "Metal5"),
    ("pdx",   13.5, 111.7,  "Metal3", "Metal5"), ("pdx",   13.5, 97.6, "Metal4", "Metal5"),
    ("pdx_b", 12.0, 112.3,  "Metal3", "Metal5"), ("pdx_b", 12.0, 96.8, "Metal4", "Metal5"),
    ("pd",    10.5, 116.0,  "Metal3", "Metal4"),
]

# The vss shields of the channel's tracks are tied to a vss ring side of the input stage.
# The shields of pcore are tied to the bias core's right ring side.
SHIELD_TIES = [(2.0, 65.2), (2.0, 67.6)] + [(73.0, y) for y in
                                            (45.2, 47.6, 83.2, 85.6, 98.4, 100.0, 101.6, 103.2, 104.8)] \
    + [(138.5, 130.7), (138.5, 132.3)]

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

# Each block has its own straps from its tie rings down to the pins, so the
# output stage's current drops nothing on the input stage's or the bias's
# supply. Net, x, height of the ring, layer of the strap.
STRAPS = [
    # input stage, with the power-down buffer tied on above it
    ("vss", 10.0,  22.3,  "Metal5"), ("vss", 56.0, 22.3, "Metal5"),
    ("vdd", 20.0,  60.9,  "Metal5"),
    # summing stage, its rings mirrored
    ("vss", 86.0,  27.7,  "Metal5"), ("vss", 140.0, 27.7, "Metal5"),
    ("vdd", 95.0,  30.7,  "Metal5"),
    # bias core, vss down over the summing stage, vdd beside it
    ("vss", 83.0, 109.5,  "Metal5"),
    ("vdd", 77.0, 127.7,  "Metal5"),
    # channel's bias, down over the summing stage's right end
    ("vss", 143.5, 109.5, "Metal5"),
    ("vdd", 146.5, 148.0, "Metal5"),
    # output stage, vdd under its Miller capacitors on Metal4
    ("vss", 170.0, 11.0,  "Metal5"), ("vss", 218.0, 11.0, "Metal5"),
    ("vdd", 202.0, 57.3,  "Metal4"), ("vdd", 210.0, 57.3, "Metal4"),
]

# Supply joins between leaves: the power-down buffer onto the input stage
TIES = [
    ("vss", 18.0, 110.0, 106.6),
    ("vdd", 6.0, 119.3, 103.6),
]

# Signal pins, each the first micrometre of its wire at the edge
PINS = [("inp", "Metal4", 0.0, 66.8), ("inn", "Metal4", 0.0, 66.0),
        ("pd", "Metal4", 0.0, 116.0)]

# out carries close to 0.4 mA while it slews 10 pF, two thirds of what 0.3 um
# of Metal5 is rated for, so it runs as wide as the output stage's Metal5
# band on out, 2.4 mA at the kit's 2 mA/um. It leaves from the outermost
# out strap at the height of the stage's out label.
OUT_START = 222.0
OUT_WIDTH = 1.2

# The Miller returns, gp into cp and gn into cn at the zero resistors' outer
# ends: the run down beside the output stage and the layer it takes. The
# resistors move with the size of the Miller capacitors, so their ends are
# read from the output stage's own labels.
RETURNS = [("gp", "cp", 156.0, 67.4, "Metal5"), ("gn", "cn", 232.5, 51.1, "Metal4")]

# Drops from the channel into the input stage, each down to the input
# stage's own track of its net, at the height of its port label: net, x and
# the channel line's height.
DROPS = [("vbp", 62.0, 99.2), ("pdx", 64.0, 97.6), ("pdx_b", 66.0, 96.8), ("vbn", 68.0, 102.4)]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def place_leaves(gdstk, drawing, folder):
    """References to every leaf, stopping on any cell name met twice, and
    the place of each leaf's port labels in the macro."""
    owner, ports = {}, {}
    for instance, (cell, x, y, mirrored) in LEAVES.items():
        library = gdstk.read_gds(os.path.join(folder, f"{cell}.gds"))
        for found in library.cells:
            if found.name in owner or found.name == drawing.top.name:
                sys.exit(f"jerra.py: cell {found.name} is in both {owner.get(found.name, 'jerra')} "
                         f"and {cell}")
            owner[found.name] = cell
        top = next(found for found in library.cells if found.name == cell)
        drawing.top.add(gdstk.Reference(top, (x, y), x_reflection=mirrored))
        for label in top.labels:
            local_x, local_y = label.origin
            ports[instance, label.text] = (x + local_x, y - local_y if mirrored else y + local_y)
    return ports


def returns(drawing, ports):
    for net, port, x, y, layer in RETURNS:
        end_x, end_y = ports["xout", port]
        path(drawing, layer, [(x, y), (x, end_y), (end_x, end_y)], WIRE)
        drawing.stack(end_x, end_y, "Metal1", layer, landing=True)


def drops(drawing, ports):
    for net, x, y in DROPS:
        _, end_y = ports["xin", net]
        path(drawing, "Metal5", [(x, y), (x, end_y)], WIRE)
        drawing.stack(x, y, "Metal4", "Metal5")
        drawing.stack(x, end_y, "Metal2", "Metal5", landing=True)


def output_pin(drawing, ports):
    _, y = ports["xout", "out"]
    path(drawing, "Metal5", [(OUT_START, y), (WIDTH - OUT_WIDTH / 2, y)], OUT_WIDTH)
    drawing.pin("out", "Metal5", WIDTH - 1.0, y - OUT_WIDTH / 2, WIDTH, y + OUT_WIDTH / 2)


def path(drawing, layer, corners, width):
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        drawing.rect(layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2,
                     max(x0, x1) + width / 2, max(y0, y1) + width / 2)


def stacks(drawing, x, y, lowest, highest):
    """Two stacks side by side, for a supply strap."""
    for dx in (-0.5, 0.5):
        drawing.stack(x + dx, y, lowest, highest)


def supplies(drawing):
    for net, x, ring, layer in STRAPS:
        low, high = STRIPE[net]
        foot = (low + high) / 2
        stacks(drawing, x, ring, "Metal1", layer)
        drawing.rect(layer, x - STRAP / 2, foot - 0.4, x + STRAP / 2, ring + 0.2)
        if layer == "Metal4":
            stacks(drawing, x, foot, "Metal4", "Metal5")
            drawing.rect("Metal5", x - STRAP / 2, foot - 0.4, x + STRAP / 2, foot + 0.4)
        for dx in (-0.5, 0.5):
            drawing.top_via(x + dx, foot)
    for net, x, upper, lower in TIES:
        drawing.stack(x, upper, "Metal1", "Metal5")
        drawing.stack(x, lower, "Metal1", "Metal5")
        path(drawing, "Metal5", [(x, upper), (x, lower)], WIRE)
    for net, (low, high) in STRIPE.items():
        drawing.rect("TopMetal1", 0.0, low, WIDTH, high)
        drawing.pin(net, "TopMetal1", 0.0, low, WIDTH, high)


def build(out_path):
    import gdstk

    drawing = Drawing(gdstk, {}, "jerra", 0.0)
    ports = place_leaves(gdstk, drawing, os.path.dirname(os.path.abspath(out_path)))

    # signal wiring and shields
    for net, layer, corners in PATHS:
        path(drawing, layer, corners, WIRE)
    for net, x, y, lowest, highest in LANDINGS:
        drawing.stack(x, y, lowest, highest, landing=lowest != "Metal4")
    for x, y in SHIELD_TIES:
        drawing.stack(x, y, "Metal1", "Metal4")
    returns(drawing, ports)
    drops(drawing, ports)

    # supply straps and pins
    supplies(drawing)
    for net, layer, x, y in PINS:
        drawing.pin(net, layer, x, y - WIRE / 2, x + 1.0, y + WIRE / 2)
    output_pin(drawing, ports)

    # outline, which sets the abstract's size
    (_, _), (_, top) = drawing.top.bounding_box()
    drawing.rect("prBoundary", 0.0, 0.0, WIDTH, top)

    drawing.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: jerra.py OUT.gds")
    build(sys.argv[1])
