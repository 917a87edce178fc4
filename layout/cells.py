#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cells.py   kit PCells, unit rows, tie rings and port labels
# ---------------------------------------------------------------------------

import json
import os
import subprocess
import sys
import tempfile

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "RES":       (24, 0),
    "SalBlock":  (28, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "TGO":       (44, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "EXTBlock":  (111, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes":   (128, 0),
    "Vmim":      (129, 0),
    "prBoundary": (189, 4),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
        "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}
PIN  = {"Metal4": (50, 2), "Metal5": (67, 2), "TopMetal1": (126, 2)}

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
STACK_PAD = 0.4      # metal pad of a stacked via, over the minimum area

STACK_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
STACK_CUTS   = ["Via1", "Via2", "Via3", "Via4"]

PMOS_DUMMY = ("vdd", "vdd", "vdd")
NMOS_DUMMY = ("vss", "vss", "vss")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def heights(entry):
    return entry if isinstance(entry, list) else [entry]


def mos(kind, width, length, fingers):
    """A unit transistor of the kit, as a PCell name and its parameters."""
    return (kind, {"w": width, "l": length, "ng": fingers})


# ---------------------------------------------------------------------------
# Kit PCells, drawn inside KLayout
# ---------------------------------------------------------------------------

def draw_pcells(spec_path, out_path):
    import pya

    with open(spec_path) as handle:
        units = json.load(handle)
    work = pya.Layout()
    work.technology_name = "sg13g2"
    out = pya.Layout()
    out.dbu = work.dbu

    # One PCell at a time, each copied flat into a cell of the unit's name
    for name, (pcell, params) in units.items():
        variant = work.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        out.create_cell(name).copy_tree(variant)
    out.write(out_path)


# KLayout runs this same file, with units_in and units_out set.
def run_klayout(units, out_path):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(kit):
        sys.exit(f"cells.py: no KLayout set-up of the kit at {kit}")
    spec_path = out_path + ".json"
    with open(spec_path, "w") as handle:
        json.dump(units, handle)
    # The kit's PCell library writes its modules under fixed names in the
    # temporary folder, so two KLayout runs that share one break each other.
    env = dict(os.environ, KLAYOUT_PATH=kit, TMPDIR=os.path.dirname(os.path.abspath(out_path)))
    command = ["klayout", "-zz", "-rd", f"units_in={spec_path}", "-rd", f"units_out={out_path}",
               "-r", os.path.abspath(__file__)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(out_path):
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit("cells.py: KLayout did not draw the kit's PCells")


def read_units(gdstk, path, names):
    """Each unit's cell, with its boxes by layer and, for a MOS, its geometry."""
    library = gdstk.read_gds(path)
    units = {}
    for cell in library.cells:
        if cell.name not in names:
            continue
        boxes = {}
        for polygon in cell.polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(
                (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
        (x0, y0), (x1, y1) = cell.bounding_box()
        unit = {"cell": cell, "boxes": boxes, "bbox": (x0, y0, x1, y1)}
        if LAYER["GatPoly"] in boxes and LAYER["Activ"] in boxes:
            activ = max(boxes[LAYER["Activ"]], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            unit.update({
                "width": activ[2] - activ[0],
                "height": activ[3] - activ[1],
                "strips": sorted((b[0], b[2]) for b in boxes[LAYER["Metal1"]]),
                "gates": sorted((b[0], b[2]) for b in boxes[LAYER["GatPoly"]]),
            })
        units[cell.name] = unit
    missing = set(names) - set(units)
    if missing:
        sys.exit(f"cells.py: unit cells missing from {path}: {sorted(missing)}")
    return units


def pcells(gdstk, units, block):
    """Draws every unit through the kit and reads it back. Each unit's cell
    carries the block's name, so that two blocks placed in one macro never
    share a cell name."""
    named = {f"{block}_{name}": spec for name, spec in units.items()}
    with tempfile.TemporaryDirectory() as scratch:
        path = os.path.join(scratch, "units.gds")
        run_klayout(named, path)
        found = read_units(gdstk, path, set(named))
    return {name: found[f"{block}_{name}"] for name in units}


def turned(box, x, y):
    """A box of a unit placed at (x, y) after a quarter turn to the left,
    as resistors lie on their side."""
    x0, y0, x1, y1 = box
    return (x - y1, y + x0, x - y0, y + x1)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self, gdstk, units, name, x_track):
        self.gdstk = gdstk
        self.units = pcells(gdstk, units, name) if units else {}
        self.top = gdstk.Cell(name)
        self.x_track = x_track    # signal tracks run from -x_track to x_track
        self.tracks = {}          # net -> list of (y, x0, x1)
        self.via_x = {}           # y -> x of every via1 at that height

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.top.add(self.gdstk.rectangle(
            (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
            layer=layer_number, datatype=datatype))

    def place(self, name, x, y, rotation=0, x_reflection=False):
        self.top.add(self.gdstk.Reference(self.units[name]["cell"], (snap(x), snap(y)),
                                          rotation=rotation, x_reflection=x_reflection))

    def label(self, net, layer, x, y):
        layer_number, texttype = TEXT[layer]
        self.top.add(self.gdstk.Label(net, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    def pin(self, net, layer, x0, y0, x1, y1):
        """A pin shape of a macro, its name on the same pin layer, so that the
        abstract takes the whole shape as the pin."""
        layer_number, datatype = PIN[layer]
        self.top.add(self.gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                          layer=layer_number, datatype=datatype))
        self.top.add(self.gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                      layer=layer_number, texttype=datatype))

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
        self.via_x.setdefault(round(y, 3), []).append(x)

    def via2(self, x, y):
        self.via("Via2", "Metal2", "Metal3", x, y)

    def stack(self, x, y, lowest, highest, landing=False):
        """Stacked vias from one metal to another at one point, each pad at
        least the minimum metal area. A landing on a leaf's own track or
        strap keeps the via's pad there, no wider than the track."""
        low, high = STACK_METALS.index(lowest), STACK_METALS.index(highest)
        for index in range(low, high):
            self.via(STACK_CUTS[index], STACK_METALS[index], STACK_METALS[index + 1], x, y)
        for metal in STACK_METALS[low + landing:high + 1]:
            self.rect(metal, x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2)

    def top_via(self, x, y):
        """Metal5 to TopMetal1, with the TopMetal1 pad at its minimum width."""
        self.rect("Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.rect("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)

    def track(self, net, y, x0=None, x1=None):
        x0 = -self.x_track if x0 is None else x0
        x1 = self.x_track if x1 is None else x1
        self.rect("Metal2", x0, y - TRACK / 2, x1, y + TRACK / 2)
        self.tracks.setdefault(net, []).append((y, x0, x1))

    def has_track(self, net, y):
        return any(abs(y - existing[0]) < 1e-6 for existing in self.tracks.get(net, []))

    def supply_track(self, net, y, half):
        """A supply track out to the ring sides at -half and half, with a
        via1 down to each side."""
        self.track(net, y, -half, half)
        self.via1(-half, y)
        self.via1(half, y)

    def short_track(self, net, y, straps):
        """A track from its first to its last via1 or strap."""
        ends = self.via_x.get(round(y, 3), []) + ([straps[net]] if net in straps else [])
        self.track(net, y, min(ends) - PAD / 2, max(ends) + PAD / 2)

    def row_tracks(self, rows, supply_x, first=(), straps=None):
        """The (net, y) tracks of first, then each net's tracks of the rows,
        once for each height. Supply tracks reach the ring sides at supply_x;
        with straps, signal tracks end at their last via or strap."""
        lines = list(first)
        for spec in rows:
            for net, entry in list(spec["tracks"].items()) + list(spec["gates"].items()):
                lines += [(net, y) for y in heights(entry)]
        for net, y in lines:
            if self.has_track(net, y):
                continue
            if net in supply_x:
                self.supply_track(net, y, supply_x[net])
            elif straps is not None:
                self.short_track(net, y, straps)
            else:
                self.track(net, y)

    def strap(self, net, x, y0, y1):
        """A vertical metal3 line with a via2 on every track of its net that
        it crosses."""
        self.rect("Metal3", x - TRACK / 2, min(y0, y1) - PAD / 2, x + TRACK / 2, max(y0, y1) + PAD / 2)
        for y, left, right in self.tracks.get(net, []):
            if min(y0, y1) - 1e-6 <= y <= max(y0, y1) + 1e-6 and left <= x <= right:
                self.via2(x, y)

    def straps(self, straps):
        """A vertical metal3 strap for each net over all of its tracks."""
        for net, x in straps.items():
            levels = [y for y, _, _ in self.tracks[net]]
            self.strap(net, x, min(levels), max(levels))

    # ---------------------------------------------------------------- rows
    # Each row is one kind of unit. The pattern gives one letter per unit; the
    # legend maps a letter to the unit's gate, drain and source nets. A unit
    # whose letter is D is a dummy, tied wholly to the row's supply. Rows with
    # flip = True have their gates below the activ. Tracks are absolute
    # heights of the metal2 lines that the units of the row reach.
    def places(self, spec):
        """(unit name, letter, left edge) of each unit of a row, and its span."""
        names = spec.get("units") or [spec["unit"]] * len(spec["pattern"])
        widths = [self.units[name]["width"] for name in names]
        span = sum(widths) + UNIT_GAP * (len(widths) - 1)
        x = snap(spec.get("offset", -span / 2))
        found = []
        for name, letter in zip(names, spec["pattern"]):
            found.append((name, letter, x))
            x = snap(x + self.units[name]["width"] + UNIT_GAP)
        return found, span

    def row(self, spec):
        found, span = self.places(spec)
        unit_heights = [self.units[name]["height"] for name, _, _ in found]
        low, high = spec["bottom"], spec["bottom"] + max(unit_heights)
        if spec["flip"]:
            low -= PAD_HIGH
        else:
            high += PAD_HIGH
        extent = (found[0][2], low, found[0][2] + span, high)
        for name, letter, x in found:
            self.unit(spec, name, x, spec["legend"][letter], letter == "D")
        return extent

    def unit(self, spec, name, x, nets, dummy):
        geometry = self.units[name]
        height = geometry["height"]
        bottom = spec["bottom"]
        flip = spec["flip"]

        def y_of(local):
            return snap(bottom + height - local) if flip else snap(bottom + local)

        origin = (x, bottom + height) if flip else (x, bottom)
        self.top.add(self.gdstk.Reference(geometry["cell"], origin, x_reflection=flip))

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

    def ties(self, x_ptap, ptap_y, x_ntap, ntap_y, nwell_y, strips=()):
        """The substrate ring with its strips, and the n-well with its ring."""
        self.ring(x_ptap, ptap_y[0], ptap_y[1], substrate=True)
        for y in strips:
            self.tie(-x_ptap + TAP / 2, y, x_ptap - TAP / 2, y + TAP, substrate=True)
        self.ring(x_ntap, ntap_y[0], ntap_y[1], substrate=False)
        well = x_ntap + TAP / 2 + 0.8
        self.rect("NWell", -well, nwell_y[0], well, nwell_y[1])

    def psd_over(self, extents, side, below, above):
        """One pSD rectangle over the pmos rows' extents, past them by side,
        below and above."""
        self.rect("pSD", min(e[0] for e in extents) - side, min(e[1] for e in extents) - below,
                  max(e[2] for e in extents) + side, max(e[3] for e in extents) + above)

    def oxide_and_supplies(self, x_ptap, ptap_y, ntap_y):
        """Thick gate oxide over the whole cell, vss and vdd labelled on the rings."""
        edge = x_ptap + TAP / 2 + 0.5
        self.rect("TGO", -edge, ptap_y[0] - 0.5, edge, ptap_y[1] + TAP + 0.5)
        self.label("vss", "Metal1", 0.0, ptap_y[0] + TAP / 2)
        self.label("vdd", "Metal1", 0.0, ntap_y[0] + TAP / 2)

    def keep_clear(self, extents, rooms):
        """Stops when a row enters one of the rooms (x0, y0, x1, y1) kept empty."""
        for name, (x0, y0, x1, y1) in extents.items():
            for left, bottom, right, top in rooms:
                if x0 < right and left < x1 and y0 < top and bottom < y1:
                    sys.exit(f"{self.top.name}: row {name} enters the room kept at "
                             f"({left}, {bottom}, {right}, {top})")

    # ---------------------------------------------------------------- ports
    def label_tracks(self, nets, inset):
        """A metal2 port label on each net's first track, inset from its left end."""
        for net in nets:
            y, x0, _ = self.tracks[net][0]
            self.label(net, "Metal2", x0 + inset, y)

    def label_straps(self, nets, straps):
        """A metal3 port label on each net's strap, midway along its tracks."""
        for net in nets:
            levels = [y for y, _, _ in self.tracks[net]]
            self.label(net, "Metal3", straps[net], (min(levels) + max(levels)) / 2)

    # ---------------------------------------------------------------- output
    def write(self, out_path):
        os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
        library = self.gdstk.Library(self.top.name, unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        library.write_gds(out_path)


if __name__ == "__main__" and "units_out" in globals():
    draw_pcells(units_in, units_out)  # noqa: F821, set by KLayout's -rd
