"""Writes the guard ring test cells to OUTDIR/cases.gds (run with the KLayout Python)."""

import math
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
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABEL = 5

CUT = 0.17
PITCH = {"licon1": 0.34, "mcon": 0.36}
BAND = 0.41
IMPLANT_MARGIN = 0.125
WELL_MARGIN = 0.4

# ring centre lines: the N-ring round the PMOS at the origin, the P-ring round everything,
# with the NMOS at x = 6 and free slots at x = -6 and x = 10.5
N_RING = (-2.04, -2.38, 2.04, 2.38)
P_RING = (-9.0, -4.0, 14.0, 4.0)
NMOS_X = 6.0
LEFT_SLOT = -6.0
RIGHT_SLOT = 10.5
N_TIE = (0.0, 2.38)
P_TIE = (3.0, -4.0)

# via stack from met1 up: (cut, cut size, metal above, pad size)
STACK = (("via", 0.26, "met2", 0.5), ("via2", 0.28, "met3", 0.6), ("via3", 0.28, "met4", 0.8))


def moved(box, dx):
    left, bottom, right, top = box
    return (left + dx, bottom, right + dx, top)


class Case:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, datatype, string, x, y):
        index = self.layout.layer(LAYERS[layer][0], datatype)
        self.cell.shapes(index).insert(db.DText(string, db.DTrans(x, y)))

    def device(self, x, y, pmos=True, thick=True, well=False):
        """A 2 um by 0.5 um transistor centred on (x, y), with contacts up to met1.

        A PMOS takes its N-well from its ring unless well is set, and a thick device
        takes hvi from its ring unless it has its own well or is an NMOS.
        """
        self.box("diff", x - 0.75, y - 1.0, x + 0.75, y + 1.0)
        self.box("psdm" if pmos else "nsdm", x - 0.875, y - 1.125, x + 0.875, y + 1.125)
        self.box("poly", x - 0.25, y - 1.3, x + 0.25, y + 1.7)
        if well:
            self.box("nwell", x - 1.3, y - 1.5, x + 1.3, y + 2.0)
        if thick and (well or not pmos):
            self.box("hvi", x - 1.3, y - 1.5, x + 1.3, y + 2.0)

        # source and drain, then the gate contact on the poly head
        for side in (-0.5, 0.5):
            self.box("li1", x + side - 0.125, y - 0.9, x + side + 0.125, y + 0.9)
            self.box("met1", x + side - 0.145, y - 0.9, x + side + 0.145, y + 0.9)
            for row in range(-2, 3):
                self.cut("licon1", x + side, y + row * 0.34)
                self.cut("mcon", x + side, y + row * 0.36)
        self.cut("licon1", x, y + 1.5)
        self.box("li1", x - 0.125, y + 1.38, x + 0.125, y + 1.62)

    def loop(self, layer, left, bottom, right, top, width=BAND, slot=None, kissing=False, within=None):
        """A band of the given width round the centre line, with an optional slot cut
        through its right side as (y, height), kept to the box within if given."""
        half = width / 2
        if kissing:
            sides = [(left - half, bottom + half, left + half, top - half),
                     (right - half, bottom + half, right + half, top - half),
                     (left + half, bottom - half, right - half, bottom + half),
                     (left + half, top - half, right - half, top + half)]
        else:
            sides = [(left - half, bottom - half, left + half, top + half),
                     (right - half, bottom - half, right + half, top + half),
                     (left - half, bottom - half, right + half, bottom + half),
                     (left - half, top - half, right + half, top + half)]
        region = db.Region()
        for side in sides:
            region.insert(db.DBox(*side).to_itype(self.layout.dbu))
        if slot:
            middle, height = slot
            cut = db.DBox(right - 1, middle - height / 2, right + 1, middle + height / 2)
            region -= db.Region(cut.to_itype(self.layout.dbu))
        if within:
            region &= db.Region(db.DBox(*within).to_itype(self.layout.dbu))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def ring(self, box, role="N", implant=None, well=None, hvi=None, slots=None, missing=None, gap=None, kissing=(),
             strays=()):
        """A Magic-style ring on tap, licon1, li1, mcon and met1 round the centre line box.

        implant is nsdm, psdm or mixed (nsdm on the left half, psdm on the right half).
        well and hvi are True, False or "half" (the left half only); well "inside" keeps
        the N-well inside the ring. slots maps a band layer to a slot height through the
        right side. missing maps a cut layer to a number of cuts left out of the right
        side from its middle, and gap maps a cut layer to the space (um) left there when
        one cut is taken out and the next one moved down. strays names cut layers that
        get two cuts beside the missing ones, off the tap.
        """
        left, bottom, right, top = box
        implant = implant or ("nsdm" if role == "N" else "psdm")
        well = (role == "N") if well is None else well
        hvi = (role == "N") if hvi is None else hvi
        slots = slots or {}
        missing = missing or {}
        gap = gap or {}

        # implant on the band, well and hvi over the whole ring
        outer = BAND / 2 + IMPLANT_MARGIN
        if implant == "mixed":
            middle = (left + right) / 2
            halves = {"nsdm": (left - 1, bottom - 1, middle, top + 1), "psdm": (middle, bottom - 1, right + 1, top + 1)}
            for layer, half in halves.items():
                self.loop(layer, left, bottom, right, top, width=2 * outer, within=half)
        else:
            self.loop(implant, left, bottom, right, top, width=2 * outer)
        grow = BAND / 2 + WELL_MARGIN
        for layer, cover in (("nwell", well), ("hvi", hvi)):
            if cover == "inside":
                self.box(layer, left + BAND, bottom + BAND, right - BAND, top - BAND)
            elif cover == "half":
                self.box(layer, left - grow, bottom - grow, (left + right) / 2, top + grow)
            elif cover:
                self.box(layer, left - grow, bottom - grow, right + grow, top + grow)

        # bands
        row_y = self.column(bottom, top, "licon1")
        slot_y = (row_y[len(row_y) // 2] + row_y[len(row_y) // 2 + 1]) / 2
        for layer in ("tap", "li1", "met1"):
            slot = (slot_y, slots[layer]) if layer in slots else None
            self.loop(layer, left, bottom, right, top, slot=slot, kissing=layer in kissing)

        # cuts, corners included on the bottom and top rows
        for layer in ("licon1", "mcon"):
            for x in self.column(left, right, layer):
                self.cut(layer, x, bottom)
                self.cut(layer, x, top)
            ys = self.column(bottom, top, layer)[1:-1]
            for y in ys:
                self.cut(layer, left, y)
            middle = len(ys) // 2
            right_ys = list(ys)
            if layer in missing:
                removed = right_ys[middle:middle + missing[layer]]
                del right_ys[middle:middle + missing[layer]]
                if layer in strays:
                    # two cuts off the tap, spread evenly over the gap
                    low, high = removed[0] - (ys[1] - ys[0]), removed[-1] + (ys[1] - ys[0])
                    for step in (1, 2):
                        self.cut(layer, right + BAND / 2 + 0.01 + CUT / 2, low + step * (high - low) / 3)
            if layer in gap:
                del right_ys[middle]
                right_ys[middle] = right_ys[middle - 1] + CUT + gap[layer]
            for y in right_ys:
                self.cut(layer, right, y)

    @staticmethod
    def column(start, end, layer):
        """Cut centres from start to end, at the layer's pitch or a little more."""
        count = math.floor((end - start) / PITCH[layer] + 1e-9)
        return [round(start + step * (end - start) / count, 3) for step in range(count + 1)]

    def erase_cut(self, layer, x, y):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
        for shape in list(shapes.each_overlapping(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01))):
            shapes.erase(shape)

    def tie(self, x, y, top="met3", net=None, datatype=LABEL):
        """A via stack from the ring's met1 at (x, y) up to top, labelled net there."""
        layer = "met1"
        for cut, size, metal, pad in STACK:
            self.cut(cut, x, y, size)
            self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            layer = metal
            if metal == top:
                break
        if net is not None:
            self.text(layer, datatype, net, x, y)

    def standard(self, n_net="vddh", p_net="vss", n_ring=None, p_ring=None, datatype=LABEL, thick=True):
        """The N-ring round a thick PMOS, the P-ring round it and a thick NMOS, both tied."""
        self.ring(N_RING, "N", **(n_ring or {}))
        self.device(0, 0)
        self.tie(*N_TIE, top="met3", net=n_net, datatype=datatype)
        self.ring(P_RING, "P", **(p_ring or {}))
        self.device(NMOS_X, 0, pmos=False, thick=thick)
        self.tie(*P_TIE, top="met4", net=p_net)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001

    def case(name):
        return Case(layout, name)

    case("clean").standard()

    # a gap in one layer of either ring, the other ring closed
    for role in ("N", "P"):
        key = "n_ring" if role == "N" else "p_ring"
        for layer, height in (("tap", 0.1), ("li1", 0.1), ("met1", 0.2)):
            case(f"gap_{role}_{layer}").standard(**{key: {"slots": {layer: height}}})
        for layer in ("licon1", "mcon"):
            for count in (1, 3):
                case(f"missing_{count}_{role}_{layer}").standard(**{key: {"missing": {layer: count}}})

    # a cut gap either side of the bridge
    for layer, spaces in (("licon1", (0.45, 0.46)), ("mcon", (0.40, 0.41))):
        for space in spaces:
            case(f"space_{layer}_{round(space * 100):03d}").standard(n_ring={"gap": {layer: space}})

    # stray cuts off the tap beside a three-cut gap
    for layer in ("licon1", "mcon"):
        case(f"stray_{layer}").standard(n_ring={"missing": {layer: 3}, "strays": (layer,)})

    # the N-ring open on met1 or li1, with a closed loop of that layer elsewhere
    elsewhere = case("met1_elsewhere")
    elsewhere.standard(n_ring={"slots": {"met1": 0.2}})
    elsewhere.loop("met1", -1.5, -1.7, 1.5, 1.95, width=0.3)
    elsewhere = case("li1_elsewhere")
    elsewhere.standard(n_ring={"slots": {"li1": 0.1}})
    elsewhere.loop("li1", -3.0, -3.3, 3.0, 3.3, width=0.2)

    # misses: a corner cut left out, a cut left out where a tap strip joins the ring, and
    # cuts on a bulge of the ring's own tap beside a gap
    corner = case("missing_corner_licon1")
    corner.standard()
    corner.erase_cut("licon1", N_RING[2], N_RING[1])
    junction = case("missing_at_strip_licon1")
    junction.standard()
    left = P_RING[0]
    for layer in ("tap", "li1", "met1"):
        junction.box(layer, left, -BAND / 2, left + 2.0, BAND / 2)
    junction.box("psdm", left, -BAND / 2 - IMPLANT_MARGIN, left + 2.0, BAND / 2 + IMPLANT_MARGIN)
    for x in Case.column(left, left + 2.0, "licon1")[1:]:
        junction.cut("licon1", x, 0)
    column = Case.column(P_RING[1], P_RING[3], "licon1")
    junction.erase_cut("licon1", left, min(column, key=abs))
    bulge = case("stray_on_tap_bulge")
    bulge.standard(n_ring={"missing": {"licon1": 3}, "strays": ("licon1",)})
    right = N_RING[2]
    for layer, margin in (("tap", 0.0), ("nsdm", IMPLANT_MARGIN)):
        bulge.box(layer, right, -1.0 - margin, right + BAND / 2 + 0.4 + margin, 1.2 + margin)

    # tap sides touching only at the corners
    case("kissing_tap").standard(n_ring={"kissing": ("tap",)})

    # labels
    case("no_label").standard(n_net=None)
    case("wrong_label_N").standard(n_net="vss")
    case("wrong_label_P").standard(p_net="vddh")
    case("swapped_labels").standard(n_net="vss", p_net="vddh")
    shorted = case("shorted_labels")
    shorted.standard()
    shorted.text("met3", LABEL, "vss", N_TIE[0], N_TIE[1] + 0.1)
    unreadable = case("unreadable_label")
    unreadable.standard()
    unreadable.text("met3", LABEL, "", N_TIE[0], N_TIE[1] - 0.1)
    floating = case("floating_label")
    floating.standard(n_net=None)
    floating.text("met3", LABEL, "vddh", N_TIE[0], N_TIE[1] + 1.0)
    on_met1 = case("label_met1")
    on_met1.standard(n_net=None)
    on_met1.text("met1", LABEL, "vddh", N_RING[0], 0)
    case("label_pin").standard(datatype=16)
    case("label_drawing").standard(datatype=20)

    # wrong implant, well or hvi on a ring
    case("N_psdm").standard(n_ring={"implant": "psdm"})
    case("N_mixed").standard(n_ring={"implant": "mixed"})
    case("N_hvi_half").standard(n_ring={"hvi": "half"})
    case("N_outside_well").standard(n_ring={"well": "inside"})
    case("P_nsdm").standard(p_ring={"implant": "nsdm"})
    case("P_in_well").standard(p_ring={"well": "half"})

    # thick gates outside their rings, in both orders
    outside_first = case("pmos_outside_first")
    outside_first.device(LEFT_SLOT, 0, well=True)
    outside_first.standard()
    inside_first = case("pmos_inside_first")
    inside_first.standard()
    inside_first.device(RIGHT_SLOT, 0, well=True)
    straddle = case("pmos_straddle")
    straddle.standard()
    straddle.device(N_RING[2], 0)
    nmos_outside = case("nmos_outside")
    nmos_outside.standard()
    nmos_outside.device(18.0, 0, pmos=False)
    nmos_outside = case("nmos_outside_first")
    nmos_outside.device(-13.0, 0, pmos=False)
    nmos_outside.standard()
    thin_outside = case("thin_outside")
    thin_outside.standard()
    thin_outside.device(18.0, 0, pmos=False, thick=False)
    case("no_thick").standard(n_ring={"hvi": False}, thick=False)

    # more than one ring of a role
    two = case("two_N_rings")
    two.standard()
    two.ring(moved(N_RING, RIGHT_SLOT), "N")
    two.device(RIGHT_SLOT, 0)
    two.tie(RIGHT_SLOT, N_TIE[1], top="met3", net="vddh")
    nested = case("nested_N_rings")
    nested.standard()
    nested.ring((-2.8, -3.1, 2.8, 3.1), "N")
    nested.tie(-2.8, 0, top="met3", net="vddh")
    nested = case("nested_N_rings_outer_first")
    nested.ring((-2.8, -3.1, 2.8, 3.1), "N")
    nested.tie(-2.8, 0, top="met3", net="vddh")
    nested.standard()
    nested = case("nested_P_rings")
    nested.standard()
    nested.ring((NMOS_X - 1.7, -2.3, NMOS_X + 1.7, 2.7), "P")
    nested.tie(NMOS_X, -2.3, top="met4", net="vss")

    # a thick PMOS in a thin N-ring
    thick_in_thin = case("thick_pmos_in_thin_ring")
    thick_in_thin.standard()
    thick_in_thin.ring(moved(N_RING, RIGHT_SLOT), "N", hvi=False)
    thick_in_thin.device(RIGHT_SLOT, 0, well=True)
    thick_in_thin.tie(RIGHT_SLOT, N_TIE[1], top="met2", net="vddl")

    # a thin N-ring on its own net, labelled or not
    for name, net in (("thin_N_ring", "vddl"), ("thin_N_unlabelled", None)):
        thin = case(name)
        thin.standard()
        thin.ring(moved(N_RING, RIGHT_SLOT), "N", hvi=False)
        thin.device(RIGHT_SLOT, 0, thick=False)
        thin.tie(RIGHT_SLOT, N_TIE[1], top="met2", net=net)

    # a ring layer left out
    no_met1 = case("no_met1")
    no_met1.standard()
    no_met1.cell.shapes(layout.layer(*LAYERS["met1"])).clear()

    # a loose met1 strap over the gate
    island = case("island")
    island.standard()
    island.box("met1", -1.0, -0.2, 1.0, 0.2)

    # both rings and their devices in a sub-cell, rotated and mirrored
    unit = case("hier_unit")
    unit.standard()
    hierarchy = case("hierarchy")
    for angle, mirror, x in ((90, False, 0), (0, True, 40)):
        transform = db.DCplxTrans(1, angle, mirror, x, 5)
        hierarchy.cell.insert(db.DCellInstArray(unit.cell.cell_index(), transform))

    layout.write(str(path))


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    build(out / "cases.gds")
