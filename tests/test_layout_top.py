"""Tests of the SKY130 Magic writer of the top cell ldd_sky130, on stand-in blocks and without a layout run of Magic."""

import math
import os
import shutil
import tempfile
from dataclasses import replace
from pathlib import Path

import pytest

from weal import ROOT, kit as kits, netlist
from weal.errors import WealError
from weal.layout import common, top, wiring

DESIGN = ROOT / "designs" / "sky130.toml"
BUILD = Path(os.environ.get("WEAL_TEST_BUILD", ROOT / "build" / "tests")).resolve() / "layout_top"
RULES = wiring.rules(kits.load("sky130"))


# Stand-in blocks: the built cells' port metal and out bands, in Magic's half-grid units (5 nm)

def block_text(paint, labels, box):
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in dict.fromkeys(layer for layer, _ in paint):
        lines.append(f"<< {layer} >>")
        lines += [f"rect {x0} {y0} {x1} {y1}" for name, (x0, y0, x1, y1) in paint if name == layer]
    lines.append("use cell_a  xa")
    lines.append("timestamp 0")
    lines.append("transform 1 0 0 0 1 0")
    lines.append(f"box {box[0]} {box[1]} {box[2]} {box[3]}")
    lines.append("<< labels >>")
    for index, (layer, net, (x0, y0, x1, y1), port) in enumerate(labels, 1):
        lines.append(f"flabel {layer} {x0} {y0} {x1} {y1} 0 FreeSans 640 0 0 0 {net}")
        if port:
            lines.append(f"port {index} nsew signal input")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def lfd_block(folder, vddh_height=1000, width=53000, height=22000):
    """An ldd_lfd of width by height with its ports at the left edge, vddh_height units of vddh band."""
    paint, labels = [], []
    y = 400
    for net in netlist.LFD_PORTS:
        if net in ("out", "vddh", "g1"):
            continue
        tall = 200 if net in ("vddl", "vss") else 80
        paint.append(("metal4", (0, y, 2000, y + tall)))
        labels.append(("metal4", net, (0, y, 200, y + tall), True))
        y += tall + 80
    paint.append(("metal4", (0, 12000, 40000, 12000 + vddh_height)))
    labels.append(("metal4", "vddh", (0, 12000, 400, 12000 + vddh_height), True))
    paint.append(("metal4", (700, height - 1080, width - 700, height)))
    labels.append(("metal4", "out", (742, height - 400, 1142, height), True))
    paint.append(("metal2", (1100, 13000, 3000, 13080)))
    labels.append(("metal2", "g1", (1114, 13000, 1234, 13080), True))
    paint.append(("metal3", (5000, 3000, 5080, 9000)))
    labels.append(("metal3", "kb2", (5000, 3000, 5080, 3080), False))
    path = folder / "ldd_lfd.mag"
    path.write_text(block_text(paint, labels, (0, 0, width, height)))
    return path


def hfd_block(folder, width=65000, height=21500):
    paint, labels = [], []
    x = 800
    for net in netlist.HFD_PORTS:
        if net == "out":
            continue
        wide = 240 if net in ("vddl", "vss") else 80
        paint.append(("metal3", (x, 0, x + wide, 3000)))
        labels.append(("metal3", net, (x, 0, x + wide, 120), True))
        x += wide + 150
    paint.append(("metal5", (x + 1000, height - 4000, width - 1000, height)))
    labels.append(("metal5", "out", (x + 1200, height - 320, x + 1520, height), True))
    path = folder / "ldd_hfd.mag"
    path.write_text(block_text(paint, labels, (0, 0, width, height)))
    return path


def fresh(name):
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture(scope="module")
def buffer_cells():
    """The design's buffer devices and their generated cells, from one probe run of Magic."""
    plan = top.read_design(DESIGN)
    devices = [device for members in plan.buffer for device in members]
    keys = list(dict.fromkeys(common.cell_key(device) for device in devices))
    fingers = {common.cell_key(device): device.nf for device in devices}
    BUILD.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=".probe-", dir=BUILD))
    try:
        return plan, common.generated_cells(keys, fingers, work / "probe", top.CELL)
    finally:
        shutil.rmtree(work, ignore_errors=True)


def arranged(buffer_cells, folder, rules=RULES):
    plan, cells = buffer_cells
    blocks = {top.LFD: top.read_block(folder / "ldd_lfd.mag"), top.HFD: top.read_block(folder / "ldd_hfd.mag")}
    layout = top.Top(plan, blocks, cells, "design.toml", rules)
    layout.arrange()
    layout.draw()
    return layout


@pytest.fixture(scope="module")
def layout(buffer_cells):
    folder = fresh("blocks")
    lfd_block(folder)
    hfd_block(folder)
    return arranged(buffer_cells, folder)


