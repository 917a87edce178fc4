#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# jerra_input.py   common-centroid layout of the jerra_input core
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYER = {
    "Activ":   (1, 0),
    "GatPoly": (5, 0),
    "Cont":    (6, 0),
    "Metal1":  (8, 0),
    "Metal2":  (10, 0),
    "pSD":     (14, 0),
    "Via1":    (19, 0),
    "Via2":    (29, 0),
    "Metal3":  (30, 0),
    "NWell":   (31, 0),
    "TGO":     (44, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# ---------------------------------------------------------------------------
# Unit transistors, drawn by the kit
# ---------------------------------------------------------------------------

UNITS = {
    "pair_p":   ("pmosHV", "20u",  "0.5u", "2"),   # MP1 MP2 MPS, 12 units each
    "tail_p":   ("pmosHV", "12u",  "2u",   "2"),   # MPT, 5 units
    "ret_p":    ("pmosHV", "5u",   "1u",   "1"),   # MPD 10, MPR1 and MPR2 5 each
    "vsteer_p": ("pmosHV", "3.5u", "4u",   "1"),   # MPV
    "pair_n":   ("nmosHV", "20u",  "1u",   "2"),   # MN1 MN2, 6 units each
    "mirror_n": ("nmosHV", "5u",   "2u",   "1"),   # MN3 16, MN4 15, MN4c 15
    "mnv":      ("nmosHV", "2u",   "2u",   "1"),
    "mnvs":     ("nmosHV", "2u",   "0.5u", "1"),
    "mnsd":     ("nmosHV", "1u",   "0.5u", "1"),
}

# ---------------------------------------------------------------------------
# Rules used in the drawing (um)
# ---------------------------------------------------------------------------

GRID      = 0.005
UNIT_GAP  = 0.6      # activ to activ between units of a row
CONT      = 0.16
CONT_STEP = 0.36
VIA       = 0.19
PAD       = 0.29     # metal around a via, 0.05 on every side
TRACK     = 0.29     # under the wide-metal width on every layer
BAR_LOW   = 0.18     # gate bar above the activ edge
BAR_HIGH  = 0.62
PAD_LOW   = 0.28     # metal1 over the gate contacts
PAD_HIGH  = 0.54
TAP       = 1.0      # tie width

X_TRACK   = 31.0     # signal tracks run from -X_TRACK to X_TRACK
X_NTAP    = 32.5     # centre of the n-well ring sides
X_PTAP    = 35.5     # centre of the outer substrate ring sides


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def heights(entry):
    return entry if isinstance(entry, list) else [entry]


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Each row is one kind of unit. The pattern gives one letter per unit; the
# legend maps a letter to the unit's gate, drain and source nets. A unit
# whose letter is D is a dummy, tied wholly to the row's supply. Rows with
# flip = True have their gates below the activ. Tracks are absolute heights
# of the metal2 lines that the units of the row reach.

PMOS_DUMMY = ("vdd", "vdd", "vdd")
NMOS_DUMMY = ("vss", "vss", "vss")

MIRROR_LEGEND = {"A": ("steer", "steer", "vss"), "B": ("steer", "tailn", "vss"),
                 "C": ("steer", "ret", "vss"), "D": NMOS_DUMMY}
PAIR_P_LEGEND = {"A": ("inn", "fn1", "tailp"), "B": ("inp", "fn2", "tailp"),
                 "S": ("vsteer", "steer", "tailp"), "D": PMOS_DUMMY}

ROWS = [
    # MN3, MN4, MN4c: the three copies of the steering mirror interleave
    # unit by unit over three rows, so a gradient in any direction moves
    # all three together and the 15:16 ratio holds.
    dict(name="mirror_a", unit="mirror_n", bottom=3.0, flip=False,
         pattern="D" + "ABCABCABCABCABCA" + "D",
         legend=MIRROR_LEGEND,
         tracks={"vss": 3.6, "steer": 4.8, "tailn": 6.0, "ret": 7.2},
         gates={"steer": 9.3}, riser=0.5),
    dict(name="mirror_b", unit="mirror_n", bottom=10.3, flip=True,
         pattern="D" + "BCABCABCABCABCA" + "D",
         legend=MIRROR_LEGEND,
         tracks={"vss": 14.7, "steer": 13.5, "tailn": 12.3, "ret": 11.1},
         gates={"steer": 9.3}, riser=0.5),
    dict(name="mirror_c", unit="mirror_n", bottom=17.9, flip=False,
         pattern="D" + "CABCABCABCABCAB" + "D",
         legend=MIRROR_LEGEND,
         tracks={"vss": 18.5, "steer": 19.7, "tailn": 20.9, "ret": 22.1},
         gates={"steer": 24.1}, riser=0.5),

    # MN1 (A) and MN2 (B): ABBA repeated puts both centroids at the row's
    # centre, and every unit sees the same neighbours on average.
    dict(name="pair_n", unit="pair_n", bottom=26.7, flip=False,
         pattern="D" + "ABBAABBAABBA" + "D",
         legend={"A": ("inn", "fp1", "tailn"), "B": ("inp", "fp2", "tailn"),
                 "D": NMOS_DUMMY},
         tracks={"vss": 27.4, "fp1": 29.4, "tailn": 31.4, "fp2": 33.4},
         gates={"inn": 38.4, "inp": 39.0}, riser=0.5),

    # vsteer branch and the power-down discharge, reached from below
    dict(name="small_n", units=["mnv", "mnvs", "mnsd"], bottom=41.8, flip=False,
         offset=12.0, pattern="VSK",
         legend={"V": ("vbn", "vsteer", "sv"), "S": ("pdx_b", "sv", "vss"),
                 "K": ("pdx", "steer", "vss")},
         tracks={"vss": 39.6, "steer": 40.2, "sv": 40.8, "vsteer": 41.4},
         gates={"vbn": 45.0, "pdx_b": 45.6, "pdx": 46.2}, riser=0.5),

    # MPT beside the pair, in the same well, as one array with a dummy at
    # each end, and the vsteer diode MPV
    dict(name="tail_p", unit="tail_p", bottom=53.3, flip=True,
         pattern="D" + "TTTTT" + "D",
         legend={"T": ("vbp", "tailp", "vdd"), "D": PMOS_DUMMY},
         tracks={"vdd": 58.3, "tailp": 56.3, "vsteer": 54.3},
         gates={"vbp": 52.0}, riser=0.5),
    dict(name="vsteer_p", units=["vsteer_p"], bottom=53.3, flip=True,
         offset=22.0, pattern="V",
         legend={"V": ("vsteer", "vsteer", "vdd")},
         tracks={"vdd": 58.3, "vsteer": 54.3},
         gates={"vsteer": 51.4}, riser=0.5),

    # MP1 (A), MP2 (B) and MPS (S) over two rows facing one gate channel.
    # Each row is a palindrome with six units of each device, so all three
    # centroids fall on the array's centre in both directions, and MP1 and
    # MP2 alternate as neighbours through the array.
    dict(name="pair_p_low", unit="pair_p", bottom=60.3, flip=False,
         pattern="D" + "ABSSBA" + "BSAASB" + "ABSSBA" + "D",
         legend=PAIR_P_LEGEND,
         tracks={"tailp": 61.3, "fn1": 63.3, "steer": 65.3, "fn2": 67.3, "vdd": 69.3},
         gates={"inn": 71.5, "vsteer": 72.1, "inp": 72.7}, riser=0.25),
    dict(name="pair_p_high", unit="pair_p", bottom=73.9, flip=True,
         pattern="D" + "SABBAS" + "ABSSBA" + "SABBAS" + "D",
         legend=PAIR_P_LEGEND,
         tracks={"tailp": 82.9, "fn2": 80.9, "steer": 78.9, "fn1": 76.9, "vdd": 74.9},
         gates={"inn": 71.5, "vsteer": 72.1, "inp": 72.7}, riser=0.75),

    # MPD (M) between MPR1 (1) and MPR2 (2); the second half mirrors the
    # first with 1 and 2 exchanged, so the two copies see one gradient
    # from opposite sides.
    dict(name="ret_p", unit="ret_p", bottom=84.9, flip=False,
         pattern="D" + "1M2M1M2M1M" + "M2M1M2M1M2" + "D",
         legend={"M": ("ret", "ret", "vdd"), "1": ("ret", "fp1", "vdd"),
                 "2": ("ret", "fp2", "vdd"), "D": PMOS_DUMMY},
         tracks={"vdd": [85.35, 89.55], "fp1": 86.4, "ret": 87.45, "fp2": 88.5},
         gates={"ret": 91.1}, riser=0.5),
]

# The vss lines at 37.8 and 39.6 shield inn and inp alike from the rest.
SHIELDS = {"vss": [37.8]}

# Vertical metal3 straps join each net's tracks across rows. Pairs that
# must match sit mirrored about the centre line.
STRAPS = {
    "tailp":   0.0,
    "inn":    -1.0, "inp":     1.0,
    "fn1":    -3.0, "fn2":     3.0,
    "fp1":    -5.0, "fp2":     5.0,
    "steer":  -8.0, "tailn":   8.0,
    "ret":   -10.0, "vsteer": 10.0,
}

# Ties
PTAP_STRIPS = [16.1, 24.9, 46.9]      # bottoms of the substrate strips
NWELL_Y     = (49.1, 94.4)
NTAP_Y      = (49.9, 92.6)            # bottoms of the n-well ring sides
PTAP_Y      = (0.0, 95.6)             # bottoms of the outer ring sides

SUPPLY_X = {"vdd": X_NTAP, "vss": X_PTAP}


# ---------------------------------------------------------------------------
# Step 1, inside KLayout: unit transistors from the kit's PCells
# ---------------------------------------------------------------------------

def draw_units(path):
    import pya

    work = pya.Layout()
    work.technology_name = "sg13g2"
    out = pya.Layout()
    out.dbu = work.dbu

    # One PCell at a time, each copied flat into a cell of the unit's name
    for name, (kind, width, length, fingers) in UNITS.items():
        variant = work.create_cell(kind, "SG13_dev",
                                   {"w": width, "l": length, "ng": fingers})
        out.create_cell(name).copy_tree(variant)
    out.write(path)


# KLayout runs this same file, with units_out set, to draw the units into a
# side file that gdstk then reads.
def run_klayout(path):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(kit):
        sys.exit(f"jerra_input.py: no KLayout set-up of the kit at {kit}")
    env = dict(os.environ, KLAYOUT_PATH=kit)
    command = ["klayout", "-zz", "-rd", f"units_out={path}", "-r", os.path.abspath(__file__)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(path):
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit("jerra_input.py: KLayout did not draw the unit transistors")


# ---------------------------------------------------------------------------
# Step 2: placement and wiring
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, gdstk, units):
        self.gdstk = gdstk
        self.units = units
        self.top = gdstk.Cell("jerra_input")
        self.tracks = {}        # net -> list of (y, x0, x1)

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.top.add(self.gdstk.rectangle(
            (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
            layer=layer_number, datatype=datatype))

    def label(self, net, layer, x, y):
        layer_number, texttype = TEXT[layer]
        self.top.add(self.gdstk.Label(net, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def contacts(self, x0, y0, x1, y1):
        columns = max(1, int((x1 - x0 - CONT) / CONT_STEP + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - CONT) / CONT_STEP + 1e-6) + 1)
        left = x0 + (x1 - x0 - (columns - 1) * CONT_STEP - CONT) / 2
        bottom = y0 + (y1 - y0 - (rows - 1) * CONT_STEP - CONT) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * CONT_STEP)
                y = snap(bottom + j * CONT_STEP)
                self.rect("Cont", x, y, x + CONT, y + CONT)

    def via(self, cut, lower, upper, x, y):
        self.rect(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.rect(lower, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect(upper, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def via1(self, x, y):
        self.via("Via1", "Metal1", "Metal2", x, y)

    def via2(self, x, y):
        self.via("Via2", "Metal2", "Metal3", x, y)

    def track(self, net, y, x0=-X_TRACK, x1=X_TRACK):
        self.rect("Metal2", x0, y - TRACK / 2, x1, y + TRACK / 2)
        self.tracks.setdefault(net, []).append((y, x0, x1))

    # ---------------------------------------------------------------- rows
    def row(self, spec):
        names = spec.get("units") or [spec["unit"]] * len(spec["pattern"])
        widths = [self.units[name]["width"] for name in names]
        span = sum(widths) + UNIT_GAP * (len(widths) - 1)
        x = snap(spec.get("offset", -span / 2))
        heights = [self.units[name]["height"] for name in names]
        low, high = spec["bottom"], spec["bottom"] + max(heights)
        if spec["flip"]:
            low -= PAD_HIGH
        else:
            high += PAD_HIGH
        extent = (x, low, x + span, high)
        for name, letter in zip(names, spec["pattern"]):
            self.unit(spec, name, x, spec["legend"][letter], letter == "D")
            x = snap(x + self.units[name]["width"] + UNIT_GAP)
        return extent

    def unit(self, spec, name, x, nets, dummy):
        geometry = self.units[name]
        height = geometry["height"]
        bottom = spec["bottom"]
        flip = spec["flip"]

        def y_of(local):
            return snap(bottom + height - local) if flip else snap(bottom + local)

        origin = (x, bottom + height) if flip else (x, bottom)
        self.top.add(self.gdstk.Reference(self.units[name]["cell"], origin, x_reflection=flip))

        gate, drain, source = nets
        strips = geometry["strips"]
        fingers = geometry["gates"]

        # gate bar and its contacts
        bar_left = x + fingers[0][0]
        bar_right = x + fingers[-1][1]
        self.rect("GatPoly", bar_left, y_of(height + BAR_LOW), bar_right, y_of(height + BAR_HIGH))
        self.contacts(bar_left + 0.07, y_of(height + 0.33), bar_right - 0.07, y_of(height + 0.49))
        self.rect("Metal1", bar_left, y_of(height + PAD_LOW), bar_right, y_of(height + PAD_HIGH))

        # dummy: gate, drain and source tied together above the activ
        if dummy:
            self.rect("Metal1", x + strips[0][0], y_of(height - 0.3),
                      x + strips[-1][1], y_of(height + PAD_HIGH))
            self.via1(x + (strips[0][0] + strips[0][1]) / 2, heights(spec["tracks"][source])[0])
            return

        # gate riser to its track
        riser = snap(bar_left + spec["riser"] * (bar_right - bar_left))
        riser = min(max(riser, bar_left + PAD / 2), bar_right - PAD / 2)
        track = spec["gates"][gate]
        self.rect("Metal1", riser - PAD / 2, y_of(height + PAD_LOW), riser + PAD / 2, track)
        self.via1(riser, track)

        # source and drain strips to their tracks
        low, high = sorted((y_of(0), y_of(height)))
        for index, (left, right) in enumerate(strips):
            net = source if index % 2 == 0 else drain
            for track in heights(spec["tracks"][net]):
                if track < low or track > high:
                    self.rect("Metal1", x + left, min(track, low), x + right, max(track, high))
                self.via1(x + (left + right) / 2, track)

    # ---------------------------------------------------------------- ties
    def tie(self, x0, y0, x1, y1, substrate):
        self.rect("Activ", x0, y0, x1, y1)
        self.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
        self.rect("Metal1", x0, y0, x1, y1)
        if substrate:
            self.rect("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)

    def ring(self, x_centre, y_bottom, y_top, substrate):
        left, right = -x_centre - TAP / 2, x_centre + TAP / 2
        self.tie(left, y_bottom, right, y_bottom + TAP, substrate)
        self.tie(left, y_top, right, y_top + TAP, substrate)
        self.tie(left, y_bottom + TAP, left + TAP, y_top, substrate)
        self.tie(right - TAP, y_bottom + TAP, right, y_top, substrate)


def read_units(gdstk, path):
    library = gdstk.read_gds(path)
    units = {}
    for cell in library.cells:
        if cell.name not in UNITS:
            continue
        boxes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(
                (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
        activ = max(boxes[LAYER["Activ"]], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        units[cell.name] = {
            "cell": cell,
            "width": activ[2] - activ[0],
            "height": activ[3] - activ[1],
            "strips": sorted((b[0], b[2]) for b in boxes[LAYER["Metal1"]]),
            "gates": sorted((b[0], b[2]) for b in boxes[LAYER["GatPoly"]]),
        }
    missing = set(UNITS) - set(units)
    if missing:
        sys.exit(f"jerra_input.py: unit cells missing from {path}: {sorted(missing)}")
    return units


def build(out_path):
    import gdstk

    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        unit_path = os.path.join(scratch, "units.gds")
        run_klayout(unit_path)
        units = read_units(gdstk, unit_path)

    drawing = Drawing(gdstk, units)

    # device rows and their tracks
    extents = {}
    lines = [(net, y) for net, heights in SHIELDS.items() for y in heights]
    for spec in ROWS:
        extents[spec["name"]] = drawing.row(spec)
        for net, entry in list(spec["tracks"].items()) + list(spec["gates"].items()):
            lines += [(net, y) for y in heights(entry)]
    for net, y in lines:
        if any(abs(y - existing[0]) < 1e-6 for existing in drawing.tracks.get(net, [])):
            continue
        if net in SUPPLY_X:
            drawing.track(net, y, -SUPPLY_X[net], SUPPLY_X[net])
            drawing.via1(-SUPPLY_X[net], y)
            drawing.via1(SUPPLY_X[net], y)
        else:
            drawing.track(net, y)

    # metal3 straps
    for net, x in STRAPS.items():
        levels = sorted(y for y, _, _ in drawing.tracks[net])
        drawing.rect("Metal3", x - TRACK / 2, levels[0] - PAD / 2, x + TRACK / 2, levels[-1] + PAD / 2)
        for y in levels:
            drawing.via2(x, y)

    # substrate ring and strips, n-well with its ring
    drawing.ring(X_PTAP, PTAP_Y[0], PTAP_Y[1], substrate=True)
    for y in PTAP_STRIPS:
        drawing.tie(-X_PTAP + TAP / 2, y, X_PTAP - TAP / 2, y + TAP, substrate=True)
    drawing.ring(X_NTAP, NTAP_Y[0], NTAP_Y[1], substrate=False)
    well = X_NTAP + TAP / 2 + 0.8
    drawing.rect("NWell", -well, NWELL_Y[0], well, NWELL_Y[1])
    pmos = [extents[name] for name in ("tail_p", "vsteer_p", "pair_p_low", "pair_p_high", "ret_p")]
    drawing.rect("pSD", min(e[0] for e in pmos) - 0.3, min(e[1] for e in pmos) - 0.1,
                 max(e[2] for e in pmos) + 0.3, max(e[3] for e in pmos) + 0.1)

    # thick gate oxide over the whole cell
    edge = X_PTAP + TAP / 2 + 0.5
    drawing.rect("TGO", -edge, PTAP_Y[0] - 0.5, edge, PTAP_Y[1] + TAP + 0.5)

    # ports
    drawing.label("vss", "Metal1", 0.0, PTAP_Y[0] + TAP / 2)
    drawing.label("vdd", "Metal1", 0.0, NTAP_Y[0] + TAP / 2)
    for net in ("inp", "inn", "fp1", "fp2", "fn1", "fn2"):
        levels = [y for y, _, _ in drawing.tracks[net]]
        drawing.label(net, "Metal3", STRAPS[net], (min(levels) + max(levels)) / 2)
    for net in ("vbp", "vbn", "pdx", "pdx_b"):
        y, x0, _ = drawing.tracks[net][0]
        drawing.label(net, "Metal2", x0 + 0.5, y)

    library = gdstk.Library("jerra_input", unit=1e-6, precision=1e-9)
    library.add(drawing.top, *drawing.top.dependencies(True))
    library.write_gds(out_path)


if __name__ == "__main__":
    if "units_out" in globals():
        draw_units(units_out)  # noqa: F821, set by KLayout's -rd
    elif len(sys.argv) == 2:
        build(sys.argv[1])
    else:
        sys.exit("usage: jerra_input.py OUT.gds")
