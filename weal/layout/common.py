"""Shared parts of the Magic writers: generated cells, drawing, transistor wiring and Magic runs."""

import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from weal.errors import WealError

THICK_P = "sky130_fd_pr__pfet_g5v0d10v5"
THICK_N = "sky130_fd_pr__nfet_g5v0d10v5"
THIN_N = "sky130_fd_pr__nfet_01v8"
THIN_P = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

MIM_SIDE = (2.0, 30.0)  # um, the generator's own limits
FINGER_MIN = 0.9  # um, room for a via1 on each column beside the bar gap

# Lengths from here on are integer nm on the kit's 5 nm grid.
GRID = 5
SESSION_UNIT = 5  # nm per internal unit once the kit's magicrc has halved the grid

CUT = 170
VIA1 = 260
VIA2 = 280
VIA3 = 320
PAD1 = 180  # half width of met1 under a via1
RING = 410
LANE = 900

GATE_BAR = 420
STRAP = 360
STRAP_GAP = 500
BAR_GAP = 70  # half the met2 space between a drain and a source bar
BAR_MAX = 1500
WIDE_M2_SPACE = 280  # met2 over 3 um wide to unrelated met2 (met2.3b)
WIDE_M2 = 3000
RISER = 400
NARROW_REACH = 300  # via1 of a narrow finger, out beside its column
NARROW_BAR = 200  # half height of a narrow finger's met2 bars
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