# Built blocks

def test_block_box_and_ports_are_read_from_the_mag(tmp_path):
    block = top.read_block(hfd_block(tmp_path))
    assert block.bbox == common.Rect(0, 0, 325000, 107500)
    assert block.labels["d"].port == 1 and block.labels["d"].layer == "m3"
    layer, piece = block.edge_metal("p1_0", "bottom")
    assert layer == "m3" and piece.x0 == block.labels["p1_0"].rect.x0 and piece.width == 400


def test_missing_or_garbled_block_fails(tmp_path):
    with pytest.raises(WealError, match="no built layout"):
        top.read_block(tmp_path / "ldd_lfd.mag")
    path = lfd_block(tmp_path)
    path.write_text(path.read_text().replace("transform 1 0 0 0 1 0", "transform 1 0 x 0 1 0"))
    with pytest.raises(WealError, match="can't read"):
        top.read_block(path)
    path.write_text("tech sky130A\n")
    with pytest.raises(WealError, match="not a Magic layout"):
        top.read_block(path)


def test_block_without_a_port_fails(buffer_cells, tmp_path):
    path = lfd_block(tmp_path)
    hfd_block(tmp_path)
    path.write_text(path.read_text().replace(" iref\nport", " iref_x\nport"))
    with pytest.raises(WealError, match="lack ports iref"):
        arranged(buffer_cells, tmp_path)


# Floorplan and ports

def test_floorplan_order(layout):
    placed = layout.placement()
    lfd, hfd, buffer = (placed["blocks"][name] for name in (top.LFD, top.HFD, top.BUFFER))
    assert lfd["x1"] < hfd["x0"] and lfd["y0"] == hfd["y0"]
    assert buffer["y1"] < lfd["y0"] and lfd["x0"] < buffer["x0"] and buffer["x1"] <= lfd["x1"]
    assert placed["bbox"]["y1"] == max(lfd["y1"], hfd["y1"])
    # every channel riser lies left of ldd_lfd and the buffer
    assert all(x1 / 1000 < lfd["x0"] for x0, x1 in layout.risers.values())


def test_every_port_is_labelled_at_the_edge(layout):
    box = layout.bbox()
    labels = {net: (layer, rect, port) for net, layer, rect, port in layout.drawing.labels}
    assert [net for net in netlist.TOP_PORTS] == [net for net, _, _, port in layout.drawing.labels if port]
    assert [port for _, _, _, port in layout.drawing.labels if port] == list(range(1, len(netlist.TOP_PORTS) + 1))
    for net in netlist.TOP_PORTS:
        layer, rect, _ = labels[net]
        if net == "out":
            assert layer == "m5" and rect.y1 == box.y1
        elif net in ("vddl", "vss", "vddh"):
            assert layer == "m4" and rect.x0 == 0
        else:
            assert layer == "m3" and rect.y0 == 0, net


def test_probe_label_lies_exactly_on_the_lfd_track(layout):
    labels = {net: (layer, rect, port) for net, layer, rect, port in layout.drawing.labels}
    layer, rect, port = labels["g1"]
    track = layout.blocks[top.LFD].labels["g1"].rect.moved(layout.lfd_x, layout.block_y)
    assert (layer, rect, port) == ("m2", track, None)
    assert ("m2", track) in layout.drawing.shapes


def test_inner_label_of_a_block_is_copied_as_the_flat_name(layout):
    labels = {net: (layer, rect, port) for net, layer, rect, port in layout.drawing.labels}
    inner = layout.blocks[top.LFD].labels["kb2"]
    assert inner.port is None
    rect = inner.rect.moved(layout.lfd_x, layout.block_y)
    assert labels["xlfd_kb2"] == ("m3", rect, None) and "kb2" not in labels
    assert ("m3", rect) in layout.drawing.shapes
    assert not [net for net in labels if net.startswith("xhfd_")]


# Current densities

def test_widths_and_cuts_by_hand():
    # 17 mA twice over on met4 at 6.8 mA/um, on via4 at 2.49 mA a cut
    assert wiring.wire_width(RULES, "m4", 34.0) == 5000
    assert wiring.via_cuts_needed(RULES, "via4", 34.0) == 14
    assert wiring.wire_width(RULES, "m5", 34.0) == 3345
    # a 5 um via3 area: (5000 - 120 - 200) / 400 = 11.7, so 11 cuts a side
    assert wiring.cuts_along(RULES, "via3", 5000) == 11
    assert wiring.cuts_along(RULES, "via3", 320) == 1
    assert wiring.cuts_along(RULES, "via3", 300) == 0


