"""Magic layout of the SKY130 driver: the built ldd_lfd and ldd_hfd under one out band, the input buffer below."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from weal import equations, kit as kits, netlist
from weal.design import Device
from weal.errors import WealError
from weal.layout import wiring
from weal.layout.common import (GRID, NARROW_BAR, RISER, THIN_N, THIN_P, VIA1, VIA2, VIA3, Drawing, Rect,
                                build_cell, layout_script, load_design, read_mag)
from weal.layout.hfd import (GROUND, SUPPLY, TRACK_SPACE, Logic, band_height, check_device, draw_lanes,
                             track_rects)
from weal.layout.router import assign_tracks

CELL = "ldd_sky130"
BUFFER = "ldd_inbuf"
LFD = "ldd_lfd"
HFD = "ldd_hfd"
PROBED_NETS = ("g1",)
INSTANCES = {BUFFER: "xbuf", LFD: "xlfd", HFD: "xhfd"}
SIGNALS = ("d", "db")
PORT_KIND = {"out": ("output", "analog"), "iref": ("input", "analog"), "vddl": ("inout", "power"),
             "vddh": ("inout", "power"), "vss": ("inout", "ground")}

# Lengths from here on are integer nm on the kit's 5 nm grid.
CHANNEL_EDGE = 1000
RISER_GAP = 700
CHANNEL_CLEAR = 1000  # the last riser from ldd_lfd's edge, clear of its ring's met3
STUB_OVERLAP = 500
BLOCK_GAP = 5000  # ldd_lfd's ring to ldd_hfd's wells and spines
BUFFER_Y = 1500
BUFFER_CLEAR = 3000
STRIP_GAP = 1000
STRIP_TOP_CLEAR = 1000
PORT_LABEL = 600
TRUNK_MIN = 2000
TRUNK_MAX = 20000
TRUNK_STEP = 250
TRUNK_RISER = {"d": 4000, "db": 1000}
VIA4_INSET = 500
OUT_LABEL = 2000


def via_box(x0, y0, x1, y1):
    """The via3 area inside a crossing: inset 0.1 um where there is room, else one 0.32 um cut centred."""
    def span(low, high):
        if high - low >= VIA3 + 200:
            return low + 100, high - 100
        middle = (low + high) // 2 // GRID * GRID
        return middle - VIA3 // 2, middle + VIA3 // 2
    (a, b), (c, d) = span(x0, x1), span(y0, y1)
    return Rect(a, c, b, d)


def cuts_of(rules, box):
    return wiring.cuts(rules, "via3", box.width, box.height)


# Built blocks

@dataclass
class Label:
    net: str
    layer: str
    rect: Rect
    port: int | None


@dataclass
class Block:
    """A built cell as the top cell sees it: its box and its labels, in its own nm."""
    name: str
    bbox: Rect
    labels: dict
    layers: dict

    def edge_metal(self, net, side):
        """The piece of a port's metal that lies on the cell's side ("left" or "bottom")."""
        label = self.labels.get(net)
        if label is None or label.port is None:
            raise WealError(f"{self.name}: no port {net} in its .mag")
        rects = self.layers.get(label.layer, [])
        if side == "left":
            touching = sorted((rect for rect in rects if rect.x0 == self.bbox.x0), key=lambda rect: rect.y0)
            span = _joined(((rect.y0, rect.y1) for rect in touching), label.rect.y0, label.rect.y1)
            if span is None:
                raise WealError(f"{self.name}: port {net} has no {label.layer} on the left edge")
            return label.layer, Rect(self.bbox.x0, span[0], self.bbox.x0 + 1, span[1])
        touching = sorted((rect for rect in rects if rect.y0 == self.bbox.y0), key=lambda rect: rect.x0)
        span = _joined(((rect.x0, rect.x1) for rect in touching), label.rect.x0, label.rect.x1)
        if span is None:
            raise WealError(f"{self.name}: port {net} has no {label.layer} on the bottom edge")
        return label.layer, Rect(span[0], self.bbox.y0, span[1], self.bbox.y0 + 1)

    def top_metal(self, net, layer):
        """The piece of metal of net's label that reaches the cell's top edge."""
        label = self.labels.get(net)
        if label is None or label.layer != layer:
            raise WealError(f"{self.name}: no {net} label on {layer}")
        pieces = [rect for rect in self.layers.get(layer, []) if rect.y1 == self.bbox.y1
                  and rect.x0 <= label.rect.x0 and label.rect.x1 <= rect.x1]
        if not pieces:
            raise WealError(f"{self.name}: {net} has no {layer} on the top edge")
        top = pieces[0]
        depth = [rect for rect in self.layers[layer] if rect.x0 <= top.x0 and top.x1 <= rect.x1]
        y0 = top.y0
        for rect in sorted(depth, key=lambda rect: -rect.y1):
            if rect.y1 == y0:
                y0 = rect.y0
        return Rect(top.x0, y0, top.x1, top.y1)


def _joined(spans, low, high):
    """The run of abutting spans that covers low to high, as (start, end), or None."""
    start = end = None
    for first, last in spans:
        if end is not None and first <= end:
            end = max(end, last)
        else:
            if start is not None and start <= low and high <= end:
                return start, end
            start, end = first, last
    if start is not None and start <= low and high <= end:
        return start, end
    return None


LAYER_NAME = {"metal1": "m1", "metal2": "m2", "metal3": "m3", "metal4": "m4", "metal5": "m5"}


def read_block(path):
    """Box and labels of a built .mag: its own paint and its subcells' boxes, in nm."""
    path = Path(path)
    if not path.is_file():
        raise WealError(f"{path}: no built layout (run weal layout --kit sky130 --cell {path.stem} first)")
    text = path.read_text()
    if not text.startswith("magic\n"):
        raise WealError(f"{path}: not a Magic layout")
    scale = 10
    shapes, labels = [], {}
    transform = None
    pending = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if line.startswith("magscale"):
                scale = 10 * int(words[1]) // int(words[2])
            elif words[:1] == ["use"]:
                transform = None
            elif words[:1] == ["transform"]:
                transform = [int(value) for value in words[1:7]]
            elif words[:1] == ["box"] and transform is not None:
                a, b, c, d, e, f = transform
                x0, y0, x1, y1 = (int(value) for value in words[1:5])
                xs = [a * x + b * y + c for x in (x0, x1) for y in (y0, y1)]
                ys = [d * x + e * y + f for x in (x0, x1) for y in (y0, y1)]
                shapes.append(Rect(min(xs) * scale, min(ys) * scale, max(xs) * scale, max(ys) * scale))
                transform = None
            elif words[:1] == ["flabel"] or words[:1] == ["rlabel"]:
                layer = words[1]
                x0, y0, x1, y1 = (int(value) * scale for value in words[2:6])
                pending = Label(words[-1], LAYER_NAME.get(layer, layer), Rect(x0, y0, x1, y1), None)
                if pending.net in labels and labels[pending.net].port is not None:
                    pending = None
                else:
                    labels[pending.net] = pending
            elif words[:1] == ["port"] and pending is not None:
                pending.port = int(words[1])
                pending = None
        except (ValueError, IndexError):
            raise WealError(f"{path}:{number}: can't read {line!r}") from None
    layers = {LAYER_NAME.get(name, name): rects for name, rects in read_mag(path).items()}
    for rects in layers.values():
        shapes.extend(rects)
    if not shapes:
        raise WealError(f"{path}: the layout is empty")
    box = shapes[0]
    for shape in shapes[1:]:
        box = box.union(shape)
    return Block(path.stem, box, labels, layers)


