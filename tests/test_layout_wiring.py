"""Tests of the wiring figures: RC trees of the data nets and the gate loads on them."""

import pytest

from weal import kit as kits
from weal.design import Device
from weal.errors import WealError
from weal.layout import common, wiring

RULES = wiring.rules(kits.load("sky130"))
KIT = kits.load("sky130")


def fake_cell():
    """A transistor cell with the generator's proportions: four fingers, columns 1.2 um apart."""
    columns = [-2400 + 1200 * index for index in range(5)]
    return common.MosCell("fake", common.Rect(-2950, -4995, 2950, 4995), columns, 4500,
                          [common.Rect(-2400, 4600, 2400, 4995)], [common.Rect(-2400, -4995, 2400, -4600)])


def fake_mos(nets):
    device = Device("m1", "", common.THIN_N, 8.0, 0.15, 4, 1, dict(nets, b="vss"))
    mos = common.Mos("xm1", device, fake_cell(), via2_floor=common.BAR_GAP + 50)
    for terminal, x in (("d", -3000), ("g", -2250), ("s", -1500)):
        mos.set_lane(terminal, x)
    return mos


# The tree

def test_chain_matches_the_plain_elmore_sum():
    tree = wiring.Tree(RULES)
    node = tree.wire("a", tree.root, "m4", 100000, 2000)
    node = tree.via("b", node, "via3", 4)
    tree.load(node, 500.0)
    ohm = wiring.wire_resistance(RULES, "m4", 100000, 2000)
    farad = wiring.wire_capacitance(RULES, "m4", 100000, 2000)
    assert tree.worst() == ("b", pytest.approx(wiring.elmore([(ohm, farad), (3.41 / 4, 0.0)], 500.0)))
    # 100 um of 2 um met4 is 2.35 ohm, so about 2.35 ohm (500 fF + half the wire) plus 0.85 ohm 500 fF
    assert tree.worst()[1] == pytest.approx(2.35 * (500 + farad / 2) * 1e-3 + 3.41 / 4 * 0.5, rel=1e-6)


@pytest.mark.parametrize("loads, worst, delay", [
    ((100.0, 1000.0), "c", 4.5 * 1.1 + 0.38 * 1.0),
    ((1000.0, 100.0), "b", 4.5 * 1.1 + 3.41 * 1.0),
])
def test_branches_by_hand_and_the_worst_in_either_order(loads, worst, delay):
    # 4.5 ohm to a node that splits into 3.41 ohm and 0.38 ohm branches
    tree = wiring.Tree(RULES)
    split = tree.via("a", tree.root, "via1", 1)
    tree.load(tree.via("b", split, "via3", 1), loads[0])
    tree.load(tree.via("c", split, "via4", 1), loads[1])
    assert tree.worst() == (worst, pytest.approx(delay))
    assert tree.delays()["a"] == pytest.approx(4.5 * 1.1)


def test_lane_by_hand():
    tree = wiring.Tree(RULES)
    taps = [wiring.Tap("up", 11000, [("via2", 1)], 100.0), wiring.Tap("down", 0, [], 50.0)]
    wiring.add_lane(tree, tree.root, "lane", 0, 1000, 0, 11000, taps)
    delays = tree.delays()
    up = wiring.wire_capacitance(RULES, "m3", 10000, 400)
    down = wiring.wire_capacitance(RULES, "m3", 1000, 400)
    # 10 um of 0.4 um met3 is 1.175 ohm, 1 um is 0.1175 ohm; the via2 3.41 ohm
    assert delays["lane:up.0"] == pytest.approx((1.175 * (100 + up / 2) + 3.41 * 100) * 1e-3)
    assert delays["lane@0"] == pytest.approx(0.1175 * (50 + down / 2) * 1e-3)
    assert tree.worst()[0] == "up"


def test_trunk_nodes_on_both_sides_of_the_entry():
    tree = wiring.Tree(RULES)
    nodes = wiring.add_trunk(tree, tree.root, "t", 5000, "m2", 400, [1000, 9000, 5000])
    assert set(nodes) == {1000, 5000, 9000}
    assert tree.parent[nodes[1000]] == tree.parent[nodes[9000]] == nodes[5000]
    assert tree.ohm[nodes[9000]] == pytest.approx(0.125 * 4000 / 400)


def test_bad_trees_fail():
    tree = wiring.Tree(RULES)
    with pytest.raises(WealError, match="no cut"):
        tree.via("a", tree.root, "via3", 0)
    with pytest.raises(WealError, match="not in the tree"):
        tree.wire("b", "nowhere", "m3", 1000, 400)
    with pytest.raises(WealError, match="not in the tree"):
        tree.load("nowhere", 1.0)
    with pytest.raises(WealError, match="reaches no load"):
        tree.worst()
    with pytest.raises(WealError, match="no via resistance for via9"):
        tree.via("c", tree.root, "via9", 1)
    with pytest.raises(WealError, match="outside its lane"):
        wiring.add_lane(tree, tree.root, "lane", 0, 5000, 0, 4000, [])


