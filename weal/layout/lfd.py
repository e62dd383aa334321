"""Magic layout of the SKY130 LFD: the mirrors of every slice and of the bias path in one common-centroid
array, and under it a tile of the other devices for each slice and for the bias path.

Each tile stacks its NMOS rows, its PMOS rows in a well and, for a slice, the kick MIM. Its terminals rise on
met3 lanes that hold one net each over the tile's height, and met4 tracks over the rows join the lanes of one net
across the tiles. Between the tiles and the array a channel of met2 tracks takes each gate to its block.
"""

from dataclasses import dataclass
from itertools import permutations, product

from weal import equations, kit as kits, netlist
from weal.errors import WealError
from weal.layout import wiring
from weal.layout.common import (BAR_GAP, FINGER_MIN, GRID, MIM, MIM_SIDE, RING, RISER, THICK_N, THICK_P, THIN_N,
                                THIN_P, VIA1, VIA2, VIA3, Drawing, Mos, Rect, build_cell, cell_key, layout_script,
                                load_design, snap, um, via3_across, wire_mirror_unit)
from weal.layout.hfd import (LANE_PITCH, ROW_EDGE, SLOT_EDGE, Lane, draw_lanes, draw_members, grid, justify,
                             make_slot, set_lanes, shelves, strip_stack, terminals)
from weal.layout.placer import block_columns, block_order, block_pattern, mirror_array
from weal.layout.router import assign_lanes, assign_tracks

CELL = "ldd_lfd"
PROBED_NETS = ("g1",)
SUPPLIES = ("vss", "vddl", "vddh")
MIRROR_FINGER_MIN = 1.25  # um, so the gate's met2 drop clears the source bars

PORT_KIND = {"out": ("output", "analog"), "iref": ("input", "analog"), "vddl": ("inout", "power"),
             "vddh": ("inout", "power"), "vss": ("inout", "ground")}

# Lengths from here on are integer nm on the kit's 5 nm grid.
SLOT_GAP = 500
ROW_GAP = 500
STRIP_GAP = 500
N_P_GAP = 1000  # keeps thick N-diffusion 0.825 um from the thin PMOS well (hvi.5)
WELL_OVER = 300
RING_CLEAR = 600
HV_WELL_OVER = 400
TILE_GAP = 2600  # between tiles of different kinds: an HV well keeps 2 um from an LV one (nwell.8)
CAPM_SPACE = 1340 + 60  # unrelated met3 keeps 1.34 um from a MIM (capm.11)
MIM_VIA_CLEAR = 1450
MIM_LIFT = 1000  # the bottom plate over the well, so the capm keeps 1.34 um from the top strip's stacks
WIDTH_STEPS = 24
ORDER_TRIES = 60
ORDER_SEARCH = 1500
# a tile held to the slices' height takes the first width that routes, so it tries fewer orders at each
LIMITED_TRIES = 12
LIMITED_SEARCH = 800

TRACK4 = 400
TRACK4_PITCH = 800
DATA = ("d", "db")
DATA_STEP = 250
DATA_MAX = 10000
SUPPLY4 = 1000
TRACK2 = 400
TRACK2_PITCH = 600

SPINE_X0, SPINE_X1 = 900, 2100
TILES_X0 = 2700

BAND_GAP = 250  # half the met3 space between the out and vddh bands of a mirror row
ROW_SPACE = 2000  # room for an N-tap strip between rows (LU.3)
BAND_CLEAR = 800  # a row's bands stop this far inside its gate bars, clear of the gate's vias
STRAP4 = 3000
DROP_CLEAR = 900
INNER_LABEL = 400


# Design point

@dataclass
class Plan:
    """What the design point asks the writer to draw."""
    ratio: int
    rows: int
    order: list  # group of each block, left to right
    units: dict  # group -> {"ref": [instances], "out": [instances]}, and "dummy" -> [instances]
    gates: dict  # group -> gate net
    unit: object  # one mirror device, for its cell
    tiles: list  # (name, [(instance, device)], mim (instance, device) or None, exits)
    ports: list
    vddh_band: int = 0  # least height of the vddh band, nm
    rules: object = None
    rc_ps: float = 0.0  # Elmore delay allowed from a data port to its farthest gate
    rc_ui: float = 0.0
    ui_ps: float = 0.0
    gate_ff: dict = None  # gate capacitance of one instance of each device, by name
    inner: tuple = ()  # nets of the devices that are no port


def check_mos(device, where):
    if device.model not in (THICK_N, THIN_N, THIN_P, THICK_P):
        raise WealError(f"{where}: device {device.name}: the LFD writer can't draw {device.model}")
    if device.w / device.nf < FINGER_MIN:
        raise WealError(f"{where}: device {device.name}: fingers of {device.w / device.nf:.3f} um are under the "
                        f"writer's {FINGER_MIN} um")


