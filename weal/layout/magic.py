"""Magic layout of the SKY130 LFD slice, drawn with the kit's own device generators."""

import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from weal import ROOT, design
from weal.errors import WealError
from weal.layout.placer import mirror_row

CELL = "ldd_lfd_slice"
TEMPLATE = ROOT / "weal" / "templates" / f"{CELL}.spice.j2"
PROBED_NETS = ("g",)
MIRROR = {"ref": "mr", "out": "mo", "dummy": "md"}

THICK_P = "sky130_fd_pr__pfet_g5v0d10v5"
THICK_N = "sky130_fd_pr__nfet_g5v0d10v5"
THIN_N = "sky130_fd_pr__nfet_01v8"
THIN_P = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
LOWER_ORDER = (THICK_N, THIN_N, THIN_P, MIM)

MIM_SIDE = (2.0, 30.0)  # um, the generator's own limits
FINGER_MIN = 0.9  # um, room for a via1 on each column beside the bar gap
MIRROR_FINGER_MIN = 1.25  # um, so the gate's met2 drop clears the source bars

PORT_KIND = {"d": ("input", "signal"), "db": ("input", "signal"), "en": ("input", "signal"),
             "nb": ("input", "analog"), "out": ("output", "analog"), "vddl": ("inout", "power"),
             "vddh": ("inout", "power"), "vss": ("inout", "ground")}

# Lengths from here on are integer nm on the kit's 5 nm grid.
GRID = 5
SESSION_UNIT = 5  # nm per internal unit once the kit's magicrc has halved the grid

CUT = 170
VIA1 = 260
VIA2 = 280
VIA3 = 320
PAD1 = 180  # half width of met1 under a via1
RING = 410
RING_CLEAR = 600

GATE_BAR = 420
STRAP = 360
STRAP_GAP = 500
BAR_GAP = 70  # half the met2 space between a drain and a source bar
BAR_MAX = 1500
BAND_GAP = 250  # half the met3 space between the out and vddh bands over the mirror
WIDE_SPACE = 450  # met3 beside a band over 3 um wide keeps 0.4 um (met3.3d)

LANE = 900
RISER = 400
TRACK = 400
TRACK_PITCH = 600

SLOT_GAP = 500
THIN_THICK_GAP = 2500
MIM_GAP = 2000
MIM_VIA_CLEAR = 1450  # unrelated met3 stays 1.34 um from the MIM (capm.11)
WELL_MARGIN = RING_CLEAR + RING + 300
GENERATOR_FAULT = re.compile(r"(width|height) must be at least")


def snap(value_um):
    return round(value_um * 1000 / GRID) * GRID


def um(value):
    return f"{value / 1000:.3f}"


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def grown(self, margin):
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def bound(rects):
    rects = list(rects)
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def merge(rects):
    """Bounding boxes of the groups of touching rectangles, left to right."""
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(rect.touches(member) for member in group)]
        merged = [rect]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return sorted((bound(group) for group in groups), key=lambda box: (box.x0, box.y0))


# Generated cells

def read_mag(path):
    """Rectangles of a .mag file by layer, in nm."""
    layers = {}
    layer = None
    scale = 10  # Magic leaves out the magscale line when a cell fits the 10 nm grid
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if line.startswith("magscale"):
            scale = 10 * int(words[1]) // int(words[2])
        elif line.startswith("<< "):
            layer = line[3:-3]
        elif words[:1] == ["rect"] and layer:
            layers.setdefault(layer, []).append(Rect(*(int(value) * scale for value in words[1:5])))
    layers.pop("checkpaint", None)
    return layers


@dataclass
class MosCell:
    name: str
    bbox: Rect
    columns: list
    column_top: int
    top_pads: list
    bottom_pads: list


@dataclass
class MimCell:
    name: str
    bbox: Rect
    cap: Rect
    plate: Rect
    top_metal: Rect


