import math

import pytest

from weal import equations, inbuf, kit as kits
from weal.errors import WealError


def test_one_stage_by_hand():
    stage = {"wn": 10.0, "wp": 20.0}
    # pull-up: 2000 ohm um / 20 um = 100 ohm into 100 fF
    delay, edge = inbuf.chain_times([stage], [100.0], (1.0, 1.0), 1000.0, 2000.0, True, 0.0, 0.0)
    assert delay == pytest.approx(math.log(2) * 100 * 100e-15, rel=1e-9)
    assert edge == pytest.approx(math.log(9) * 100 * 100e-15, rel=1e-9)


def test_senses_alternate_from_the_output():
    stages = [{"wn": 1.0, "wp": 1.0}, {"wn": 1.0, "wp": 1.0}]
    loads = [10.0, 100.0]
    # rising output: last stage pulls up (r_p), the one before pulls down (r_n)
    rising, _ = inbuf.chain_times(stages, loads, (0.0, 0.0), 100.0, 300.0, True, 0.0, 0.0)
    falling, _ = inbuf.chain_times(stages, loads, (0.0, 0.0), 100.0, 300.0, False, 0.0, 0.0)
    assert rising == pytest.approx(math.log(2) * (100 * 10 + 300 * 100) * 1e-15)
    assert falling == pytest.approx(math.log(2) * (300 * 10 + 100 * 100) * 1e-15)
    assert rising > falling


def test_input_edge_adds_its_share():
    stage = {"wn": 1.0, "wp": 1.0}
    alone, _ = inbuf.chain_times([stage], [10.0], (0.0, 0.0), 100.0, 100.0, True, 0.0, 0.3)
    slewed, _ = inbuf.chain_times([stage], [10.0], (0.0, 0.0), 100.0, 100.0, True, 0.0, 0.3, edge_in=50e-12)
    assert slewed - alone == pytest.approx(15e-12)


def test_self_load_counts_both_devices():
    stage = {"wn": 2.0, "wp": 4.0}
    delay, _ = inbuf.chain_times([stage], [0.0], (1.0, 0.5), 100.0, 100.0, True, 0.7, 0.0)
    assert delay == pytest.approx(math.log(2) * 100 / 4 * 0.7 * (2 * 1.0 + 4 * 0.5) * 1e-15)


@pytest.fixture(scope="module")
def sized():
    return equations.size("sky130")


def test_edge_meets_its_target_at_the_weakest_corner_only(sized):
    point, _ = sized
    target = equations.load_targets()["inbuf"]["edge_ui"]
    edges = {name: entry["edge_ui"] for name, entry in point["inbuf"]["prediction"].items()}
    assert max(edges.values()) <= target * 1.001
    # rounding up the widths leaves the weakest corner a hair under the target, not far under
    assert max(edges.values()) > target * 0.97
    assert min(edges.values()) < max(edges.values())


def test_loads_sum_by_hand(sized):
    point, record = sized
    step = next(step for step in record.steps if step.name == "inbuf_c_d")
    terms = step.inputs
    assert step.value == pytest.approx(terms["kick_nand_fF"] + terms["steering_fF"] + terms["hfd_units_fF"]
                                       + terms["d_wire_fF"], abs=0.3)
    c_db = next(step for step in record.steps if step.name == "inbuf_c_db").value
    assert c_db == pytest.approx(terms["steering_fF"] + terms["delay_line_fF"] + terms["db_wire_fF"], abs=0.2)


def test_an_edge_the_stage_cannot_reach_fails(sized, monkeypatch):
    point, _ = sized
    kit = kits.load("sky130")
    targets = equations.load_targets()
    targets["inbuf"] = dict(targets["inbuf"], edge_ui=0.005)
    tables = equations.Tables(equations.characterize.load("sky130"))
    with pytest.raises(WealError, match="drain load alone"):
        inbuf.size(kit, tables, targets, list(kits.corners(kit)), point, equations.Record())


@pytest.mark.parametrize("missing", ["d_wire_ff", "node_wire_ff", "node_wire_ff_um"])
def test_a_missing_target_fails(sized, missing):
    point, _ = sized
    kit = kits.load("sky130")
    targets = equations.load_targets()
    targets["inbuf"] = {key: value for key, value in targets["inbuf"].items() if key != missing}
    tables = equations.Tables(equations.characterize.load("sky130"))
    with pytest.raises(KeyError):
        inbuf.size(kit, tables, targets, list(kits.corners(kit)), point, equations.Record())


def sized_with(point, **changes):
    kit = kits.load("sky130")
    targets = equations.load_targets()
    targets["inbuf"] = dict(targets["inbuf"], **changes)
    tables = equations.Tables(equations.characterize.load("sky130"))
    return inbuf.size(kit, tables, targets, list(kits.corners(kit)), point, equations.Record())


def test_skew_meets_its_target_at_every_corner(sized):
    point, _ = sized
    target = equations.load_targets()["inbuf"]["skew_ui"]
    skews = [entry["skew_ui"] for entry in point["inbuf"]["prediction"].values()]
    assert 0 < max(skews) <= target


def test_more_inner_wiring_grows_the_first_db_stage(sized):
    point, _ = sized
    widths = [sized_with(point, node_wire_ff=fixed)["stages"]["j0"]["wp"] for fixed in (0.0, 13.0, 26.0)]
    assert widths[0] < widths[1] < widths[2]


def test_db_chain_tapers_up_to_its_last_stage(sized):
    point, _ = sized
    stages = point["inbuf"]["stages"]
    widths = [stages[name]["wp"] for name in ("j1", "j2", "j3", "j4")]
    assert widths == sorted(widths) and widths[0] < widths[-1]
    scale = point["inbuf"]["c_db"] / point["inbuf"]["c_d"]
    assert stages["j4"]["wp"] == pytest.approx(stages["i4"]["wp"] * scale, abs=0.01)


def test_a_skew_the_chains_cannot_reach_fails(sized):
    point, _ = sized
    with pytest.raises(WealError, match="skew_ui"):
        sized_with(point, skew_ui=1e-4)