def read_design(design_path):
    point, where = load_design(design_path, "lfd")
    lfd = point["lfd"]
    ratio = point["slice"].get("mirror_ratio")
    if isinstance(ratio, bool) or not isinstance(ratio, int):
        raise WealError(f"{where}: mirror_ratio must be a whole number, not {ratio!r}")
    rows = equations.load_targets()["lfd"]["array_rows"]
    devices = netlist.lfd_devices(point)
    by_name = {device.name: device for device in devices}
    slices = lfd["slices"]

    # mirror groups: each slice's reference and outputs, the bias path's, the array's dummies
    groups = [f"s{index}" for index in range(1, slices + 1)] + ["bias"]
    names = {f"s{index}": (f"s{index}mr", f"s{index}mo") for index in range(1, slices + 1)}
    names["bias"] = ("bmr", "bmo")
    units, gates, mirror = {}, {}, set()
    for group in groups:
        ref_name, out_name = names[group]
        if ref_name not in by_name or out_name not in by_name:
            raise WealError(f"{where}: mirror group {group} lacks {ref_name} or {out_name}")
        ref, out = by_name[ref_name], by_name[out_name]
        gate = ref.nets["g"]
        if ref.nets["d"] != gate or out.nets["g"] != gate or out.nets["d"] in (gate, ref.nets["s"]):
            raise WealError(f"{where}: mirror group {group} must be a diode reference and outputs on one gate")
        if out.count != ratio * ref.count:
            raise WealError(f"{where}: mirror group {group} has {out.count} outputs for {ref.count} references, "
                            f"not {ratio} each")
        units[group] = {"ref": ref.instances(), "out": out.instances()}
        gates[group] = gate
        mirror |= {ref_name, out_name}
    if "amd" not in by_name:
        raise WealError(f"{where}: no array dummies amd")
    dummy = by_name["amd"]
    mirror.add("amd")
    members = [by_name[name] for name in mirror]
    unit = members[0]
    if len({(member.model, member.w, member.l, member.nf) for member in members}) != 1 or unit.model != THICK_P:
        raise WealError(f"{where}: the mirror units must all be the same {THICK_P}")
    supply = unit.nets["s"]
    if any(member.nets["s"] != supply or member.nets["b"] != supply for member in members):
        raise WealError(f"{where}: every mirror unit must have its source and well on {supply}")
    if set(dummy.nets.values()) != {supply}:
        raise WealError(f"{where}: the array dummies must have every pin on {supply}")
    if len({by_name[names[group][1]].nets["d"] for group in groups}) != 1:
        raise WealError(f"{where}: every mirror output must drive one net")
    if unit.w / unit.nf < MIRROR_FINGER_MIN:
        raise WealError(f"{where}: mirror fingers under {MIRROR_FINGER_MIN} um leave the gate drop no room")

    # every block holds one reference, so the bias path takes as many blocks as it has references
    order = block_order(slices, by_name["bmr"].count)
    slots = mirror_array(rows, ratio, order)
    needed = sum(1 for slot in slots if slot.role == "dummy")
    if dummy.count != needed:
        raise WealError(f"{where}: the array needs {needed} dummies, the design has {dummy.count}")
    units["dummy"] = dummy.instances()
    for group in groups:
        if group != "bias" and units[group]["ref"] and len(units[group]["ref"]) != 1:
            raise WealError(f"{where}: slice group {group} must have one reference unit")
    pattern = block_pattern(rows, ratio)
    middle = len(pattern[0]) // 2
    if any(row[middle] == "dummy" for row in pattern):
        raise WealError(f"{where}: a block of ratio {ratio} on {rows} rows leaves a row without its gate")

    # tiles: each slice's other devices, and the bias path's in three
    tiles = []
    others = [device for device in devices if device.name not in mirror]
    for device in others:
        if device.model == MIM:
            if not all(MIM_SIDE[0] <= side <= MIM_SIDE[1] for side in (device.w, device.l)):
                raise WealError(f"{where}: device {device.name}: a MIM side must lie within {MIM_SIDE} um")
        else:
            check_mos(device, where)
            if device.model in (THICK_N, THIN_N) and device.nets["b"] != "vss":
                raise WealError(f"{where}: device {device.name}: an NMOS body must be on vss")
    output = by_name["bmo"].nets["d"]
    for device in others:
        if output in device.nets.values():
            raise WealError(f"{where}: device {device.name}: only the mirror may reach {output}")
    for group in groups[:-1]:
        members = [device for device in others if device.name.startswith(group) and not device.name[len(group)].isdigit()]
        mims = [device for device in members if device.model == MIM]
        if len(mims) != 1 or mims[0].count != 1:
            raise WealError(f"{where}: slice {group} must have one kick MIM")
        if mims[0].nets["c0"] != gates[group]:
            raise WealError(f"{where}: the kick MIM of {group} must have its top plate on the gate {gates[group]}")
        mos = [(instance, device) for device in members if device.model != MIM for instance in device.instances()]
        tiles.append((group, mos, (mims[0].instances()[0], mims[0]), ()))
        others = [device for device in others if device not in members]
    if any(device.model == MIM for device in others):
        raise WealError(f"{where}: the bias path can't hold a MIM")

    def bias_part(device):
        if device.name[:2] in ("dt", "dc", "dw") and device.name[2].isdigit():
            return "dac_high" if int(device.name[2]) == 2 else "dac_low"
        return "legs"

    bias_gate = gates["bias"]
    for part in ("legs", "dac_low", "dac_high"):
        members = [device for device in others if bias_part(device) == part]
        if not members:
            continue
        mos = [(instance, device) for device in members for instance in device.instances()]
        nets = {net for device in members for net in device.nets.values()}
        tiles.append((part, mos, None, (bias_gate,) if bias_gate in nets and part == "dac_high" else ()))
    if not any(bias_gate in exits for _, _, _, exits in tiles):
        raise WealError(f"{where}: no bias DAC device reaches the bias mirror's gate {bias_gate}")

    ports = list(netlist.LFD_PORTS)
    nets = {net for device in devices for net in device.nets.values()}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise WealError(f"{where}: ports {', '.join(missing)} reach no device")

    # vddh comes in at the band's left end, so the band carries the driver's whole DC current
    layout = equations.load_targets().get("layout")
    keys = ("out_dc_ma", "hot_margin", "trunk_rc_ui")
    if not isinstance(layout, dict) or not all(isinstance(layout.get(key), (int, float)) for key in keys):
        raise WealError("weal/targets.toml: [layout] needs out_dc_ma, hot_margin and trunk_rc_ui")
    kit = kits.load(point["kit"])
    rules = wiring.rules(kit)
    band = wiring.wire_width(rules, "m4", layout["out_dc_ma"] * layout["hot_margin"])

    # d and db reach their gates within the same share of a UI as the top cell's trunks
    tables = wiring.unit_tables(point["kit"])
    loads = {device.name: wiring.gate_ff(device, tables, kit) for device in devices if device.model != MIM}
    ui_ps = 1e3 / kit["bit_rate_gbps"]
    inner = tuple(dict.fromkeys(net for device in devices for net in device.nets.values() if net not in ports))
    return Plan(ratio, rows, order, units, gates, unit, tiles, ports, band, rules, layout["trunk_rc_ui"] * ui_ps,
                layout["trunk_rc_ui"], ui_ps, loads, inner)


# Tiles

def transistor(device, instance, cells):
    return Mos(instance, device, cells[cell_key(device)], via2_floor=BAR_GAP + 50)


def kind(device):
    if device.model == THIN_N:
        return "n_thin"
    if device.model == THICK_N:
        return "n_thick"
    return "p_thin" if device.model == THIN_P else "p_thick"


@dataclass
class Strip:
    rect: Rect
    tap: str
    contact: str
    net: str


