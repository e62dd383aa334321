"""Magic layout of the SKY130 HFD: one unit cell placed 21 times over a shared channel, its logic below."""

import re
from dataclasses import dataclass, field
from itertools import permutations, product

from weal import design, equations, kit as kits, netlist
from weal.errors import WealError
from weal.layout import wiring
from weal.layout.common import (BAR_GAP, FINGER_MIN, GRID, MIM, MIM_SIDE, RING, RISER, THIN_N, THIN_P, VIA2, VIA3,
                                Drawing, Mos, Rect, build_cell, cell_key, finger, layout_script, load_design, snap,
                                um, via3_across)
from weal.layout.placer import binary_row
from weal.layout.router import assign_lanes, assign_tracks

CELL = "ldd_hfd"
UNIT = "ldd_hfd_unit"
SUPPLY, GROUND = "vddl", "vss"
PORT_KIND = {"out": ("output", "analog"), SUPPLY: ("inout", "power"), GROUND: ("inout", "ground")}

# Lengths from here on are integer nm on the kit's 5 nm grid.
LANE_PITCH = 750
ROW_EDGE = 150  # a unit's rows keep this far from its sides, so lanes of neighbours stay 0.4 um apart
SLOT_GAP = 500
SLOT_EDGE = RISER // 2 + 70  # lane centre from its slot's edge, so stretched bars of neighbours keep 0.14 um
ROW_GAP = 500
STRIP_GAP = 500
STRIP_Y = 300
BAND_GAP = 200
TRACK = 400
TRACK_PITCH = 600
TRACK_SPACE = 200  # between two spans on one track, beyond their vias
SUPPLY_TRACK = 1200
WELL_OVER = 300
CAPM_SPACE = 1340 + 60  # unrelated met3 keeps 1.34 um from a MIM (capm.11)
CAPM_CLEAR = 1450
WIDE_SPACE = 450  # met3 beside a plate over 3 um wide keeps 0.4 um (met3.3d)
MIM_INSET = 200  # the generator's capm inside its met3 plate, at the bottom
VIA4_INSET = 500
VIA4_HEIGHT = 1600
OUT_OVER = 400
STRIP_INSET = 300
BLOCK_GAP = 700
SPINE = 1200
SPINE_GAP = 500
CORRIDOR_EDGE = 400
PORT_LABEL = 600
WIDTH_STEPS = 16
ORDER_TRIES = 720  # row orders tried at one width
ORDER_SEARCH = 4000  # lane search steps for one order
UNIT_OVERHEAD = 20000  # strips, gaps and band, for comparing widths
DATA = "d"
DATA_STEP = 250
FOOT = (500, 1000, 4000)  # the data riser's met4 from y0, its via3 down to the port's lane from y1 to y2


# Design point

def parse_subckt(text, cell):
    """(ports, instance lines) of one subckt of a rendered netlist."""
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise WealError(f"the rendered netlist holds {len(starts)} subckts named {cell}")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise WealError(f"subckt {cell} has no .ends")
    return lines[start].split()[2:], [line.split() for line in lines[start + 1:end]]


def logic_device(words):
    """A MOS line of the rendered netlist as a design device."""
    if len(words) < 6 or not words[0].startswith("x"):
        raise WealError(f"can't read netlist line {' '.join(words)!r}")
    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        try:
            values[key] = float(value)
        except ValueError:
            raise WealError(f"{words[0]}: {word!r} is not a parameter") from None
    if not {"w", "l", "nf"} <= set(values) or values["nf"] != int(values["nf"]):
        raise WealError(f"{words[0]}: needs w, l and a whole nf")
    nets = dict(zip(("d", "g", "s", "b"), words[1:5]))
    return design.Device(words[0][1:], "", words[5], values["w"], values["l"], int(values["nf"]), 1, nets)


@dataclass
class Plan:
    """What the design point asks the writer to draw."""
    unit: list
    unit_pins: list
    ports: list
    logic: list
    units: list = field(default_factory=list)  # (instance, group, bit, {pin: top net})
    groups: list = field(default_factory=list)
    bits: int = 0
    rules: object = None
    rc_ps: float = 0.0  # Elmore delay allowed from a data port to its farthest gate
    rc_ui: float = 0.0
    ui_ps: float = 0.0
    gate_ff: dict = field(default_factory=dict)  # gate capacitance of one instance of each device, by name