# Design point

@dataclass
class Plan:
    buffer: list  # (column stem, [devices of one instance each])
    buffer_ports: tuple
    ports: tuple
    lfd_ports: tuple
    hfd_ports: tuple
    c_d_ff: float
    c_db_ff: float
    nodes_ff: dict  # each output node of the buffer's stages
    lfd_d_ff: float
    lfd_db_ff: float
    out_ma: float
    margin: float
    rc_ui: float
    ui_ps: float
    vddl_max: float
    figures: dict = field(default_factory=dict)


def _gate_ff(device, tables, kit):
    """Largest gate capacitance of a device over the locked corners, fF."""
    return wiring.gate_ff(device, tables, kit) * device.count


def _number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise WealError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def read_design(design_path, tables=None):
    point, where = load_design(design_path, "inbuf")
    kit = kits.load(point["kit"])
    buffer = point["inbuf"]
    devices = buffer.get("devices")
    if not devices:
        raise WealError(f"{where}: the [inbuf] table has no devices")
    for device in devices:
        check_device(device, where)
        if device.model not in (THIN_N, THIN_P):
            raise WealError(f"{where}: device {device.name}: the buffer is drawn of thin devices only")
    nets = {net for device in devices for net in device.nets.values()}
    missing = [port for port in netlist.INBUF_PORTS if port not in nets]
    if missing:
        raise WealError(f"{where}: ports {', '.join(missing)} of {BUFFER} reach no device")

    # one column for each pair of pull-down and pull-up instances of a stage
    stages = {}
    for device in devices:
        if device.name[-1] not in "np":
            raise WealError(f"{where}: device {device.name}: a buffer device's name ends in n or p")
        stages.setdefault(device.name[:-1], {})[device.name[-1]] = device
    columns = []
    for stage, pair in stages.items():
        count = max(device.count for device in pair.values())
        for index in range(count):
            members = []
            for side, device in sorted(pair.items()):
                if index < device.count:
                    name = f"{stage}_{index + 1}{side}" if count > 1 else f"{stage}{side}"
                    members.append(Device(name, device.role, device.model, device.w, device.l, device.nf, 1,
                                          dict(device.nets)))
            columns.append(members)

    # db's driver at the left, towards ldd_lfd's ports, and d's at the right, next to ldd_hfd's d
    def side(members):
        outputs = {member.nets["d"] for member in members}
        return 0 if "db" in outputs else 2 if "d" in outputs else 1
    columns.sort(key=side)

    # loads and currents
    targets = equations.load_targets().get("layout")
    if not isinstance(targets, dict):
        raise WealError("weal/targets.toml has no [layout] table")
    out_ma = _number(targets, "out_dc_ma", "[layout]")
    margin = _number(targets, "hot_margin", "[layout]")
    rc_ui = _number(targets, "trunk_rc_ui", "[layout]")
    c_d = _number(buffer, "c_d_ff", f"{where} [inbuf]")
    c_db = _number(buffer, "c_db_ff", f"{where} [inbuf]")
    if tables is None:
        tables = wiring.unit_tables(point["kit"])
    # each stage switches its output node: d and db carry the design's loads, the inner nodes the next stages' gates
    nodes = {}
    for device in devices:
        net = device.nets["d"]
        if net not in nodes:
            nodes[net] = {"d": c_d, "db": c_db}.get(net, sum(_gate_ff(other, tables, kit) for other in devices
                                                               if other.nets["g"] == net))
    lfd_devices = netlist.lfd_devices(point)
    lfd_load = {net: sum(_gate_ff(device, tables, kit) for device in lfd_devices
                         if not device.is_cap and device.nets["g"] == net) for net in SIGNALS}
    return Plan(columns, netlist.INBUF_PORTS, netlist.TOP_PORTS, netlist.LFD_PORTS, netlist.HFD_PORTS, c_d, c_db,
                nodes, lfd_load["d"], lfd_load["db"], out_ma, margin, rc_ui,
                1e3 / kit["bit_rate_gbps"], kit["supply"]["vddl"]["max"])