class Tile:
    """NMOS rows (thin, then thick) between P-tap strips, PMOS rows in their well above, and a slice's MIM on top."""

    def __init__(self, name, members, mim, exits, cells):
        self.name, self.members, self.exits, self.cells = name, members, exits, cells
        self.mim = mim
        self.mim_cell = cells[cell_key(mim[1])] if mim else None
        kinds = {kind(device) for _, device in members}
        if {"p_thin", "p_thick"} <= kinds:
            raise WealError(f"tile {name}: thin and thick PMOS can't share a well")
        self.well_kind = "p_thin" if "p_thin" in kinds else "p_thick" if "p_thick" in kinds else None
        wells = {device.nets["b"] for _, device in members if kind(device) == self.well_kind}
        if len(wells) > 1:
            raise WealError(f"tile {name}: its PMOS need one well net, not {', '.join(sorted(wells))}")
        self.well_net = wells.pop() if wells else None
        self.inset = 0
        if self.mim_cell:
            plate, cap = self.mim_cell.plate, self.mim_cell.cap
            # slice tiles abut, so a MIM's capm keeps 1.34 um from the plate of either neighbour (capm.11)
            self.width_min = max(plate.x1 - cap.x0, cap.x1 - plate.x0) + CAPM_SPACE
        else:
            widest = max(make_slot([mos]).width + SLOT_GAP + 2 * self.ring_side(kind(mos.device))
                         for mos in self.transistors())
            self.width_min = snap((widest + 2 * ROW_EDGE) / 1000)
        self.x = 0

    @staticmethod
    def ring_side(group):
        return RING + RING_CLEAR + HV_WELL_OVER if group == "p_thick" else 0

    def transistors(self):
        return [transistor(device, instance, self.cells) for instance, device in self.members]

    def pack(self, width):
        groups = {"n_thin": [], "n_thick": [], "p_thin": [], "p_thick": []}
        for mos in self.transistors():
            groups[kind(mos.device)].append(make_slot([mos]))
        rows = {}
        for group, slots in groups.items():
            if not slots:
                continue
            side = self.ring_side(group)
            found = shelves(slots, ROW_EDGE + side, width - ROW_EDGE - side)
            if found is None:
                return None
            rows[group] = found
        return rows

    def extra_terminals(self, width):
        found = []
        nets = {device.nets[pin] for _, device in self.members for pin in ("d", "g", "s")}
        low, high = ROW_EDGE + SLOT_EDGE, width - ROW_EDGE - SLOT_EDGE
        if any(kind(device).startswith("n") for _, device in self.members) and "vss" not in nets:
            found.append((("tie", "vss"), "vss", low, high))
        if self.well_net and self.well_net not in nets:
            found.append((("tie", self.well_net), self.well_net, low, high))
        for net in self.exits:
            found.append((("exit", net), net, low, high))
        if self.mim_cell:
            centre = width // 2 // GRID * GRID
            plate, top = self.mim_cell.plate, self.mim_cell.top_metal
            kb, gate = self.mim[1].nets["c1"], self.mim[1].nets["c0"]
            found.append((("mim", "c1"), kb, centre + plate.x0 + 300, centre + plate.x1 - 300))
            if gate in nets:
                found.append((("mim", "c0"), gate, centre + top.x0 + 500, centre + top.x1 - 500))
        return found

    def route(self, width, rows, tries=ORDER_TRIES, search=ORDER_SEARCH):
        positions = grid(ROW_EDGE + SLOT_EDGE, width - ROW_EDGE - SLOT_EDGE, ROW_EDGE + SLOT_EDGE)
        listed = [(group, row) for group in rows for row in rows[group]]
        extra = self.extra_terminals(width)
        for attempt, orders in enumerate(product(*(permutations(row) for _, row in listed))):
            if attempt == tries:
                return None
            for (group, _), row in zip(listed, orders):
                side = self.ring_side(group)
                justify(list(row), ROW_EDGE + side, width - ROW_EDGE - side)
            slots = [slot for row in orders for slot in row]
            result = assign_lanes(terminals(slots) + extra, positions, limit=search)
            if result is not None:
                placed = {}
                for (group, _), row in zip(listed, orders):
                    placed.setdefault(group, []).append(list(row))
                return placed, result
        return None

    def height_of(self, rows):
        return self.stack(rows, 0, dry=True)

    def plan(self, height_limit=None):
        """The width of least area (or, under a height limit, the narrowest that fits) at which every terminal gets a lane."""
        best = None
        for step in range(WIDTH_STEPS):
            width = snap((self.width_min + step * LANE_PITCH) / 1000)
            rows = self.pack(width)
            if rows is None:
                continue
            height = self.height_of(rows)
            area = width * height
            if height_limit is not None and height > height_limit:
                continue
            if best is not None and (area >= best[0] or height_limit is not None):
                continue
            if height_limit is None:
                found = self.route(width, rows)
            else:
                found = self.route(width, rows, LIMITED_TRIES, LIMITED_SEARCH)
            if found is not None:
                best = (area, width, *found)
                if height_limit is not None:
                    break
        if best is None:
            raise WealError(f"tile {self.name}: no width up to {um(self.width_min + WIDTH_STEPS * LANE_PITCH)} um "
                            "gives every terminal a lane" + (" within the slices' height" if height_limit else ""))
        _, self.width, self.rows, (owner, chosen) = best
        self.slots = [slot for group in self.rows.values() for row in group for slot in row]
        self.owner, self.chosen = owner, chosen
        set_lanes(self.slots, chosen)

    def stack(self, rows, y, dry=False):
        """Places strips, rows and the MIM from y up; returns the height. dry leaves the members where they are."""
        start = y
        strips = []
        if any(group in rows for group in ("n_thin", "n_thick")):
            strips.append(Strip(Rect(0, y, 0, y + RING), "psd", "psc", "vss"))
            y += RING + STRIP_GAP
            for group in ("n_thin", "n_thick"):
                if group not in rows:
                    continue
                for row in reversed(rows[group]):
                    y = self.place_row(row, y, dry)
                y += STRIP_GAP - ROW_GAP
                strips.append(Strip(Rect(0, y, 0, y + RING), "psd", "psc", "vss"))
                y += RING + STRIP_GAP
            y += N_P_GAP - STRIP_GAP
        self.n_top = y
        self.well = None
        if self.well_kind == "p_thin":
            strips.append(Strip(Rect(0, y, 0, y + RING), "nsd", "nsc", self.well_net))
            well_bottom = y - WELL_OVER
            y += RING + STRIP_GAP
            for row in reversed(rows["p_thin"]):
                y = self.place_row(row, y, dry)
            y += STRIP_GAP - ROW_GAP
            strips.append(Strip(Rect(0, y, 0, y + RING), "nsd", "nsc", self.well_net))
            y += RING
            self.well = (well_bottom, y + WELL_OVER)
            y += WELL_OVER
        elif self.well_kind == "p_thick":
            y += HV_WELL_OVER
            self.ring_y = (y, None)
            y += RING + RING_CLEAR
            for row in reversed(rows["p_thick"]):
                y = self.place_row(row, y, dry)
            y += RING_CLEAR - ROW_GAP
            self.ring_y = (self.ring_y[0], y + RING)
            y += RING + HV_WELL_OVER
        if self.mim_cell:
            plate, cap = self.mim_cell.plate, self.mim_cell.cap
            self.mim_y = y + MIM_LIFT - plate.y0
            self.exit_y = self.mim_y + cap.y1 + MIM_VIA_CLEAR + VIA3
            y = self.exit_y + 200
        self.top = y
        if not dry:
            self.strips = strips
        return y - start

    @staticmethod
    def place_row(row, y, dry):
        height = max(slot.height() for slot in row)
        if not dry:
            for slot in row:
                for member in slot.members:
                    member.y = y + height - member.extent().y1
        return y + height + ROW_GAP

    def place(self, x, y):
        """Moves the planned tile to x and stacks it from y."""
        self.x = x
        for slot in self.slots:
            slot.x += x
            slot.left += x
            slot.right += x
            for member in slot.members:
                member.x = slot.x
        self.owner = {position + x: net for position, net in self.owner.items()}
        self.stack(self.rows, y)
        self.strips = [Strip(Rect(x + self.inset, strip.rect.y0, x + self.width - self.inset, strip.rect.y1),
                             strip.tap, strip.contact, strip.net) for strip in self.strips]
        self.mim_x = x + self.width // 2 // GRID * GRID

    def draw(self, drawing):
        """Draws the members and the lanes up to their pads; returns {x: Lane}."""
        lanes = {x: Lane(x, net) for x, net in self.owner.items()}
        draw_members(self.slots, drawing, lanes)

        # supply lanes over every strip of their net
        for strip in self.strips:
            for lane in lanes.values():
                if lane.net == strip.net:
                    strip_stack(drawing, lane.x, strip.rect)
                    lane.reach(strip.rect.y0 + 40, strip.rect.y1 - 40)
            drawing.strip(strip.rect, strip.tap, strip.contact)
        if self.well:
            drawing.box("nwell", self.x - WELL_OVER, self.well[0], self.x + self.width + WELL_OVER, self.well[1])
        if self.well_kind == "p_thick":
            self.draw_ring(drawing, lanes)
        if self.mim_cell:
            self.draw_mim(drawing, lanes)
        for net in self.exits:
            for lane in lanes.values():
                if lane.net == net:
                    lane.reach(lane.low if lane.low is not None else self.top, self.top)
                    break
        self.lanes = lanes
        return lanes

    def draw_ring(self, drawing, lanes):
        inset = HV_WELL_OVER
        ring = Rect(self.x + inset, self.ring_y[0], self.x + self.width - inset, self.ring_y[1])
        drawing.ring(ring, "mvnsd", "mvnsc")
        well = ring.grown(HV_WELL_OVER)
        drawing.box("nwell", well.x0, well.y0, well.x1, well.y1)
        for lane in lanes.values():
            if lane.net == self.well_net:
                for side in (Rect(ring.x0, ring.y0, ring.x1, ring.y0 + RING), Rect(ring.x0, ring.y1 - RING, ring.x1, ring.y1)):
                    strip_stack(drawing, lane.x, side)
                    lane.reach(side.y0 + 40, side.y1 - 40)

    def draw_mim(self, drawing, lanes):
        cell = self.mim_cell
        x, y = self.mim_x, self.mim_y
        drawing.instances.append((cell.name, self.mim[0], x, y))
        plate, cap, top = cell.plate.moved(x, y), cell.cap.moved(x, y), cell.top_metal.moved(x, y)
        kb, gate = self.mim[1].nets["c1"], self.mim[1].nets["c0"]

        # the driver node up into the bottom plate
        for lane in lanes.values():
            if lane.net == kb and plate.x0 + 300 <= lane.x <= plate.x1 - 300:
                lane.reach(lane.low if lane.low is not None else plate.y0, plate.y0 + 600)

        # the gate from below: a lane up to a via3 clear of the cap, then met4 into the top plate
        for lane in lanes.values():
            if lane.net == gate and top.x0 + 500 <= lane.x <= top.x1 - 500:
                via_top = cap.y0 - MIM_VIA_CLEAR
                lane.reach(lane.low if lane.low is not None else via_top - VIA3, via_top)
                drawing.via3(lane.x - VIA3 // 2, via_top - VIA3, lane.x + VIA3 // 2, via_top)
                drawing.box("m4", lane.x - 300, via_top - VIA3 - 5, lane.x + 300, top.y0 + 1000)
                break

        # and out of the top, a via3 above the cap to the exit riser
        self.exit_x = top.x0 + 100 + RISER // 2
        via_y = cap.y1 + MIM_VIA_CLEAR
        drawing.box("m4", self.exit_x - 500, top.y1 - 500, self.exit_x + 500, via_y + VIA3 + 5)
        drawing.via3(self.exit_x - VIA3 // 2, via_y, self.exit_x + VIA3 // 2, via_y + VIA3)
        drawing.box("m3", self.exit_x - RISER // 2, via_y, self.exit_x + RISER // 2, self.top)
        self.plate = plate


# The mirror array

class Array:
    """Rows of identical units in one well and N-tap ring; the out and vddh bands of each row on met3, met4 straps over them."""

    def __init__(self, plan, cells):
        self.plan = plan
        self.cell = cells[cell_key(plan.unit)]
        self.slots = mirror_array(plan.rows, plan.ratio, plan.order)
        self.columns = block_columns(plan.rows, plan.ratio)
        pending = {group: {role: list(names) for role, names in roles.items()}
                   for group, roles in plan.units.items() if group != "dummy"}
        dummies = list(plan.units["dummy"])
        self.units = []
        # a group's references and outputs are handed out block by block, in order
        for slot in sorted(self.slots, key=lambda slot: (slot.column, slot.row)):
            if slot.role == "dummy":
                instance = dummies.pop(0)
            else:
                instance = pending[slot.group][slot.role].pop(0)
            unit = Mos(instance, plan.unit, self.cell, via2_floor=BAND_GAP + 25)
            unit.role, unit.group, unit.row, unit.column = slot.role, slot.group, slot.row, slot.column
            if slot.role == "dummy":
                unit.bar_x = (unit.strap.x0, unit.bar_x[1])
            self.units.append(unit)
        if dummies or any(names for roles in pending.values() for names in roles.values()):
            raise WealError("internal: the array's slots and the design's units differ in count")
        extent = self.units[0].extent()
        self.pitch = extent.width + SLOT_GAP
        self.row_pitch = extent.height + ROW_SPACE
        self.extent = extent

    def place(self, left, bottom):
        """Puts the N-ring's outer corner at (left, bottom)."""
        extent = self.extent
        x0 = left + RING + RING_CLEAR - extent.x0
        y0 = bottom + RING + RING_CLEAR - extent.y0
        for unit in self.units:
            unit.x = x0 + unit.column * self.pitch
            unit.y = y0 + unit.row * self.row_pitch
        last = max(self.units, key=lambda unit: unit.column)
        top = max(self.units, key=lambda unit: unit.row)
        self.ring = Rect(left, bottom, last.x + extent.x1 + RING_CLEAR + RING, top.y + extent.y1 + RING_CLEAR + RING)
        self.well = self.ring.grown(HV_WELL_OVER)

    def block_units(self, block):
        first = 1 + block * self.columns
        return [unit for unit in self.units if first <= unit.column < first + self.columns]

    def draw(self, drawing):
        for unit in self.units:
            unit.draw(drawing, gate_bars=unit.role == "dummy")
        for block, group in enumerate(self.plan.order):
            members = [unit for unit in self.block_units(block) if unit.role != "dummy"]
            for row in range(self.plan.rows):
                run = sorted((unit for unit in members if unit.row == row), key=lambda unit: unit.column)
                if [unit.column for unit in run] != list(range(run[0].column, run[0].column + len(run))):
                    raise WealError(f"internal: block {block} row {row} has its gate broken by a dummy")
                for name in ("top_bar", "bottom_bar"):
                    left = getattr(run[0], name).moved(run[0].x, run[0].y)
                    right = getattr(run[-1], name).moved(run[-1].x, run[-1].y)
                    drawing.box("m1", left.x0, left.y0, right.x1, left.y1)
                for unit in run:
                    strap = unit.strap.moved(unit.x, unit.y)
                    drawing.box("m1", strap.x0, strap.y0, strap.x1, strap.y1)

            # the rows of a block joined on met1 at the middle column's strap
            middle = 1 + block * self.columns + self.columns // 2
            column = sorted((unit for unit in members if unit.column == middle), key=lambda unit: unit.row)
            for lower, upper in zip(column, column[1:]):
                strap = lower.strap.moved(lower.x, 0)
                drawing.box("m1", strap.x0, lower.y + lower.top_bar.y1, strap.x1, upper.y + upper.bottom_bar.y0)

        for unit in self.units:
            wire_mirror_unit(drawing, unit, BAND_GAP)

        # bands of each row
        unit = self.units[0]
        first = min(self.units, key=lambda unit: unit.column)
        last = max(self.units, key=lambda unit: unit.column)
        self.band_x = (first.x + first.strap.x0, last.x + last.bar_x[1] + 300)
        self.bands = {}
        for row in range(self.plan.rows):
            y = first.y + row * self.row_pitch
            self.bands[("vddh", row)] = Rect(self.band_x[0], y + unit.bottom_bar.y0 + BAND_CLEAR, self.band_x[1],
                                             y - BAND_GAP)
            self.bands[("out", row)] = Rect(self.band_x[0], y + BAND_GAP, self.band_x[1], y + unit.top_bar.y1 - BAND_CLEAR)
        for band in self.bands.values():
            drawing.box("m3", band.x0, band.y0, band.x1, band.y1)

        drawing.ring(self.ring, "mvnsd", "mvnsc")
        drawing.box("nwell", self.well.x0, self.well.y0, self.well.x1, self.well.y1)

        # tap strips between the rows on li only, so the gates' met1 crosses them, tied to the ring's sides
        inset = (RING - 170) // 2
        for row in range(1, self.plan.rows):
            middle = first.y + row * self.row_pitch - self.row_pitch // 2
            y0, y1 = middle - RING // 2, middle - RING // 2 + RING
            ring = self.ring
            for layer in ("mvnsd", "li"):
                drawing.box(layer, ring.x0 + RING // 2, y0, ring.x1 - RING // 2, y1)
            drawing.box("mvnsc", ring.x0 + RING + 200, y0 + inset, ring.x1 - RING - 200, y1 - inset)

    def gate_runs(self, block):
        """The bottom row's gate bar of a block, in the parent's coordinates."""
        run = sorted((unit for unit in self.block_units(block) if unit.role != "dummy" and unit.row == 0),
                     key=lambda unit: unit.column)
        left = run[0].bottom_bar.moved(run[0].x, run[0].y)
        right = run[-1].bottom_bar.moved(run[-1].x, run[-1].y)
        return Rect(left.x0, left.y0, right.x1, left.y1), run

    def straps(self):
        """x centres of the met4 straps, one over each unit column, out and vddh by turns."""
        found = []
        columns = sorted({unit.column for unit in self.units})
        for column in columns:
            unit = next(unit for unit in self.units if unit.column == column)
            centre = unit.x + (unit.cell.columns[0] + unit.cell.columns[-1]) // 2
            found.append(("out" if column % 2 else "vddh", centre // GRID * GRID))
        return found


# The whole cell

class Lfd:
    data_rc = ()

    def __init__(self, plan, cells, source):
        self.plan, self.cells, self.source = plan, cells, source
        self.drawing = Drawing()
        self.tiles = [Tile(name, members, mim, exits, cells) for name, members, mim, exits in plan.tiles]
        self.array = Array(plan, cells)
        self.output = "out"

    # floorplan

    def arrange(self):
        plan = self.plan
        slices = [tile for tile in self.tiles if tile.mim_cell]
        bias = [tile for tile in self.tiles if not tile.mim_cell]
        for tile in slices:
            tile.plan()
        height = max(tile.height_of(tile.rows) for tile in slices)
        for tile in bias:
            tile.plan(height_limit=height)

        # tiles in the order of their blocks, each bias tile under a bias block
        by_group = {tile.name: tile for tile in slices}
        ordered, pending = [], list(bias)
        for group in plan.order:
            if group == "bias":
                if pending:
                    ordered.append(pending.pop(0))
            else:
                ordered.append(by_group[group])
        ordered += pending
        self.tiles = ordered
        x = TILES_X0
        previous = None
        bottom = RING + 1000
        for tile in ordered:
            if previous is not None and (previous.mim_cell is None or tile.mim_cell is None):
                x += TILE_GAP
            tile.place(x, bottom)
            x += tile.width
            previous = tile
        self.tiles_right = x
        self.tiles_top = max(tile.top for tile in ordered)
        self.array.place(TILES_X0, 0)
        self.width = max(self.tiles_right, self.array.well.x1) + 1000 + RING

    def draw(self):
        drawing = self.drawing
        lanes = {}
        for tile in self.tiles:
            lanes.update(tile.draw(drawing))
        self.lanes = lanes
        self.draw_tracks()
        self.place_array()
        self.draw_gate_channel()
        self.array.draw(drawing)
        self.draw_power()
        self.draw_ring()
        self.draw_labels()

    def draw_tracks(self):
        """met4 tracks over the rows: the supplies at the bottom, the rest above them, left-edge packed.
        d and db are widened until each reaches its farthest gate within the delay budget."""
        drawing = self.drawing
        by_net = {}
        for lane in self.lanes.values():
            by_net.setdefault(lane.net, []).append(lane)
        ports = set(self.plan.ports)
        spans = {}
        for net, lanes in by_net.items():
            if net in SUPPLIES:
                continue
            xs = [lane.x for lane in lanes]
            if net in ports:
                spans[net] = (0, max(xs) + 300)
            elif len(xs) > 1:
                spans[net] = (min(xs) - 300, max(xs) + 300)
        self.track_indices, count = assign_tracks(spans, 400)
        self.track_count = count
        self.track_bottom = min(strip.rect.y1 for tile in self.tiles for strip in tile.strips) + 300
        self.track_width = {net: TRACK4 for net in spans}
        for _ in range(2):
            for net in DATA:
                while self.data_tree(net)[1] > self.plan.rc_ps:
                    if self.track_width[net] >= DATA_MAX:
                        raise WealError(f"no {net} track up to {DATA_MAX / 1000:g} um reaches its gates within "
                                        f"{self.plan.rc_ui} UI")
                    self.track_width[net] += DATA_STEP
        rows, self.track_top = self.rows_for(self.track_width)
        limit = min(tile.mim_y + tile.mim_cell.cap.y0 - MIM_VIA_CLEAR - VIA3 - 1000 for tile in self.tiles if tile.mim_cell)
        if self.track_top > limit:
            raise WealError(f"the {count} met4 tracks run into the MIMs")
        self.track_rows = rows
        self.track_rects = {}
        for net, (y0, y1) in rows.items():
            if net in SUPPLIES:
                x0, x1 = 0, self.width
            else:
                x0, x1 = spans[net]
                x0 = max(x0 // GRID * GRID, 0)
                x1 = -(-x1 // GRID) * GRID
            self.track_rects[net] = Rect(x0, y0, x1, y1)
            drawing.box("m4", x0, y0, x1, y1)
        for net, lanes in by_net.items():
            if net not in rows:
                continue
            y0, y1 = rows[net]
            for lane in lanes:
                if lane.low is None:
                    lane.reach(y0, y1)
                lane.reach(min(lane.low, y0), max(lane.high, y1))
                box = via3_across(lane.x, y0, y1)
                drawing.via3(box.x0, box.y0, box.x1, box.y1)
        draw_lanes(drawing, self.lanes)
        self.check_data()

    def rows_for(self, widths):
        """y range of every track, each as high as its widest net, and the top of the last."""
        heights = {}
        for net, index in self.track_indices.items():
            heights[index] = max(heights.get(index, TRACK4), widths[net])
        rows = {}
        y = self.track_bottom
        for net in SUPPLIES:
            rows[net] = (y, y + SUPPLY4)
            y += SUPPLY4 + TRACK4_PITCH - TRACK4
        starts = {}
        for index in range(self.track_count):
            starts[index] = y
            y += heights.get(index, TRACK4) + TRACK4_PITCH - TRACK4
        for net, index in self.track_indices.items():
            rows[net] = (starts[index], starts[index] + widths[net])
        return rows, y

    def data_tree(self, net, widths=None):
        """The RC tree of a data net from its port at the left edge along its track, through each lane's
        via3s and up or down the lane to its gates; returns the tree and its worst Elmore delay, ps."""
        plan = self.plan
        rows, _ = self.rows_for(widths or self.track_width)
        y0, y1 = rows[net]
        members = [member for tile in self.tiles for slot in tile.slots for member in slot.members]
        taps = wiring.mos_taps(plan.rules, members, net, lambda member: plan.gate_ff[member.device.name])
        lanes = sorted((lane for lane in self.lanes.values() if lane.net == net), key=lambda lane: lane.x)
        if not lanes:
            raise WealError(f"{net} has no lane in {CELL}")
        tree = wiring.Tree(plan.rules)
        nodes = wiring.add_trunk(tree, tree.root, f"{net} track", 0, "m4", y1 - y0, [lane.x for lane in lanes])
        middle = (y0 + y1) // 2
        for lane in lanes:
            box = via3_across(lane.x, y0, y1)
            cuts = wiring.cuts(plan.rules, "via3", box.width, box.height)
            via = tree.via(f"{net} via3 at {lane.x}", nodes[lane.x], "via3", cuts)
            low = y0 if lane.low is None else min(lane.low, y0)
            high = y1 if lane.high is None else max(lane.high, y1)
            wiring.add_lane(tree, via, f"{net} lane at {lane.x}", lane.x, middle, low, high, taps.pop(lane.x, []))
        if taps:
            raise WealError(f"internal: gates of {net} off its lanes")
        return tree, tree.worst()[1]

    def check_data(self):
        """Elmore delay of d and db as drawn, recorded for the placement; raises where one is over the budget."""
        plan = self.plan
        self.data_rc = []
        for net in DATA:
            tree, worst = self.data_tree(net)
            node, _ = tree.worst()
            loads = sum(tree.loads.values())
            self.data_rc.append({"net": net, "track_um": self.track_width[net] / 1000, "layer": "m4",
                                 "load_ff": round(loads, 1), "wire_ff": round(tree.total_ff() - loads, 1),
                                 "farthest": node, "elmore_ps": round(worst, 3),
                                 "worst_ui": round(worst / plan.ui_ps, 5), "limit_ui": plan.rc_ui})
            if worst > plan.rc_ps:
                raise WealError(f"{net} in {CELL}: Elmore delay {worst:.2f} ps to {node} on a "
                                f"{self.track_width[net] / 1000:g} um track is over {plan.rc_ui} UI")

    def place_array(self):
        # gate channel over the tiles, then the array
        self.channel_bottom = self.tiles_top + 600
        exits, drops = self.exits_and_drops(dry=True)
        spans = {}
        for net, xs in list(exits.items()) + list(drops.items()):
            spans.setdefault(net, []).extend(xs)
        spans = {net: (min(xs) - 300, max(xs) + 300) for net, xs in spans.items()}
        self.channel_tracks, count = assign_tracks(spans, 400)
        self.channel_spans = spans
        first = self.channel_bottom + 400
        self.channel_rows = {net: (first + index * TRACK2_PITCH, first + index * TRACK2_PITCH + TRACK2)
                             for net, index in self.channel_tracks.items()}
        self.channel_top = first + count * TRACK2_PITCH + 400
        self.array_bottom = max(self.channel_top + 1000, self.channel_bottom + self.plan.vddh_band - RING - 300)
        self.array.place(TILES_X0, self.array_bottom)

    def exits_and_drops(self, dry=False):
        """x of every tile exit and of every block's gate drop, by net."""
        exits = {}
        for tile in self.tiles:
            if tile.mim_cell:
                top = tile.mim_cell.top_metal
                exits.setdefault(tile.mim[1].nets["c0"], []).append(tile.mim_x + top.x0 + 100 + RISER // 2)
            for net in tile.exits:
                xs = [x for x, owner in tile.owner.items() if owner == net]
                exits.setdefault(net, []).append(xs[0])
        drops = {}
        taken = [x for xs in exits.values() for x in xs]
        self.array.place(TILES_X0, 0)
        for block, group in enumerate(self.plan.order):
            bar, run = self.array.gate_runs(block)
            centre = (bar.x0 + bar.x1) // 2 // GRID * GRID
            candidates = sorted(range(bar.x0 + 600, bar.x1 - 600, 250), key=lambda x: abs(x - centre))
            net = self.plan.gates[group]
            for x in candidates:
                if all(abs(x - other) >= DROP_CLEAR for other in taken if other not in exits.get(net, [])):
                    drops.setdefault(net, []).append(x // GRID * GRID)
                    taken.append(x)
                    break
            else:
                raise WealError(f"block {block}: no room for its gate drop")
        self.drops = drops
        return exits, drops

    def draw_gate_channel(self):
        drawing = self.drawing
        exits, drops = self.exits_and_drops()
        self.array.place(TILES_X0, self.array_bottom)
        for net, (y0, y1) in self.channel_rows.items():
            x0, x1 = self.channel_spans[net]
            drawing.box("m2", x0 // GRID * GRID, y0, -(-x1 // GRID) * GRID, y1)
        for net, xs in exits.items():
            y0, y1 = self.channel_rows[net]
            for x in xs:
                drawing.box("m3", x - RISER // 2, self.tiles_top - 100, x + RISER // 2, y1 - 25)
                drawing.via2(x - VIA2 // 2, y0 + 60, x + VIA2 // 2, y1 - 60)
        for tile in self.tiles:
            for net in tile.exits:
                for lane in tile.lanes.values():
                    if lane.net == net and lane.high == tile.top:
                        drawing.box("m3", lane.x - RISER // 2, tile.top - 100, lane.x + RISER // 2, self.tiles_top)
            if tile.mim_cell:
                drawing.box("m3", tile.exit_x - RISER // 2, tile.top - 100, tile.exit_x + RISER // 2, self.tiles_top)
        for block, group in enumerate(self.plan.order):
            bar, _ = self.array.gate_runs(block)
            net = self.plan.gates[group]
            x = drops[net][[b for b, g in enumerate(self.plan.order) if self.plan.gates[g] == net].index(block)]
            y0, y1 = self.channel_rows[net]
            drawing.via1(x, bar.y0 + 80, bar.y0 + 340)
            drawing.box("m2", x - RISER // 2, bar.y0 + 30, x + RISER // 2, bar.y0 + 390)
            drawing.via2(x - VIA2 // 2, bar.y0 + 70, x + VIA2 // 2, bar.y0 + 350)
            drawing.box("m3", x - RISER // 2, y0 + 25, x + RISER // 2, bar.y0 + 375)
            drawing.via2(x - VIA2 // 2, y0 + 60, x + VIA2 // 2, y1 - 60)

    def draw_power(self):
        """vddh on met4 under the array and out on met4 over it, with straps across the rows."""
        drawing = self.drawing
        array = self.array
        ring = array.ring
        self.vddh_band = Rect(0, self.channel_bottom, self.width - RING - 300, ring.y0 + RING + 300)
        self.out_band = Rect(array.band_x[0], ring.y1 + 300, array.band_x[1], ring.y1 + 300 + 4000)
        self.height = self.out_band.y1
        for band in (self.vddh_band, self.out_band):
            drawing.box("m4", band.x0, band.y0, band.x1, band.y1)

        # straps
        for net, x in array.straps():
            x0, x1 = x - STRAP4 // 2, x + STRAP4 // 2
            rows = [array.bands[(net, row)] for row in range(self.plan.rows)]
            if net == "out":
                drawing.box("m4", x0, rows[0].y0, x1, self.out_band.y0 + 100)
            else:
                drawing.box("m4", x0, self.vddh_band.y1 - 100, x1, rows[-1].y1)
            for band in rows:
                drawing.via3(x0 + 150, band.y0 + 100, x1 - 150, band.y1 - 100)

        # the ring's bottom side tied up to the vddh band, clear of the gate drops
        drop_xs = [x for xs in self.drops.values() for x in xs]
        y0 = ring.y0 + 75
        for x in range(ring.x0 + 1000, ring.x1 - 1000, 4000):
            if all(abs(x - drop) > 1500 for drop in drop_xs):
                drawing.via1(x, y0, y0 + VIA1)
                drawing.box("m2", x - RISER // 2, y0 - 50, x + RISER // 2, y0 + VIA1 + 50)
                drawing.via2(x - VIA2 // 2, y0 - 10, x + VIA2 // 2, y0 + VIA1 + 10)
                drawing.via3(x - VIA3 // 2, y0 - 30, x + VIA3 // 2, y0 + VIA3 - 30)
                drawing.box("m3", x - 350, y0 - 60, x + 350, y0 + VIA1 + 60)

        # the tiles' vddh track up the left spine to the band, and on to the ring's left side at every row
        track = self.track_rects["vddh"]
        drawing.box("m3", SPINE_X0, track.y0, SPINE_X1, ring.y1 - RING)
        drawing.via3(SPINE_X0 + 100, track.y0 + 100, SPINE_X1 - 100, track.y1 - 100)
        drawing.via3(SPINE_X0 + 100, self.vddh_band.y0 + 100, SPINE_X1 - 100, self.vddh_band.y1 - 100)
        x = ring.x0 + RING // 2
        for row in range(self.plan.rows):
            y = array.units[0].y + row * array.row_pitch
            drawing.via1(x, y - VIA1 // 2, y + VIA1 // 2)
            drawing.box("m2", x - 200, y - 250, x + 200, y + 250)
            drawing.via2(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
            drawing.box("m3", SPINE_X0, y - 250, x + 200, y + 250)

    def draw_ring(self):
        drawing = self.drawing
        self.height = self.out_band.y1 + 1000 + RING
        drawing.ring(Rect(0, 0, self.width, self.height), "psd", "psc")
        self.out_band = Rect(self.out_band.x0, self.out_band.y0, self.out_band.x1, self.height)
        drawing.box("m4", self.out_band.x0, self.out_band.y0, self.out_band.x1, self.out_band.y1)

        # vss track down to both sides of the ring
        track = self.track_rects["vss"]
        y = (track.y0 + track.y1) // 2
        for x in (250, self.width - 250):
            drawing.via1(x, y - VIA1 // 2, y + VIA1 // 2)
            drawing.box("m2", x - 200, y - 200, x + 200, y + 200)
            drawing.via2(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
            drawing.via3(x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
            drawing.box("m3", x - 250, y - 250, x + 250, y + 250)

    def draw_labels(self):
        drawing = self.drawing
        for index, net in enumerate(self.plan.ports, 1):
            if net in PROBED_NETS:
                continue
            if net == self.output:
                band = self.out_band
                layer, rect = "m4", Rect(band.x0, band.y1 - 2000, band.x0 + 2000, band.y1)
            elif net == "vddh":
                band = self.vddh_band
                layer, rect = "m4", Rect(0, band.y0, 2000, band.y1)
            elif net in self.track_rects and self.track_rects[net].x0 == 0:
                track = self.track_rects[net]
                layer, rect = "m4", Rect(0, track.y0, 1000, track.y1)
            else:
                raise WealError(f"port {net} has no metal at the cell's edge")
            drawing.labels.append((net, layer, rect, index))
        # the probed gate is a port inside the cell, so the top cell can label it for the benches
        for net in PROBED_NETS:
            if net not in self.channel_rows:
                raise WealError(f"probed net {net} has no track to label")
            x0, x1 = self.channel_spans[net]
            y0, y1 = self.channel_rows[net]
            x0 = x0 // GRID * GRID
            index = self.plan.ports.index(net) + 1 if net in self.plan.ports else None
            drawing.labels.append((net, "m2", Rect(x0, y0, x0 + 600, y1), index))

        # Every inner net is labelled on its leftmost lane, and the top cell copies these labels. Magic
        # and netgen can't tell the slices that share a mod bit apart, so without a label their nets
        # are named by position and the benches can't probe them.
        for net in self.plan.inner:
            drawing.labels.append((net, "m3", self.inner_label(net), None))

    def inner_label(self, net):
        lanes = sorted((lane for lane in self.lanes.values()
                        if lane.net == net and lane.low is not None and lane.high - lane.low >= INNER_LABEL),
                       key=lambda lane: lane.x)
        if not lanes:
            raise WealError(f"inner net {net} of {CELL} has no lane to label")
        lane = lanes[0]
        return Rect(lane.x - RISER // 2, lane.low, lane.x + RISER // 2, lane.low + INNER_LABEL)

    # outputs

    def placement(self):
        rows = []
        for row in range(self.plan.rows):
            units = []
            for unit in sorted((unit for unit in self.array.units if unit.row == row), key=lambda unit: unit.column):
                box = unit.cell.bbox.moved(unit.x, unit.y)
                entry = {"role": unit.role, "instance": unit.instance}
                if unit.group:
                    entry["group"] = unit.group
                entry.update({"x": round((box.x0 + box.x1) / 2000, 3), "y": round((box.y0 + box.y1) / 2000, 3),
                              "w": round(box.width / 1000, 3), "h": round(box.height / 1000, 3)})
                units.append(entry)
            rows.append({"name": f"row {row + 1}", "units": units})
        groups = [group for group in self.plan.units if group != "dummy"]
        return {"cell": CELL, "mirrors": groups, "rows": rows, "data_rc": list(self.data_rc)}

    def script(self, keys):
        return layout_script(self.cells, keys, [(CELL, self.drawing)], self.source, PORT_KIND,
                             default_kind=("input", "signal"))


# Entry point

def build(design_path, build_root):
    """Writes the LFD's Magic script and placement and runs Magic for its .mag, GDS and LEF."""
    plan = read_design(design_path)
    devices = [device for _, members, _, _ in plan.tiles for _, device in members]
    devices += [mim[1] for _, _, mim, _ in plan.tiles if mim] + [plan.unit]

    def make(cells, source):
        layout = Lfd(plan, cells, source)
        layout.arrange()
        layout.draw()
        return layout

    return build_cell(CELL, design_path, build_root, devices, make)
