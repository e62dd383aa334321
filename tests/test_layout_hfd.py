"""Tests of the SKY130 Magic writer of the HFD."""

import json
import os
import re
import shutil
import tempfile
from dataclasses import replace
from pathlib import Path

import pytest

from weal import ROOT, equations
from weal.checks import centroid
from weal.errors import WealError
from weal.layout import common, hfd
from weal.layout.placer import binary_row

DESIGN = ROOT / "designs" / "sky130.toml"
BUILD = Path(os.environ.get("WEAL_TEST_BUILD", ROOT / "build" / "tests")).resolve() / "layout_hfd"


def fresh(name):
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    return folder


def edit_design(name, changes=None, text=None):
    """The design point with fields of some [[hfd.unit]] entries replaced, written under BUILD."""
    text = text or DESIGN.read_text()
    head, *units = text.split("[[hfd.unit]]")
    edited = []
    for block in units:
        device = re.search(r'^name = "(\w+)"', block, re.M)[1]
        for key, value in (changes or {}).get(device, {}).items():
            block, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", block, count=1, flags=re.M)
            assert count == 1, (device, key)
        edited.append(block)
    path = BUILD / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("[[hfd.unit]]".join([head, *edited]))
    return path


def probed(devices):
    """The generated cell of every device, from one probe run of Magic."""
    keys = list(dict.fromkeys(common.cell_key(device) for device in devices))
    fingers = {common.cell_key(device): device.nf for device in devices}
    BUILD.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=".probe-", dir=BUILD))
    try:
        return keys, common.generated_cells(keys, fingers, work / "probe", hfd.CELL)
    finally:
        shutil.rmtree(work, ignore_errors=True)


def arranged(design_path):
    """The writer's floorplan and drawing of a design, with no layout run of Magic."""
    plan = hfd.read_design(design_path)
    keys, cells = probed(plan.unit + plan.logic)
    layout = hfd.Hfd(plan, cells, "design.toml")
    layout.arrange()
    layout.draw()
    return plan, layout, keys


@pytest.fixture(scope="module")
def design_point():
    return arranged(DESIGN)


# Placement

def test_every_group_is_a_binary_row_whose_bits_share_its_centroid(design_point):
    plan, layout, _ = design_point
    placement = layout.placement()
    assert centroid.check(placement) == []
    assert [group["name"] for group in placement["groups"]] == ["p1", "p2", "s"]
    for group in placement["groups"]:
        units = sorted(group["units"], key=lambda unit: unit["x"])
        assert [unit["bit"] for unit in units] == binary_row(plan.bits) == [2, 1, 2, 0, 2, 1, 2]
        assert len({unit["y"] for unit in units}) == 1
        assert len({(unit["w"], unit["h"]) for unit in units}) == 1
        pitch = {round(right["x"] - left["x"], 3) for left, right in zip(units, units[1:])}
        assert pitch == {units[0]["w"]}
        for unit in units:
            assert re.fullmatch(rf"x{group['name']}{unit['bit']}u\d", unit["instance"])


def test_groups_sit_side_by_side_under_the_out_band(design_point):
    _, layout, _ = design_point
    groups = layout.placement()["groups"]
    ends = [(min(unit["x"] - unit["w"] / 2 for unit in group["units"]),
             max(unit["x"] + unit["w"] / 2 for unit in group["units"])) for group in groups]
    assert all(left[1] < right[0] for left, right in zip(ends, ends[1:]))
    band = layout.out_band
    assert band.y1 == layout.height
    for *_, x in layout.places:
        plate = layout.unit.top_plate.moved(x, layout.unit_y)
        assert band.x0 <= plate.x0 and plate.x1 <= band.x1 and band.y0 <= plate.y0


def test_logic_lies_below_the_units(design_point):
    _, layout, _ = design_point
    assert layout.logic.height < layout.unit_y
    for slot in layout.logic.slots:
        for member in slot.members:
            assert member.y + member.extent().y1 < layout.unit_y