def test_width_just_short_of_the_limit_fails():
    assert wiring.check_wire(RULES, "m4", 5000, 34.0, "vddh")["need_um"] == 5.0
    with pytest.raises(WealError, match="under 34.00 mA"):
        wiring.check_wire(RULES, "m4", 4995, 34.0, "vddh")
    assert wiring.check_vias(RULES, "via3", 71, 34.0, "vddh")["need_cuts"] == 71
    with pytest.raises(WealError, match="needs 71"):
        wiring.check_vias(RULES, "via3", 70, 34.0, "vddh")


def test_drawn_wiring_meets_the_rules(layout):
    placed = layout.placement()
    assert placed["out_dc_ma"] == 17.0 and placed["hot_margin"] == 2.0
    for entry in placed["current"]:
        if "width_um" in entry:
            assert entry["width_um"] >= entry["need_um"], entry
        else:
            assert entry["cuts"] >= entry["need_cuts"], entry
    kinds = {entry["what"] for entry in placed["current"]}
    assert {"vddh feed into ldd_lfd (met4)", "out port (met5)", "vddl strip over the buffer (met4)",
            "vss strip down to the buffer's lanes"} <= kinds


def test_vddh_band_just_short_fails(buffer_cells, tmp_path):
    lfd_block(tmp_path, vddh_height=999)
    hfd_block(tmp_path)
    with pytest.raises(WealError, match="vddh feed into ldd_lfd"):
        arranged(buffer_cells, tmp_path)


def test_every_supply_lane_and_source_meets_the_rules(layout):
    placed = layout.placement()
    assert placed["buffer_lanes"] and all(entry["current_ma"] <= entry["capacity_ma"] for entry in placed["buffer_lanes"])
    lanes = {(entry["net"], entry["x_um"]) for entry in placed["buffer_lanes"]}
    assert len(lanes) == len(placed["buffer_lanes"])
    for entry in placed["buffer_sources"]:
        assert entry["current_ma"] <= 2.8 * entry["bar_um"] and entry["current_ma"] <= 0.29 * entry["via1_cuts"]
        assert entry["current_ma"] / entry["lanes"] <= min(0.4 * 6.8, 0.48 * entry["via2_cuts_a_lane"]), entry


def test_source_current_by_hand(layout):
    sources = {entry["instance"]: entry for entry in layout.placement()["buffer_sources"]}
    per_ff = 1e-15 * 1.98 * 1.25e9 * 1e3
    # i3's one NMOS discharges n3 alone, twice n3's charge at the hot margin, and takes as many lanes
    # as that needs at a lane's capacity
    n3 = layout.plan.nodes_ff["n3"]
    assert sources["xi3_1n"]["current_ma"] == pytest.approx(2 * n3 * per_ff, rel=1e-3)
    assert sources["xi3_1n"]["lanes"] == lanes_by_hand(layout, "xi3_1n", sources["xi3_1n"])
    # the NMOS that pull d down share its discharge by width: the parts of i4's NMOS alone, equal shares
    pulls = [device for members in layout.plan.buffer for device in members
             if device.nets["d"] == "d" and device.model == common.THIN_N]
    assert len(pulls) > 1 and all(device.name.startswith("i4_") and device.name.endswith("n") for device in pulls)
    share = pulls[0].w / sum(device.w for device in pulls)
    assert sources["xi4_1n"]["current_ma"] == pytest.approx(2 * layout.plan.c_d_ff * per_ff * share, rel=1e-3)
    assert sources["xi4_1n"]["lanes"] == lanes_by_hand(layout, "xi4_1n", sources["xi4_1n"])


def lanes_by_hand(layout, instance, source):
    """Lanes that the source current (the margin included) needs at a lane's capacity, worked from the rules:
    a 0.4 um met3 riser at 6.8 mA/um, the lane's via2 cuts and the strip's via3 cuts at 0.48 mA each."""
    member = member_of(layout, instance)
    capacity = layout.buffer.lane_capacity(member)
    assert capacity == pytest.approx(min(0.4 * 6.8, 0.48 * source["via2_cuts_a_lane"],
                                         0.48 * layout.buffer.strip_cuts), rel=1e-6)
    lanes = math.ceil(source["current_ma"] / capacity - 1e-9)
    assert lanes >= 2
    return lanes


def member_of(layout, instance):
    return next(member for slot in layout.buffer.logic.slots for member in slot.members if member.instance == instance)


def test_large_device_takes_lanes_of_its_own_apart(layout):
    logic = layout.buffer.logic
    member = member_of(layout, "xi3_1n")
    source = {entry["instance"]: entry for entry in layout.placement()["buffer_sources"]}["xi3_1n"]
    xs = [member.x + x for terminal, x in member.risers_of() if terminal == "s"]
    assert len(set(xs)) == member.source_lanes == lanes_by_hand(layout, "xi3_1n", source)
    assert all(logic.lanes[x].net == "vss" for x in xs)
    assert sum(layout.buffer.lane_currents("vss")[x] for x in xs) == pytest.approx(layout.buffer.source_ma["xi3_1n"])