def mos_cell(name, path, fingers):
    layers = read_mag(path)
    metal = merge(layers.get("metal1", []) + layers.get("viali", []))
    columns = [shape for shape in metal if shape.y0 < 0 < shape.y1]
    top = [shape for shape in metal if shape.y0 > 0]
    bottom = [shape for shape in metal if shape.y1 < 0]
    if len(columns) != fingers + 1 or not top or not bottom:
        raise WealError(f"{name}: the generator drew {len(columns)} source/drain columns for {fingers} fingers")
    tops = {shape.y1 for shape in columns}
    if len(tops) != 1 or {-shape.y0 for shape in columns} != tops:
        raise WealError(f"{name}: the generator drew uneven source/drain columns")
    centres = [(shape.x0 + shape.x1) // (2 * GRID) * GRID for shape in columns]
    drawn = bound(rect for rects in layers.values() for rect in rects)
    return MosCell(name, drawn, centres, tops.pop(), top, bottom)


def mim_cell(name, path):
    layers = read_mag(path)
    cap = layers.get("mimcap", []) + layers.get("mimcapcontact", [])
    plates = merge(layers.get("metal3", []) + layers.get("via3", []))
    if not cap or len(plates) != 1:
        raise WealError(f"{name}: the generator drew no single MIM plate")
    cap = bound(cap)
    top = [shape for shape in merge(layers.get("metal4", []) + layers.get("mimcapcontact", [])) if shape.touches(cap)]
    if len(top) != 1:
        raise WealError(f"{name}: the generator drew no single top plate")
    drawn = bound(rect for rects in layers.values() for rect in rects)
    return MimCell(name, drawn, cap, plates[0], top[0])


# Drawing

@dataclass
class Drawing:
    shapes: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1):
        if x0 >= x1 or y0 >= y1 or any(value % GRID for value in (x0, y0, x1, y1)):
            raise WealError(f"internal: {layer} rectangle {x0} {y0} {x1} {y1} is empty or off the grid")
        self.shapes.append((layer, Rect(x0, y0, x1, y1)))

    def via1(self, x, y0, y1):
        """A via1 column centred on x, with met1 widened beside it and met2 above and below."""
        half = VIA1 // 2
        self.box("via1", x - half, y0, x + half, y1)
        self.box("m1", x - PAD1, y0, x + PAD1, y1)
        self.box("m2", x - half, y0 - 50, x + half, y1 + 50)

    def via2(self, x0, y0, x1, y1):
        self.box("via2", x0, y0, x1, y1)
        self.box("m2", x0, y0 - 50, x1, y1 + 50)
        self.box("m3", x0 - 50, y0 - 25, x1 + 50, y1 + 25)

    def via3(self, x0, y0, x1, y1):
        self.box("via3", x0, y0, x1, y1)
        self.box("m3", x0 - 50, y0, x1 + 50, y1)
        self.box("m4", x0 - 5, y0 - 5, x1 + 5, y1 + 5)

    def strip(self, rect, tap, contact):
        """A tap strip with its contacts up to met1."""
        inset = (RING - CUT) // 2
        for layer in (tap, "li", "m1"):
            self.box(layer, rect.x0, rect.y0, rect.x1, rect.y1)
        for layer in (contact, "mcon"):
            self.box(layer, rect.x0 + inset, rect.y0 + inset, rect.x1 - inset, rect.y1 - inset)

    def ring(self, outer, tap, contact):
        """A guard ring whose tap, contacts, li1, mcon and met1 all run round without a break."""
        x0, y0, x1, y1 = outer.x0, outer.y0, outer.x1, outer.y1
        for side in (Rect(x0, y0, x1, y0 + RING), Rect(x0, y1 - RING, x1, y1),
                     Rect(x0, y0, x0 + RING, y1), Rect(x1 - RING, y0, x1, y1)):
            self.strip(side, tap, contact)

    def riser_stack(self, x, top):
        """met1 up to a met3 riser at x, just under top; returns the riser's foot."""
        self.via1(x, top - 335, top - 75)
        self.box("m2", x - RISER // 2, top - 385, x + RISER // 2, top - 25)
        self.via2(x - VIA2 // 2, top - 345, x + VIA2 // 2, top - 65)
        return top - 370


class Mos:
    """A generated transistor with its gate bars, gate strap and met2 source and drain bars.

    The drain and source columns alternate from the left, drains first. The bars lie
    either side of the middle, so a riser or band reaches each one from above.
    """

    def __init__(self, instance, device, cell, via2_floor):
        self.instance, self.device, self.cell = instance, device, cell
        self.role = None
        self.in_well = False
        self.x = self.y = 0
        self.lanes = {}
        columns = cell.columns
        top = min(pad.y0 for pad in cell.top_pads)
        bottom = max(pad.y1 for pad in cell.bottom_pads)
        strap_x0 = columns[0] - STRAP_GAP - STRAP
        self.top_bar = Rect(strap_x0, top, max(pad.x1 for pad in cell.top_pads), top + GATE_BAR)
        self.bottom_bar = Rect(strap_x0, bottom - GATE_BAR, max(pad.x1 for pad in cell.bottom_pads), bottom)
        self.strap = Rect(strap_x0, self.bottom_bar.y0, strap_x0 + STRAP, self.top_bar.y1)
        self.bar_high = max(min(cell.column_top, BAR_GAP + BAR_MAX), via2_floor + VIA2 + 50)
        self.via1_top = min(self.bar_high, cell.column_top) - 50
        if self.via1_top - (BAR_GAP + 50) < VIA1:
            raise WealError(f"{instance}: its fingers leave no room for a via1")
        self.bar_x = (columns[0] - PAD1, columns[-1] + PAD1)

    def add_lanes(self, terminals):
        """One riser lane per terminal, from the first column rightwards."""
        for index, terminal in enumerate(terminals):
            self.lanes[terminal] = self.cell.columns[0] + 100 + index * LANE
        right = max(self.lanes.values()) + RISER // 2
        self.bar_x = (self.bar_x[0], max(self.bar_x[1], right))
        self.top_bar = Rect(self.top_bar.x0, self.top_bar.y0, max(self.top_bar.x1, right), self.top_bar.y1)

    def extent(self):
        """Everything this transistor draws, relative to its origin."""
        parts = [self.cell.bbox, self.strap, self.top_bar, self.bottom_bar,
                 Rect(self.bar_x[0], -self.bar_high, self.bar_x[1], self.bar_high)]
        if "g" in self.lanes:
            parts.append(self.gate_pad(self.lanes["g"]))
        return bound(parts)

    def gate_pad(self, x):
        return Rect(x - RISER // 2, self.top_bar.y0 + 30, x + RISER // 2, self.top_bar.y0 + 390)

    def draw(self, drawing, gate_bars=True):
        x, y = self.x, self.y
        drawing.instances.append((self.cell.name, self.instance, x, y))

        if gate_bars:
            for bar in (self.top_bar, self.bottom_bar, self.strap):
                bar = bar.moved(x, y)
                drawing.box("m1", bar.x0, bar.y0, bar.x1, bar.y1)

        # source and drain bars
        drawing.box("m2", x + self.bar_x[0], y + BAR_GAP, x + self.bar_x[1], y + self.bar_high)
        drawing.box("m2", x + self.bar_x[0], y - self.bar_high, x + self.bar_x[1], y - BAR_GAP)
        for column in self.cell.columns[0::2]:
            drawing.via1(x + column, y + BAR_GAP + 50, y + self.via1_top)
        for column in self.cell.columns[1::2]:
            drawing.via1(x + column, y - self.via1_top, y - BAR_GAP - 50)

    def risers(self, drawing):
        """Vias under each lane's riser, as (net, x, lowest y of the riser)."""
        found = []
        half = VIA2 // 2
        for terminal, lane in self.lanes.items():
            x, y = self.x + lane, self.y
            if terminal == "d":
                drawing.via2(x - half, y + BAR_GAP + 50, x + half, y + self.bar_high - 50)
                foot = y + BAR_GAP + 25
            elif terminal == "s":
                drawing.via2(x - half, y - self.bar_high + 50, x + half, y - BAR_GAP - 50)
                foot = y - self.bar_high + 25
            else:
                bar = self.top_bar.moved(self.x, y)
                pad = self.gate_pad(lane).moved(self.x, y)
                drawing.via1(x, bar.y0 + 80, bar.y0 + 340)
                drawing.box("m2", pad.x0, pad.y0, pad.x1, pad.y1)
                drawing.via2(x - half, bar.y0 + 70, x + half, bar.y0 + 350)
                foot = bar.y0 + 45
            found.append((self.device.nets[terminal], x, foot))
        return found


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
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", TEMPLATE.read_text(), re.MULTILINE)
    if not match:
        raise WealError(f"{TEMPLATE}: no .subckt {CELL} line")
    return match.group(1).split()


def finger(device):
    width = device.w / device.nf
    if width < FINGER_MIN:
        raise WealError(f"device {device.name}: fingers of {width:.3f} um are under the writer's {FINGER_MIN} um")
    return snap(width), snap(device.l)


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
            finger(device)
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


def cell_key(device):
    """The generator and its parameters. Magic's w is one finger's width, the design's the whole device's."""
    if device.model == MIM:
        return device.model, f"w {um(snap(device.w))} l {um(snap(device.l))}"
    width, length = finger(device)
    return device.model, f"w {um(width)} l {um(length)} nf {device.nf} guard 0"


# Magic runs

def magic_command(script):
    executable = shutil.which("magic")
    if not executable:
        raise WealError("magic is not on PATH")
    root = os.environ.get("PDK_ROOT")
    rcfile = Path(root or "/nonexistent") / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not root or not rcfile.is_file():
        raise WealError(f"no sky130A magicrc under PDK_ROOT ({root or 'unset'})")
    return [executable, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(script).resolve())]


def run_magic(script, workdir, log, timeout=600):
    command = magic_command(script)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise WealError(f"magic ran past {timeout} s on {script.name}") from None
    except OSError as error:
        raise WealError(f"magic could not start: {error}") from None

    # Magic exits 0 after an error in a script, and the generators only print what they could not draw.
    text = Path(log).read_text(errors="replace")
    failures = [line for line in text.splitlines()
                if line.startswith(("weal failed:", "Error parsing")) or GENERATOR_FAULT.search(line)]
    if result.returncode or failures or "weal done" not in text:
        reason = failures[0] if failures else f"exit status {result.returncode} and no completion line"
        raise WealError(f"magic failed on {script.name}: {reason}")


def tcl_script(header, body):
    lines = [f"# {header}", "if {[catch {", "    units internal", "    snap internal", "    drc off"]
    lines += [f"    {line}" if line else "" for line in body]
    lines += ["} message]} {", '    puts "weal failed: [string map {\\n { }} $message]"', "    exit 1", "}",
              'puts "weal done"', "quit -noprompt", ""]
    return "\n".join(lines)


def make_cells(keys):
    return [f"set cell({index}) [magic::gencell_makecell sky130::{model} {parameters}]"
            for index, (model, parameters) in enumerate(keys)]


def probe(keys, folder):
    """Draws each distinct device once, so the wiring follows the generator's own geometry."""
    folder.mkdir()
    body = make_cells(keys)
    for index in range(len(keys)):
        body += [f"load $cell({index})", f"save $cell({index})", f'puts "weal cell {index} $cell({index})"']
    script = folder / "probe.tcl"
    script.write_text(tcl_script(f"Probe of the device generators for {CELL}", body))
    run_magic(script, folder, folder / "probe.log")
    names = dict(re.findall(r"^weal cell (\d+) (\S+)$", (folder / "probe.log").read_text(), re.MULTILINE))
    if len(names) != len(keys):
        raise WealError("magic named fewer probe cells than it drew")
    return [names[str(index)] for index in range(len(keys))]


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
            x, y = unit.x, unit.y
            left, right = unit.cell.columns[0] - 100, unit.cell.columns[-1] + 100
            drawing.via2(x + left, y - unit.bar_high + 50, x + right, y - BAND_GAP - 25)
            if unit.role == "out":
                drawing.via2(x + left, y + BAND_GAP + 25, x + right, y + unit.bar_high - 50)
            elif unit.role == "ref":
                # diode: drain bar up to the top gate bar
                bar = unit.top_bar.moved(x, y)
                drawing.box("m2", x - RISER // 2, y + BAR_GAP, x + RISER // 2, bar.y0 + 390)
                drawing.via1(x, bar.y0 + 80, bar.y0 + 340)
            else:
                # dummy: gate, drain and source tied on a met2 strap over the met1 one
                strap = unit.strap.moved(x, y)
                drawing.box("m2", strap.x0, y - unit.bar_high, strap.x1, y + unit.bar_high)
                drawing.via1((strap.x0 + strap.x1) // 2, y - 130, y + 130)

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
        body = make_cells(keys)

        # the generator names a cell by a hash of its parameters, so a changed name means changed geometry
        index_of = {}
        for index, key in enumerate(keys):
            name = self.cells[key].name
            index_of[name] = index
            body.append(f'if {{$cell({index}) ne "{name}"}} {{error "the generator gave $cell({index}), not {name}"}}')

        body += ["", f"cellname create {CELL}", f"load {CELL}", "box values 0 0 0 0"]
        for name, instance, x, y in self.drawing.instances:
            body += [f"getcell $cell({index_of[name]}) child 0 0 parent {x // SESSION_UNIT} {y // SESSION_UNIT}",
                     f"identify {instance}"]
        body.append("")
        for layer, rect in self.drawing.shapes:
            body.append(f"box values {um(rect.x0)}um {um(rect.y0)}um {um(rect.x1)}um {um(rect.y1)}um; paint {layer}")
        body.append("")
        for net, layer, rect, port in self.drawing.labels:
            body += [f"box values {um(rect.x0)}um {um(rect.y0)}um {um(rect.x1)}um {um(rect.y1)}um",
                     f"label {net} FreeSans 0.4um 0 0 0 c {layer}"]
            if port:
                direction, use = PORT_KIND.get(net, ("inout", "signal"))
                body += [f"port make {port}", f"port class {direction}", f"port use {use}"]
        cells = " ".join(f"$cell({index})" for index in range(len(keys)))
        body += ["", "select top cell", f"writeall force {CELL} {cells}", f"gds write ../gds/{CELL}.gds",
                 f"lef write ../lef/{CELL}.lef"]
        header = f"{CELL}, written by weal layout --kit sky130 from {self.source}; run it in the mag folder"
        return tcl_script(header, body)


# Entry point

def build(design_path, build_root):
    """Writes the slice's Magic script and placement and runs Magic for its .mag, GDS and LEF.

    Everything is made in a scratch folder inside build_root and moved into
    build_root/layout, mag, gds and lef only when every file is there.
    """
    point, devices, others, substrate, well = read_design(design_path)
    build_root = Path(build_root).resolve()
    build_root.mkdir(parents=True, exist_ok=True)
    source = Path(design_path).resolve()
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)

    keys = list(dict.fromkeys(cell_key(device) for device in point["devices"]))
    fingers = {cell_key(device): device.nf for device in point["devices"]}
    work = Path(tempfile.mkdtemp(prefix=".layout-", dir=build_root))
    try:
        names = probe(keys, work / "probe")
        cells = {}
        for key, name in zip(keys, names):
            path = work / "probe" / f"{name}.mag"
            if not path.is_file():
                raise WealError(f"magic wrote no {path.name}")
            cells[key] = mim_cell(name, path) if key[0] == MIM else mos_cell(name, path, fingers[key])

        layout = Slice(devices, others, substrate, well, cells, source.as_posix())
        layout.place_mirror()
        layout.place_lower()
        layout.arrange()
        layout.draw()

        folders = {name: work / name for name in ("layout", "mag", "gds", "lef")}
        for folder in folders.values():
            folder.mkdir()
        written = {"tcl": folders["layout"] / f"{CELL}.tcl", "place": folders["layout"] / f"{CELL}.place.json",
                   "log": folders["layout"] / "magic.log", "mag": folders["mag"] / f"{CELL}.mag",
                   "gds": folders["gds"] / f"{CELL}.gds", "lef": folders["lef"] / f"{CELL}.lef"}
        written["tcl"].write_text(layout.script(keys))
        written["place"].write_text(json.dumps(layout.placement(), indent=1) + "\n")
        run_magic(written["tcl"], folders["mag"], written["log"])
        for path in written.values():
            if not path.is_file() or path.stat().st_size == 0:
                raise WealError(f"magic wrote no {path.name}")
        lef = written["lef"]
        lef.write_text(f"# Generated by weal layout --kit sky130 from {source.as_posix()} (Magic lef write)\n" + lef.read_text())

        for name, folder in folders.items():
            (build_root / name).mkdir(exist_ok=True)
            for path in sorted(folder.iterdir()):
                os.replace(path, build_root / name / path.name)
        return {kind: build_root / path.parent.name / path.name for kind, path in written.items()}
    finally:
        shutil.rmtree(work, ignore_errors=True)