def test_each_unit_is_one_subcell_placed_21_times(design_point):
    plan, layout, keys = design_point
    script = layout.script(keys)
    units = re.findall(rf"getcell {hfd.UNIT} child 0 0 parent (-?\d+) (-?\d+)\n\s*identify (\S+)", script)
    assert len(units) == 21 == len(plan.units)
    assert sorted(name for _, _, name in units) == sorted(instance for instance, *_ in plan.units)
    assert script.count(f"cellname create {hfd.UNIT}") == 1

    # the unit holds each unit device once, the top cell each logic device once and nothing of the unit
    unit_part = script[script.index(f"cellname create {hfd.UNIT}"):script.index(f"cellname create {hfd.CELL}\n")]
    top_part = script[script.index(f"cellname create {hfd.CELL}\n"):]
    assert sorted(re.findall(r"identify (\S+)", unit_part)) == sorted(device.instances()[0] for device in plan.unit)
    logic = sorted(device.instances()[0] for device in plan.logic)
    assert sorted(name for name in re.findall(r"identify (\S+)", top_part) if not re.fullmatch(r"x(p1|p2|s)\du\d", name)) \
        == logic


def test_no_scaled_capacitor_stands_for_a_weight(design_point):
    plan, _, keys = design_point
    mims = [parameters for model, parameters in keys if model == common.MIM]
    assert mims == [common.cell_key(next(device for device in plan.unit if device.is_cap))[1]]


def test_ports_are_labelled_in_order_at_the_cell_edge(design_point):
    plan, layout, _ = design_point
    labels = layout.drawing.labels
    assert [net for net, *_ in labels] == plan.ports
    assert [port for *_, port in labels] == list(range(1, len(plan.ports) + 1))
    for net, layer, rect, _ in labels:
        if net == "out":
            assert layer == "m5" and rect.y1 == layout.height
        else:
            assert layer == "m3" and rect.y0 == 0


def test_port_kinds_in_the_script(design_point):
    _, layout, keys = design_point
    script = layout.script(keys)
    assert re.search(r"label out FreeSans .* m5\n\s*port make 14\n\s*port class output", script)
    assert re.search(r"label vss FreeSans .* m3\n\s*port make 16\n\s*port class inout\n\s*port use ground", script)
    assert re.search(r"label d FreeSans .* m3\n\s*port make 1\n\s*port class input", script)


def test_every_lane_holds_one_net_and_every_terminal_lands_on_its_own(design_point):
    _, layout, _ = design_point
    for bank in (layout.unit, layout.logic):
        xs = sorted(bank.lanes)
        assert all(right - left >= hfd.LANE_PITCH for left, right in zip(xs, xs[1:]))
        for slot in bank.slots:
            for member in slot.members:
                for terminal, x in member.lanes.items():
                    assert bank.lanes[member.x + x].net == member.device.nets[terminal]


def test_unit_width_leaves_the_capm_rule_between_neighbours(design_point):
    _, layout, _ = design_point
    unit = layout.unit
    plate, cap = unit.mim_cell.plate, unit.mim_cell.cap
    # the capm of one unit and the plate of the next, either way round (capm.11, 1.34 um)
    assert unit.width - (plate.x1 - cap.x0) >= 1340
    assert unit.width + plate.x0 - cap.x1 >= 1340


@pytest.mark.parametrize("scale", [0.7, 1.3])
def test_sizes_tens_of_percent_off_still_draw(scale):
    changes = {}
    for name, width, fingers in (("mpo", 119.52, 12), ("mno", 64.54, 7), ("mtpp", 20.94, 3), ("mtnp", 20.94, 3),
                                 ("mtpn", 6.15, 1), ("mtnn", 6.15, 1), ("mpk1", 1.85, 1), ("mpk2", 1.85, 1)):
        changes[name] = {"w": round(width * scale, 2), "nf": fingers}
    changes["cu"] = {"w": round(11.5 * scale, 2), "l": round(11.5 * scale, 2)}
    plan, layout, _ = arranged(edit_design(f"scaled_{scale}", changes))
    assert centroid.check(layout.placement()) == []
    assert len(layout.places) == 21
    assert layout.unit.width >= layout.unit.width_min


# The data run

def test_data_reaches_its_gates_within_the_budget(design_point):
    plan, layout, _ = design_point
    figures = {entry["net"]: entry for entry in layout.placement()["data_rc"]}
    assert set(figures) == {"d", "db"}
    for entry in figures.values():
        assert entry["worst_ui"] <= entry["limit_ui"] == 0.01
    assert figures["d"]["run_um"] > 2 and figures["d"]["farthest"] == "xp22u4/xmpa"
    # the NAND and NOR data gates of the fourteen P1 and P2 units
    unit = sum(plan.gate_ff[name] for name in ("mpa", "mna", "mpc", "mnc"))
    assert figures["d"]["load_ff"] == pytest.approx(14 * unit, abs=0.05)
    assert figures["db"]["farthest"] in ("xdl1n", "xdl1p")