# Loads

def test_gate_taps_of_a_transistor():
    mos = fake_mos({"d": "x", "g": "a", "s": "vss"})
    mos.x, mos.y = 10000, 20000
    taps = wiring.mos_taps(RULES, [mos], "a", lambda member: 7.0, dx=100, dy=200)
    (tap,) = taps[10000 - 2250 + 100]
    # the gate's via2 and via1 of one cut each, centred 0.21 um over the top bar's foot
    assert tap.vias == [("via2", 1), ("via1", 1)] and tap.load_ff == 7.0
    assert tap.y == 20000 + 200 + mos.top_bar.y0 + 210


def test_drain_on_a_data_net_is_refused():
    mos = fake_mos({"d": "a", "g": "a", "s": "vss"})
    with pytest.raises(WealError, match="only gates are modelled"):
        wiring.mos_taps(RULES, [mos], "a", lambda member: 1.0)


def test_gate_capacitance_by_hand():
    tables = wiring.unit_tables("sky130")
    thin = Device("n", "", common.THIN_N, 10.0, 0.15, 1, 3, {})
    thick = Device("s", "", common.THICK_N, 11.2, 0.5, 4, 1, {})
    # the largest thin NMOS C_gg of the table is 0.890 fF/um (ff_cold); the count does not enter
    assert wiring.gate_ff(thin, tables, KIT) == pytest.approx(8.90, abs=0.01)
    # the thick PMOS's 2.534 fF/um2 (ff_hot) stands in for the thick NMOS
    assert wiring.gate_ff(thick, tables, KIT) == pytest.approx(11.2 * 0.5 * 2.534, abs=0.01)
    with pytest.raises(WealError, match="no gate capacitance"):
        wiring.gate_ff(Device("c", "", common.MIM, 10.0, 10.0, 1, 1, {}), tables, KIT)


def test_via3_across_a_narrow_and_a_wide_track():
    assert common.via3_across(1000, 0, 400) == common.Rect(840, 40, 1160, 360)
    box = common.via3_across(1000, 0, 4900)
    assert box == common.Rect(840, 100, 1160, 4800)
    # (4700 - 120 - 200) / 400 = 10.95: ten cuts, one fewer where the grid falls badly
    assert wiring.cuts(RULES, "via3", box.width, box.height) == 10


# The source of a large device

def test_tall_source_keeps_the_wide_metal_space():
    device = Device("m1", "", common.THIN_N, 8.0, 0.15, 4, 1, {"d": "x", "g": "a", "s": "vss", "b": "vss"})
    short = common.Mos("xm1", device, fake_cell(), via2_floor=common.BAR_GAP + 50)
    tall = common.Mos("xm1", device, fake_cell(), via2_floor=common.BAR_GAP + 50, tall_source=True)
    assert short.source_high == short.bar_high == 1570 and short.source_gap == common.BAR_GAP
    # the bar runs the whole finger, over 3 um high, so it keeps 0.28 um from the drain bar (met2.3b)
    assert tall.source_high == 4500 and tall.source_high - tall.source_gap > 3000
    assert tall.source_gap + common.BAR_GAP == 280
    _, pad = tall.pad_vias("s", 0)[0]
    assert pad.y0 == -4450 and pad.y1 == -260
    # (4190 - 80 - 200) / 400 = 9.8: nine via2 cuts under a supply lane, against two on the short bar
    assert wiring.cuts(RULES, "via2", pad.width, pad.height) == 9
    _, pad = short.pad_vias("s", 0)[0]
    assert wiring.cuts(RULES, "via2", pad.width, pad.height) == 2


def test_tall_source_of_a_short_finger_keeps_the_plain_space():
    # a 1.13 um finger: its whole-finger bar is under 3 um high, so the plain 0.14 um space holds and via1 fits
    device = Device("j0n", "", common.THIN_N, 1.13, 0.15, 1, 1, {"d": "y0", "g": "din", "s": "vss", "b": "vss"})
    cell = common.MosCell("short", common.Rect(-850, -995, 850, 995), [-600, 600], 500,
                          [common.Rect(-600, 600, 600, 995)], [common.Rect(-600, -995, 600, -600)])
    mos = common.Mos("xj0n", device, cell, via2_floor=common.BAR_GAP + 50, tall_source=True)
    assert mos.source_high - common.BAR_GAP <= 3000 and mos.source_gap == common.BAR_GAP
    assert mos.source_via1 - (mos.source_gap + 50) >= common.VIA1
