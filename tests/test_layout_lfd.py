"""Tests of the ldd_lfd layout writer that need no Magic run: its mirror array and its reading of the design."""

import re

import pytest

from weal import ROOT, design, equations, kit as kits, size
from weal.checks.centroid import check
from weal.errors import WealError
from weal.layout import lfd
from weal.layout.common import MosCell, Rect, cell_key
from weal.layout.placer import array_dummies, block_order, block_pattern, mirror_array

DESIGN = ROOT / "designs" / "sky130.toml"
ROWS = equations.load_targets()["lfd"]["array_rows"]


def edited(tmp_path, replacements):
    """The design point with each (old, new) text replaced once, inside the named device's table when old starts with it."""
    text = DESIGN.read_text()
    for old, new in replacements:
        if old.startswith("name = "):
            head, _, line = old.partition("\n")
            start = text.index(head + "\n")
            end = text.index("\n\n", start)
            block = text[start:end]
            assert line in block, (head, line)
            text = text[:start] + block.replace(line, new, 1) + text[end:]
        else:
            assert old in text, old
            text = text.replace(old, new, 1)
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def ratio_four(tmp_path):
    """The design with four outputs a reference, as the mirror_1to4 fault plants it."""
    return edited(tmp_path, [("mirror_ratio = 8", "mirror_ratio = 4"),
                             ('name = "mo"\ncount = 8', "count = 4"),
                             ('name = "bmo"\ncount = 24', "count = 12"),
                             ('name = "amd"\ncount = 6', f"count = {array_dummies(ROWS, 4, 10)}")])


def fake_unit():
    """A mirror unit with the generator's proportions (7.1 um by 10 um, five fingers)."""
    columns = [-3000 + 1200 * index for index in range(6)]
    return MosCell("unit", Rect(-3550, -4995, 3550, 4995), columns, 4500,
                   [Rect(-3000, 4600, 3000, 4995)], [Rect(-3000, -4995, 3000, -4600)])


def array_placement(design_path):
    plan = lfd.read_design(design_path)
    array = lfd.Array(plan, {cell_key(plan.unit): fake_unit()})
    array.place(2700, 60000)
    layout = lfd.Lfd.__new__(lfd.Lfd)
    layout.plan, layout.array = plan, array
    return plan, layout.placement()


# The array