# The buffer

class Buffer:
    """The inverter chains as one logic bank: NMOS under a channel of met2 tracks, PMOS over it.

    Every device's source bar runs its whole fingers, and a device takes as many supply lanes as its
    current needs at the lane's capacity: its met3, its via2s onto the bar and its via3s up to the strip.
    """

    def __init__(self, plan, cells, rules, ma_per_ff, strip_width):
        self.plan, self.rules = plan, rules
        devices = [device for members in plan.buffer for device in members]
        self.logic = Logic(devices, cells, tall_sources=True)
        self.drawing = self.logic.drawing
        self.members = [member for column in self.logic.columns for member in column]
        self.source_ma = self.source_currents(ma_per_ff)
        self.strip_cuts = wiring.cuts(rules, "via3", VIA3, strip_width - 200)
        for member in self.members:
            need = self.source_ma[member.instance] * plan.margin
            member.source_lanes = max(1, math.ceil(need / self.lane_capacity(member) - 1e-9))
        # din comes in with the sharpest edge, and y0, the output of j0, is a node of a few fF, so
        # a lane beside din's would couple din's edge over VDDL into it
        apart = {(device.nets["g"], device.nets["d"]) for device in devices if device.nets["g"] == "din"}
        self.logic.plan(0, {}, {}, apart)
        lanes = {}
        for x, net in self.logic.lane_nets.items():
            lanes.setdefault(net, []).append(x)
        self.lane_xs = lanes
        for net in plan.buffer_ports:
            if net not in lanes:
                raise WealError(f"{BUFFER}: port {net} has no lane")
        signal = {net: (min(xs) - 200, max(xs) + 200) for net, xs in lanes.items()
                  if net not in (SUPPLY, GROUND) and len(xs) > 1}
        self.tracks, self.track_count = assign_tracks(signal, TRACK_SPACE + 280)
        self.logic.stack(band_height(self.track_count))
        self.width = self.logic.right - self.logic.left + 600
        self.height = self.logic.height

    def source_currents(self, ma_per_ff):
        """Average supply current of each device, mA: its output node charged or discharged once every
        two UI, shared among the devices that drive the node from the same supply by their width."""
        found = {}
        for member in self.members:
            output = member.device.nets["d"]
            drivers = [other for other in self.members
                       if other.device.nets["d"] == output and other.device.model == member.device.model]
            share = member.device.w / sum(other.device.w for other in drivers)
            found[member.instance] = self.plan.nodes_ff[output] * ma_per_ff * share
        return found

    def pad_cuts(self, member):
        _, box = member.pad_vias("s", 0)[0]
        return wiring.cuts(self.rules, "via2", box.width, box.height)

    def lane_capacity(self, member):
        """mA that one supply lane of the device carries: its met3, its via2s onto the bar, its via3s to the strip."""
        rules = self.rules
        return min(RISER / 1000 * rules.wire_ma_um["met3"], self.pad_cuts(member) * rules.via_ma["via2"],
                   self.strip_cuts * rules.via_ma["via3"])

    def source_bar(self, member):
        """Height of the device's met2 source bar and the via1 cuts under it."""
        if member.narrow:
            return 2 * NARROW_BAR, wiring.cuts(self.rules, "via1", VIA1, VIA1)
        per_column = wiring.cuts(self.rules, "via1", VIA1, member.source_via1 - member.source_gap - 50)
        return member.source_high - member.source_gap, per_column * len(member.cell.columns[1::2])

    def lane_currents(self, net):
        """Average current of each lane of a supply, by lane x: each device's source current shared
        evenly among its lanes."""
        found = {}
        for slot in self.logic.slots:
            for member in slot.members:
                if member.device.nets["s"] != net:
                    continue
                for terminal, lane in member.risers_of():
                    if terminal == "s":
                        x = member.x + lane
                        found[x] = found.get(x, 0.0) + self.source_ma[member.instance] / member.source_lanes
        return found

    def draw(self, strips):
        """Draws the bank with each lane of a strip's net run across that strip and cut up to it on via3.

        strips: {net: (y0, y1)} of the top cell's met4, in the buffer's own coordinates.
        """
        logic = self.logic
        logic.draw()
        drawing = self.drawing
        lanes = logic.lanes
        rects = track_rects(self.tracks, self.track_count, logic.band)
        by_net = {}
        for lane in lanes.values():
            if lane.low is not None:
                by_net.setdefault(lane.net, []).append(lane)
        for net, found in by_net.items():
            if net in rects:
                y0, y1 = rects[net]
                for lane in found:
                    lane.reach(min(lane.low, y0 + 25), max(lane.high, y1 - 25))
                    drawing.via2(lane.x - VIA2 // 2, y0 + 60, lane.x + VIA2 // 2, y1 - 60)
        self.vias = {}
        for net, (y0, y1) in strips.items():
            for lane in by_net.get(net, []):
                lane.reach(min(lane.low, y0), max(lane.high, y1))
                box = Rect(lane.x - VIA3 // 2, y0 + 100, lane.x + VIA3 // 2, y1 - 100)
                drawing.box("via3", box.x0, box.y0, box.x1, box.y1)
                drawing.box("m3", box.x0 - 50, box.y0, box.x1 + 50, box.y1)
                drawing.box("m4", box.x0 - 5, box.y0 - 5, box.x1 + 5, box.y1 + 5)
                self.vias.setdefault(net, []).append((lane.x, box))
        din = by_net.get("din")
        if not din:
            raise WealError(f"{BUFFER}: din has no lane")
        self.din = min(din, key=lambda lane: (lane.low, lane.x))
        draw_lanes(drawing, lanes)
        for net, (y0, y1) in rects.items():
            if net in (SUPPLY, GROUND):
                x0, x1 = logic.left, logic.right
            else:
                xs = [lane.x for lane in by_net[net]]
                x0, x1 = min(xs) - 200, max(xs) + 200
            drawing.box("m2", x0, y0, x1, y1)


# The top cell

class Top:
    def __init__(self, plan, blocks, cells, source, rules):
        self.plan, self.blocks, self.cells, self.source, self.rules = plan, blocks, cells, source, rules
        self.drawing = Drawing()
        self.figures = {"current": [], "rc": []}
        supply_ma = self.buffer_current()
        self.supply_width = wiring.wire_width(rules, "m4", supply_ma * plan.margin)
        self.buffer = Buffer(plan, cells, rules, self.ma_per_ff, self.supply_width)

    # floorplan

    def arrange(self):
        plan, rules = self.plan, self.rules
        lfd, hfd = self.blocks[LFD], self.blocks[HFD]
        missing = [port for port in plan.lfd_ports if port not in lfd.labels or lfd.labels[port].port is None]
        missing += [port for port in plan.hfd_ports if port not in hfd.labels or hfd.labels[port].port is None]
        if missing:
            raise WealError(f"the built blocks lack ports {', '.join(missing)}")

        # channel risers, the last one nearest ldd_lfd
        self.lfd_edges = {}
        for net in plan.lfd_ports:
            if net in ("out", "vddh") or net in PROBED_NETS:
                continue
            self.lfd_edges[net] = lfd.edge_metal(net, "left")
        order = [net for net in self.lfd_edges if net not in SIGNALS] + ["db", "d"]
        widths = {net: max(RISER, self.lfd_edges[net][1].height) for net in order}
        widths.update(TRUNK_RISER)
        x = CHANNEL_EDGE
        self.risers = {}
        for net in order:
            self.risers[net] = (x, x + widths[net])
            x += widths[net] + RISER_GAP
        self.lfd_x = x - RISER_GAP + CHANNEL_CLEAR - lfd.bbox.x0
        self.hfd_x = self.lfd_x + lfd.bbox.x1 + BLOCK_GAP - hfd.bbox.x0
        self.block_y = BUFFER_Y + self.buffer.height + BUFFER_CLEAR - min(lfd.bbox.y0, hfd.bbox.y0)
        self.buffer_x = self.lfd_x + lfd.bbox.x1 - self.buffer.width - self.buffer.logic.left
        if self.buffer_x + self.buffer.logic.left < self.risers["d"][1] + CHANNEL_CLEAR:
            raise WealError(f"{BUFFER} is wider than {LFD}")
        self.hfd_inlets = {}
        for net in SIGNALS:
            layer, piece = hfd.edge_metal(net, "bottom")
            self.hfd_inlets[net] = (piece.x0 + self.hfd_x, piece.x1 + self.hfd_x)

        # met4 strips over the buffer: the supplies for the buffer's current, the trunks for their delay
        self.trunk_width = {net: TRUNK_MIN for net in SIGNALS}
        self.place_strips()
        for _ in range(2):
            for net in SIGNALS:
                while max(self.delays(net).values()) > plan.rc_ui * plan.ui_ps:
                    if self.trunk_width[net] >= TRUNK_MAX:
                        raise WealError(f"no {net} trunk up to {TRUNK_MAX / 1000:g} um keeps its Elmore delay within "
                                        f"{plan.rc_ui} UI")
                    self.trunk_width[net] += TRUNK_STEP
                    self.place_strips()

    def place_strips(self):
        """Top down from under the blocks: d, db, vddl, vss."""
        heights = {"d": self.trunk_width["d"], "db": self.trunk_width["db"], SUPPLY: self.supply_width,
                   GROUND: self.supply_width}
        y = self.block_y - STRIP_TOP_CLEAR
        self.strips = {}
        for net in ("d", "db", SUPPLY, GROUND):
            self.strips[net] = (y - heights[net], y)
            y -= heights[net] + STRIP_GAP
        if y < BUFFER_Y:
            raise WealError("the met4 strips don't fit over the buffer")

    def buffer_current(self):
        """Average supply current of the buffer on a 1010 pattern at VDDL's maximum, mA."""
        plan = self.plan
        toggle_ghz = 1e3 / plan.ui_ps / 2
        self.ma_per_ff = 1e-15 * plan.vddl_max * toggle_ghz * 1e9 * 1e3
        switched = sum(plan.nodes_ff.values())
        current = switched * self.ma_per_ff
        self.figures["buffer_current_ma"] = round(current, 3)
        self.figures["buffer_switched_ff"] = {net: round(value, 1) for net, value in plan.nodes_ff.items()}
        return current

    def paths(self, net):
        """(ohm, fF) segments from the centre of the buffer's lanes of net to ldd_lfd's port and to ldd_hfd's."""
        rules = self.rules
        lfd, hfd = self.blocks[LFD], self.blocks[HFD]
        y0, y1 = self.strips[net]
        width = y1 - y0
        xs = [self.buffer_x + x for x in self.buffer.lane_xs[net]]
        centre = sum(xs) / len(xs)
        riser = self.risers[net]
        riser_width = riser[1] - riser[0]
        stub = self.lfd_edges[net][1]
        stub_y = stub.y0 + self.block_y
        edge = self.lfd_x + lfd.bbox.x0
        trunk_cuts = cuts_of(rules, via_box(riser[0], y0, riser[1], y1))
        stub_cuts = cuts_of(rules, via_box(riser[0], stub_y, riser[1], stub_y + stub.height))

        def wire(layer, length, wide):
            return (wiring.wire_resistance(rules, layer, length, wide), wiring.wire_capacitance(rules, layer, length, wide))

        middle = (riser[0] + riser[1]) / 2
        to_lfd = [wire("m4", centre - middle, width), (rules.via_ohm["via3"] / trunk_cuts, 0.0),
                  wire("m3", stub_y - (y0 + y1) / 2, riser_width), (rules.via_ohm["via3"] / stub_cuts, 0.0),
                  wire("m4", edge - middle, stub.height)]
        x0, x1 = self.hfd_inlets[net]
        reach = self.block_y + hfd.bbox.y0 - (y0 + y1) / 2
        hfd_cuts = cuts_of(rules, via_box(x0, y0, x1, y1))
        to_hfd = [wire("m4", max(abs(x0 - centre), 1), width), (rules.via_ohm["via3"] / hfd_cuts, 0.0),
                  wire("m3", reach, x1 - x0)]
        return to_lfd, to_hfd

    def loads(self, net):
        plan = self.plan
        total, lfd_load = (plan.c_d_ff, plan.lfd_d_ff) if net == "d" else (plan.c_db_ff, plan.lfd_db_ff)
        # the design's load on d or db less ldd_lfd's gates stands for ldd_hfd's, its wiring estimate and all
        return lfd_load, max(total - lfd_load, 0.0)

    def delays(self, net):
        to_lfd, to_hfd = self.paths(net)
        lfd_load, hfd_load = self.loads(net)
        return {LFD: wiring.elmore(to_lfd, lfd_load), HFD: wiring.elmore(to_hfd, hfd_load)}

    # drawing

    def draw(self):
        plan = self.plan
        drawing = self.drawing
        lfd, hfd = self.blocks[LFD], self.blocks[HFD]
        buffer_strips = {net: (y0 - BUFFER_Y, y1 - BUFFER_Y) for net, (y0, y1) in self.strips.items()}
        self.buffer.draw(buffer_strips)
        drawing.instances += [(BUFFER, INSTANCES[BUFFER], self.buffer_x, BUFFER_Y),
                              (LFD, INSTANCES[LFD], self.lfd_x, self.block_y), (HFD, INSTANCES[HFD], self.hfd_x, self.block_y)]
        self.labels = {}

        # channel: met4 stubs into ldd_lfd's track ends, met3 risers down to the strips or the bottom edge
        edge_x = self.lfd_x + lfd.bbox.x0
        for net, (x0, x1) in self.risers.items():
            layer, piece = self.lfd_edges[net]
            if layer != "m4":
                raise WealError(f"{LFD}: port {net} is on {layer}, not met4")
            y0, y1 = piece.y0 + self.block_y, piece.y1 + self.block_y
            drawing.box("m4", x0, y0, edge_x + STUB_OVERLAP, y1)
            self.via3(x0, y0, x1, y1)
            if net in self.strips:
                low = self.strips[net][0]
                self.via3(x0, self.strips[net][0], x1, self.strips[net][1])
            else:
                low = 0
                self.labels[net] = ("m3", Rect(x0, 0, x1, PORT_LABEL))
            drawing.box("m3", x0, low, x1, y1)

        # ldd_hfd's risers down to the strips or the bottom edge
        hfd_edges = {}
        for net in plan.hfd_ports:
            if net == "out":
                continue
            layer, piece = hfd.edge_metal(net, "bottom")
            if layer != "m3":
                raise WealError(f"{HFD}: port {net} is on {layer}, not met3")
            x0, x1 = piece.x0 + self.hfd_x, piece.x1 + self.hfd_x
            hfd_edges[net] = (x0, x1)
            top = self.block_y + hfd.bbox.y0
            if net in self.strips:
                low = self.strips[net][0]
                self.via3(x0, self.strips[net][0], x1, self.strips[net][1])
            else:
                low = 0
                self.labels[net] = ("m3", Rect(x0, 0, x1, PORT_LABEL))
            drawing.box("m3", x0, low, x1, top)

        # the strips from the channel to ldd_hfd; the supplies on to the left edge
        right = {net: hfd_edges[net][1] + 500 for net in self.strips}
        for net, (y0, y1) in self.strips.items():
            x0 = 0 if net in (SUPPLY, GROUND) else self.risers[net][0] - 500
            drawing.box("m4", x0, y0, right[net], y1)
            if net in (SUPPLY, GROUND):
                self.labels[net] = ("m4", Rect(0, y0, 1000, y1))

        # din from the buffer's lane to the bottom edge
        lane = self.buffer.din
        x = self.buffer_x + lane.x
        drawing.box("m3", x - RISER // 2, 0, x + RISER // 2, BUFFER_Y + lane.low + 100)
        self.labels["din"] = ("m3", Rect(x - RISER // 2, 0, x + RISER // 2, PORT_LABEL))

        self.draw_vddh()
        self.draw_out()
        self.draw_probes()
        self.check_currents()
        self.estimate_rc()
        self.draw_labels()

    def via3(self, x0, y0, x1, y1):
        """A via3 where a met3 wire from x0 to x1 crosses a met4 one from y0 to y1."""
        box = via_box(x0, y0, x1, y1)
        drawing = self.drawing
        drawing.box("via3", box.x0, box.y0, box.x1, box.y1)
        drawing.box("m3", min(x0, box.x0 - 50), box.y0, max(x1, box.x1 + 50), box.y1)
        drawing.box("m4", box.x0 - 5, box.y0 - 5, box.x1 + 5, box.y1 + 5)

    def draw_vddh(self):
        lfd = self.blocks[LFD]
        layer, piece = lfd.edge_metal("vddh", "left")
        if layer != "m4":
            raise WealError(f"{LFD}: vddh is on {layer}, not met4")
        y0, y1 = piece.y0 + self.block_y, piece.y1 + self.block_y
        self.drawing.box("m4", 0, y0, self.lfd_x + lfd.bbox.x0 + STUB_OVERLAP, y1)
        self.labels["vddh"] = ("m4", Rect(0, y0, 2000, y1))
        self.vddh_width = y1 - y0

    def draw_out(self):
        """A met5 band along the top over both blocks' out, cut down to ldd_lfd's met4 band on via4."""
        lfd, hfd = self.blocks[LFD], self.blocks[HFD]
        low = lfd.top_metal("out", "m4").moved(self.lfd_x, self.block_y)
        high = hfd.top_metal("out", "m5").moved(self.hfd_x, self.block_y)
        self.top = max(lfd.bbox.y1, hfd.bbox.y1) + self.block_y
        band = Rect(low.x0, min(low.y0, high.y1 - 2000), high.x1, self.top)
        if band.y0 >= high.y1:
            raise WealError(f"the out band misses {HFD}'s met5")
        self.drawing.box("m5", band.x0, band.y0, band.x1, band.y1)
        if low.y1 < self.top:
            self.drawing.box("m4", low.x0, low.y1, low.x1, self.top)
        via = Rect(low.x0 + VIA4_INSET, low.y0 + VIA4_INSET, low.x1 - VIA4_INSET, self.top - VIA4_INSET)
        self.drawing.box("via4", via.x0, via.y0, via.x1, via.y1)
        self.out_band, self.out_via, self.lfd_out = band, via, low
        self.labels["out"] = ("m5", Rect(via.x0, self.top - OUT_LABEL, via.x1, self.top))

    def draw_probes(self):
        lfd = self.blocks[LFD]
        self.probes = {}
        for net in PROBED_NETS:
            label = lfd.labels.get(net)
            if label is None:
                raise WealError(f"{LFD}: no {net} label to probe")
            rect = label.rect.moved(self.lfd_x, self.block_y)
            self.drawing.box(label.layer, rect.x0, rect.y0, rect.x1, rect.y1)
            self.probes[net] = (label.layer, rect)

        # a block's inner labels again in the top cell, named as the flat extraction names them, because
        # signoff reads the labels of the top cell only
        for name, x in ((LFD, self.lfd_x), (HFD, self.hfd_x)):
            for net, label in self.blocks[name].labels.items():
                if label.port is not None:
                    continue
                rect = label.rect.moved(x, self.block_y)
                self.drawing.box(label.layer, rect.x0, rect.y0, rect.x1, rect.y1)
                self.probes[f"{INSTANCES[name]}_{net}"] = (label.layer, rect)

    # checks

    def check_currents(self):
        plan, rules = self.plan, self.rules
        found = self.figures["current"]
        out = plan.out_ma * plan.margin
        found.append(wiring.check_wire(rules, "m4", self.vddh_width, out, "vddh feed into ldd_lfd (met4)"))
        found.append(wiring.check_wire(rules, "m4", self.lfd_out.width, out, "ldd_lfd's out band (met4)"))
        found.append(wiring.check_vias(rules, "via4", wiring.cuts(rules, "via4", self.out_via.width, self.out_via.height),
                                       out, "out band, ldd_lfd's met4 up to met5"))
        label = self.labels["out"][1]
        found.append(wiring.check_wire(rules, "m5", label.width, out, "out port (met5)"))

        # the buffer's feed: each strip carries the whole current, its via3s into the lanes too
        supply = self.figures["buffer_current_ma"] * plan.margin
        self.figures["buffer_lanes"] = []
        for net in (SUPPLY, GROUND):
            y0, y1 = self.strips[net]
            found.append(wiring.check_wire(rules, "m4", y1 - y0, supply, f"{net} strip over the buffer (met4)"))
            cuts = sum(cuts_of(rules, box) for _, box in self.buffer.vias.get(net, []))
            found.append(wiring.check_vias(rules, "via3", cuts, supply, f"{net} strip down to the buffer's lanes"))

            # each lane: its met3 and its via3s up to the strip
            vias = dict(self.buffer.vias.get(net, []))
            for x, current in sorted(self.buffer.lane_currents(net).items()):
                current *= plan.margin
                where = f"{net} lane of {BUFFER} at x = {(self.buffer_x + x) / 1000:.2f} um"
                if x not in vias:
                    raise WealError(f"{where}: no via3 up to the strip")
                cuts = cuts_of(rules, vias[x])
                wiring.check_wire(rules, "m3", RISER, current, f"{where} (met3)")
                wiring.check_vias(rules, "via3", cuts, current, f"{where}, up to the strip")
                capacity = min(RISER / 1000 * rules.wire_ma_um["met3"], cuts * rules.via_ma["via3"])
                self.figures["buffer_lanes"].append({"net": net, "x_um": (self.buffer_x + x) / 1000,
                                                     "current_ma": round(current, 3), "capacity_ma": round(capacity, 3)})

        # each device: its source bar, the via1s under it and the via2s onto it at each lane
        self.figures["buffer_sources"] = []
        for member in self.buffer.members:
            current = self.buffer.source_ma[member.instance] * plan.margin
            height, via1 = self.buffer.source_bar(member)
            pads = self.buffer.pad_cuts(member)
            where = f"{member.instance} of {BUFFER}"
            wiring.check_wire(rules, "m2", height, current, f"{where}, source bar (met2)")
            wiring.check_vias(rules, "via1", via1, current, f"{where}, source bar down to its fingers")
            wiring.check_vias(rules, "via2", pads, current / member.source_lanes, f"{where}, a supply lane onto its bar")
            self.figures["buffer_sources"].append({"instance": member.instance, "net": member.device.nets["s"],
                                                   "current_ma": round(current, 3), "lanes": member.source_lanes,
                                                   "bar_um": height / 1000, "via1_cuts": via1, "via2_cuts_a_lane": pads})

    def estimate_rc(self):
        """Elmore delay of the d and db wiring from the buffer's lanes to each block's port, as drawn."""
        plan = self.plan
        for net in SIGNALS:
            delays = self.delays(net)
            lfd_load, hfd_load = self.loads(net)
            worst = max(delays.values())
            y0, y1 = self.strips[net]
            self.figures["rc"].append({
                "net": net, "trunk_um": round((y1 - y0) / 1000, 3), "lfd_load_ff": round(lfd_load, 1),
                "hfd_load_ff": round(hfd_load, 1), "elmore_ps": {name: round(value, 3) for name, value in delays.items()},
                "worst_ui": round(worst / plan.ui_ps, 5), "limit_ui": plan.rc_ui})
            if worst > plan.rc_ui * plan.ui_ps:
                raise WealError(f"{net} trunk: Elmore delay {worst:.2f} ps is over {plan.rc_ui} UI")

    def draw_labels(self):
        for index, net in enumerate(self.plan.ports, 1):
            if net not in self.labels:
                raise WealError(f"port {net} has no metal at the cell's edge")
            layer, rect = self.labels[net]
            self.drawing.labels.append((net, layer, rect, index))
        for net, (layer, rect) in self.probes.items():
            self.drawing.labels.append((net, layer, rect, None))

    # outputs

    def bbox(self):
        lfd, hfd = self.blocks[LFD], self.blocks[HFD]
        return Rect(0, 0, self.hfd_x + hfd.bbox.x1, self.top)

    def placement(self):
        lfd, hfd = self.blocks[LFD], self.blocks[HFD]
        box = self.bbox()

        def placed(rect):
            return {"x0": rect.x0 / 1000, "y0": rect.y0 / 1000, "x1": rect.x1 / 1000, "y1": rect.y1 / 1000}

        buffer = Rect(self.buffer_x + self.buffer.logic.left, BUFFER_Y,
                      self.buffer_x + self.buffer.logic.right, BUFFER_Y + self.buffer.height)
        ports = {net: {"layer": layer, **placed(rect)} for net, (layer, rect) in self.labels.items()}
        return {"cell": CELL, "bbox": placed(box), "area_um2": round(box.width * box.height / 1e6, 1),
                "blocks": {LFD: placed(lfd.bbox.moved(self.lfd_x, self.block_y)),
                           HFD: placed(hfd.bbox.moved(self.hfd_x, self.block_y)), BUFFER: placed(buffer)},
                "ports": ports, "rules": self.rules.source, "rules_temp_c": self.rules.temp_c,
                "out_dc_ma": self.plan.out_ma, "hot_margin": self.plan.margin,
                "strips_um": {net: round((y1 - y0) / 1000, 3) for net, (y0, y1) in self.strips.items()},
                **self.figures}

    def script(self, keys):
        drawings = [(BUFFER, self.buffer.drawing), (CELL, self.drawing)]
        return layout_script(self.cells, keys, drawings, self.source, PORT_KIND, default_kind=("input", "signal"),
                             paths=[self.mag_folder])


# Entry point

def build(design_path, build_root, rules=None):
    """Writes the top cell's Magic script and placement and runs Magic for its .mag, GDS and LEF."""
    plan = read_design(design_path)
    build_root = Path(build_root).resolve()
    folder = build_root / "mag"
    blocks = {name: read_block(folder / f"{name}.mag") for name in (LFD, HFD)}
    if rules is None:
        rules = wiring.rules(kits.load("sky130"))
    devices = [device for members in plan.buffer for device in members]

    def make(cells, source):
        layout = Top(plan, blocks, cells, source, rules)
        layout.mag_folder = folder
        layout.arrange()
        layout.draw()
        return layout

    return build_cell(CELL, design_path, build_root, devices, make)
