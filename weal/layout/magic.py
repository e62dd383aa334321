"""Magic layout of the SKY130 LFD slice, drawn with the kit's own device generators."""

from weal import ROOT, design
from weal.errors import WealError
from weal.layout.common import (BAR_GAP, FINGER_MIN, GRID, LANE, MIM, MIM_SIDE, RING, RISER, THICK_N, THICK_P, THIN_N,
                                THIN_P, VIA1, VIA2, VIA3, Drawing, Mos, Rect, bound, build_cell, cell_key, layout_script,
                                subckt_ports, wire_mirror_unit)
from weal.layout.placer import mirror_row

CELL = "ldd_lfd_slice"
TEMPLATE = ROOT / "weal" / "templates" / f"{CELL}.spice.j2"
PROBED_NETS = ("g",)
MIRROR = {"ref": "mr", "out": "mo", "dummy": "md"}
LOWER_ORDER = (THICK_N, THIN_N, THIN_P, MIM)
MIRROR_FINGER_MIN = 1.25  # um, so the gate's met2 drop clears the source bars

PORT_KIND = {"d": ("input", "signal"), "db": ("input", "signal"), "en": ("input", "signal"),
             "nb": ("input", "analog"), "out": ("output", "analog"), "vddl": ("inout", "power"),
             "vddh": ("inout", "power"), "vss": ("inout", "ground")}

# Lengths from here on are integer nm on the kit's 5 nm grid.
RING_CLEAR = 600
BAND_GAP = 250  # half the met3 space between the out and vddh bands over the mirror
WIDE_SPACE = 450  # met3 beside a band over 3 um wide keeps 0.4 um (met3.3d)

TRACK = 400
TRACK_PITCH = 600

SLOT_GAP = 500
THIN_THICK_GAP = 2500
MIM_GAP = 2000
MIM_VIA_CLEAR = 1450  # unrelated met3 stays 1.34 um from the MIM (capm.11)
WELL_MARGIN = RING_CLEAR + RING + 300


