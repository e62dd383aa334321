"""Writes the guard ring test cells to OUTDIR/cases.gds (run with the KLayout Python)."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

CUT = 0.17
PITCH = 0.34
BAND = {"tap": 0.41, "li1": 0.25, "met1": 0.29}

# ring centre line, 12 by 14 cut pitches
RING_WIDTH = 12 * PITCH
RING_HEIGHT = 14 * PITCH


class Case:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def device(self, x, y, thick=True):
        """A 2 um by 0.5 um PMOS centred on (x, y), with contacts up to met1."""
        self.box("diff", x - 0.75, y - 1.0, x + 0.75, y + 1.0)
        self.box("psdm", x - 0.875, y - 1.125, x + 0.875, y + 1.125)
        self.box("poly", x - 0.25, y - 1.3, x + 0.25, y + 1.7)
        self.box("nwell", x - 1.3, y - 1.5, x + 1.3, y + 2.0)
        if thick:
            self.box("hvi", x - 1.3, y - 1.5, x + 1.3, y + 2.0)

        # source and drain, then the gate contact on the poly head
        for side in (-0.5, 0.5):
            self.box("li1", x + side - 0.125, y - 0.9, x + side + 0.125, y + 0.9)
            self.box("met1", x + side - 0.145, y - 0.9, x + side + 0.145, y + 0.9)
            for row in range(-2, 3):
                self.cut("licon1", x + side, y + row * PITCH)
                self.cut("mcon", x + side, y + row * PITCH)
        self.cut("licon1", x, y + 1.5)
        self.box("li1", x - 0.125, y + 1.38, x + 0.125, y + 1.62)

    def ring(self, x, y, skip=(), slots=None, moved=None, missing=None, kissing=()):
        """A ring centred on (x, y) on tap, licon1, li1, mcon and met1.

        slots maps a band layer to the height of a slot cut through its right side,
        halfway between two cuts. moved maps a cut layer to a shift (um) of one cut
        of the right side towards the next one. missing maps a cut layer to a number
        of cuts left out of the right side. kissing names band layers whose sides
        only touch at the corners.
        """
        slots = slots or {}
        moved = moved or {}
        missing = missing or {}
        left, right = x - RING_WIDTH / 2, x + RING_WIDTH / 2
        bottom, top = y - RING_HEIGHT / 2, y + RING_HEIGHT / 2

        for layer, width in BAND.items():
            if layer in skip:
                continue
            half = width / 2
            index = self.layout.layer(*LAYERS[layer])
            region = db.Region()
            dbu = self.layout.dbu
            if layer in kissing:
                sides = [
                    db.DBox(left - half, bottom + half, left + half, top - half),
                    db.DBox(right - half, bottom + half, right + half, top - half),
                    db.DBox(left + half, bottom - half, right - half, bottom + half),
                    db.DBox(left + half, top - half, right - half, top + half),
                ]
            else:
                sides = [
                    db.DBox(left - half, bottom - half, left + half, top + half),
                    db.DBox(right - half, bottom - half, right + half, top + half),
                    db.DBox(left - half, bottom - half, right + half, bottom + half),
                    db.DBox(left - half, top - half, right + half, top + half),
                ]
            for side in sides:
                region.insert(side.to_itype(dbu))
            if layer in slots:
                middle = y + PITCH / 2
                slot = db.DBox(right - 1, middle - slots[layer] / 2, right + 1, middle + slots[layer] / 2)
                region -= db.Region(slot.to_itype(dbu))
            self.cell.shapes(index).insert(region)

        for layer in ("licon1", "mcon"):
            if layer in skip:
                continue
            columns = round(RING_WIDTH / PITCH)
            rows = round(RING_HEIGHT / PITCH)
            for step in range(columns + 1):
                self.cut(layer, left + step * PITCH, bottom)
                self.cut(layer, left + step * PITCH, top)
            for step in range(1, rows):
                self.cut(layer, left, bottom + step * PITCH)
                offset = 0.0
                if step == rows // 2:
                    offset = moved.get(layer, 0.0)
                if rows // 2 <= step < rows // 2 + missing.get(layer, 0):
                    continue
                self.cut(layer, right, bottom + step * PITCH + offset)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001

    def case(name):
        return Case(layout, name)

    # one closed ring around one device
    closed = case("closed")
    closed.ring(0, 0)
    closed.device(0, 0)

    # a gap in one layer of the ring
    for layer, height in (("tap", 0.1), ("li1", 0.1), ("met1", 0.2)):
        gap = case(f"gap_{layer}")
        gap.ring(0, 0, slots={layer: height})
        gap.device(0, 0)
    for layer in ("licon1", "mcon"):
        gap = case(f"gap_{layer}")
        gap.ring(0, 0, missing={layer: 3})
        gap.device(0, 0)

    # ring cuts 0.51 um and 0.49 um apart
    past = case("cut_gap_051")
    past.ring(0, 0, moved={"licon1": 0.34})
    past.device(0, 0)
    under = case("cut_gap_049")
    under.ring(0, 0, moved={"licon1": 0.32})
    under.device(0, 0)

    # tap sides touching only at the corners
    kiss = case("kissing_tap")
    kiss.ring(0, 0, kissing=("tap",))
    kiss.device(0, 0)

    # devices outside the ring
    outside = case("outside")
    outside.ring(0, 0)
    outside.device(6, 0)

    inside_first = case("inside_first")
    inside_first.ring(0, 0)
    inside_first.device(0, 0)
    inside_first.device(6, 0)

    outside_first = case("outside_first")
    outside_first.device(-6, 0)
    outside_first.ring(0, 0)
    outside_first.device(0, 0)

    straddle = case("straddle")
    straddle.ring(0, 0)
    straddle.device(RING_WIDTH / 2, 0)

    # a ring layer left out
    no_met1 = case("no_met1")
    no_met1.ring(0, 0, skip=("met1",))
    no_met1.device(0, 0)
    index = layout.layer(*LAYERS["met1"])
    no_met1.cell.shapes(index).clear()

    # thin devices are not checked, and there must be a thick one
    thin_outside = case("thin_outside")
    thin_outside.ring(0, 0)
    thin_outside.device(0, 0)
    thin_outside.device(6, 0, thick=False)

    no_thick = case("no_thick")
    no_thick.ring(0, 0)
    no_thick.device(0, 0, thick=False)

    # a loose met1 strap over the gate stays inside the hole
    island = case("island")
    island.ring(0, 0)
    island.device(0, 0)
    island.box("met1", -1.0, -0.2, 1.0, 0.2)

    # an open inner ring inside a closed outer one
    nested = case("nested")
    nested.ring(0, 0, slots={"tap": 0.1})
    nested.device(0, 0)
    outer = Case(layout, "nested_outer_ring")
    outer.ring(0, 0)
    nested.cell.insert(db.DCellInstArray(outer.cell.cell_index(), db.DCplxTrans(1.6, 0, False, 0, 0)))

    # ring and device in sub-cells, rotated and mirrored
    ring_cell = Case(layout, "hier_ring")
    ring_cell.ring(0, 0)
    device_cell = Case(layout, "hier_device")
    device_cell.device(0, 0)
    hierarchy = case("hierarchy")
    for angle, mirror, x in ((90, False, 0), (0, True, 20)):
        transform = db.DCplxTrans(1, angle, mirror, x, 5)
        hierarchy.cell.insert(db.DCellInstArray(ring_cell.cell.cell_index(), transform))
        hierarchy.cell.insert(db.DCellInstArray(device_cell.cell.cell_index(), transform))

    layout.write(str(path))


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    build(out / "cases.gds")
