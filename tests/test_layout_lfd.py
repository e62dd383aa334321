"""Tests of the ldd_lfd layout writer that need no Magic run: its mirror array and its reading of the design."""

import os
import re
import shutil
import tempfile
from pathlib import Path

import pytest

from weal import ROOT, design, equations, kit as kits, netlist, size
from weal.checks.centroid import check
from weal.errors import WealError
from weal.layout import lfd
from weal.layout.common import RISER, Drawing, MosCell, Rect, cell_key, generated_cells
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


# Inner nets: every one is labelled, so the flat extraction of ldd_sky130 names it

SLICE_NETS = ("g", "cs", "kb", "nb", "nx", "ren", "rx", "ten")


def test_plan_lists_every_inner_net():
    plan = lfd.read_design(DESIGN)
    nets = {net for device in netlist.lfd_devices(design.load(DESIGN)) for net in device.nets.values()}
    assert set(plan.inner) == nets - set(netlist.LFD_PORTS)
    assert {f"{net}{index}" for net in SLICE_NETS for index in range(2, 8)} <= set(plan.inner)
    assert "g1" not in plan.inner and "g1" in plan.ports


@pytest.mark.parametrize("bench", ["tran", "tran_low"])
def test_every_lfd_net_the_transients_write_is_labelled(bench):
    text = (ROOT / "benches" / "sky130" / f"{bench}.spice").read_text()
    written = set(re.findall(r"v\(xdrv\.xlfd\.(\w+)\)", text))
    assert len(written) > 48
    assert written <= set(lfd.read_design(DESIGN).inner)


def test_ratio_four_design_is_read(tmp_path):
    plan = lfd.read_design(ratio_four(tmp_path))
    assert plan.ratio == 4 and len(plan.units["dummy"]) == array_dummies(ROWS, 4, 10)


# Data tracks, on the design point drawn with the generator's cells (one probe run of Magic)

BUILD = Path(os.environ.get("WEAL_TEST_BUILD", ROOT / "build" / "tests")).resolve() / "layout_lfd"


@pytest.fixture(scope="module")
def drawn():
    plan = lfd.read_design(DESIGN)
    devices = [device for _, members, _, _ in plan.tiles for _, device in members]
    devices += [mim[1] for _, _, mim, _ in plan.tiles if mim] + [plan.unit]
    keys = list(dict.fromkeys(cell_key(device) for device in devices))
    fingers = {cell_key(device): device.nf for device in devices}
    BUILD.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=".probe-", dir=BUILD))
    try:
        cells = generated_cells(keys, fingers, work / "probe", lfd.CELL)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    layout = lfd.Lfd(plan, cells, "design.toml")
    layout.arrange()
    layout.draw()
    return layout


def test_data_tracks_reach_their_gates_within_the_budget(drawn):
    figures = {entry["net"]: entry for entry in drawn.placement()["data_rc"]}
    assert set(figures) == {"d", "db"}
    for entry in figures.values():
        assert entry["worst_ui"] <= entry["limit_ui"] == 0.01
    # d was 0.4 um and about 30 ohm end to end; db's load is small enough for that
    assert figures["d"]["track_um"] > 4 and figures["db"]["track_um"] == 0.4
    assert figures["d"]["farthest"] == "xs7mpa" and figures["db"]["farthest"] == "xs7ms2"
    assert figures["d"]["load_ff"] == pytest.approx(7 * sum(drawn.plan.gate_ff[name] for name in ("s1mpa", "s1mna", "s1ms1")),
                                                    abs=0.05)


def test_data_track_just_short_fails(drawn):
    drawn.check_data()
    width = drawn.track_width["d"]
    drawn.track_width["d"] = width - lfd.DATA_STEP
    try:
        with pytest.raises(WealError, match="d in ldd_lfd: Elmore delay .* over 0.01 UI"):
            drawn.check_data()
    finally:
        drawn.track_width["d"] = width
        drawn.check_data()


def test_no_track_within_the_limit_fails(drawn, monkeypatch):
    monkeypatch.setattr(lfd, "DATA_MAX", 2000)
    layout = lfd.Lfd(drawn.plan, drawn.cells, "design.toml")
    layout.arrange()
    with pytest.raises(WealError, match="no d track up to 2 um reaches its gates within 0.01 UI"):
        layout.draw()


def test_data_delay_by_hand(drawn):
    """The track as lumps: each segment's resistance into every load beyond it, then the last lane's via3
    column, its met3 up to the kick NAND's PMOS and that gate's via2 and via1, without wire capacitance."""
    plan = drawn.plan
    width = drawn.track_width["d"]
    y0, y1 = drawn.track_rows["d"]
    lanes = sorted(x for x, lane in drawn.lanes.items() if lane.net == "d")
    per_slice = sum(plan.gate_ff[name] for name in ("s1mpa", "s1mna", "s1ms1"))
    track, previous = 0.0, 0
    for index, x in enumerate(lanes):
        track += 0.047 * (x - previous) / width * per_slice * (len(lanes) - index)
        previous = x
    cuts = ((width - 200) - 120 - 200) // 400
    mpa = next(member for tile in drawn.tiles for slot in tile.slots for member in slot.members
               if member.instance == "xs7mpa")
    rise = mpa.y + mpa.top_bar.y0 + 210 - (y0 + y1) // 2
    local = 3.41 / cuts * per_slice + (0.047 * rise / 400 + 3.41 + 4.5) * plan.gate_ff["s7mpa"]
    figure = next(entry["elmore_ps"] for entry in drawn.data_rc if entry["net"] == "d")
    # the wiring's own 43 fF adds a little over 1 %
    assert (track + local) * 1e-3 < figure < (track + local) * 1e-3 * 1.03


def test_data_port_is_as_high_as_its_track(drawn):
    labels = {net: rect for net, layer, rect, _ in drawn.drawing.labels}
    y0, y1 = drawn.track_rows["d"]
    assert (labels["d"].y0, labels["d"].y1) == (y0, y1) and y1 - y0 == drawn.track_width["d"]


def test_targets_without_a_delay_budget_fail(monkeypatch):
    targets = equations.load_targets()
    monkeypatch.setattr(equations, "load_targets", lambda: {**targets, "layout": {
        key: value for key, value in targets["layout"].items() if key != "trunk_rc_ui"}})
    with pytest.raises(WealError, match="needs out_dc_ma, hot_margin and trunk_rc_ui"):
        lfd.read_design(DESIGN)


def test_every_inner_net_is_labelled_on_its_own_lane(drawn):
    inner = [(net, layer, rect, port) for net, layer, rect, port in drawn.drawing.labels if net in drawn.plan.inner]
    assert [net for net, _, _, _ in inner] == list(drawn.plan.inner)
    for net, layer, rect, port in inner:
        assert layer == "m3" and port is None
        lanes = [lane for lane in drawn.lanes.values() if lane.x - RISER // 2 == rect.x0 and lane.x + RISER // 2 == rect.x1
                 and lane.low <= rect.y0 < rect.y1 <= lane.high]
        assert [lane.net for lane in lanes] == [net]
    ports = [net for net, _, _, port in drawn.drawing.labels if port]
    assert ports == list(netlist.LFD_PORTS)


def test_inner_net_without_a_lane_fails(drawn, monkeypatch):
    monkeypatch.setattr(drawn, "drawing", Drawing())
    monkeypatch.setattr(drawn, "lanes", {x: lane for x, lane in drawn.lanes.items() if lane.net != "kb4"})
    with pytest.raises(WealError, match="inner net kb4 of ldd_lfd has no lane to label"):
        drawn.draw_labels()
