"""Tests of the SKY130 Magic writer of the HFD."""

import json
import os
import re
import shutil
import tempfile
from pathlib import Path

import pytest

from weal import ROOT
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
