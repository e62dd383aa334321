"""Guard ring check (SKY130): closed rings on tap, licon1, li1, mcon and met1 around every thick-oxide gate."""

import argparse
import sys
import time
import traceback

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "hvi": (75, 20),
}
RING_LAYERS = ("tap", "licon1", "li1", "mcon", "met1")
CUT_LAYERS = ("licon1", "mcon")

# Contact cuts never merge into a loop, so licon1 and mcon are judged on their
# ring cuts (over neither diff nor poly), each grown by half of CUT_BRIDGE first.
# A gap up to CUT_BRIDGE (um) is bridged. One cut left out of a row at the
# minimum licon1 pitch (0.34 um) opens 0.51 um and is caught, while the corners
# of Magic's own guard rings (0.44 um by 0.31 um) are bridged.
CUT_BRIDGE = 0.5


class UnusableInput(Exception):
    pass


def layer_name(name):
    number, datatype = LAYERS[name]
    return f"{name} ({number}/{datatype})"


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise UnusableInput(f"can't read {path}: {str(error).strip()}") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise UnusableInput(f"{path} has no cell {cell_name}")
    return layout, cell


def flat_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def hole_region(region):
    # Kissing corners are kept apart, so a ring closed only at a corner point stays open.
    holes = db.Region()
    for polygon in region.merged(True, 0).each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes.merged()


def gate_owners(layout, cell, gate_box):
    """Names of the cells whose poly forms the gate, for the report."""
    index = layout.find_layer(*LAYERS["poly"])
    owners = set()
    iterator = cell.begin_shapes_rec_overlapping(index, gate_box)
    while not iterator.at_end():
        owners.add(iterator.cell().name)
        iterator.next()
    return sorted(owners)


def check(layout, cell):
    """Returns (gate count, fault lines)."""
    regions = {name: flat_region(layout, cell, name) for name in LAYERS}
    faults = []

    for name in ("diff", "poly", "hvi"):
        if regions[name].is_empty():
            faults.append(f"layer {layer_name(name)} has no shapes in {cell.name}")
    gates = (regions["poly"] & regions["diff"]).merged(True, 0)
    gates = gates.overlapping(regions["hvi"])
    if gates.is_empty():
        faults.append(f"no thick-oxide gate in {cell.name}, so there is nothing to prove")
        return 0, faults

    # ring material per layer
    terminals = regions["diff"] + regions["poly"]
    bridge = round(CUT_BRIDGE / 2 / layout.dbu)
    holes = {}
    for name in RING_LAYERS:
        material = regions[name]
        if material.is_empty():
            faults.append(f"layer {layer_name(name)} has no shapes in {cell.name}")
        if name in CUT_LAYERS:
            material = material.not_overlapping(terminals).sized(bridge)
        holes[name] = hole_region(material)

    # gates in the order of their place, bottom row first
    open_layers = {}
    for name in RING_LAYERS:
        for gate in gates.not_inside(holes[name]).each():
            open_layers.setdefault(gate, []).append(name)
    ordered = sorted(gates.each(), key=lambda gate: (gate.bbox().bottom, gate.bbox().left))
    for number, gate in enumerate(ordered, 1):
        outside = open_layers.get(gate, [])
        if not outside:
            continue
        box = gate.bbox().to_dtype(layout.dbu)
        owners = ", ".join(gate_owners(layout, cell, gate.bbox()))
        where = f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"
        for name in outside:
            faults.append(f"gate {number} of {owners} at {where}: no closed ring on {layer_name(name)}")
    return len(ordered), faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weal.checks.guardring")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        gates, faults = check(layout, cell)
    except UnusableInput as error:
        print(f"guardring FAIL {error}")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"guardring FAIL crashed: {type(error).__name__}: {error}")
        return 2

    seconds = time.monotonic() - start
    rings = ", ".join(RING_LAYERS)
    if faults:
        for fault in faults:
            print(fault)
        print(f"guardring FAIL {cell.name}: {len(faults)} faults, {gates} thick-oxide gates, {seconds:.2f} s")
        return 1
    print(f"guardring PASS {cell.name}: {gates} thick-oxide gates inside closed rings on {rings}, {seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
