"""Wire widths and via counts from the kit's current-density rules, and Elmore delays of wiring."""

import math
from dataclasses import dataclass

from weal import characterize, equations
from weal.errors import WealError
from weal.layout.common import THICK_N, THICK_P, THIN_N, THIN_P

# Magic's layer names against the LEF's
LEF_NAME = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5", "via1": "via", "via2": "via2",
            "via3": "via3", "via4": "via4"}


@dataclass(frozen=True)
class Rules:
    wire_ma_um: dict
    via_ma: dict
    temp_c: float
    ohm_sq: dict
    via_ohm: dict
    area_ff_um2: dict
    edge_ff_um: dict
    via_cut: dict
    source: str


def _table(kit, name, keys):
    table = kit.get(name)
    if not isinstance(table, dict):
        raise WealError(f"kit {kit.get('name', '?')}: no [{name}] table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise WealError(f"kit {kit.get('name', '?')}: [{name}] lacks {', '.join(missing)}")
    return table


def _positive(values, where):
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise WealError(f"{where}: {key} must be a positive number, not {value!r}")
    return dict(values)


def rules(kit):
    density = _table(kit, "current_density", ("wire_ma_um", "via_ma", "temp_c", "source"))
    sheet = _table(kit, "sheet", ("ohm_sq", "via_ohm", "area_ff_um2", "edge_ff_um"))
    cuts = _table(kit, "via_cut", ())
    via_cut = {}
    for via, entry in cuts.items():
        if via == "source":
            continue
        if not isinstance(entry, list) or len(entry) != 3 or not all(isinstance(value, int) and value > 0 for value in entry):
            raise WealError(f"kit {kit.get('name', '?')}: [via_cut] {via} must be three whole nm (border, cut, space)")
        via_cut[via] = tuple(entry)
    return Rules(_positive(density["wire_ma_um"], "[current_density] wire_ma_um"),
                 _positive(density["via_ma"], "[current_density] via_ma"), float(density["temp_c"]),
                 _positive(sheet["ohm_sq"], "[sheet] ohm_sq"), _positive(sheet["via_ohm"], "[sheet] via_ohm"),
                 _positive(sheet["area_ff_um2"], "[sheet] area_ff_um2"), _positive(sheet["edge_ff_um"], "[sheet] edge_ff_um"),
                 via_cut, density["source"])


def _lef(layer, table, what):
    name = LEF_NAME.get(layer, layer)
    if name not in table:
        raise WealError(f"the kit gives no {what} for {layer}")
    return name


def wire_width(rules, layer, current_ma, grid=5):
    """Least width in nm, on the grid, that carries current_ma."""
    name = _lef(layer, rules.wire_ma_um, "current density")
    return math.ceil(current_ma / rules.wire_ma_um[name] * 1000 / grid - 1e-9) * grid


def via_cuts_needed(rules, via, current_ma):
    name = _lef(via, rules.via_ma, "current per via")
    return math.ceil(current_ma / rules.via_ma[name] - 1e-9)


def cuts_along(rules, via, length):
    """Cuts that Magic puts along length nm of a drawn via, counting one fewer where the grid may fall badly."""
    name = _lef(via, rules.via_cut, "cut geometry")
    border, size, space = rules.via_cut[name]
    room = length - 2 * border - size
    return max(room // (size + space), 0) if room >= size + space else (1 if room >= 0 else 0)


def cuts(rules, via, width, height):
    return cuts_along(rules, via, width) * cuts_along(rules, via, height)


def check_wire(rules, layer, width, current_ma, what):
    """Raises unless width nm of layer carries current_ma; returns the figures."""
    need = wire_width(rules, layer, current_ma)
    if width < need:
        raise WealError(f"{what}: {width / 1000:.3f} um of {layer} carries "
                        f"{width / 1000 * rules.wire_ma_um[LEF_NAME.get(layer, layer)]:.2f} mA, under {current_ma:.2f} mA "
                        f"(needs {need / 1000:.3f} um)")
    return {"what": what, "layer": layer, "width_um": width / 1000, "need_um": need / 1000,
            "current_ma": round(current_ma, 3)}


def check_vias(rules, via, count, current_ma, what):
    need = via_cuts_needed(rules, via, current_ma)
    if count < need:
        raise WealError(f"{what}: {count} {via} cuts carry {count * rules.via_ma[LEF_NAME.get(via, via)]:.2f} mA, "
                        f"under {current_ma:.2f} mA (needs {need})")
    return {"what": what, "layer": via, "cuts": count, "need_cuts": need, "current_ma": round(current_ma, 3)}


def wire_resistance(rules, layer, length, width):
    return rules.ohm_sq[_lef(layer, rules.ohm_sq, "sheet resistance")] * length / width


def wire_capacitance(rules, layer, length, width):
    """fF of a straight wire to the substrate, its area and both long edges."""
    name = _lef(layer, rules.area_ff_um2, "area capacitance")
    return rules.area_ff_um2[name] * length * width / 1e6 + rules.edge_ff_um[name] * 2 * length / 1000


def elmore(segments, load_ff):
    """Delay in ps of a chain of (ohm, fF) segments from the driver, each wire's own capacitance
    split half before and half after its resistance, into load_ff at the far end."""
    total, downstream = 0.0, load_ff
    for ohm, farad in reversed(segments):
        total += ohm * (downstream + farad / 2)
        downstream += farad
    return total * 1e-3


class Tree:
    """An RC tree of wiring from its root, a port: wires and vias branch from nodes already in it, and
    gate loads hang on its nodes. Each wire's own capacitance is split half to each end."""

    def __init__(self, rules, root="port"):
        self.rules = rules
        self.root = root
        self.parent = {root: None}
        self.ohm = {root: 0.0}
        self.farad = {root: 0.0}
        self.loads = {}
        self.labels = {}

    def _branch(self, node, parent, ohm, farad):
        if parent not in self.parent:
            raise WealError(f"internal: {node} branches from {parent}, which is not in the tree")
        if node in self.parent:
            raise WealError(f"internal: {node} is in the tree twice")
        self.parent[node] = parent
        self.ohm[node] = ohm
        self.farad[parent] += farad / 2
        self.farad[node] = farad / 2
        return node

    def wire(self, node, parent, layer, length, width, beside=()):
        """A straight wire; beside names (layer, width) of wires alongside it that add their capacitance only."""
        if length < 0 or width <= 0:
            raise WealError(f"internal: wire {node} of {length} by {width} nm")
        farad = wire_capacitance(self.rules, layer, length, width)
        farad += sum(wire_capacitance(self.rules, other, length, wide) for other, wide in beside)
        return self._branch(node, parent, wire_resistance(self.rules, layer, length, width), farad)

    def via(self, node, parent, via, count):
        if count < 1:
            raise WealError(f"{node}: a {via} with no cut")
        name = _lef(via, self.rules.via_ohm, "via resistance")
        return self._branch(node, parent, self.rules.via_ohm[name] / count, 0.0)

    def load(self, node, farad, label=None):
        if node not in self.parent:
            raise WealError(f"internal: load on {node}, which is not in the tree")
        self.farad[node] += farad
        self.loads[node] = self.loads.get(node, 0.0) + farad
        self.labels[node] = label or node

    def delays(self):
        """Elmore delay in ps at every node."""
        order = list(self.parent)
        downstream = dict(self.farad)
        for node in reversed(order):
            parent = self.parent[node]
            if parent is not None:
                downstream[parent] += downstream[node]
        delay = {}
        for node in order:
            parent = self.parent[node]
            delay[node] = (delay[parent] if parent is not None else 0.0) + self.ohm[node] * downstream[node] * 1e-3
        return delay

    def worst(self):
        """(label, ps) of the load that the port reaches last."""
        if not self.loads:
            raise WealError("the wiring reaches no load")
        delay = self.delays()
        node = max(self.loads, key=lambda name: (delay[name], name))
        return self.labels[node], delay[node]

    def total_ff(self):
        return sum(self.farad.values())


@dataclass
class Tap:
    """A load on a lane at height y, reached from the lane through vias [(via, cuts)], top down."""
    name: str
    y: int
    vias: list
    load_ff: float


def add_lane(tree, parent, name, x, y, low, high, taps, layer="m3", width=400, stops=()):
    """A vertical lane at x from low to high, entered from parent at height y, with its taps, the ends
    and stops (more heights, named) as nodes along it. Returns {stop name: node}."""
    if not low <= y <= high:
        raise WealError(f"internal: {name} is entered at {y}, outside its lane from {low} to {high}")
    points = {f"{name}@{y}": y, f"{name}@{low}": low, f"{name}@{high}": high}
    named = {}
    for stop, height in stops:
        points[f"{name}@{height}"] = height
        named[stop] = f"{name}@{height}"
    for tap in taps:
        if not low <= tap.y <= high:
            raise WealError(f"internal: tap {tap.name} at {tap.y} is off its lane from {low} to {high}")
        points[f"{name}@{tap.y}"] = tap.y
    entry = f"{name}@{y}"
    tree.wire(entry, parent, layer, 0, width)
    for direction in (1, -1):
        previous, at = entry, y
        for node, height in sorted(points.items(), key=lambda item: item[1] * direction):
            if (height - y) * direction <= 0:
                continue
            tree.wire(node, previous, layer, abs(height - at), width)
            previous, at = node, height
    for tap in taps:
        node = f"{name}@{tap.y}"
        for index, (via, count) in enumerate(tap.vias):
            node = tree.via(f"{name}:{tap.name}.{index}", node, via, count)
        tree.load(node, tap.load_ff, tap.name)
    return named


def add_trunk(tree, parent, name, entry_x, layer, width, xs, beside=()):
    """A horizontal trunk entered from parent at entry_x, with a node at each x on either side; returns {x: node}."""
    nodes = {entry_x: tree.wire(f"{name}@{entry_x}", parent, layer, 0, width)}
    xs = sorted(set(xs) - {entry_x})
    for side in ([x for x in xs if x > entry_x], [x for x in reversed(xs) if x < entry_x]):
        previous, at = nodes[entry_x], entry_x
        for x in side:
            nodes[x] = tree.wire(f"{name}@{x}", previous, layer, abs(x - at), width, beside)
            previous, at = nodes[x], x
    return nodes


def mos_taps(rules, members, net, load_ff, dx=0, dy=0, owner=""):
    """{lane x: [Tap]} of the gates on net among placed transistors, moved by (dx, dy) and named after owner;
    load_ff(member) gives a gate's capacitance. A drain or source on the net has no load model here, so it is refused."""
    found = {}
    for member in members:
        for terminal, lane in member.risers_of():
            if member.device.nets[terminal] != net:
                continue
            if terminal != "g":
                raise WealError(f"{member.instance}: its {terminal} is on {net}; only gates are modelled as loads")
            vias = member.pad_vias(terminal, lane)
            top = vias[0][1]
            taps = found.setdefault(member.x + lane + dx, [])
            taps.append(Tap(f"{owner}{member.instance}", member.y + dy + (top.y0 + top.y1) // 2,
                            [(via, cuts(rules, via, box.width, box.height)) for via, box in vias], load_ff(member)))
    return found


def gate_ff(device, tables, kit):
    """Largest gate capacitance of one instance of a device over the table's corners, fF."""
    names = sorted({key[0] for key in tables.table})
    if device.model in (THIN_N, THIN_P):
        kind = "thin_n" if device.model == THIN_N else "thin_p"
        per_um = max(tables.get(name, kind, kit["geometry"]["thin_l"], "cgg_ff_um", "on") for name in names)
        return per_um * device.w
    if device.model not in (THICK_N, THICK_P):
        raise WealError(f"device {device.name}: no gate capacitance for {device.model}")
    # the table has no thick NMOS gate; the thick PMOS's gate per area stands in (same oxide)
    per_um2 = max(tables.get(name, "thick_p", kit["geometry"]["mirror_l"][0], "cgg_ff_um2", "vsg=1.2") for name in names)
    return per_um2 * device.w * device.l


def unit_tables(kit_name):
    return equations.Tables(characterize.load(kit_name, characterize.table_path(kit_name)))
