"""Guard ring check (SKY130): closed N- and P-tap rings on their own nets round every thick-oxide gate."""

import argparse
import sys
import time
import traceback
from dataclasses import dataclass, field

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
    "via4": (71, 44),
    "met5": (72, 20),
    "hvi": (75, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "capm2": (97, 44),
}
RING_LAYERS = ("tap", "licon1", "li1", "mcon", "met1")
REQUIRED = ("diff", "poly", "hvi") + RING_LAYERS

# wiring from the tap up, as (lower, cut, upper)
STACK = (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3", "met4"), ("met4", "via4", "met5"))
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
RESISTOR = 13

# net names: drawing, label and pin datatypes
TEXT_DATATYPES = (20, 5, 16)

# A gap between two ring cuts up to BRIDGE (um) is taken as closed. The strip rings we
# paint in Magic (psd/psc, mvnsd/mvnsc) need up to 0.34 um (licon1) and 0.37 um (mcon)
# next to their corners, measured on 76 ring sizes, and the generator's device rings
# leave the corner licon1 out, which opens 0.44 um. One cut left out of a row opens at
# least 0.51 um (licon1) and 0.55 um (mcon), so it is caught. A missing corner cut is
# not, because the generator's rings never have one.
BRIDGE = {"licon1": 0.45, "mcon": 0.40}

ROLES = ("N-ring", "thin N-ring", "P-ring")
NETS = {"N-ring": "vddh", "P-ring": "vss"}


class UnusableInput(Exception):
    pass


@dataclass
class Ring:
    role: str
    tap: db.Polygon
    hole: db.Polygon
    where: str
    net: str = ""
    gates: set = field(default_factory=set)

    @property
    def name(self):
        return f"{self.role} at {self.where}"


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


def flat_region(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def flat_texts(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    texts = db.Texts(cell.begin_shapes_rec(index))
    return [(text.string, text.position()) for text in texts.each()]


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def hole_region(region):
    # Kissing corners are kept apart, so a ring closed only at a corner point stays open.
    holes = db.Region()
    for polygon in region.merged(True, 0).each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes.merged()


def inner_point(polygon):
    """A point inside the polygon, for probing its net."""
    pieces = sorted(polygon.decompose_trapezoids(), key=lambda piece: piece.area(), reverse=True)
    points = list(pieces[0].each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def coverage(shape, region):
    if (shape & region).is_empty():
        return "none"
    if (shape - region).is_empty():
        return "all"
    return "part"


def gate_owners(layout, cell, gate_box):
    """Names of the cells whose poly forms the gate, for the report."""
    index = layout.find_layer(*LAYERS["poly"])
    owners = set()
    iterator = cell.begin_shapes_rec_overlapping(index, gate_box)
    while not iterator.at_end():
        owners.add(iterator.cell().name)
        iterator.next()
    return sorted(owners)


# Rings

def find_rings(regions, dbu, faults):
    """Every hole in the merged tap is a ring, named by its implant and well."""
    rings = []
    taps = sorted(regions["tap"].merged(True, 0).each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
    for tap in taps:
        if not tap.holes():
            continue
        shape = db.Region(tap)
        where = box_text(tap.bbox(), dbu)
        cover = {name: coverage(shape, regions[name]) for name in ("nsdm", "psdm", "nwell", "hvi")}
        if (cover["nsdm"], cover["psdm"], cover["nwell"]) == ("all", "none", "all"):
            if cover["hvi"] == "part":
                faults.append(f"N-tap loop at {where}: hvi covers only part of it, "
                              "so it is neither a thick nor a thin N-ring")
                continue
            role = "N-ring" if cover["hvi"] == "all" else "thin N-ring"
        elif (cover["nsdm"], cover["psdm"], cover["nwell"]) == ("none", "all", "none"):
            role = "P-ring"
        else:
            faults.append(f"tap loop at {where} is neither an N-ring nor a P-ring: nsdm over {cover['nsdm']} of it, "
                          f"psdm over {cover['psdm']} of it, nwell under {cover['nwell']} of it")
            continue
        for index in range(tap.holes()):
            rings.append(Ring(role, tap, db.Polygon(list(tap.each_point_hole(index))), where))
    return sorted(rings, key=lambda ring: ROLES.index(ring.role))


def open_layers(ring, regions, dbu):
    """The ring layers that don't run round the ring's hole over its own tap."""
    footprint = db.Region(ring.tap)
    hole = db.Region(ring.hole)
    found = []
    for name in RING_LAYERS[1:]:
        if name in BRIDGE:
            # only the cuts on this tap count, so a stray cut beside the ring bridges nothing
            grow = round(BRIDGE[name] / 2 / dbu)
            material = regions[name].inside(footprint).sized(grow)
            inner = hole.sized(-(grow + 1))
            if inner.is_empty():
                found.append(f"{name} (its hole is too small to judge)")
                continue
        else:
            material = regions[name] & footprint
            inner = hole
        if inner.not_inside(hole_region(material)).count():
            found.append(name)
    return found


def nesting_faults(rings):
    faults = []
    for outer in rings:
        for inner in rings:
            if inner is outer or inner.role != outer.role or inner.tap == outer.tap:
                continue
            if not db.Region(inner.tap).inside(db.Region(outer.hole)).is_empty():
                faults.append(f"{inner.name} lies inside {outer.name}; the check can't decide which of the "
                              f"two is the {inner.role}")
    return faults


# Nets

def connectivity(regions, layout, cell):
    """Flat netlist of the wiring from tap, diffusion and poly up to met5."""
    conductors = {
        "tap": regions["tap"],
        "sd": regions["diff"] - regions["poly"],
        "poly": regions["poly"],
        "licon1": regions["licon1"],
    }
    for name in METALS:
        number, _ = LAYERS[name]
        conductors[name] = regions[name] - flat_region(layout, cell, number, RESISTOR)
    conductors["met3"] -= regions["capm"]
    conductors["met4"] -= regions["capm2"]
    for name in ("mcon", "via", "via2", "via3", "via4", "capm", "capm2"):
        conductors[name] = regions[name]

    network = db.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in conductors.items():
        network.register(region, name)
        network.connect(region)
    for name in ("tap", "sd", "poly"):
        network.connect(conductors[name], conductors["licon1"])
    network.connect(conductors["licon1"], conductors["li1"])
    for lower, cut, upper in STACK:
        network.connect(conductors[lower], conductors[cut])
        network.connect(conductors[cut], conductors[upper])

    # a MIM top plate meets the via above it, never the metal below
    network.connect(conductors["capm"], conductors["via3"])
    network.connect(conductors["capm2"], conductors["via4"])
    network.extract_netlist()
    return network, conductors


def net_labels(network, conductors, layout, cell):
    """Label names per net cluster, with unreadable labels kept as None."""
    labels = {}
    for name in METALS:
        number, _ = LAYERS[name]
        for datatype in TEXT_DATATYPES:
            for text, position in flat_texts(layout, cell, number, datatype):
                net = network.probe_net(conductors[name], position)
                if net is None:
                    continue
                readable = text and text.isprintable() and not any(character.isspace() for character in text)
                labels.setdefault(net.cluster_id, set()).add(text if readable else None)
    return labels


def net_faults(ring, network, conductors, labels):
    net = network.probe_net(conductors["tap"], inner_point(ring.tap))
    names = labels.get(net.cluster_id, set()) if net is not None else set()
    wanted = NETS.get(ring.role)
    readable = sorted(name for name in names if name is not None)
    if None in names:
        return [f"{ring.name}: its net carries a label the check can't read"]
    if not readable:
        return [f"{ring.name}: reaches no label" + (f" (it must reach {wanted})" if wanted else "")]
    if wanted and readable != [wanted]:
        return [f"{ring.name}: reaches {', '.join(readable)}, but it must reach {wanted} only"]
    if len(readable) > 1:
        return [f"{ring.name}: reaches {', '.join(readable)}, so its net is not one supply"]
    ring.net = readable[0]
    return []


# Check

def check(layout, cell):
    """Returns (rings, thick gates as PMOS or NMOS in the order of their place, fault lines)."""
    regions = {name: flat_region(layout, cell, *LAYERS[name]) for name in LAYERS}
    dbu = layout.dbu
    faults = []

    for name in REQUIRED:
        if regions[name].is_empty():
            faults.append(f"layer {layer_name(name)} has no shapes in {cell.name}")
    gates = (regions["poly"] & regions["diff"]).merged(True, 0).overlapping(regions["hvi"])
    if gates.is_empty():
        faults.append(f"no thick-oxide gate in {cell.name}, so there is nothing to prove")
        return [], {}, faults
    pmos = set(gates.interacting(regions["nwell"]).each())

    rings = find_rings(regions, dbu, faults)
    faults += nesting_faults(rings)
    network, conductors = connectivity(regions, layout, cell)
    labels = net_labels(network, conductors, layout, cell)
    for ring in rings:
        for name in open_layers(ring, regions, dbu):
            faults.append(f"{ring.name}: {name} is not closed over its tap")
        faults += net_faults(ring, network, conductors, labels)
        ring.gates = set(gates.inside(db.Region(ring.hole)).each())

    # enclosure, gates in the order of their place, bottom row first
    ordered = sorted(gates.each(), key=lambda gate: (gate.bbox().bottom, gate.bbox().left))
    kinds = {gate: "PMOS" if gate in pmos else "NMOS" for gate in ordered}
    open_taps = [tap for tap in regions["tap"].merged(True, 0).each() if not tap.holes()]
    for number, gate in enumerate(ordered, 1):
        kind = kinds[gate]
        needed = ("N-ring", "P-ring") if kind == "PMOS" else ("P-ring",)
        missing = [role for role in needed if not any(ring.role == role and gate in ring.gates for ring in rings)]
        if not missing:
            continue
        owners = ", ".join(gate_owners(layout, cell, gate.bbox()))
        hints = [f"it lies in the {ring.name}" for ring in rings if ring.role == "thin N-ring" and gate in ring.gates]
        hints += [f"the tap at {box_text(tap.bbox(), dbu)} around it is open" for tap in open_taps
                  if gate.bbox().inside(tap.bbox())]
        hint = f" ({'; '.join(hints)})" if hints else ""
        for role in missing:
            faults.append(f"thick {kind} gate {number} of {owners} at {box_text(gate.bbox(), dbu)} "
                          f"lies in no {role}{hint}")
    return rings, kinds, faults


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def summary(rings, gates):
    pmos = list(gates.values()).count("PMOS")
    parts = [f"{count(len(gates), 'thick-oxide gate')} ({pmos} PMOS, {len(gates) - pmos} NMOS)"]
    for ring in rings:
        parts.append(f"{ring.name} on {ring.net} round {count(len(ring.gates), 'gate')}")
    return "; ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weal.checks.guardring")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        layout, cell = load(arguments.gds, arguments.cell)
        rings, gates, faults = check(layout, cell)
    except UnusableInput as error:
        print(f"guardring FAIL {error}")
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"guardring FAIL crashed: {type(error).__name__}: {error}")
        return 2

    seconds = time.monotonic() - start
    if faults:
        for fault in faults:
            print(fault)
        print(f"guardring FAIL {cell.name}: {count(len(faults), 'fault')}, {count(len(rings), 'ring')}, "
              f"{count(len(gates), 'thick-oxide gate')}, {seconds:.2f} s")
        return 1
    print(f"guardring PASS {cell.name}: {summary(rings, gates)}; every ring closed on "
          f"{', '.join(RING_LAYERS)}, {seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