def lane_limit(rules, layout, scale):
    worst = max(current for net in ("vddl", "vss") for current in layout.buffer.lane_currents(net).values())
    return replace(rules, wire_ma_um={**rules.wire_ma_um, "met3": worst * layout.plan.margin / 0.4 * scale})


def pad_limit(rules, layout, scale):
    buffer = layout.buffer
    worst = max(buffer.source_ma[member.instance] / member.source_lanes / buffer.pad_cuts(member)
                for member in buffer.members)
    return replace(rules, via_ma={**rules.via_ma, "via2": worst * layout.plan.margin * scale})


def bar_limit(rules, layout, scale):
    buffer = layout.buffer
    worst = max(buffer.source_ma[member.instance] / buffer.source_bar(member)[0] * 1000 for member in buffer.members)
    return replace(rules, wire_ma_um={**rules.wire_ma_um, "met2": worst * layout.plan.margin * scale})


@pytest.mark.parametrize("limit, match", [(lane_limit, r"lane of ldd_inbuf at x = .* \(met3\)"),
                                          (pad_limit, "a supply lane onto its bar"),
                                          (bar_limit, r"source bar \(met2\)")], ids=["lane", "pad", "bar"])
def test_supply_lane_just_short_fails(buffer_cells, limit, match):
    folder = fresh("short_lane")
    lfd_block(folder)
    hfd_block(folder)
    layout = arranged(buffer_cells, folder)
    layout.rules = limit(RULES, layout, 1 - 1e-4)
    with pytest.raises(WealError, match=match):
        layout.check_currents()
    # the same limit a hair the other way passes
    layout.rules = limit(RULES, layout, 1 + 1e-4)
    layout.check_currents()


def test_buffer_current_by_hand(layout):
    plan = layout.plan
    # every stage's node charged once a 2-UI period, C V f with f half the bit rate
    expected = sum(plan.nodes_ff.values()) * 1e-15 * 1.98 * 1.25e9 * 1e3
    assert layout.figures["buffer_current_ma"] == pytest.approx(expected, rel=1e-3)
    assert plan.nodes_ff["d"] == plan.c_d_ff and plan.nodes_ff["db"] == plan.c_db_ff


# Wiring delay

def test_elmore_by_hand():
    # 10 ohm and 20 fF of wire, then 2 ohm of via, into 100 fF: 10 (20/2 + 100) + 2 (100) fs
    assert wiring.elmore([(10.0, 20.0), (2.0, 0.0)], 100.0) == pytest.approx(1.3)
    # swapping the segments changes the figure: the wire now sees the via's load only
    assert wiring.elmore([(2.0, 0.0), (10.0, 20.0)], 100.0) == pytest.approx(1.34)


def test_trunks_keep_their_delay_within_the_budget(layout):
    for entry in layout.figures["rc"]:
        assert entry["worst_ui"] <= entry["limit_ui"] == 0.01
        assert set(entry["elmore_ps"]) == {top.LFD, top.HFD}


def test_trunk_resistance_by_hand(layout):
    # the first segment towards ldd_lfd is the met4 trunk from the buffer's lanes to the channel riser
    to_lfd, _ = layout.paths("d")
    y0, y1 = layout.strips["d"]
    xs = [layout.buffer_x + x for x in layout.buffer.lane_xs["d"]]
    length = sum(xs) / len(xs) - sum(layout.risers["d"]) / 2
    assert to_lfd[0][0] == pytest.approx(0.047 * length / (y1 - y0))


# Bad inputs

def test_design_without_buffer_fails(tmp_path):
    text = DESIGN.read_text()
    path = tmp_path / "design.toml"
    path.write_text(text[:text.index("\n[inbuf]\n")] + "\n")
    with pytest.raises(WealError, match=r"no \[inbuf\] table"):
        top.read_design(path)


def test_kit_without_current_densities_fails():
    kit = dict(kits.load("sky130"))
    del kit["current_density"]
    with pytest.raises(WealError, match=r"no \[current_density\] table"):
        wiring.rules(kit)
    kit = kits.load("sky130")
    kit["current_density"] = dict(kit["current_density"], wire_ma_um={**kit["current_density"]["wire_ma_um"],
                                                                       "met4": "6.8"})
    with pytest.raises(WealError, match="met4 must be a positive number"):
        wiring.rules(kit)


def test_unknown_layer_fails():
    with pytest.raises(WealError, match="no current density for m9"):
        wiring.wire_width(RULES, "m9", 1.0)
