import json
import subprocess
import sys
from pathlib import Path

import pytest

from weal.checks.centroid import check
from weal.layout.placer import binary_row, block_order, mirror_array, mirror_row

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "centroid"
PITCH = 1.5


def placement(references=1, outputs=8, rows=1):
    """A placement from mirror_row at a fixed pitch, one row above the other."""
    layout = []
    for row in range(rows):
        units = [
            {"role": slot.role, "instance": f"xm{row}{slot.role[0]}{slot.index}",
             "x": 0.75 + PITCH * slot.column, "y": 1.0 + 3.0 * row, "w": 1.2, "h": 2.0}
            for slot in mirror_row(references, outputs)
        ]
        layout.append({"name": f"mirror{row}", "units": units})
    return {"cell": "ldd_lfd_slice", "rows": layout}


def units_of(placed, role, row=0):
    return [unit for unit in placed["rows"][row]["units"] if unit["role"] == role]


def run_cli(path):
    run = subprocess.run(
        [sys.executable, "-m", "weal.checks.centroid", str(path)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    return run.returncode, run.stdout.strip().splitlines()


@pytest.mark.parametrize("references, outputs, rows", [(1, 8, 1), (2, 8, 1), (1, 2, 1), (4, 4, 1), (1, 8, 3)])
def test_mirror_row_placement_passes(references, outputs, rows):
    assert check(placement(references, outputs, rows)) == []


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("shift, passes", [(0.0011, False), (0.0009, True)])
def test_shifted_reference_unit(axis, sign, shift, passes):
    placed = placement()
    units_of(placed, "ref")[0][axis] += sign * shift
    faults = check(placed)
    assert (faults == []) is passes, faults
    if not passes:
        assert "centroid" in faults[0]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("shift, passes", [(0.0011, False), (0.0009, True)])
def test_shifted_output_unit(sign, shift, passes):
    # One of eight outputs moves the output centroid by an eighth of its shift.
    placed = placement()
    units_of(placed, "out")[3]["x"] += sign * 8 * shift
    assert (check(placed) == []) is passes


@pytest.mark.parametrize("end", [0, -1])
def test_missing_dummy_at_either_end_fails(end):
    placed = placement()
    units = placed["rows"][0]["units"]
    removed = units.pop(end)
    assert removed["role"] == "dummy"
    faults = check(placed)
    assert len(faults) == 1
    assert ("begins" if end == 0 else "ends") in faults[0]


def test_dummy_turned_active_fails():
    placed = placement()
    placed["rows"][0]["units"][-1]["role"] = "out"
    faults = check(placed)
    assert any("ends with out unit" in fault for fault in faults)


def test_missing_dummy_in_second_row_fails():
    placed = placement(rows=2)
    placed["rows"][1]["units"].pop(0)
    faults = check(placed)
    assert faults == [faults[0]] and "row mirror1 begins" in faults[0]


def test_list_order_shuffled_passes_by_x_order():
    code, lines = run_cli(CASES / "list_order_shuffled.json")
    assert code == 0, lines
    assert lines[-1] == (
        "centroid PASS ldd_lfd_slice: ref centroid (8.2500, 1.0000) um, out centroid (8.2500, 1.0000) um, 1 rows"
    )


def test_dummies_first_in_list_but_not_at_row_ends_fail():
    code, lines = run_cli(CASES / "dummies_listed_at_ends.json")
    assert code == 1
    assert lines[-1].startswith("centroid FAIL")
    assert any("begins with out unit" in line for line in lines)
    assert any("ends with out unit" in line for line in lines)


def test_committed_placement_passes():
    code, lines = run_cli(CASES / "mirror_1to8.json")
    assert code == 0 and lines[-1].startswith("centroid PASS ldd_lfd_slice"), lines


def test_written_placement_passes(tmp_path):
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(placement(2, 8)))
    code, lines = run_cli(path)
    assert code == 0 and lines[-1].startswith("centroid PASS"), lines


@pytest.mark.parametrize("name, code", [("garbled.json", 2), ("no_rows.json", 1), ("absent.json", 2)])
def test_unusable_file_fails(name, code):
    exit_code, lines = run_cli(CASES / name)
    assert exit_code == code
    assert lines[-1].startswith("centroid FAIL")


def test_shifted_file_fails(tmp_path):
    placed = placement()
    units_of(placed, "ref")[0]["x"] += 0.0011
    path = tmp_path / "shifted.json"
    path.write_text(json.dumps(placed))
    code, lines = run_cli(path)
    assert code == 1 and lines[-1].startswith("centroid FAIL"), lines


def drop_role(role):
    placed = placement()
    for unit in placed["rows"][0]["units"]:
        if unit["role"] == role:
            unit["role"] = "dummy"
    return placed


def set_field(key, value, index=5):
    placed = placement()
    placed["rows"][0]["units"][index][key] = value
    return placed


def drop_field(key, index=5):
    placed = placement()
    del placed["rows"][0]["units"][index][key]
    return placed


@pytest.mark.parametrize("placed, reason", [
    ([], "not a JSON object"),
    ({"cell": "ldd_lfd_slice"}, "no rows"),
    ({"cell": "ldd_lfd_slice", "rows": []}, "no rows"),
    ({"cell": "ldd_lfd_slice", "rows": [{"name": "mirror", "units": []}]}, "no units"),
    ({"rows": placement()["rows"]}, "no cell"),
    (drop_role("ref"), "no ref unit"),
    (drop_role("out"), "no out unit"),
    (drop_field("x"), "no number for x"),
    (drop_field("h"), "no number for h"),
    (set_field("y", "1.0"), "no number for y"),
    (set_field("x", True), "no number for x"),
    (set_field("x", float("nan")), "no number for x"),
    (set_field("w", 0), "not positive"),
    (set_field("role", "mirror"), "role 'mirror'"),
    (drop_field("role"), "role None"),
    (drop_field("instance"), "no instance name"),
    (set_field("instance", "xm0o1"), "appears 2 times"),
])
def test_incomplete_placement_fails(placed, reason):
    faults = check(placed)
    assert any(reason in fault for fault in faults), faults


def test_unit_without_numbers_fails_from_the_command_line(tmp_path):
    path = tmp_path / "incomplete.json"
    path.write_text(json.dumps(drop_field("y")))
    code, lines = run_cli(path)
    assert code == 1
    assert any("no number for y" in line for line in lines)
    assert lines[-1].startswith("centroid FAIL")


# Binary-weighted groups of the HFD

GROUP_PITCH = 15.0


def binary_placement(bits=3, groups=("p1", "p2", "s"), order=None):
    """Groups side by side, each a binary_row of identical units."""
    listed = []
    for number, name in enumerate(groups):
        row = order or binary_row(bits)
        seen = {}
        units = []
        for place, bit in enumerate(row):
            seen[bit] = seen.get(bit, 0) + 1
            units.append({"bit": bit, "instance": f"x{name}{bit}u{seen[bit]}",
                          "x": 7.5 + GROUP_PITCH * (place + 8 * number), "y": 60.0, "w": 15.0, "h": 68.34})
        listed.append({"name": name, "units": units})
    return {"cell": "ldd_hfd", "groups": listed}


def bit_units(placed, bit, group=0):
    return [unit for unit in placed["groups"][group]["units"] if unit["bit"] == bit]


@pytest.mark.parametrize("bits", [1, 2, 3, 4])
def test_binary_rows_pass(bits):
    assert check(binary_placement(bits)) == []


@pytest.mark.parametrize("arrange", [list, lambda units: units[::-1], lambda units: units[3:] + units[:3]],
                         ids=["as_placed", "reversed", "rotated"])
def test_binary_units_in_any_list_order_pass(arrange):
    placed = binary_placement()
    for group in placed["groups"]:
        group["units"] = arrange(group["units"])
    assert check(placed) == []


def test_grouped_bits_fail():
    # every bit in one run: 0 1 1 2 2 2 2 puts each bit's centroid off the group's
    faults = check(binary_placement(order=[0, 1, 1, 2, 2, 2, 2]))
    assert len(faults) == 9 and all("centroid" in fault for fault in faults)


@pytest.mark.parametrize("ones, passes", [([(-1, 0), (1, 0)], True), ([(0, 1), (1, 0)], False)])
def test_two_dimensional_group(ones, passes):
    # bit 0 in the middle of a 3 x 3 grid, bit 2 on the corners
    places = {0: [(0, 0)], 1: ones, 2: [(-1, -1), (1, 1), (-1, 1), (1, -1)]}
    units = [{"bit": bit, "instance": f"xp1{bit}u{index}", "x": 50.0 + 15.0 * column, "y": 60.0 + 70.0 * row,
              "w": 15.0, "h": 68.34}
             for bit, spots in places.items() for index, (column, row) in enumerate(spots, 1)]
    faults = check({"cell": "ldd_hfd", "groups": [{"name": "p1", "units": units}]})
    assert (faults == []) is passes, faults


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("bit", [0, 1])
@pytest.mark.parametrize("past, passes", [(0.0011, False), (0.0009, True)])
def test_unit_moved_just_past_the_tolerance(axis, bit, past, passes):
    # One unit of the bit moves by d: its bit's centroid by d / 2^bit, the group's by d / 7.
    # A unit of bit 2 would take the other bits past the tolerance first.
    placed = binary_placement()
    shift = past / (1 / 2 ** bit - 1 / 7)
    bit_units(placed, bit)[0][axis] += shift
    faults = check(placed)
    assert (faults == []) is passes, faults
    if not passes:
        assert len(faults) == 1 and f"group p1 bit {bit} centroid" in faults[0]


@pytest.mark.parametrize("edit, reason", [
    (lambda placed: placed["groups"][0]["units"].pop(0), "not 1, 2, 4"),
    (lambda placed: placed["groups"][1]["units"][3].update(bit=1), "not 1, 2, 4"),
    (lambda placed: placed["groups"][0]["units"][2].update(w=15.5), "different sizes"),
    (lambda placed: placed["groups"][0]["units"][2].update(bit=-1), "bit -1"),
    (lambda placed: placed["groups"][0]["units"][2].update(bit=True), "bit True"),
    (lambda placed: placed["groups"][0]["units"][2].pop("x"), "no number for x"),
    (lambda placed: placed["groups"][0]["units"][2].update(h=0), "not positive"),
    (lambda placed: placed["groups"][2]["units"][0].update(instance="xp10u1"), "appears 2 times"),
    (lambda placed: placed["groups"][2].update(name="p1"), "appears twice"),
    (lambda placed: placed["groups"][2].update(units=[]), "no units"),
    (lambda placed: placed.update(groups=[]), "no groups"),
    (lambda placed: placed.pop("cell"), "no cell"),
    (lambda placed: placed.update(rows=[]), "both rows and groups"),
], ids=["missing_unit", "wrong_weight", "mixed_sizes", "negative_bit", "boolean_bit", "no_x", "zero_height",
        "duplicate_instance", "duplicate_group", "empty_group", "no_groups", "no_cell", "rows_too"])
def test_incomplete_binary_placement_fails(edit, reason):
    placed = binary_placement()
    edit(placed)
    faults = check(placed)
    assert any(reason in fault for fault in faults), faults


def test_committed_binary_placement_passes():
    code, lines = run_cli(CASES / "hfd_groups.json")
    assert code == 0, lines
    assert lines[-1].startswith("centroid PASS ldd_hfd: every bit on its group's centroid, p1 (")


@pytest.mark.parametrize("name", ["hfd_garbled.json", "hfd_absent.json"])
def test_unusable_binary_file_fails(name):
    code, lines = run_cli(CASES / name)
    assert code == 2 and lines[-1].startswith("centroid FAIL")


def test_binary_placement_just_past_the_tolerance_fails_from_the_command_line(tmp_path):
    placed = binary_placement()
    bit_units(placed, 0)[0]["x"] += 0.0011 * 7 / 6
    path = tmp_path / "shifted.json"
    path.write_text(json.dumps(placed))
    code, lines = run_cli(path)
    assert code == 1 and lines[-1] == "centroid FAIL " + str(path) + ": 1 faults", lines
    assert "group p1 bit 0 centroid" in lines[0]


# Several mirrors in one array (ldd_lfd)

def array_placement(ratio=8, rows=3, order=None):
    """An ldd_lfd placement from mirror_array, at fixed pitches."""
    order = order or block_order(7, 3)
    counters = {}
    layout = {row: [] for row in range(rows)}
    for slot in mirror_array(rows, ratio, order):
        key = (slot.group, slot.role)
        counters[key] = counters.get(key, 0) + 1
        unit = {"role": slot.role, "instance": f"x{slot.group or 'amd'}{slot.role[0]}{counters[key]}",
                "x": 4.0 + 8.135 * slot.column, "y": 5.0 + 12.24 * slot.row, "w": 7.1, "h": 9.99}
        if slot.group:
            unit["group"] = slot.group
        layout[slot.row].append(unit)
    return {"cell": "ldd_lfd", "mirrors": list(dict.fromkeys(order)),
            "rows": [{"name": f"row {row + 1}", "units": units} for row, units in layout.items()]}


def array_units(placed, group, role):
    return [unit for row in placed["rows"] for unit in row["units"] if unit.get("group") == group and unit["role"] == role]


@pytest.mark.parametrize("ratio", [8, 4, 6, 2])
def test_array_placement_passes(ratio):
    assert check(array_placement(ratio)) == []


@pytest.mark.parametrize("group", ["s1", "s7", "bias"])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shift, passes", [(0.0011, False), (0.001, True)])
def test_array_reference_just_past_the_tolerance(group, axis, shift, passes):
    # one reference of three moves the bias path's ref centroid by a third of its shift
    placed = array_placement()
    refs = array_units(placed, group, "ref")
    refs[0][axis] += shift * len(refs)
    faults = check(placed)
    assert (faults == []) is passes, faults
    if not passes:
        assert faults == [faults[0]] and faults[0].startswith(f"mirror {group}: ref centroid")


@pytest.mark.parametrize("first, second", [("s1", "s2"), ("s2", "s1"), ("s3", "bias")])
def test_references_swapped_between_mirrors_fail(first, second):
    # each unit keeps its place but names the other mirror, so both groups lose their centroid
    placed = array_placement()
    one, other = array_units(placed, first, "ref")[0], array_units(placed, second, "ref")[0]
    one["group"], other["group"] = second, first
    faults = check(placed)
    assert any(fault.startswith(f"mirror {first}: ref centroid") for fault in faults), faults
    assert any(fault.startswith(f"mirror {second}: ref centroid") for fault in faults), faults


def test_reference_swapped_with_its_own_output_fails():
    placed = array_placement()
    ref, out = array_units(placed, "s4", "ref")[0], array_units(placed, "s4", "out")[0]
    ref["role"], out["role"] = "out", "ref"
    faults = check(placed)
    assert faults == [faults[0]] and faults[0].startswith("mirror s4: ref centroid"), faults


def test_references_of_one_mirror_off_while_others_hold_fails():
    # the whole array's ref and out centroids may agree while one mirror's do not
    placed = array_placement()
    for unit in array_units(placed, "s2", "ref"):
        unit["x"] += 8.135
    for unit in array_units(placed, "s3", "ref"):
        unit["x"] -= 8.135
    faults = check(placed)
    assert len(faults) == 2 and {fault.split(":")[0] for fault in faults} == {"mirror s2", "mirror s3"}


@pytest.mark.parametrize("edit, reason", [
    (lambda placed: placed["mirrors"].append("s8"), "mirror s8 has no ref and no out unit"),
    (lambda placed: placed["mirrors"].remove("s5"), "names mirror 's5', which is not listed"),
    (lambda placed: [unit.pop("group") for unit in array_units(placed, "s6", "out")[:1]],
     "names mirror None, which is not listed"),
    (lambda placed: [unit.update(role="dummy") for unit in array_units(placed, "bias", "ref")],
     "dummy"),
    (lambda placed: placed.update(mirrors=[]), "placement lists no mirrors"),
    (lambda placed: placed.update(mirrors=["s1", "s1"]), "mirror s1 is listed twice"),
])
def test_missing_or_wrong_mirror_fails(edit, reason):
    placed = array_placement()
    edit(placed)
    faults = check(placed)
    assert any(reason in fault for fault in faults), faults


def test_array_row_without_end_dummy_fails():
    placed = array_placement()
    placed["rows"][2]["units"].pop()
    faults = check(placed)
    assert faults == [faults[0]] and "row row 3 ends with out unit" in faults[0], faults


@pytest.mark.parametrize("name", ["array_garbled.json", "array_truncated.json"])
def test_unusable_array_file_fails(name):
    code, lines = run_cli(CASES / name)
    assert code == 2 and lines[-1].startswith("centroid FAIL"), lines


def test_array_file_just_past_the_tolerance_fails_from_the_command_line(tmp_path):
    placed = array_placement()
    array_units(placed, "bias", "out")[0]["y"] += 0.0011 * 24
    path = tmp_path / "array.json"
    path.write_text(json.dumps(placed))
    code, lines = run_cli(path)
    assert code == 1 and lines[-1].startswith("centroid FAIL"), lines
    path.write_text(json.dumps(array_placement()))
    code, lines = run_cli(path)
    assert code == 0 and lines[-1].startswith("centroid PASS ldd_lfd: each of 8 mirrors"), lines