@pytest.mark.parametrize("ratio", [8, 4, 6, 2])
def test_every_block_centres_its_reference(ratio):
    pattern = block_pattern(ROWS, ratio)
    rows, columns = len(pattern), len(pattern[0])
    assert pattern[rows // 2][columns // 2] == "ref"
    outputs = [(row, column) for row in range(rows) for column in range(columns) if pattern[row][column] == "out"]
    assert len(outputs) == ratio
    assert sum(row for row, _ in outputs) * 2 == ratio * (rows - 1)
    assert sum(column for _, column in outputs) * 2 == ratio * (columns - 1)


@pytest.mark.parametrize("maker, ratio", [(lambda tmp_path: DESIGN, 8), (ratio_four, 4)])
def test_written_placement_is_common_centroid_per_mirror(tmp_path, maker, ratio):
    plan, placed = array_placement(maker(tmp_path))
    assert plan.ratio == ratio
    assert check(placed) == []
    assert placed["mirrors"] == [f"s{index}" for index in range(1, 8)] + ["bias"]
    for name in placed["mirrors"]:
        refs = [unit for row in placed["rows"] for unit in row["units"] if unit.get("group") == name and unit["role"] == "ref"]
        outs = [unit for row in placed["rows"] for unit in row["units"] if unit.get("group") == name and unit["role"] == "out"]
        assert len(outs) == ratio * len(refs)


@pytest.mark.parametrize("maker", [lambda tmp_path: DESIGN, ratio_four])
def test_every_row_is_ended_by_dummies(tmp_path, maker):
    _, placed = array_placement(maker(tmp_path))
    assert len(placed["rows"]) == ROWS
    for row in placed["rows"]:
        units = sorted(row["units"], key=lambda unit: unit["x"])
        assert units[0]["role"] == units[-1]["role"] == "dummy"
        assert "group" not in units[0] and "group" not in units[-1]


def test_a_moved_reference_fails_the_written_placement():
    _, placed = array_placement(DESIGN)
    unit = next(unit for row in placed["rows"] for unit in row["units"] if unit.get("group") == "s3" and unit["role"] == "ref")
    unit["x"] += 0.0011
    faults = check(placed)
    assert faults == [faults[0]] and faults[0].startswith("mirror s3: ref centroid")


def test_bias_blocks_spread_about_the_middle():
    order = block_order(7, 3)
    places = [index for index, group in enumerate(order) if group == "bias"]
    assert places == [1, 5, 8]
    assert places[0] + places[-1] == len(order) - 1


# Dummies: the schematic's count is the layout's

@pytest.mark.parametrize("ratio", [8, 4])
def test_schematic_dummy_count_equals_the_layout(ratio):
    kit = kits.load("sky130")
    point = design.load(DESIGN)
    sizing = {"count": point["device"][0]["nf"], "finger": point["device"][0]["w"] / point["device"][0]["nf"],
              "length": point["device"][0]["l"], "mirror_ratio": ratio,
              "lfd": {"bias_ref_units": point["lfd"]["bias_ref_units"], "slices": point["lfd"]["slices"],
                      "dac_tail": 61.32, "dac_cascode": 7.85, "dac_switch": 9.1, "ref_cascode": 3.15,
                      "ref_tail": 24.54, "ref_switch": 3.65, "feed_in": 12.6, "feed_out": 11.24, "feed_l": 1.5}}
    entries = {entry["name"]: entry for entry in size.lfd_devices(kit, sizing)}
    order = block_order(point["lfd"]["slices"], point["lfd"]["bias_ref_units"])
    drawn = sum(1 for slot in mirror_array(ROWS, ratio, order) if slot.role == "dummy")
    assert entries["amd"]["count"] == drawn == array_dummies(ROWS, ratio, len(order))


def test_committed_netlist_has_the_layout_dummies():
    text = (ROOT / "netlists" / "ldd_lfd.spice").read_text()
    plan = lfd.read_design(DESIGN)
    drawn = sum(1 for slot in mirror_array(ROWS, plan.ratio, plan.order) if slot.role == "dummy")
    assert len(re.findall(r"^xamd\d+ ", text, re.M)) == drawn == len(plan.units["dummy"])


# Bad designs

@pytest.mark.parametrize("replacements, reason", [
    ([('kit = "sky130"', 'kit = "nokit"')], "sky130 only"),
    ([('name = "amd"\ncount = 6', "count = 4")], "needs 6 dummies"),
    ([('name = "bmo"\ncount = 24', "count = 23")], "not 8 each"),
    ([("mirror_ratio = 8", "mirror_ratio = 7"), ('name = "mo"\ncount = 8', "count = 7"),
      ('name = "bmo"\ncount = 24', "count = 21")], "must be even"),
    ([('name = "amd"\nnets = {d = "vddh", g = "vddh"', 'nets = {d = "out", g = "vddh"')], "every pin on vddh"),
    ([('name = "bmr"\nnets = {d = "gb", g = "gb"', 'nets = {d = "gb", g = "iref"')], "diode reference"),
    ([('name = "bmo"\nw = 44.95', "w = 40.0")], "all be the same"),
    ([('name = "fo1"\nnets = {d = "nb1"', 'nets = {d = "out"')], "only the mirror may reach out"),
    ([('name = "dc0"\nnets = {d = "gb"', 'nets = {d = "dx0"'), ('name = "dc1"\nnets = {d = "gb"', 'nets = {d = "dx1"'),
      ('name = "dc2"\nnets = {d = "gb"', 'nets = {d = "dx2"')], "reaches the bias mirror's gate"),
    ([('name = "dw0"\nw = 9.1', "w = 0.5")], "under the writer's"),
])
def test_bad_design_fails(tmp_path, replacements, reason):
    with pytest.raises(WealError, match=reason):
        lfd.read_design(edited(tmp_path, replacements))


def test_design_without_lfd_table_fails(tmp_path):
    text = DESIGN.read_text()
    path = tmp_path / "design.toml"
    path.write_text(text[:text.index("\n[lfd]\n")] + "\n")
    with pytest.raises(WealError, match=r"no \[lfd\] table"):
        lfd.read_design(path)


def test_ratio_four_design_is_read(tmp_path):
    plan = lfd.read_design(ratio_four(tmp_path))
    assert plan.ratio == 4 and len(plan.units["dummy"]) == array_dummies(ROWS, 4, 10)