def via3_across(x, y0, y1):
    """The via3 where a lane at x crosses a met4 wire from y0 to y1: one cut on a narrow wire, a column on a wide one."""
    if y1 - y0 >= VIA3 + 200:
        return Rect(x - VIA3 // 2, y0 + 100, x + VIA3 // 2, y1 - 100)
    middle = (y0 + y1) // 2 // GRID * GRID
    return Rect(x - VIA3 // 2, middle - VIA3 // 2, x + VIA3 // 2, middle + VIA3 // 2)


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

    A narrow transistor (one finger too short for the via1 columns) has no strap, its gate
    is reached on the top bar only, and its drain and source reach out on met1 to a via1
    beside each column, so its drain bar lies to the left and its source bar to the right,
    both across the middle.
    """

    def __init__(self, instance, device, cell, via2_floor, narrow=False, tall_source=False):
        self.instance, self.device, self.cell = instance, device, cell
        self.narrow = narrow
        self.role = None
        self.in_well = False
        self.x = self.y = 0
        self.lanes = {}
        self.source_lanes = 1
        self.sources = []  # lanes of the source beyond the first, relative to the origin
        columns = cell.columns
        top = min(pad.y0 for pad in cell.top_pads)
        if narrow:
            if len(columns) != 2:
                raise WealError(f"{instance}: a finger under {FINGER_MIN} um can't be drawn as {len(columns) - 1} fingers")
            self.top_bar = Rect(min(pad.x0 for pad in cell.top_pads), top, max(pad.x1 for pad in cell.top_pads),
                                top + GATE_BAR)
            bottom = max(pad.y1 for pad in cell.bottom_pads)
            self.bottom_bar = Rect(min(pad.x0 for pad in cell.bottom_pads), bottom - GATE_BAR,
                                   max(pad.x1 for pad in cell.bottom_pads), bottom)
            if top + 20 - NARROW_BAR < 140:
                raise WealError(f"{instance}: its gate contact leaves no room for the met2 bars")
            self.pad_x = (columns[0] - NARROW_REACH, columns[1] + NARROW_REACH)
            self.drain_x = (self.pad_x[0] - VIA1 // 2, self.pad_x[0] + VIA1 // 2)
            self.source_x = (self.pad_x[1] - VIA1 // 2, self.pad_x[1] + VIA1 // 2)
            return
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
        # A tall source bar runs the whole finger, for more via1 and via2 cuts on a large device's supply.
        # Over 3 um high it is wide metal, so it keeps 0.28 um from the drain bar (met2.3b).
        self.source_high, self.source_gap = self.bar_high, BAR_GAP
        if tall_source:
            self.source_high = max(self.bar_high, cell.column_top // GRID * GRID)
            if self.source_high - BAR_GAP > WIDE_M2:
                self.source_gap = WIDE_M2_SPACE - BAR_GAP
        self.source_via1 = min(self.source_high, cell.column_top) - 50
        if self.source_via1 - (self.source_gap + 50) < VIA1:
            raise WealError(f"{instance}: its fingers leave no room for a via1")

    def add_lanes(self, terminals):
        """One riser lane per terminal, from the first column rightwards."""
        for index, terminal in enumerate(terminals):
            self.set_lane(terminal, self.cell.columns[0] + 100 + index * LANE)

    def set_lane(self, terminal, x):
        """Puts a terminal's riser at x, relative to the origin, and stretches its bar to reach it."""
        self.lanes[terminal] = x
        left, right = x - RISER // 2, x + RISER // 2
        if self.narrow:
            if terminal == "d":
                self.drain_x = (min(self.drain_x[0], left), max(self.drain_x[1], right))
            elif terminal == "s":
                self.source_x = (min(self.source_x[0], left), max(self.source_x[1], right))
        elif terminal != "g":
            self.bar_x = (min(self.bar_x[0], left), max(self.bar_x[1], right))
        if terminal == "g" or not self.narrow:
            bar = self.top_bar
            self.top_bar = Rect(min(bar.x0, left), bar.y0, max(bar.x1, right), bar.y1)

    def add_source(self, x):
        """One more riser of the source at x, relative to the origin."""
        self.sources.append(x)
        if self.narrow:
            self.source_x = (min(self.source_x[0], x - RISER // 2), max(self.source_x[1], x + RISER // 2))
        else:
            self.bar_x = (min(self.bar_x[0], x - RISER // 2), max(self.bar_x[1], x + RISER // 2))
            bar = self.top_bar
            self.top_bar = Rect(min(bar.x0, x - RISER // 2), bar.y0, max(bar.x1, x + RISER // 2), bar.y1)

    def risers_of(self):
        """(terminal, x) of every riser, the source's extra ones last."""
        return list(self.lanes.items()) + [("s", x) for x in self.sources]

    def lane_range(self, terminal):
        """Where a terminal's riser may stand, relative to the origin: a narrow drain left of the middle,
        a narrow source right of it, so their bars keep apart however far they stretch."""
        if not self.narrow or terminal == "g":
            return None
        middle = sum(self.cell.columns) // 2
        return (None, middle - RISER // 2 - 70) if terminal == "d" else (middle + RISER // 2 + 70, None)

    def extent(self):
        """Everything this transistor draws, relative to its origin."""
        if self.narrow:
            parts = [self.cell.bbox, self.top_bar, self.bottom_bar,
                     Rect(self.drain_x[0], -NARROW_BAR, self.source_x[1], NARROW_BAR),
                     Rect(self.pad_x[0] - PAD1, -NARROW_BAR, self.pad_x[1] + PAD1, NARROW_BAR)]
        else:
            parts = [self.cell.bbox, self.strap, self.top_bar, self.bottom_bar,
                     Rect(self.bar_x[0], -self.source_high, self.bar_x[1], self.bar_high)]
        if "g" in self.lanes:
            parts.append(self.gate_pad(self.lanes["g"]))
        return bound(parts)

    def gate_pad(self, x):
        return Rect(x - RISER // 2, self.top_bar.y0 + 30, x + RISER // 2, self.top_bar.y0 + 390)

    def draw(self, drawing, gate_bars=True):
        x, y = self.x, self.y
        drawing.instances.append((self.cell.name, self.instance, x, y))
        if self.narrow:
            self.draw_narrow(drawing)
            return

        if gate_bars:
            for bar in (self.top_bar, self.bottom_bar, self.strap):
                bar = bar.moved(x, y)
                drawing.box("m1", bar.x0, bar.y0, bar.x1, bar.y1)

        # source and drain bars
        drawing.box("m2", x + self.bar_x[0], y + BAR_GAP, x + self.bar_x[1], y + self.bar_high)
        drawing.box("m2", x + self.bar_x[0], y - self.source_high, x + self.bar_x[1], y - self.source_gap)
        for column in self.cell.columns[0::2]:
            drawing.via1(x + column, y + BAR_GAP + 50, y + self.via1_top)
        for column in self.cell.columns[1::2]:
            drawing.via1(x + column, y - self.source_via1, y - self.source_gap - 50)

    def draw_narrow(self, drawing):
        x, y = self.x, self.y
        for bar in (self.top_bar, self.bottom_bar):
            bar = bar.moved(x, y)
            drawing.box("m1", bar.x0, bar.y0, bar.x1, bar.y1)
        half = VIA1 // 2
        drain, source = self.cell.columns
        drawing.box("m1", x + self.pad_x[0] - PAD1, y - half, x + drain, y + half)
        drawing.box("m1", x + source, y - half, x + self.pad_x[1] + PAD1, y + half)
        for pad in self.pad_x:
            drawing.via1(x + pad, y - half, y + half)
        drawing.box("m2", x + self.drain_x[0], y - NARROW_BAR, x + self.drain_x[1], y + NARROW_BAR)
        drawing.box("m2", x + self.source_x[0], y - NARROW_BAR, x + self.source_x[1], y + NARROW_BAR)

    def pad_vias(self, terminal, lane):
        """The vias under a riser at lane (relative x), from the riser down, as (via, Rect) relative to the origin."""
        half = VIA2 // 2
        if terminal == "g":
            bar = self.top_bar
            return [("via2", Rect(lane - half, bar.y0 + 70, lane + half, bar.y0 + 350)),
                    ("via1", Rect(lane - VIA1 // 2, bar.y0 + 80, lane + VIA1 // 2, bar.y0 + 340))]
        if self.narrow:
            return [("via2", Rect(lane - half, -half, lane + half, half))]
        if terminal == "d":
            return [("via2", Rect(lane - half, BAR_GAP + 50, lane + half, self.bar_high - 50))]
        return [("via2", Rect(lane - half, -self.source_high + 50, lane + half, -self.source_gap - 50))]

    def pads(self, drawing):
        """Vias under each lane's riser, as (terminal, net, met3 pad) in the parent's coordinates."""
        found = []
        for terminal, lane in self.risers_of():
            x, y = self.x + lane, self.y
            if terminal == "g":
                bar = self.top_bar.moved(self.x, y)
                pad = self.gate_pad(lane).moved(self.x, y)
                drawing.via1(x, bar.y0 + 80, bar.y0 + 340)
                drawing.box("m2", pad.x0, pad.y0, pad.x1, pad.y1)
            via = self.pad_vias(terminal, lane)[0][1].moved(self.x, y)
            drawing.via2(via.x0, via.y0, via.x1, via.y1)
            found.append((terminal, self.device.nets[terminal], Rect(via.x0 - 50, via.y0 - 25, via.x1 + 50, via.y1 + 25)))
        return found

    def risers(self, drawing):
        """Vias under each lane's riser, as (net, x, lowest y of the riser)."""
        return [(net, (pad.x0 + pad.x1) // 2, pad.y0) for _, net, pad in self.pads(drawing)]


# Design point

def finger(device):
    """One finger's width and the length, on the grid."""
    return snap(device.w / device.nf), snap(device.l)


def cell_key(device):
    """The generator and its parameters. Magic's w is one finger's width, the design's the whole device's."""
    if device.model == MIM:
        return device.model, f"w {um(snap(device.w))} l {um(snap(device.l))}"
    width, length = finger(device)
    return device.model, f"w {um(width)} l {um(length)} nf {device.nf} guard 0"


def subckt_ports(template, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(template).read_text(), re.MULTILINE)
    if not match:
        raise WealError(f"{template}: no .subckt {cell} line")
    return match.group(1).split()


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


def layout_script(cells, keys, drawings, source, port_kind, default_kind=("inout", "signal"), paths=()):
    """The Magic script that makes the generated cells and then each (name, drawing), the last one on top.

    paths are folders of built cells that a drawing places by name.
    """
    body = make_cells(keys)

    # the generator names a cell by a hash of its parameters, so a changed name means changed geometry
    index_of = {}
    for index, key in enumerate(keys):
        name = cells[key].name
        index_of[name] = index
        body.append(f'if {{$cell({index}) ne "{name}"}} {{error "the generator gave $cell({index}), not {name}"}}')
    body += [f"addpath {Path(folder).resolve()}" for folder in paths]

    for name, drawing in drawings:
        body += ["", f"cellname create {name}", f"load {name}", "box values 0 0 0 0"]
        for child, instance, x, y in drawing.instances:
            reference = f"$cell({index_of[child]})" if child in index_of else child
            body += [f"getcell {reference} child 0 0 parent {x // SESSION_UNIT} {y // SESSION_UNIT}",
                     f"identify {instance}"]
        body.append("")
        for layer, rect in drawing.shapes:
            body.append(f"box values {um(rect.x0)}um {um(rect.y0)}um {um(rect.x1)}um {um(rect.y1)}um; paint {layer}")
        body.append("")
        for net, layer, rect, port in drawing.labels:
            body += [f"box values {um(rect.x0)}um {um(rect.y0)}um {um(rect.x1)}um {um(rect.y1)}um",
                     f"label {net} FreeSans 0.4um 0 0 0 c {layer}"]
            if port:
                direction, use = port_kind.get(net, default_kind)
                body += [f"port make {port}", f"port class {direction}", f"port use {use}"]
    top = drawings[-1][0]
    written = " ".join([name for name, _ in drawings[:-1]] + [f"$cell({index})" for index in range(len(keys))])
    body += ["", "select top cell", f"writeall force {top} {written}", f"gds write ../gds/{top}.gds",
             f"lef write ../lef/{top}.lef"]
    return tcl_script(f"{top}, written by weal layout --kit sky130 from {source}; run it in the mag folder", body)


def probe(keys, folder, cell):
    """Draws each distinct device once, so the wiring follows the generator's own geometry."""
    folder.mkdir()
    body = make_cells(keys)
    for index in range(len(keys)):
        body += [f"load $cell({index})", f"save $cell({index})", f'puts "weal cell {index} $cell({index})"']
    script = folder / "probe.tcl"
    script.write_text(tcl_script(f"Probe of the device generators for {cell}", body))
    run_magic(script, folder, folder / "probe.log")
    names = dict(re.findall(r"^weal cell (\d+) (\S+)$", (folder / "probe.log").read_text(), re.MULTILINE))
    if len(names) != len(keys):
        raise WealError("magic named fewer probe cells than it drew")
    return [names[str(index)] for index in range(len(keys))]


def generated_cells(keys, fingers, folder, cell):
    """The probed cell of each generator key, read back from the .mag Magic saved."""
    cells = {}
    for key, name in zip(keys, probe(keys, folder, cell)):
        path = folder / f"{name}.mag"
        if not path.is_file():
            raise WealError(f"magic wrote no {path.name}")
        cells[key] = mim_cell(name, path) if key[0] == MIM else mos_cell(name, path, fingers[key])
    return cells


def write_layout(cell, script, placement, work, build_root, source):
    """Runs the script in work and moves the script, placement, log, .mag, GDS and LEF into build_root.

    Nothing lands in build_root unless every file is there.
    """
    folders = {name: work / name for name in ("layout", "mag", "gds", "lef")}
    for folder in folders.values():
        folder.mkdir()
    written = {"tcl": folders["layout"] / f"{cell}.tcl", "place": folders["layout"] / f"{cell}.place.json",
               "log": folders["layout"] / f"{cell}.log", "mag": folders["mag"] / f"{cell}.mag",
               "gds": folders["gds"] / f"{cell}.gds", "lef": folders["lef"] / f"{cell}.lef"}
    written["tcl"].write_text(script)
    written["place"].write_text(json.dumps(placement, indent=1) + "\n")
    run_magic(written["tcl"], folders["mag"], written["log"])
    for path in written.values():
        if not path.is_file() or path.stat().st_size == 0:
            raise WealError(f"magic wrote no {path.name}")
    lef = written["lef"]
    lef.write_text(f"# Generated by weal layout --kit sky130 from {source} (Magic lef write)\n" + lef.read_text())

    for name, folder in folders.items():
        (build_root / name).mkdir(exist_ok=True)
        for path in sorted(folder.iterdir()):
            os.replace(path, build_root / name / path.name)
    return {kind: build_root / path.parent.name / path.name for kind, path in written.items()}


def wire_mirror_unit(drawing, unit, band_gap):
    """Sources down and drains up to the met3 bands on via2; a reference drain tied to its gate
    bar (a diode), a dummy tied whole on a met2 strap over its met1 one."""
    x, y = unit.x, unit.y
    left, right = unit.cell.columns[0] - 100, unit.cell.columns[-1] + 100
    drawing.via2(x + left, y - unit.bar_high + 50, x + right, y - band_gap - 25)
    if unit.role == "out":
        drawing.via2(x + left, y + band_gap + 25, x + right, y + unit.bar_high - 50)
    elif unit.role == "ref":
        bar = unit.top_bar.moved(x, y)
        drawing.box("m2", x - RISER // 2, y + BAR_GAP, x + RISER // 2, bar.y0 + 390)
        drawing.via1(x, bar.y0 + 80, bar.y0 + 340)
    else:
        strap = unit.strap.moved(x, y)
        drawing.box("m2", strap.x0, y - unit.bar_high, strap.x1, y + unit.bar_high)
        drawing.via1((strap.x0 + strap.x1) // 2, y - 130, y + 130)


def load_design(design_path, table):
    """A sky130 design point that has the writer's table, with its path for messages."""
    from weal import design

    point = design.load(design_path)
    where = str(design_path)
    if point["kit"] != "sky130":
        raise WealError(f"{where}: the Magic writer draws sky130 only, not {point['kit']!r}")
    if point.get(table) is None:
        raise WealError(f"{where}: the design has no [{table}] table")
    return point, where


def build_cell(cell, design_path, build_root, devices, make):
    """Draws a cell in a scratch folder inside build_root and moves its script, placement, .mag, GDS
    and LEF into build_root/layout, mag, gds and lef only when every file is there.

    make(cells, source) returns the drawn layout, with script(keys) and placement().
    """
    from weal import ROOT

    build_root = Path(build_root).resolve()
    build_root.mkdir(parents=True, exist_ok=True)
    source = Path(design_path).resolve()
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)

    keys = list(dict.fromkeys(cell_key(device) for device in devices))
    fingers = {cell_key(device): device.nf for device in devices}
    work = Path(tempfile.mkdtemp(prefix=".layout-", dir=build_root))
    try:
        cells = generated_cells(keys, fingers, work / "probe", cell)
        layout = make(cells, source.as_posix())
        return write_layout(cell, layout.script(keys), layout.placement(), work, build_root, source.as_posix())
    finally:
        shutil.rmtree(work, ignore_errors=True)