def test_data_run_just_short_fails(design_point):
    _, layout, _ = design_point
    width = layout.data_width
    layout.data_width = width - hfd.DATA_STEP
    try:
        with pytest.raises(WealError, match="d in ldd_hfd: Elmore delay .* over 0.01 UI"):
            layout.check_data()
    finally:
        layout.data_width = width
        layout.check_data()


def test_no_run_within_the_band_fails(design_point):
    plan, layout, _ = design_point
    tight = replace(plan, rc_ps=1.0, rc_ui=0.0025)
    other = hfd.Hfd(tight, layout.cells, "design.toml")
    other.arrange()
    with pytest.raises(WealError, match="no d run up to .* um reaches its gates within 0.0025 UI"):
        other.draw()


def test_data_delay_by_hand(design_point):
    """The riser into every gate, then the bus as lumps into the gates beyond each of its segments, then the last
    unit's via3 column, its met3 to the NAND's PMOS and that gate's via2 and via1, without wire capacitance."""
    plan, layout, _ = design_point
    width = layout.data_width
    bus = layout.data_bus
    unit = sum(plan.gate_ff[name] for name in ("mpa", "mna", "mpc", "mnc"))
    lanes = sorted(x for x, *_ in layout.data_lanes("d"))
    loads = {x: 0.0 for x in lanes}
    for x, lane_x, _, _ in layout.data_lanes("d"):
        loads[x] = sum(plan.gate_ff[member.device.name] for slot in layout.unit.slots for member in slot.members
                       if member.device.nets["g"] == "d" and member.x + member.lanes["g"] == lane_x)
    assert sum(loads.values()) == pytest.approx(14 * unit)
    riser = 0.047 * ((bus.y0 + bus.y1) // 2 - 2500) / width * 14 * unit
    foot = 3.41 / ((3000 - 120 - 200) // 400) * 14 * unit
    along, previous = 0.0, layout.corridors["d"]
    for index, x in enumerate(lanes):
        along += 0.047 * (x - previous) / width * sum(loads[other] for other in lanes[index:])
        previous = x
    mpa = next(member for slot in layout.unit.slots for member in slot.members if member.device.name == "mpa")
    rise = layout.unit_y + mpa.y + mpa.top_bar.y0 + 210 - (bus.y0 + bus.y1) // 2
    cuts = ((width - 200) - 120 - 200) // 400
    local = 3.41 / cuts * loads[lanes[-1]] + (0.047 * rise / 400 + 3.41 + 4.5) * plan.gate_ff["mpa"]
    hand = (riser + foot + along + local) * 1e-3
    figure = next(entry["elmore_ps"] for entry in layout.data_rc if entry["net"] == "d")
    # the wiring's own 140 fF (lanes, bus, riser, and the met2 track and corridor beside them), a fifth of
    # the gates', adds a quarter
    assert hand < figure < hand * 1.3


def test_db_delay_by_hand(design_point):
    """db is one lane from the bottom edge to the delay line's first stage: bracketed by its met3 to the upper gate
    without the lane's capacitance and with all of it at that gate."""
    plan, layout, _ = design_point
    pads = sorted((member.y + member.top_bar.y0 + 210, plan.gate_ff[member.device.name])
                  for slot in layout.logic.slots for member in slot.members if member.device.nets["g"] == "db")
    assert len(pads) == 2 and layout.port_x["db"] == next(member.x + member.lanes["g"] for slot in layout.logic.slots
                                                         for member in slot.members if member.device.nets["g"] == "db")
    (low, lower), (high, upper) = pads
    lane = layout.logic.lanes[layout.port_x["db"]]
    wire = 0.0124 * 0.4 * (lane.high - lane.low) / 1000 + 0.041 * 2 * (lane.high - lane.low) / 1000
    r_low, r_high = 0.047 * low / 400, 0.047 * (high - low) / 400
    hand = r_low * (lower + upper) + r_high * upper + (3.41 + 4.5) * upper
    figure = next(entry["elmore_ps"] for entry in layout.data_rc if entry["net"] == "db")
    assert hand * 1e-3 < figure < (hand + (r_low + r_high) * wire) * 1e-3


def test_data_run_is_drawn_on_met4_with_a_via3_column_on_every_lane(design_point):
    _, layout, _ = design_point
    shapes = layout.drawing.shapes
    bus = layout.data_bus
    assert ("m4", bus) in shapes and bus.height == layout.data_width
    band0, band1 = layout.array_band
    assert band0 < bus.y0 and bus.y1 < band1
    vias = {rect for layer, rect in shapes if layer == "via3"}
    for x, *_ in layout.data_lanes("d"):
        assert common.via3_across(x, bus.y0, bus.y1) in vias
    x = layout.corridors["d"]
    assert common.Rect(x - 160, hfd.FOOT[1], x + 160, hfd.FOOT[2]) in vias


def test_targets_without_a_delay_budget_fail(monkeypatch):
    targets = equations.load_targets()
    monkeypatch.setattr(equations, "load_targets", lambda: {**targets, "layout": {
        key: value for key, value in targets["layout"].items() if key != "trunk_rc_ui"}})
    with pytest.raises(WealError, match="needs trunk_rc_ui"):
        hfd.read_design(DESIGN)


# Refusals

def test_wrong_kit_is_refused():
    path = edit_design("nokit", text=DESIGN.read_text().replace('kit = "sky130"', 'kit = "nokit"', 1))
    with pytest.raises(WealError, match="sky130 only"):
        hfd.read_design(path)


def test_design_without_hfd_is_refused():
    text = DESIGN.read_text()
    path = edit_design("no_hfd", text=text[:text.index("[hfd]")])
    with pytest.raises(WealError, match="no \\[hfd\\] table"):
        hfd.read_design(path)


@pytest.mark.parametrize("changes, reason", [
    ({"mnc": {"w": 0.84, "nf": 2}}, "must be single"),
    ({"mpo": {"model": '"sky130_fd_pr__pfet_g5v0d10v5"'}}, "can't draw"),
    ({"cu": {"w": 30.5}}, "MIM side"),
    ({"cu": {"l": 1.9}}, "MIM side"),
    ({"mno": {"count": 2}}, "single devices"),
], ids=["narrow_fingers", "thick_device", "mim_over_maximum", "mim_under_minimum", "repeated_device"])
def test_design_the_writer_cannot_draw_is_refused(changes, reason):
    name = "_".join(sorted(changes))
    with pytest.raises(WealError, match=reason):
        hfd.read_design(edit_design(f"bad_{name}_{reason.split()[0]}", changes))


def test_build_leaves_nothing_when_a_design_is_refused():
    root = fresh("refused")
    with pytest.raises(WealError):
        hfd.build(edit_design("refused", {"cu": {"w": 30.5}}), root)
    assert not root.exists() or not any(root.iterdir())


def test_unit_without_room_for_its_lanes_is_refused(monkeypatch):
    plan = hfd.read_design(DESIGN)
    _, cells = probed(plan.unit)
    monkeypatch.setattr(hfd, "WIDTH_STEPS", 2)
    monkeypatch.setattr(hfd, "LANE_PITCH", 4000)
    with pytest.raises(WealError, match="gives every terminal a lane"):
        hfd.Unit(plan.unit, cells).plan()


# Real run

@pytest.fixture(scope="module")
def built():
    root = fresh("design_point")
    return hfd.build(DESIGN, root), root


def test_magic_writes_the_hfd_with_its_ports(built, design_point):
    paths, root = built
    plan, _, _ = design_point
    mag = paths["mag"].read_text()
    labels = re.findall(r"^flabel (\S+) .* (\S+)\n(port (\d+) )?", mag, re.MULTILINE)
    assert [net for _, net in sorted((int(index), net) for _, net, _, index in labels)] == plan.ports
    assert all(layer in ("metal3", "metal5") for layer, _, _, _ in labels)
    assert mag.count(f"use {hfd.UNIT} ") == 21
    assert (root / "mag" / f"{hfd.UNIT}.mag").is_file()
    lef = paths["lef"].read_text()
    assert lef.startswith("# Generated by weal layout --kit sky130 from designs/sky130.toml")
    assert all(f"PIN {net}\n" in lef for net in plan.ports)
    assert paths["gds"].read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert centroid.check(json.loads(paths["place"].read_text())) == []