class Mim:
    """A generated MIM cap whose top plate reaches up on met4 to a via3 clear of the cap."""

    def __init__(self, instance, device, cell):
        self.instance, self.device, self.cell = instance, device, cell
        self.x = self.y = 0
        self.via_y = cell.cap.y1 + MIM_VIA_CLEAR
        box = cell.bbox
        self._extent = box.union(Rect(box.x0, box.y0, box.x1, self.via_y + VIA3 + 100))

    def extent(self):
        return self._extent

    def draw(self, drawing):
        x, y = self.x, self.y
        drawing.instances.append((self.cell.name, self.instance, x, y))
        plate = self.cell.plate.moved(x, y)
        metal = self.cell.top_metal.moved(x, y)

        # top plate on met4 up to a via3, then met3
        top = metal.x0 + 100 + RISER // 2
        via_y = y + self.via_y
        drawing.box("m4", top - 500, metal.y1 - 500, top + 500, via_y + VIA3 + 5)
        drawing.via3(top - VIA3 // 2, via_y, top + VIA3 // 2, via_y + VIA3)

        # bottom plate straight up on met3
        bottom = top + 2 * LANE
        drawing.box("m3", bottom - RISER // 2, plate.y1 - 200, bottom + RISER // 2, plate.y1 + 200)
        return [(self.device.nets["c0"], top, via_y), (self.device.nets["c1"], bottom, plate.y1 - 200)]


class WellGroup:
    """The thin PMOS in their own N-well, inside a closed N-tap ring on the well's net."""

    def __init__(self, net):
        self.net = net
        self.devices = []
        self.well = None

    def draw(self, drawing):
        area = bound(mos.extent().moved(mos.x, mos.y) for mos in self.devices)
        ring = area.grown(RING_CLEAR + RING)
        drawing.ring(ring, "nsd", "nsc")
        self.well = ring.grown(300)
        drawing.box("nwell", self.well.x0, self.well.y0, self.well.x1, self.well.y1)
        x = ring.x0 + RING // 2
        return [(self.net, x, drawing.riser_stack(x, ring.y1))]


# Design point

def ports():
    return subckt_ports(TEMPLATE, CELL)


def check_finger(device):
    width = device.w / device.nf
    if width < FINGER_MIN:
        raise WealError(f"device {device.name}: fingers of {width:.3f} um are under the writer's {FINGER_MIN} um")


def read_design(design_path):
    point = design.load(design_path)
    where = str(design_path)
    if point["kit"] != "sky130":
        raise WealError(f"{where}: the Magic writer draws sky130 only, not {point['kit']!r}")
    devices = {device.name: device for device in point["devices"]}
    for role, name in MIRROR.items():
        if name not in devices:
            raise WealError(f"{where}: no mirror {role} device {name!r}")
    ref, out, dummy = (devices[MIRROR[role]] for role in ("ref", "out", "dummy"))
    units = [ref, out, dummy]
    if len({(unit.model, unit.w, unit.l, unit.nf) for unit in units}) != 1 or ref.model != THICK_P:
        raise WealError(f"{where}: the mirror units must all be the same {THICK_P}")
    gate, supply = ref.nets["g"], ref.nets["s"]
    if ref.nets["d"] != gate or out.nets["g"] != gate or out.nets["d"] in (gate, supply):
        raise WealError(f"{where}: the mirror must be a diode reference and outputs on one gate")
    if any(unit.nets["s"] != supply or unit.nets["b"] != supply for unit in units):
        raise WealError(f"{where}: every mirror unit must have its source and well on {supply}")
    if set(dummy.nets.values()) != {supply}:
        raise WealError(f"{where}: the mirror dummies must have every pin on {supply}")
    if dummy.count % 2:
        raise WealError(f"{where}: {dummy.count} dummies can't end both sides of the row")

    others = [device for device in point["devices"] if device.name not in MIRROR.values()]
    for device in others:
        if device.model not in LOWER_ORDER:
            raise WealError(f"{where}: device {device.name}: the writer can't draw {device.model}")
        if device.model == MIM and not all(MIM_SIDE[0] <= side <= MIM_SIDE[1] for side in (device.w, device.l)):
            raise WealError(f"{where}: device {device.name}: a MIM side must lie within {MIM_SIDE} um")
        if out.nets["d"] in device.nets.values():
            raise WealError(f"{where}: device {device.name}: only the mirror may reach {out.nets['d']}")
    for device in units + others:
        if device.model != MIM:
            check_finger(device)
    if ref.w / ref.nf < MIRROR_FINGER_MIN:
        raise WealError(f"{where}: mirror fingers under {MIRROR_FINGER_MIN} um leave the gate drop no room")

    substrate = {device.nets["b"] for device in others if device.model in (THICK_N, THIN_N)}
    wells = {device.nets["b"] for device in others if device.model == THIN_P}
    if len(substrate) != 1 or len(wells) > 1:
        raise WealError(f"{where}: the NMOS need one substrate net and the thin PMOS one well net")
    nets = {net for device in point["devices"] for net in device.nets.values()}
    missing = [port for port in ports() if port not in nets]
    if missing:
        raise WealError(f"{where}: ports {', '.join(missing)} reach no device")
    return point, devices, others, substrate.pop(), wells.pop() if wells else None


# Floorplan and wiring

class Slice:
    """The mirror row on top, a channel of met2 tracks, and the other devices in a row below.

    Risers on met3 climb from every terminal of the lower row to its net's track. The
    mirror reaches the channel through the vddh band, which merges with the vddh risers,
    and through one met2 drop from its gate bar onto the gate's track, the highest one.
    """

    def __init__(self, devices, others, substrate, well, cells, source):
        self.devices, self.others = devices, others
        self.substrate, self.cells, self.source = substrate, cells, source
        self.well_group = WellGroup(well) if well else None
        self.ports = ports()
        self.drawing = Drawing()
        self.units, self.lower = [], []
        ref, out = devices[MIRROR["ref"]], devices[MIRROR["out"]]
        self.gate, self.supply, self.output = ref.nets["g"], ref.nets["s"], out.nets["d"]

    # rows

    def place_mirror(self):
        members = {role: self.devices[name] for role, name in MIRROR.items()}
        cell = self.cells[cell_key(members["ref"])]
        x = 0
        for slot in mirror_row(members["ref"].count, members["out"].count, members["dummy"].count // 2):
            device = members[slot.role]
            unit = Mos(device.instances()[slot.index - 1], device, cell, via2_floor=BAND_GAP + 25)
            unit.role = slot.role
            if slot.role == "dummy":
                unit.bar_x = (unit.strap.x0, unit.bar_x[1])
            if self.units:
                x += unit.extent().width + SLOT_GAP
            unit.x = x
            self.units.append(unit)

    def place_lower(self):
        x, previous = 0, None
        for model in LOWER_ORDER:
            group = [device for device in self.others if device.model == model]
            if not group:
                continue
            if previous:
                x += THIN_THICK_GAP if THICK_N in (previous, model) else 2 * SLOT_GAP
                x += MIM_GAP if MIM in (previous, model) else 0
            if model == THIN_P:
                x += WELL_MARGIN
            for device in group:
                for instance in device.instances():
                    if model == MIM:
                        item = Mim(instance, device, self.cells[cell_key(device)])
                    else:
                        item = Mos(instance, device, self.cells[cell_key(device)], via2_floor=BAR_GAP + 50)
                        item.add_lanes(["s", "g", "d"])
                        if model == THIN_P:
                            item.in_well = True
                            self.well_group.devices.append(item)
                    extent = item.extent()
                    item.x = x - extent.x0
                    x += extent.width + (MIM_GAP if model == MIM else SLOT_GAP)
                    self.lower.append(item)
            x -= MIM_GAP if model == MIM else SLOT_GAP
            if model == THIN_P:
                x += WELL_MARGIN
            previous = model
        self.lower_width = x

    def arrange(self):
        """Stacks, from the bottom: P-ring, lower row, channel, vddh band, mirror in its N-ring, P-ring."""
        margin = {True: WELL_MARGIN, False: 0}
        heights = [item.extent().height + 2 * margin[getattr(item, "in_well", False)] for item in self.lower]
        self.lower_top = RING + 1000 + max(heights)
        for item in self.lower:
            item.y = self.lower_top - item.extent().y1 - margin[getattr(item, "in_well", False)]

        self.track_nets = self.plan_tracks()
        first = self.lower_top + 600
        self.tracks = {net: (first + index * TRACK_PITCH, first + index * TRACK_PITCH + TRACK)
                       for index, net in enumerate(self.track_nets)}
        self.band_bottom = self.tracks[self.gate][1] + WIDE_SPACE
        self.nring_bottom = self.band_bottom + 400

        unit = self.units[0].extent()
        self.mirror_y = self.nring_bottom + RING + RING_CLEAR - unit.y0
        self.nring_top = self.mirror_y + unit.y1 + RING_CLEAR + RING
        self.height = self.nring_top + 400 + 1200 + RING

        self.nring_left = RING + 1200 + 400
        shift = self.nring_left + RING + RING_CLEAR - unit.x0
        for unit in self.units:
            unit.x += shift
            unit.y = self.mirror_y
        last = self.units[-1]
        self.nring_right = last.x + last.extent().x1 + RING_CLEAR + RING
        for item in self.lower:
            item.x += RING + 1000
        self.width = max(self.nring_right + 400 + 1200, RING + 1000 + self.lower_width + 1000) + RING

    def plan_tracks(self):
        """A track for every net that joins two risers or is a port, the gate's on top."""
        nets = [item.device.nets[terminal] for item in self.lower if isinstance(item, Mos) for terminal in item.lanes]
        nets += [item.device.nets[pin] for item in self.lower if isinstance(item, Mim) for pin in ("c0", "c1")]
        if self.well_group:
            nets.append(self.well_group.net)
        wanted = [net for net in dict.fromkeys(nets) if net not in (self.supply, self.gate)
                  and (nets.count(net) > 1 or net in self.ports)]
        return wanted + [self.gate]

    # drawing

    def draw(self):
        drawing = self.drawing
        risers = []
        for item in self.lower:
            if isinstance(item, Mos):
                item.draw(drawing)
                risers += item.risers(drawing)
            else:
                risers += item.draw(drawing)
        if self.well_group:
            risers += self.well_group.draw(drawing)
        for unit in self.units:
            unit.draw(drawing, gate_bars=unit.role == "dummy")
        self.draw_mirror()
        self.draw_channel(risers)
        self.draw_rings()
        self.draw_labels()

    def draw_mirror(self):
        drawing = self.drawing
        active = [unit for unit in self.units if unit.role != "dummy"]

        # gate bars and straps
        for name in ("top_bar", "bottom_bar"):
            left = getattr(active[0], name).moved(active[0].x, self.mirror_y)
            right = getattr(active[-1], name).moved(active[-1].x, self.mirror_y)
            drawing.box("m1", left.x0, left.y0, right.x1, left.y1)
        for unit in active:
            strap = unit.strap.moved(unit.x, unit.y)
            drawing.box("m1", strap.x0, strap.y0, strap.x1, strap.y1)

        for unit in self.units:
            wire_mirror_unit(drawing, unit, BAND_GAP)

    def draw_channel(self, risers):
        drawing = self.drawing
        active = [unit for unit in self.units if unit.role != "dummy"]
        low = active[0].x + active[0].strap.x1 + 300
        high = active[-1].x + active[-1].bottom_bar.x1 - 300
        gate_risers = [x for net, x, _ in risers if net == self.gate]
        target = sum(gate_risers) // len(gate_risers) if gate_risers else (low + high) // 2
        self.gate_x = min(max(target, low), high) // GRID * GRID

        ends = {self.gate: [self.gate_x]}
        for net, x, foot in risers:
            if net == self.supply:
                drawing.box("m3", x - RISER // 2, foot, x + RISER // 2, self.band_bottom + 500)
            elif net in self.tracks:
                y0, y1 = self.tracks[net]
                drawing.box("m3", x - RISER // 2, foot, x + RISER // 2, y1 - 35)
                drawing.via2(x - VIA2 // 2, y0 + 60, x + VIA2 // 2, y1 - 60)
                ends.setdefault(net, []).append(x)

        # the mirror gate drops on met2 from its bottom bar to the highest track
        bar = active[0].bottom_bar.moved(0, self.mirror_y)
        drawing.via1(self.gate_x, bar.y0 + 80, bar.y0 + 340)
        drawing.box("m2", self.gate_x - RISER // 2, self.tracks[self.gate][0], self.gate_x + RISER // 2, bar.y0 + 390)

        self.track_rects = {}
        for net, (y0, y1) in self.tracks.items():
            xs = ends.get(net, [])
            left = 0 if net in self.ports else min(xs) - RISER // 2
            right = max(xs) + RISER // 2 if xs else left + 2000
            self.track_rects[net] = Rect(left, y0, right, y1)
            drawing.box("m2", left, y0, right, y1)

    def draw_rings(self):
        drawing = self.drawing

        # N-tap ring round the mirror, in the mirror's well
        nring = Rect(self.nring_left, self.nring_bottom, self.nring_right, self.nring_top)
        drawing.ring(nring, "mvnsd", "mvnsc")
        well = nring.grown(400)
        drawing.box("nwell", well.x0, well.y0, well.x1, well.y1)

        # vddh band under the sources, down over the ring's bottom side and tied to it
        self.band_top = self.mirror_y - BAND_GAP
        right = max(self.units[-1].x + self.units[-1].bar_x[1] + 300, nring.x1)
        drawing.box("m3", 0, self.band_bottom, right, self.band_top)
        y0 = nring.y0 + 75
        ends = [nring.x0 + 1000, nring.x1 - 1000]
        for x in sorted(set(ends + list(range(nring.x0 + 5000, nring.x1 - 5000, 10000)))):
            if abs(x - self.gate_x) > 2000:
                drawing.via1(x, y0, y0 + VIA1)
                drawing.box("m2", x - RISER // 2, y0 - 50, x + RISER // 2, y0 + VIA1 + 50)
                drawing.via2(x - VIA2 // 2, y0 - 10, x + VIA2 // 2, y0 + VIA1 + 10)

        # out band from the drains to the top edge
        drawing.box("m3", 0, self.mirror_y + BAND_GAP, right, self.height)

        # P-tap ring round everything, with the substrate's track tied to its left side
        drawing.ring(Rect(0, 0, self.width, self.height), "psd", "psc")
        if self.substrate in self.track_rects:
            track = self.track_rects[self.substrate]
            drawing.via1(RING // 2, track.y0 + 70, track.y1 - 70)

        # The lower row hangs from the channel, far from the ring's bottom side, so a tap
        # strip runs over its NMOS to keep every N-diffusion within 15 um of a P-tap (LU.2).
        nmos = [item for item in self.lower if isinstance(item, Mos) and not item.in_well]
        if nmos:
            right = max(item.x + item.extent().x1 for item in nmos) + 1000
            if self.well_group:
                right = min(right, self.well_group.well.x0 - 1500)
            y0 = self.lower_top + 200
            drawing.strip(Rect(0, y0, right, y0 + RING), "psd", "psc")

    def draw_labels(self):
        drawing = self.drawing
        for index, net in enumerate(self.ports, 1):
            if net == self.output:
                layer, rect = "m3", Rect(0, self.height - 2000, 2000, self.height)
            elif net == self.supply:
                layer, rect = "m3", Rect(0, self.band_bottom, 2000, self.band_top)
            elif net in self.track_rects and self.track_rects[net].x0 == 0:
                track = self.track_rects[net]
                layer, rect = "m2", Rect(0, track.y0, 1000, track.y1)
            else:
                raise WealError(f"port {net} has no metal at the cell's edge")
            drawing.labels.append((net, layer, rect, index))
        for net in PROBED_NETS:
            if net not in self.track_rects:
                raise WealError(f"probed net {net} has no track to label")
            track = self.track_rects[net]
            drawing.labels.append((net, "m2", Rect(track.x1 - 1000, track.y0, track.x1, track.y1), None))

    # outputs

    def placement(self):
        units = []
        for unit in self.units:
            box = unit.cell.bbox.moved(unit.x, unit.y)
            units.append({"role": unit.role, "instance": unit.instance,
                          "x": round((box.x0 + box.x1) / 2000, 3), "y": round((box.y0 + box.y1) / 2000, 3),
                          "w": round(box.width / 1000, 3), "h": round(box.height / 1000, 3)})
        return {"cell": CELL, "rows": [{"name": "mirror", "units": units}]}

    def script(self, keys):
        return layout_script(self.cells, keys, [(CELL, self.drawing)], self.source, PORT_KIND)


# Entry point


def build(design_path, build_root):
    """Writes the slice's Magic script and placement and runs Magic for its .mag, GDS and LEF."""
    point, devices, others, substrate, well = read_design(design_path)

    def make(cells, source):
        layout = Slice(devices, others, substrate, well, cells, source)
        layout.place_mirror()
        layout.place_lower()
        layout.arrange()
        layout.draw()
        return layout

    return build_cell(CELL, design_path, build_root, point["devices"], make)