def draw_members(slots, drawing, lanes):
    """Draws every member of the slots and runs each pin's lane up to its pad."""
    for slot in slots:
        for member in slot.members:
            member.draw(drawing)
            for _, net, pad in member.pads(drawing):
                lane = lanes[(pad.x0 + pad.x1) // 2]
                if lane.net != net:
                    raise WealError(f"internal: {member.instance} lands on a lane of {lane.net}")
                lane.reach(pad.y0, pad.y1)


def check_device(device, where):
    if device.model == MIM:
        if not all(MIM_SIDE[0] <= side <= MIM_SIDE[1] for side in (device.w, device.l)):
            raise WealError(f"{where}: device {device.name}: a MIM side must lie within {MIM_SIDE} um")
        return
    if device.model not in (THIN_N, THIN_P):
        raise WealError(f"{where}: device {device.name}: the HFD writer can't draw {device.model}")
    body = SUPPLY if device.model == THIN_P else GROUND
    if device.nets["b"] != body:
        raise WealError(f"{where}: device {device.name}: its body must be on {body}, where its well or taps are")
    if device.w / device.nf < FINGER_MIN and device.nf != 1:
        raise WealError(f"{where}: device {device.name}: fingers under {FINGER_MIN} um must be single, "
                        f"not {device.nf} of {device.w / device.nf:.3f} um")


def read_design(design_path):
    point, where = load_design(design_path, "hfd")
    hfd = point["hfd"]
    text = netlist.render_hfd(point["kit"], design_path)

    unit_pins, unit_lines = parse_subckt(text, UNIT)
    ports, lines = parse_subckt(text, CELL)
    unit = hfd["devices"]
    if len(unit_lines) != len(unit):
        raise WealError(f"the rendered {UNIT} holds {len(unit_lines)} devices, the design {len(unit)}")
    mims = [device for device in unit if device.model == MIM]
    if len(mims) != 1 or any(device.count != 1 for device in unit):
        raise WealError(f"{where}: the HFD unit must hold one MIM and single devices")
    for device in unit:
        check_device(device, where)

    plan = Plan(unit, unit_pins, ports, [])
    pattern = re.compile(rf"^x({'|'.join(netlist.HFD_GROUPS)})(\d+)u(\d+)$")
    for words in lines:
        if words[-1] == UNIT:
            match = pattern.match(words[0])
            if not match or len(words) != len(unit_pins) + 2:
                raise WealError(f"unit instance {words[0]} is not one the writer can place")
            plan.units.append((words[0], match[1], int(match[2]), dict(zip(unit_pins, words[1:-1]))))
        else:
            device = logic_device(words)
            check_device(device, where)
            plan.logic.append(device)

    plan.groups = list(dict.fromkeys(group for _, group, _, _ in plan.units))
    bits = {group: sorted({bit for _, name, bit, _ in plan.units if name == group}) for group in plan.groups}
    plan.bits = len(bits[plan.groups[0]]) if plan.groups else 0
    for group in plan.groups:
        counts = [sum(1 for _, name, bit, _ in plan.units if name == group and bit == index)
                  for index in range(plan.bits)]
        if bits[group] != list(range(plan.bits)) or counts != [2 ** bit for bit in range(plan.bits)]:
            raise WealError(f"group {group}: the units are not binary weighted ({counts})")
    if not plan.units:
        raise WealError(f"{where}: the HFD has no units")

    mim = mims[0]
    tops = {mapping[mim.nets["c0"]] for _, _, _, mapping in plan.units}
    if len(tops) != 1 or tops.pop() not in ports:
        raise WealError(f"{where}: every unit's MIM top plate must reach one port")

    # d and db reach their gates within the same share of a UI as the top cell's trunks
    layout = equations.load_targets().get("layout")
    budget = layout.get("trunk_rc_ui") if isinstance(layout, dict) else None
    if isinstance(budget, bool) or not isinstance(budget, (int, float)) or not budget > 0:
        raise WealError("weal/targets.toml: [layout] needs trunk_rc_ui")
    kit = kits.load(point["kit"])
    plan.rules = wiring.rules(kit)
    tables = wiring.unit_tables(point["kit"])
    plan.gate_ff = {device.name: wiring.gate_ff(device, tables, kit) for device in unit + plan.logic if device.model != MIM}
    plan.ui_ps = 1e3 / kit["bit_rate_gbps"]
    plan.rc_ui, plan.rc_ps = budget, budget * plan.ui_ps
    return plan


# Rows and lanes

def transistor(device, cells, tall_source=False):
    width, _ = finger(device)
    return Mos(device.instances()[0], device, cells[cell_key(device)], via2_floor=BAR_GAP + 50,
               narrow=width < snap(FINGER_MIN), tall_source=tall_source)


def footprint(mos, nets):
    """The x range a transistor needs, relative to its origin, with room for a lane of every net."""
    box = mos.extent()
    x0, x1 = box.x0, box.x1
    if mos.narrow:
        x0 = min(x0, mos.pad_x[0] - LANE_PITCH - 20)
        x1 = max(x1, mos.pad_x[1] + LANE_PITCH + 20)
    need = nets * LANE_PITCH + 40
    if x1 - x0 < need:
        grow = snap((need - (x1 - x0)) / 2000)
        x0, x1 = x0 - grow, x1 + grow
    return x0, x1


@dataclass
class Slot:
    """A column of a bank: one transistor in a unit's row, or a pair in the logic."""
    members: list
    x0: int
    x1: int
    x: int = 0
    left: int = 0
    right: int = 0

    @property
    def width(self):
        return self.x1 - self.x0

    def height(self):
        return max(member.extent().height for member in self.members)


def make_slot(members, extra=0):
    nets = {member.device.nets[terminal] for member in members for terminal in ("d", "g", "s")}
    lanes = len(nets) + sum(member.source_lanes - 1 for member in members)
    spans = [footprint(member, lanes) for member in members]
    return Slot(members, min(x0 for x0, _ in spans) - extra, max(x1 for _, x1 in spans) + extra)


def justify(slots, left, right):
    """Places slots from left to right with the spare width shared among the gaps; False when they don't fit."""
    spare = right - left - sum(slot.width for slot in slots) - len(slots) * SLOT_GAP
    if spare < 0:
        return False
    extra = (spare // (len(slots) + 1)) // GRID * GRID
    cursor = left + SLOT_GAP // 2 + extra
    for slot in slots:
        slot.x = cursor - slot.x0
        cursor += slot.width + SLOT_GAP + extra
    bounds = [left] + [(a.x + a.x1 + b.x + b.x0) // 2 // GRID * GRID for a, b in zip(slots, slots[1:])] + [right]
    for slot, low, high in zip(slots, bounds, bounds[1:]):
        slot.left, slot.right = low, high
    return True


def shelves(slots, left, right):
    """Slots in rows, tallest first, each row filled left to right while it fits."""
    rows = []
    for slot in sorted(slots, key=lambda slot: (-slot.height(), -slot.width)):
        for row in rows:
            if justify(row + [slot], left, right):
                row.append(slot)
                break
        else:
            if not justify([slot], left, right):
                return None
            rows.append([slot])
    for row in rows:
        justify(row, left, right)
    return rows


def terminals(slots):
    """(key, net, low, high) of every riser a terminal needs. A source with several lanes has its
    range cut into as many windows, so that each lane stands apart from the others."""
    found = []
    for slot in slots:
        for member in slot.members:
            for terminal in ("d", "g", "s"):
                low, high = slot.left + SLOT_EDGE, slot.right - SLOT_EDGE
                reach = member.lane_range(terminal)
                if reach and reach[0] is not None:
                    low = max(low, slot.x + reach[0])
                if reach and reach[1] is not None:
                    high = min(high, slot.x + reach[1])
                count = member.source_lanes if terminal == "s" else 1
                step = (high - low) // count
                for index in range(count):
                    key = (member.instance, terminal) if index == 0 else (member.instance, terminal, index)
                    window = (low + index * step, high if index == count - 1 else low + (index + 1) * step - 1)
                    found.append((key, member.device.nets[terminal], *window))
    return found


def grid(low, high, origin=0):
    first = origin + -(-(low - origin) // LANE_PITCH) * LANE_PITCH
    return list(range(first, high + 1, LANE_PITCH))


def set_lanes(slots, chosen):
    for slot in slots:
        for member in slot.members:
            member.x = slot.x
            for terminal in ("d", "g", "s"):
                member.set_lane(terminal, chosen[(member.instance, terminal)] - member.x)
            member.sources = []
            for index in range(1, member.source_lanes):
                member.add_source(chosen[(member.instance, "s", index)] - member.x)


@dataclass
class Lane:
    """A met3 riser of one net at x, from low to high, serving the PMOS side (p), the NMOS side (n) or both."""
    x: int
    net: str
    low: int = None
    high: int = None
    sides: set = field(default_factory=set)

    def reach(self, y0, y1):
        self.low = y0 if self.low is None else min(self.low, y0)
        self.high = y1 if self.high is None else max(self.high, y1)


def strip_stack(drawing, x, strip):
    """A supply lane at x down to a tap strip's met1."""
    drawing.via1(x, strip.y0 + 75, strip.y0 + 335)
    drawing.via2(x - VIA2 // 2, strip.y0 + 65, x + VIA2 // 2, strip.y0 + 345)


def draw_lanes(drawing, lanes):
    for lane in lanes.values():
        if lane.low is not None and lane.high > lane.low:
            drawing.box("m3", lane.x - RISER // 2, lane.low, lane.x + RISER // 2, lane.high)


# The unit

class Unit:
    """One unit slice: its MIM on top, PMOS rows in an N-well, the band, NMOS rows."""

    def __init__(self, devices, cells):
        self.devices = devices
        self.mim = next(device for device in devices if device.model == MIM)
        self.mim_cell = cells[cell_key(self.mim)]
        self.cells = cells
        self.drawing = Drawing()
        plate = self.mim_cell.plate
        cap = self.mim_cell.cap
        # units abut, so a MIM's capm keeps 1.34 um from the plate of either neighbour (capm.11)
        self.width_min = max(max(plate.x1 - cap.x0, cap.x1 - plate.x0) + CAPM_SPACE, plate.width + WIDE_SPACE)
        # d's lanes run the unit's full height, and beside a lane of ng, the output pull-down's gate, they
        # couple d's rising edge into ng over VDDL, so the two keep two lane positions apart
        node = self.mim.nets["c1"]
        pulldown = max((device for device in devices if device.model == THIN_N and device.nets["d"] == node),
                       key=lambda device: device.w / device.l)
        self.apart = {(DATA, pulldown.nets["g"])}

    def transistors(self):
        return [transistor(device, self.cells) for device in self.devices if device.model != MIM]

    def plan(self):
        """Finds the width of least area at which the rows fit and every terminal gets a lane."""
        best = None
        for step in range(WIDTH_STEPS):
            width = self.width_min + step * LANE_PITCH
            rows = self.pack(width)
            if rows is None:
                continue
            height = sum(max(slot.height() for slot in row) + ROW_GAP for half in rows.values() for row in half)
            area = width * (height + self.mim_cell.plate.height + UNIT_OVERHEAD)
            if best is not None and area >= best[0]:
                continue
            found = self.route(width, rows)
            if found is not None:
                best = (area, width, *found)
        if best is None:
            raise WealError(f"{UNIT}: no width up to {um(self.width_min + WIDTH_STEPS * LANE_PITCH)} um gives "
                            "every terminal a lane")
        _, self.width, self.rows, lane_nets, chosen = best
        self.slots = [slot for half in self.rows.values() for row in half for slot in row]
        set_lanes(self.slots, chosen)

        # the half each lane serves; the MIM's bottom plate is reached from the PMOS side
        self.mim_x = self.width // 2 // GRID * GRID
        self.lanes = {x: Lane(x, net) for x, net in lane_nets.items()}
        for slot in self.slots:
            for member in slot.members:
                for lane in member.lanes.values():
                    self.lanes[member.x + lane].sides.add("p" if member.device.model == THIN_P else "n")
        plate = self.mim_cell.plate.moved(self.mim_x, 0)
        for lane in self.lanes.values():
            if lane.net == self.mim.nets["c1"] and plate.x0 + 300 <= lane.x <= plate.x1 - 300:
                lane.sides.add("p")

    def pack(self, width):
        """The transistors in rows that fit the width, PMOS and NMOS apart, or None."""
        halves = {"p": [], "n": []}
        for mos in self.transistors():
            halves["p" if mos.device.model == THIN_P else "n"].append(make_slot([mos]))
        rows = {half: shelves(slots, ROW_EDGE, width - ROW_EDGE) for half, slots in halves.items()}
        return None if None in rows.values() else rows

    def route(self, width, rows):
        """The first order of the transistors in their rows that gives every terminal a lane."""
        plate = self.mim_cell.plate
        centre = width // 2 // GRID * GRID
        mim = (("mim", "c1"), self.mim.nets["c1"], centre + plate.x0 + 300, centre + plate.x1 - 300)
        positions = grid(ROW_EDGE + SLOT_EDGE, width - ROW_EDGE - SLOT_EDGE, ROW_EDGE + SLOT_EDGE)
        listed = [row for half in ("p", "n") for row in rows[half]]
        for attempt, orders in enumerate(product(*(permutations(row) for row in listed))):
            if attempt == ORDER_TRIES:
                return None
            for row in orders:
                justify(list(row), ROW_EDGE, width - ROW_EDGE)
            slots = [slot for row in orders for slot in row]
            result = assign_lanes(terminals(slots) + [mim], positions, limit=ORDER_SEARCH, apart=self.apart)
            if result is not None:
                owner, chosen = result
                count = len(rows["p"])
                return {"p": [list(row) for row in orders[:count]], "n": [list(row) for row in orders[count:]]}, owner, chosen
        return None

    def stack(self, band_height):
        """Places rows, strips, band and MIM from the bottom; returns nothing, sets the heights."""
        y = STRIP_Y
        self.strips = {}
        self.strips["n_bottom"] = Rect(STRIP_INSET, y, self.width - STRIP_INSET, y + RING)
        y += RING + STRIP_GAP
        for row in reversed(self.rows["n"]):
            y = self.place_row(row, y)
        y += STRIP_GAP - ROW_GAP
        self.strips["n_top"] = Rect(STRIP_INSET, y, self.width - STRIP_INSET, y + RING)
        y += RING + BAND_GAP
        self.band = (y, y + band_height)
        y += band_height + BAND_GAP
        self.strips["p_bottom"] = Rect(STRIP_INSET, y, self.width - STRIP_INSET, y + RING)
        y += RING + STRIP_GAP
        for row in reversed(self.rows["p"]):
            y = self.place_row(row, y)
        y += STRIP_GAP - ROW_GAP
        self.strips["p_top"] = Rect(STRIP_INSET, y, self.width - STRIP_INSET, y + RING)
        y += RING
        plate = self.mim_cell.plate
        self.mim_y = y + CAPM_CLEAR - MIM_INSET - plate.y0
        self.via4 = Rect(self.mim_cell.top_metal.x0 + VIA4_INSET, plate.y1 + VIA4_INSET,
                         self.mim_cell.top_metal.x1 - VIA4_INSET, plate.y1 + VIA4_INSET + VIA4_HEIGHT).moved(self.mim_x, self.mim_y)
        self.height = self.via4.y1 + OUT_OVER

    @staticmethod
    def place_row(row, y):
        height = max(slot.height() for slot in row)
        for slot in row:
            for member in slot.members:
                member.y = y + height - member.extent().y1
        return y + height + ROW_GAP

    def draw(self):
        drawing = self.drawing
        lanes = self.lanes
        draw_members(self.slots, drawing, lanes)

        # supply lanes down to both tap strips of their half
        for lane in lanes.values():
            if lane.net == SUPPLY and lane.sides == {"p"}:
                for name in ("p_top", "p_bottom"):
                    strip = self.strips[name]
                    strip_stack(drawing, lane.x, strip)
                    lane.reach(strip.y0 + 40, strip.y1)
            elif lane.net == GROUND and lane.sides == {"n"}:
                for name in ("n_top", "n_bottom"):
                    strip = self.strips[name]
                    strip_stack(drawing, lane.x, strip)
                    lane.reach(strip.y0, strip.y1 - 40)

        # the driver node up into the MIM's bottom plate
        band0, band1 = self.band
        plate = self.mim_cell.plate.moved(self.mim_x, self.mim_y)
        for lane in lanes.values():
            if lane.net == self.mim.nets["c1"] and plate.x0 + 300 <= lane.x <= plate.x1 - 300:
                lane.reach(band1 if lane.low is None else lane.low, plate.y0 + 600)

        # every lane to the band, through it when it serves both halves
        for lane in lanes.values():
            if "p" in lane.sides:
                lane.reach(band1, lane.high)
            if "n" in lane.sides:
                lane.reach(lane.low, band0)
        draw_lanes(drawing, lanes)

        for name, strip in self.strips.items():
            tap, contact = ("nsd", "nsc") if name.startswith("p") else ("psd", "psc")
            drawing.strip(strip, tap, contact)
        well = Rect(0, self.strips["p_bottom"].y0 - WELL_OVER, self.width, self.strips["p_top"].y1 + WELL_OVER)
        drawing.box("nwell", well.x0, well.y0, well.x1, well.y1)
        self.draw_mim()

    def draw_mim(self):
        drawing = self.drawing
        drawing.instances.append((self.mim_cell.name, self.mim.instances()[0], self.mim_x, self.mim_y))
        # Magic stacks no via4 on a MIM contact, so the top plate rises on met4 to a via4 above the MIM
        top = self.mim_cell.top_metal.moved(self.mim_x, self.mim_y)
        via = self.via4
        drawing.box("m4", via.x0 - 300, top.y1 - 1000, via.x1 + 300, via.y1 + 100)
        drawing.box("via4", via.x0, via.y0, via.x1, via.y1)
        drawing.box("m5", via.x0 - OUT_OVER, via.y0 - OUT_OVER, via.x1 + OUT_OVER, via.y1 + OUT_OVER)
        self.top_plate = top

    def stubs(self):
        """Lanes that end in the band: (pin, x, side), side p when it comes from above, n from below, pn through."""
        found = []
        for lane in self.lanes.values():
            if lane.sides:
                found.append((lane.net, lane.x, "".join(sorted(lane.sides, reverse=True))))
        return found


# The logic bank

class Logic:
    """The decode, delay line, multiplexer and buffer: PMOS over a channel, NMOS under it."""

    def __init__(self, devices, cells, tall_sources=False):
        self.drawing = Drawing()
        stems = {}
        for device in devices:
            stem = device.name[:-1] if device.name[-1] in "np" else device.name
            stems.setdefault(stem, []).append(device)
        self.columns = []
        for stem, members in stems.items():
            models = sorted(member.model for member in members)
            if models not in ([THIN_N], [THIN_P], [THIN_N, THIN_P]):
                raise WealError(f"logic {stem}: can't pair {', '.join(member.name for member in members)}")
            self.columns.append([transistor(member, cells, tall_sources) for member in members])

    def place(self, left, ends, extra=0):
        """Columns from left on, each just past the corridor of a net it shares, the rest together in the widest gap."""
        self.slots = [make_slot(members, extra) for members in self.columns]
        anchored, free = {}, []
        for slot in self.slots:
            nets = {member.device.nets[pin] for member in slot.members for pin in ("d", "g", "s")}
            hits = sorted(ends[net] for net in nets if net in ends)
            if hits:
                anchored.setdefault(hits[0], []).append(slot)
            else:
                free.append(slot)

        blocks = []
        cursor = left
        for anchor in sorted(anchored):
            start = max(cursor, anchor)
            blocks.append([start, anchored[anchor]])
            cursor = start + sum(slot.width + SLOT_GAP for slot in anchored[anchor])
        if free:
            need = sum(slot.width + SLOT_GAP for slot in free)
            gaps = []
            ends = [left] + [start + sum(slot.width + SLOT_GAP for slot in slots) for start, slots in blocks]
            starts = [start for start, _ in blocks] + [None]
            for index, (end, start) in enumerate(zip(ends, starts)):
                room = (start - end) if start is not None else need
                gaps.append((room >= need, room if start is not None else -1, index, end))
            fitting = [gap for gap in gaps if gap[0]]
            _, _, index, end = max(fitting, key=lambda gap: (gap[1], -gap[2]))
            blocks.insert(index, [end, free])

        for start, slots in blocks:
            cursor = start
            for slot in slots:
                slot.x = cursor + SLOT_GAP // 2 - slot.x0
                slot.left, slot.right = cursor, cursor + slot.width + SLOT_GAP
                cursor += slot.width + SLOT_GAP
        self.left, self.right = left, max(slot.right for slot in self.slots)

    def plan(self, left, corridors, ends, apart=()):
        """Places the columns and gives every terminal a lane, the corridors' lanes fixed beforehand.
        apart holds pairs of nets whose lanes keep two positions between them."""
        for extra in range(0, 6 * LANE_PITCH // 2, LANE_PITCH // 2):
            self.place(left, ends, extra)
            found = terminals(self.slots)
            positions = grid(self.left, max(self.right, max(corridors.values(), default=0)) + LANE_PITCH, 0)
            fixed = {x: net for net, x in corridors.items()}
            if any(x not in positions for x in fixed):
                raise WealError("internal: a corridor is off the lane grid")
            result = assign_lanes(found, positions, fixed, apart=apart)
            if result is not None:
                owner, chosen = result
                self.lane_nets = owner
                set_lanes(self.slots, chosen)
                return
        raise WealError("the logic's terminals find no lanes")

    def stack(self, band_height):
        y = STRIP_Y
        self.strips = {"bottom": Rect(self.left, y, self.right, y + RING)}
        y += RING + STRIP_GAP
        rows = {side: [member for slot in self.slots for member in slot.members if member.device.model == model]
                for side, model in (("n", THIN_N), ("p", THIN_P))}
        height = max(member.extent().height for member in rows["n"])
        for member in rows["n"]:
            member.y = y + height - member.extent().y1
        y += height + ROW_GAP + BAND_GAP
        self.band = (y, y + band_height)
        y += band_height + BAND_GAP + ROW_GAP
        height = max(member.extent().height for member in rows["p"])
        for member in rows["p"]:
            member.y = y - member.extent().y0
        self.p_bottom = y
        y += height + STRIP_GAP
        self.strips["top"] = Rect(self.left, y, self.right, y + RING)
        self.well = Rect(self.left - WELL_OVER, self.p_bottom - WELL_OVER, self.right + WELL_OVER, y + RING + WELL_OVER)
        self.height = self.well.y1

    def draw(self):
        drawing = self.drawing
        lanes = {x: Lane(x, net) for x, net in self.lane_nets.items()}
        draw_members(self.slots, drawing, lanes)
        for lane in lanes.values():
            if lane.low is None:
                continue
            if lane.net == SUPPLY:
                strip = self.strips["top"]
                strip_stack(drawing, lane.x, strip)
                lane.reach(lane.low, strip.y1)
            elif lane.net == GROUND:
                strip = self.strips["bottom"]
                strip_stack(drawing, lane.x, strip)
                lane.reach(strip.y0, lane.high)
        for name, strip in self.strips.items():
            tap, contact = ("nsd", "nsc") if name == "top" else ("psd", "psc")
            drawing.strip(strip, tap, contact)
        drawing.box("nwell", self.well.x0, self.well.y0, self.well.x1, self.well.y1)
        self.lanes = lanes


# The top cell

def track_rects(tracks, count, band):
    """y ranges of the tracks in a band: ground at the bottom, supply on top, the rest between."""
    band0, band1 = band
    rects = {GROUND: (band0 + 300, band0 + 300 + SUPPLY_TRACK)}
    first = band0 + 300 + SUPPLY_TRACK + 300
    for net, index in tracks.items():
        rects[net] = (first + index * TRACK_PITCH, first + index * TRACK_PITCH + TRACK)
    top = first + count * TRACK_PITCH - TRACK_PITCH + TRACK + 300
    rects[SUPPLY] = (top, top + SUPPLY_TRACK)
    if top + SUPPLY_TRACK + 300 > band1:
        raise WealError("internal: the tracks overflow their band")
    return rects


def band_height(count):
    return 300 + SUPPLY_TRACK + 300 + max(count, 1) * TRACK_PITCH - TRACK_PITCH + TRACK + 300 + SUPPLY_TRACK + 300


class Hfd:
    """The top cell: supply spines at the left edge, each group of units behind its corridor, the logic below.

    A corridor is a few lanes between two groups that bring the group's enables, their
    complements and its data from the logic or the bottom edge up to the channel.
    """

    def __init__(self, plan, cells, source):
        self.plan, self.cells, self.source = plan, cells, source
        self.unit = Unit(plan.unit, cells)
        self.logic = Logic(plan.logic, cells)
        self.drawing = Drawing()

    # floorplan

    def arrange(self):
        plan = self.plan
        self.unit.plan()
        width = self.unit.width
        logic_nets = {net for device in plan.logic for net in device.nets.values()}

        # spines, then each group after its corridor
        self.spines = {SUPPLY: Rect(0, 0, SPINE, 0), GROUND: Rect(SPINE + SPINE_GAP, 0, 2 * SPINE + SPINE_GAP, 0)}
        cursor = 2 * SPINE + SPINE_GAP + 700
        self.corridors, self.corridor_end, self.places = {}, {}, []
        for group in plan.groups:
            members = [unit for unit in plan.units if unit[1] == group]
            nets = []
            for _, _, _, mapping in members:
                for pin, net in mapping.items():
                    outside = net in plan.ports or net in logic_nets
                    if outside and net not in (SUPPLY, GROUND) and net not in self.corridors and net not in nets:
                        if net != mapping[self.unit.mim.nets["c0"]]:
                            nets.append(net)
            start = -(-(cursor + CORRIDOR_EDGE) // LANE_PITCH) * LANE_PITCH
            for index, net in enumerate(nets):
                self.corridors[net] = start + index * LANE_PITCH
            cursor = start + max(len(nets) - 1, 0) * LANE_PITCH + CORRIDOR_EDGE if nets else cursor
            cursor = -(-cursor // GRID) * GRID
            self.corridor_end.update(dict.fromkeys(nets, cursor))
            order = binary_row(plan.bits)
            pending = {bit: [unit for unit in members if unit[2] == bit] for bit in range(plan.bits)}
            for place, bit in enumerate(order):
                instance, _, _, mapping = pending[bit].pop(0)
                self.places.append((instance, group, bit, mapping, cursor + place * width))
            cursor += len(order) * width
        self.array_right = cursor

        # array tracks over the lanes of every unit and corridor
        stubs = self.unit.stubs()
        spans = {}
        for instance, _, _, mapping, x in self.places:
            for pin, lane_x, _ in stubs:
                spans.setdefault(mapping[pin], []).append(x + lane_x)
        for net, x in self.corridors.items():
            spans.setdefault(net, []).append(x)
        self.array_lanes = spans
        signal = {net: (min(xs) - 200, max(xs) + 200) for net, xs in spans.items()
                  if net not in (SUPPLY, GROUND) and len(xs) > 1}
        self.array_tracks, count = assign_tracks(signal, TRACK_SPACE + 280)
        self.unit.stack(band_height(count))
        self.array_band_count = count

        # the logic under the units
        self.logic.plan(2 * SPINE + SPINE_GAP + 700, self.corridors, self.corridor_end)
        lanes = {}
        for x, net in self.logic.lane_nets.items():
            lanes.setdefault(net, []).append(x)
        logic_signal = {net: (min(xs) - 200, max(xs) + 200) for net, xs in lanes.items()
                        if net not in (SUPPLY, GROUND) and len(xs) > 1}
        self.logic_tracks, count = assign_tracks(logic_signal, TRACK_SPACE + 280)
        self.logic.stack(band_height(count))
        self.logic_band_count = count
        self.unit_y = self.logic.height + BLOCK_GAP
        self.height = self.unit_y + self.unit.height
        self.width = max(self.array_right, self.logic.right)

    # drawing

    def draw(self):
        self.unit.draw()
        self.logic.draw()
        drawing = self.drawing
        drawing.shapes += self.logic.drawing.shapes
        drawing.instances += self.logic.drawing.instances
        for instance, _, _, _, x in self.places:
            drawing.instances.append((UNIT, instance, x, self.unit_y))

        unit = self.unit
        array_band = (self.unit_y + unit.band[0], self.unit_y + unit.band[1])
        array_rects = track_rects(self.array_tracks, self.array_band_count, array_band)
        logic_rects = track_rects(self.logic_tracks, self.logic_band_count, self.logic.band)

        # unit lanes into their tracks
        for _, _, _, mapping, x in self.places:
            for pin, lane_x, side in unit.stubs():
                net = mapping[pin]
                if net not in array_rects:
                    continue
                y0, y1 = array_rects[net]
                centre = x + lane_x
                if side == "p":
                    drawing.box("m3", centre - RISER // 2, y0 + 25, centre + RISER // 2, array_band[1] + 100)
                elif side == "n":
                    drawing.box("m3", centre - RISER // 2, array_band[0] - 100, centre + RISER // 2, y1 - 25)
                self.track_via(centre, (y0, y1))

        # corridors from the logic or the bottom edge up to their array tracks
        logic_lanes = self.logic.lanes
        for net, x in self.corridors.items():
            lane = logic_lanes[x]
            if net in logic_rects:
                lane.reach(logic_rects[net][0], logic_rects[net][1])
            if net in self.plan.ports:
                lane.reach(0, lane.high if lane.high is not None else 0)
            if lane.low is None:
                raise WealError(f"corridor of {net} reaches neither the logic nor a port")
            lane.reach(lane.low, array_rects[net][1] - 25 if net in array_rects else array_band[0])
            if net in array_rects:
                self.track_via(x, array_rects[net])

        # logic lanes into their tracks, ports down to the bottom edge
        by_net = {}
        for lane in logic_lanes.values():
            if lane.low is not None:
                by_net.setdefault(lane.net, []).append(lane)
        for net, lanes in by_net.items():
            if net in logic_rects:
                for lane in lanes:
                    lane.reach(min(lane.low, logic_rects[net][0] + 25), max(lane.high, logic_rects[net][1] - 25))
                    self.track_via(lane.x, logic_rects[net])
        self.port_x = {}
        for net in self.plan.ports:
            if net in (SUPPLY, GROUND) or net == self.out_net():
                continue
            lanes = by_net.get(net)
            if not lanes:
                raise WealError(f"port {net} has no lane to bring to the cell's edge")
            lane = min(lanes, key=lambda lane: (lane.low, lane.x))
            lane.reach(0, lane.high)
            self.port_x[net] = lane.x
        draw_lanes(drawing, logic_lanes)

        # tracks
        for rects, spans in ((array_rects, self.array_lanes), (logic_rects, None)):
            for net, (y0, y1) in rects.items():
                if net in (SUPPLY, GROUND):
                    x0, x1 = 0, self.width
                elif spans is not None:
                    x0, x1 = min(spans[net]) - 200, max(spans[net]) + 200
                else:
                    xs = [lane.x for lane in by_net[net]]
                    x0, x1 = min(xs) - 200, max(xs) + 200
                drawing.box("m2", x0, y0, x1, y1)

        # spines from the bottom edge to both bands' supply tracks
        for net, spine in self.spines.items():
            top = array_rects[net][1]
            drawing.box("m3", spine.x0, 0, spine.x1, top)
            for rects in (array_rects, logic_rects):
                y0, y1 = rects[net]
                drawing.box("via2", spine.x0 + 100, y0 + 60, spine.x1 - 100, y1 - 60)

        # out over the top plates, to the top edge
        first, last = self.places[0][4], self.places[-1][4]
        plate = unit.top_plate
        self.out_band = Rect(first + plate.x0, self.unit_y + plate.y0, last + plate.x1, self.height)
        band = self.out_band
        drawing.box("m5", band.x0, band.y0, band.x1, band.y1)
        self.array_rects, self.logic_rects, self.array_band = array_rects, logic_rects, array_band
        self.size_data()
        self.draw_data()
        self.check_data()
        self.draw_labels()

    def out_net(self):
        return self.places[0][3][self.unit.mim.nets["c0"]]

    # the data run: d's corridor doubled on a met4 riser, and its array track on a met4 bus over the band

    def data_lanes(self, net):
        """(x, unit lane x, place x, pin) of every unit lane of net, in the cell's coordinates."""
        found = []
        for _, _, _, mapping, x in self.places:
            for pin, lane_x, _ in self.unit.stubs():
                if mapping[pin] == net:
                    found.append((x + lane_x, lane_x, x, pin))
        if not found:
            raise WealError(f"{net} reaches no unit")
        return found

    def bus(self, width):
        """The met4 bus of the data run over the array band, width nm high."""
        band0, band1 = self.array_band
        middle = (band0 + band1) // 2 // GRID * GRID
        y0 = middle - width // 2 // GRID * GRID
        x0 = self.corridors[DATA] - width // 2 // GRID * GRID
        x1 = max(x for x, *_ in self.data_lanes(DATA)) + RISER // 2
        return Rect(x0, y0, x1, y0 + width)

    def size_data(self):
        band0, band1 = self.array_band
        widest = min(band1 - band0 - 600, 2 * self.corridors[DATA])
        self.data_width = TRACK
        while self.data_tree(self.data_width)[1] > self.plan.rc_ps:
            if self.data_width + DATA_STEP > widest:
                raise WealError(f"no {DATA} run up to {widest / 1000:g} um reaches its gates within {self.plan.rc_ui} UI")
            self.data_width += DATA_STEP

    def data_tree(self, width):
        """The RC tree of d from its port up the met4 riser, along the bus, down each unit lane's via3s to
        its gates; returns the tree and its worst Elmore delay, ps. The corridor's met3 lane and the met2
        array track lie in parallel with the met4 and only lower the figure, so they add their capacitance alone."""
        plan, unit = self.plan, self.unit
        rules = plan.rules
        x = self.corridors[DATA]
        bus = self.bus(width)
        middle = (bus.y0 + bus.y1) // 2
        foot = Rect(x - VIA3 // 2, FOOT[1], x + VIA3 // 2, FOOT[2])
        tree = wiring.Tree(rules)
        node = tree.wire("corridor", tree.root, "m3", (foot.y0 + foot.y1) // 2, RISER)
        node = tree.via("riser via3", node, "via3", wiring.cuts(rules, "via3", foot.width, foot.height))
        node = tree.wire("riser", node, "m4", middle - (foot.y0 + foot.y1) // 2, width, beside=[("m3", RISER)])
        lanes = self.data_lanes(DATA)
        nodes = wiring.add_trunk(tree, node, f"{DATA} bus", x, "m4", width, [lane for lane, *_ in lanes],
                                 beside=[("m2", TRACK)])
        members = [member for slot in unit.slots for member in slot.members]
        load = lambda member: plan.gate_ff[member.device.name]
        box = self.bus_via(0, bus)
        cuts = wiring.cuts(rules, "via3", box.width, box.height)
        owners = {x: instance for instance, _, _, _, x in self.places}
        for lane, lane_x, place, pin in lanes:
            taps = wiring.mos_taps(rules, members, pin, load, place, self.unit_y, f"{owners[place]}/").get(lane, [])
            drawn = unit.lanes[lane_x]
            via = tree.via(f"via3 at {lane}", nodes[lane], "via3", cuts)
            low, high = min(drawn.low + self.unit_y, bus.y0), max(drawn.high + self.unit_y, bus.y1)
            wiring.add_lane(tree, via, f"lane at {lane}", lane, middle, low, high, taps)
        return tree, tree.worst()[1]

    @staticmethod
    def bus_via(x, bus):
        return via3_across(x, bus.y0, bus.y1)

    def draw_data(self):
        drawing = self.drawing
        width = self.data_width
        bus = self.bus(width)
        x = self.corridors[DATA]
        drawing.box("m4", bus.x0, bus.y0, bus.x1, bus.y1)
        drawing.box("m4", x - width // 2 // GRID * GRID, FOOT[0], bus.x0 + width, bus.y1)
        drawing.via3(x - VIA3 // 2, FOOT[1], x + VIA3 // 2, FOOT[2])
        y0, y1 = self.array_rects[DATA]
        for lane, *_ in self.data_lanes(DATA):
            drawing.box("m3", lane - RISER // 2, min(bus.y0, y0 + 25), lane + RISER // 2, max(bus.y1, y1 - 25))
            box = self.bus_via(lane, bus)
            drawing.via3(box.x0, box.y0, box.x1, box.y1)
        self.data_bus = bus

    def logic_tree(self, net):
        """The RC tree of a port of the logic from the cell's edge up its lane, along its logic track if it has
        one, and down each lane of the net to its gates; returns the tree and its worst Elmore delay, ps."""
        plan = self.plan
        rules = plan.rules
        lanes = {lane.x: lane for lane in self.logic.lanes.values() if lane.net == net and lane.low is not None}
        port = self.port_x[net]
        members = [member for slot in self.logic.slots for member in slot.members]
        taps = wiring.mos_taps(rules, members, net, lambda member: plan.gate_ff[member.device.name])
        tree = wiring.Tree(rules)
        track = self.logic_rects.get(net)
        if track is None and len(lanes) > 1:
            raise WealError(f"internal: {net} has {len(lanes)} lanes and no track")
        middle = (track[0] + track[1]) // 2 if track else 0
        lane = lanes[port]
        named = wiring.add_lane(tree, tree.root, f"{net} lane at {port}", port, 0, lane.low, lane.high,
                                taps.pop(port, []), stops=[("track", middle)] if track else [])
        if track:
            cuts = wiring.cuts(rules, "via2", VIA2, track[1] - track[0] - 120)
            node = tree.via(f"{net} track via2 at {port}", named["track"], "via2", cuts)
            nodes = wiring.add_trunk(tree, node, f"{net} track", port, "m2", TRACK, list(lanes))
            for x, lane in lanes.items():
                if x != port:
                    via = tree.via(f"{net} track via2 at {x}", nodes[x], "via2", cuts)
                    wiring.add_lane(tree, via, f"{net} lane at {x}", x, middle, lane.low, lane.high, taps.pop(x, []))
        if taps:
            raise WealError(f"internal: gates of {net} off its lanes")
        return tree, tree.worst()[1]

    def check_data(self):
        """Elmore delay of d and db as drawn, recorded for the placement; raises where one is over the budget."""
        plan = self.plan
        self.data_rc = []
        for net, (tree, worst), run in ((DATA, self.data_tree(self.data_width), self.data_width / 1000),
                                         ("db", self.logic_tree("db"), TRACK / 1000)):
            node, _ = tree.worst()
            loads = sum(tree.loads.values())
            self.data_rc.append({"net": net, "run_um": run, "layer": "m4" if net == DATA else "m2",
                                 "load_ff": round(loads, 1), "wire_ff": round(tree.total_ff() - loads, 1),
                                 "farthest": node, "elmore_ps": round(worst, 3),
                                 "worst_ui": round(worst / plan.ui_ps, 5), "limit_ui": plan.rc_ui})
            if worst > plan.rc_ps:
                raise WealError(f"{net} in {CELL}: Elmore delay {worst:.2f} ps to {node} on a "
                                f"{run:g} um run is over {plan.rc_ui} UI")

    def track_via(self, x, span):
        y0, y1 = span
        self.drawing.via2(x - VIA2 // 2, y0 + 60, x + VIA2 // 2, y1 - 60)

    def draw_labels(self):
        for index, net in enumerate(self.plan.ports, 1):
            if net == self.out_net():
                band = self.out_band
                layer, rect = "m5", Rect(band.x0, band.y1 - 1600, band.x0 + 1600, band.y1)
            elif net in self.spines:
                spine = self.spines[net]
                layer, rect = "m3", Rect(spine.x0, 0, spine.x1, PORT_LABEL)
            else:
                x = self.port_x[net]
                layer, rect = "m3", Rect(x - RISER // 2, 0, x + RISER // 2, PORT_LABEL)
            self.drawing.labels.append((net, layer, rect, index))

    # outputs

    def placement(self):
        groups = []
        box = Rect(0, 0, self.unit.width, self.unit.height)
        for group in self.plan.groups:
            units = []
            for instance, name, bit, _, x in self.places:
                if name != group:
                    continue
                placed = box.moved(x, self.unit_y)
                units.append({"bit": bit, "instance": instance,
                              "x": round((placed.x0 + placed.x1) / 2000, 3), "y": round((placed.y0 + placed.y1) / 2000, 3),
                              "w": round(placed.width / 1000, 3), "h": round(placed.height / 1000, 3)})
            groups.append({"name": group, "units": units})
        return {"cell": CELL, "groups": groups, "data_rc": self.data_rc}

    def script(self, keys):
        drawings = [(UNIT, self.unit.drawing), (CELL, self.drawing)]
        return layout_script(self.cells, keys, drawings, self.source, PORT_KIND, default_kind=("input", "signal"))


# Entry point

def build(design_path, build_root):
    """Writes the HFD's Magic script and placement and runs Magic for its .mag, GDS and LEF."""
    plan = read_design(design_path)

    def make(cells, source):
        layout = Hfd(plan, cells, source)
        layout.arrange()
        layout.draw()
        return layout

    return build_cell(CELL, design_path, build_root, plan.unit + plan.logic, make)
